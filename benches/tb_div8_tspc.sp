* tb_div8_tspc: the feedback /8: division, reset and restart, power.
* Clock: a pulse source at fin (0 to vdd, 40 ps edges) through 200 Ohm (about the output
* resistance of cml2cmos's inverter), with the top level's 4 fF route. Loads, as in the top
* level: the real pfd's fb input (ref held low, rstb high) and the real tap div4_tspc's clk,
* with the 8 fF fb route.
* Two copies, each on its own clock source and supply, differ only in when rstb is
* released: copy A 0.25 clock period after a rising clk edge (clk high), copy B 0.55
* after (clk low, 0.45 period before the next edge). rstb is low from the start (clk
* running) and rises at trel_a / trel_b through 1 kOhm.
* Figures:
*   div8_ratio              copy A: mean out period / clk period over the last 32 clk periods
*   rst_out_max_mv          copy A: highest out while rstb is low (clk running)
*   rst_first_edge_a, _b    which rising clk edge after release (1 = the first) launches the
*                           first rising out edge: a fixed number at both release phases
*                           (0: out's first rise is not where a /8 puts it)
*   rst_delay_a_ps, _b_ps   from that clk edge to out at vdd/2
*   div8_power_uw           copy A's supply power while dividing
* Data for benches/div_fmax.py: div8_tspc.txt (time, vclk, vout: copy A, less vdd/2).
.include corners/tt.sp
.include ../circuits/div8_tspc.sp
.include ../circuits/div4_tspc.sp
.include ../circuits/pfd.sp
.param fin=1.96e9
.param tck={1/fin}
.param td0=0.5n
.param trel_a={td0+8*tck+0.25*tck}
.param trel_b={td0+8*tck+0.55*tck}
.csparam fin={fin}
.csparam vsup={vdd}
.csparam tstep={1/(64*fin)}
.csparam tstop={td0+80/fin}
.csparam trel_a={trel_a}
.csparam trel_b={trel_b}

vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* copy A
vca sca 0 pulse(0 {vdd} {td0} 40p 40p {tck/2-40p} {tck})
rca sca clka 200
Cw_c4a clka 0 4f        $ wire estimate: cml2cmos to the /8, as the top level
vra sra 0 pwl(0 0 {trel_a} 0 {trel_a+50p} {vdd})
rra sra rstba 1k
XA vdda 0 clka outa rstba div8_tspc
Cw_fba outa 0 8f        $ wire estimate: fb route, as the top level
XPA vddl 0 0 outa vddl upa upba dna dnba pfd
XTA vddl 0 outa tapa vddl div4_tspc

* copy B
vcb scb 0 pulse(0 {vdd} {td0} 40p 40p {tck/2-40p} {tck})
rcb scb clkb 200
Cw_c4b clkb 0 4f        $ wire estimate
vrb srb 0 pwl(0 0 {trel_b} 0 {trel_b+50p} {vdd})
rrb srb rstbb 1k
XB vddb 0 clkb outb rstbb div8_tspc
Cw_fbb outb 0 8f        $ wire estimate
XPB vddl 0 0 outb vddl upb_ upbb dnb_ dnbb pfd
XTB vddl 0 outb tapb vddl div4_tspc

.options method=trap gminsteps=0

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vh = vsup / 2
let tck = 1 / fin
* reset: out held low while rstb is low
meas tran omax max v(outa) from=0.2n to=$&trel_a
let rst_out_max_mv = 1000 * omax
* first out edge after each release, counted in clk edges
meas tran tca1 when v(clka)=$&vh rise=1 td=$&trel_a
meas tran toa1 when v(outa)=$&vh rise=1 td=$&trel_a
meas tran tcb1 when v(clkb)=$&vh rise=1 td=$&trel_b
meas tran tob1 when v(outb)=$&vh rise=1 td=$&trel_b
* out's first rise must come between the 2nd and 3rd rise of q1b (stage 1 toggles on every
* clk edge, with a delay well under a period); the clk edge that launched q1b's 2nd rise
* is then the one that launched out
meas tran tqa2 when v(xa.q1b)=$&vh rise=2 td=$&trel_a
meas tran tqa3 when v(xa.q1b)=$&vh rise=3 td=$&trel_a
meas tran tqb2 when v(xb.q1b)=$&vh rise=2 td=$&trel_b
meas tran tqb3 when v(xb.q1b)=$&vh rise=3 td=$&trel_b
let rst_first_edge_a = (floor((tqa2 - tca1) / tck) + 1) * (tqa2 lt toa1) * (toa1 lt tqa3)
let rst_first_edge_b = (floor((tqb2 - tcb1) / tck) + 1) * (tqb2 lt tob1) * (tob1 lt tqb3)
let rst_delay_a_ps = 1e12 * (toa1 - tca1 - (rst_first_edge_a - 1) * tck)
let rst_delay_b_ps = 1e12 * (tob1 - tcb1 - (rst_first_edge_b - 1) * tck)
* division over the last 32 clk periods (4 out periods)
let tw = tstop - 32 * tck
meas tran to1 when v(outa)=$&vh rise=1 td=$&tw
meas tran to2 when v(outa)=$&vh rise=4 td=$&tw
let div8_ratio = (to2 - to1) / (3 * tck)
let ia = -i(vdda)
meas tran iaavg avg ia from=$&tw to=$&tstop
let div8_power_uw = 1e6 * vsup * iaavg
echo "div8_ratio = $&div8_ratio"
echo "rst_out_max_mv = $&rst_out_max_mv"
echo "rst_first_edge_a = $&rst_first_edge_a"
echo "rst_first_edge_b = $&rst_first_edge_b"
echo "rst_delay_a_ps = $&rst_delay_a_ps"
echo "rst_delay_b_ps = $&rst_delay_b_ps"
echo "div8_power_uw = $&div8_power_uw"
let vclk = v(clka) - vh
let vout = v(outa) - vh
set wr_singlescale
set wr_vecnames
linearize vclk vout
wrdata div8_tspc.txt vclk vout
.endc
.end
