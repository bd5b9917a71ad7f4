* tb_div4_tspc: the /4 (tap fvco/128 from fb; logic clock ref/4): division, reset, power.
* Clock: a pulse source at fin (245 MHz: fb, or ref_buf's output; 0 to vdd, 40 ps edges)
* through 200 Ohm (about the output resistance of the /8's or ref_buf's inverter). Load: the
* logic's input, ~10 fF: a stand-in of kit devices (an inverter's gates, nMOS 2 um and
* pMOS 4 um) with 2 fF of route.
* Two copies, each on its own clock source and supply, differ only in when rstb is
* released: copy A 0.25 clock period after a rising clk edge (clk high), copy B 0.55
* after (clk low, 0.45 period before the next edge). rstb is low from the start (clk
* running) and rises at trel_a / trel_b through 1 kOhm.
* Figures:
*   div4_ratio              copy A: mean out period / clk period over the last 32 clk periods
*   rst_out_max_mv          copy A: highest out while rstb is low (clk running)
*   rst_first_edge_a, _b    which rising clk edge after release (1 = the first) launches the
*                           first rising out edge: a fixed number at both release phases
*                           (0: out's first rise is not where a /4 puts it)
*   rst_delay_a_ps, _b_ps   from that clk edge to out at vdd/2
*   div4_power_uw           copy A's supply power while dividing
* Data for benches/div_fmax.py: div4_tspc.txt (time, vclk, vout: copy A, less vdd/2).
.include corners/tt.sp
.include ../circuits/div4_tspc.sp
.param fin=245e6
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
vra sra 0 pwl(0 0 {trel_a} 0 {trel_a+50p} {vdd})
rra sra rstba 1k
XA vdda 0 clka outa rstba div4_tspc
Cw_oa outa 0 2f         $ wire estimate: to the logic's input
XLNA 0 outa 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ logic input stand-in (gates only)
XLPA vddl outa vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* copy B
vcb scb 0 pulse(0 {vdd} {td0} 40p 40p {tck/2-40p} {tck})
rcb scb clkb 200
vrb srb 0 pwl(0 0 {trel_b} 0 {trel_b+50p} {vdd})
rrb srb rstbb 1k
XB vddb 0 clkb outb rstbb div4_tspc
Cw_ob outb 0 2f         $ wire estimate
XLNB 0 outb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ logic input stand-in
XLPB vddl outb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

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
* out's first rise must come between the 1st and 2nd rise of q1b (stage 1 toggles on every
* clk edge, with a delay well under a period); the clk edge that launched q1b's 1st rise
* is then the one that launched out
meas tran tqa2 when v(xa.q1b)=$&vh rise=1 td=$&trel_a
meas tran tqa3 when v(xa.q1b)=$&vh rise=2 td=$&trel_a
meas tran tqb2 when v(xb.q1b)=$&vh rise=1 td=$&trel_b
meas tran tqb3 when v(xb.q1b)=$&vh rise=2 td=$&trel_b
let rst_first_edge_a = (floor((tqa2 - tca1) / tck) + 1) * (tqa2 lt toa1) * (toa1 lt tqa3)
let rst_first_edge_b = (floor((tqb2 - tcb1) / tck) + 1) * (tqb2 lt tob1) * (tob1 lt tqb3)
let rst_delay_a_ps = 1e12 * (toa1 - tca1 - (rst_first_edge_a - 1) * tck)
let rst_delay_b_ps = 1e12 * (tob1 - tcb1 - (rst_first_edge_b - 1) * tck)
* division over the last 32 clk periods (8 out periods)
let tw = tstop - 32 * tck
meas tran to1 when v(outa)=$&vh rise=1 td=$&tw
meas tran to2 when v(outa)=$&vh rise=7 td=$&tw
let div4_ratio = (to2 - to1) / (6 * tck)
let ia = -i(vdda)
meas tran iaavg avg ia from=$&tw to=$&tstop
let div4_power_uw = 1e6 * vsup * iaavg
echo "div4_ratio = $&div4_ratio"
echo "rst_out_max_mv = $&rst_out_max_mv"
echo "rst_first_edge_a = $&rst_first_edge_a"
echo "rst_first_edge_b = $&rst_first_edge_b"
echo "rst_delay_a_ps = $&rst_delay_a_ps"
echo "rst_delay_b_ps = $&rst_delay_b_ps"
echo "div4_power_uw = $&div4_power_uw"
let vclk = v(clka) - vh
let vout = v(outa) - vh
set wr_singlescale
set wr_vecnames
linearize vclk vout
wrdata div4_tspc.txt vclk vout
.endc
.end
