* tb_div2_cml: the first divide-by-2 from a tank-like source, loaded by its real next stages.
* Source: a differential sine around vdd, fin and amp (peak a side; 0.35 V is the low end
* of the tank's swing) through 50 Ohm a side, with the top level's tank route (4 fF a side).
* Chain: X1 (the block under test) -> X2 (the second div2_cml, the real next stage, through
* the top level's 3 fF route a side) -> X3 cml2cmos -> X4 div8_tspc (rstb high).
* Bias: a stand-in for the bias block: I_R = (vdd/2) / R_b through an rppd of R_b's unit and
* width (2 um, 10 kOhm at tt), copied by current-controlled sources into each ibias, so I_R
* follows vdd and the rppd corner as the bias block's does.
* Copy X1B: the same block with en low, on its own source, supply and bias copy.
* Each block has its own supply source. The simulator has no noise, so the dividers'
* masters are seeded (.ic): a divider at its balanced operating point would stay there.
* The start check runs with seed=0 and kick=20u: both stages start balanced, and a 0.4 fC
* kick into each output at 1 ns stands for noise.
* Figures (window: from 3 ns to the end, after the AC coupling has settled):
*   div1_ratio, div2_ratio   mean output period / mean input period of X1 and of X2 (2 when
*                            dividing)
*   div1_swing_mv            peak-to-peak of X1's outp (single-ended)
*   div1_cm_mv               mean of X1's outp
*   div1_power_mw, div2_power_mw, c2c_power_mw   mean supply power of X1, X2, X3
*   tank_load_ff             capacitance X1 puts on each input, from the fundamental of its
*                            input current against the input voltage (large signal)
*   div_off_current_na       X1B's supply current with en low
*   div_off_outp_mv, div_off_outn_mv   X1B's outputs with en low (both at vdd)
* Data for benches/div_fmax.py: div2_cml.txt (time, vin, vd1, vd2; differential).
.include corners/tt.sp
.include ../circuits/div2_cml.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/div8_tspc.sp
.param fin=7.84e9
.param amp=0.35
.param rs=50
.param seed=0.4
.param kick=0
.csparam fin={fin}
.csparam vsup={vdd}
.csparam rs={rs}
.csparam tstep={1/(64*fin)}
.csparam tstop={3n+48/fin}

* supplies, one per block
vd1 vdd1 0 {vdd}
vd2 vdd2 0 {vdd}
vd3 vdd3 0 {vdd}
vd4 vdd4 0 {vdd}
vdb vddb 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

* bias stand-in: I_R = (vdd/2) / R_b
vmid mid 0 {vdd/2}
XRB mid rbx 0 rppd w=2u l=77.02u
vrb rbx 0 0
F1 vddb ib1 vrb 1
F2 vddb ib2 vrb 1
F3 vddb ib3 vrb 1
F1B vddb ib1b vrb 1

* tank-like source
vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
rsp sp inp {rs}
rsn sn inn {rs}
Cw_tkp inp 0 4f     $ wire estimate: tank to the divider, as the top level
Cw_tkn inn 0 4f     $ wire estimate

X1 vdd1 0 inp inn d1p d1n ib1 en div2_cml

* copy with en low
vsub vdd1b 0 {vdd}
venb ensb 0 0
renb ensb enoff 1k
vspb spb 0 sin({vdd} {amp} {fin} 0 0 0)
vsnb snb 0 sin({vdd} {amp} {fin} 0 0 180)
rspb spb inpb {rs}
rsnb snb innb {rs}
X1B vdd1b 0 inpb innb d1pb d1nb ib1b enoff div2_cml
Cw_d1p d1p 0 3f     $ wire estimate: first /2 to the second, as the top level
Cw_d1n d1n 0 3f     $ wire estimate
X2 vdd2 0 d1p d1n d2p d2n ib2 en div2_cml
X3 vdd3 0 d2p d2n c4 ib3 en cml2cmos
Cw_c4 c4 0 4f       $ wire estimate: cml2cmos to the /8, as the top level
X4 vdd4 0 c4 fb vdd4 div8_tspc
Cw_fb fb 0 8f       $ wire estimate: /8 output route, as the top level

.ic v(x1.mp)={vdd} v(x1.mn)={vdd-seed} v(x2.mp)={vdd} v(x2.mn)={vdd-seed}

* start without a seed: seed=0 with a small kick
ik1 0 d1p PULSE(0 {kick} 1n 5p 5p 20p 1)
ik2 0 d2p PULSE(0 {kick} 1n 5p 5p 20p 1)
.options method=trap gminsteps=0

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let t0 = 3e-9
let vin = v(inp) - v(inn)
let vd1 = v(d1p) - v(d1n)
let vd2 = v(d2p) - v(d2n)
* periods from rising zero crossings after t0: 16 input periods, 8 of X1, 4 of X2
meas tran ti1 when vin=0 rise=1 td=3n
meas tran ti2 when vin=0 rise=17 td=3n
meas tran ta1 when vd1=0 rise=1 td=3n
meas tran ta2 when vd1=0 rise=9 td=3n
meas tran tb1 when vd2=0 rise=1 td=3n
meas tran tb2 when vd2=0 rise=5 td=3n
let tin = (ti2 - ti1) / 16
let ta = (ta2 - ta1) / 8
let tb = (tb2 - tb1) / 4
let div1_ratio = ta / tin
let div2_ratio = tb / ta
meas tran d1pp pp v(d1p) from=3n to=$&tstop
meas tran d1avg avg v(d1p) from=3n to=$&tstop
let div1_swing_mv = 1000 * d1pp
let div1_cm_mv = 1000 * d1avg
let i1 = -i(vd1)
let i2 = -i(vd2)
let i3 = -i(vd3)
meas tran i1avg avg i1 from=3n to=$&tstop
meas tran i2avg avg i2 from=3n to=$&tstop
meas tran i3avg avg i3 from=3n to=$&tstop
let i1b = -i(vsub)
meas tran i1bavg avg i1b from=3n to=$&tstop
meas tran offp avg v(d1pb) from=3n to=$&tstop
meas tran offn avg v(d1nb) from=3n to=$&tstop
let div_off_current_na = 1e9 * i1bavg
let div_off_outp_mv = 1000 * offp
let div_off_outn_mv = 1000 * offn
let div1_power_mw = 1000 * vsup * i1avg
let div2_power_mw = 1000 * vsup * i2avg
let c2c_power_mw = 1000 * vsup * i3avg
* tank load: fundamental of the current into X1's inp (through rsp, less the route
* estimate's share) against v(inp) - vdd, over the 16 input periods from ti1
let iin = (v(sp) - v(inp)) / rs
let vac = v(inp) - vsup
let w = 2 * 3.14159265358979 * fin
let ic_ = iin * cos(w * time)
let is_ = iin * sin(w * time)
let vc_ = vac * cos(w * time)
let vs_ = vac * sin(w * time)
meas tran qic integ ic_ from=$&ti1 to=$&ti2
meas tran qis integ is_ from=$&ti1 to=$&ti2
meas tran qvc integ vc_ from=$&ti1 to=$&ti2
meas tran qvs integ vs_ from=$&ti1 to=$&ti2
* phasors X = Xc - j Xs; Y = I / V; C = Im(Y) / w, less the 4 fF route estimate
let den = qvc * qvc + qvs * qvs
let yim = (qvc * (0 - qis) - (0 - qvs) * qic) / den
let tank_load_ff = 1e15 * yim / w - 4
echo "div1_ratio = $&div1_ratio"
echo "div2_ratio = $&div2_ratio"
echo "div1_swing_mv = $&div1_swing_mv"
echo "div1_cm_mv = $&div1_cm_mv"
echo "div1_power_mw = $&div1_power_mw"
echo "div2_power_mw = $&div2_power_mw"
echo "c2c_power_mw = $&c2c_power_mw"
echo "tank_load_ff = $&tank_load_ff"
echo "div_off_current_na = $&div_off_current_na"
echo "div_off_outp_mv = $&div_off_outp_mv"
echo "div_off_outn_mv = $&div_off_outn_mv"
set wr_singlescale
set wr_vecnames
linearize vin vd1 vd2
wrdata div2_cml.txt vin vd1 vd2
.endc
.end
