* tb_cml2cmos: CML to CMOS at fin/4 = 1.96 GHz: duty, delay, power; and the off state.
* Source: the real chain ahead of it: a tank-like sine at fin (around vdd, 0.35 V peak a
* side, 50 Ohm a side, the top level's 4 fF route) into the first div2_cml, whose outputs
* clock the second div2_cml through the top level's 3 fF route; the second's outputs are
* cml2cmos's real source, with their own edges, level and impedance.
* Load: the real div8_tspc (rstb high) with the top level's 4 fF route.
* Copy B: a second cml2cmos with en low (ibias still fed), its inputs held at the CML
* level (vdd - 0.35 V) through 1.5 kOhm; its own supply and a div8_tspc load.
* Bias: stand-in I_R = (vdd/2) / R_b through an rppd of R_b's unit, as the other decks.
* Figures (over 8 periods of out, from 4 ns, after the AC coupling has settled):
*   c2c_duty_pct        out high time / period, at vdd/2 (8-period mean)
*   c2c_duty_min_pct, c2c_duty_max_pct   the extremes of the 8 periods
*   c2c_in_swing_mv     peak-to-peak of the input pair (d2p - d2n)
*   c2c_delay_r_ps      input (d2p - d2n) rising zero crossing to out rising through vdd/2
*   c2c_delay_f_ps      input falling zero crossing to out falling through vdd/2
*   c2c_rise_ps, c2c_fall_ps   out 20-80 % edges
*   c2c_power_uw        cml2cmos supply power
*   c2c_off_current_na  copy B's cml2cmos supply current, en low
*   c2c_off_out_mv      copy B's out, en low
.include corners/tt.sp
.include ../circuits/div2_cml.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/div8_tspc.sp
.param fin=7.84e9
.param amp=0.35
.csparam fin={fin}
.csparam vsup={vdd}
.csparam tstep={1/(64*fin)}
.csparam tstop={4n+40/fin}

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vddb vddb 0 {vdd}
vdd3b vdd3b 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb ensb 0 0
renb ensb enoff 1k

* bias stand-in: I_R = (vdd/2) / R_b
vmid mid 0 {vdd/2}
XRB mid rbx 0 rppd w=2u l=77.02u
vrb rbx 0 0
F1 vddb ib1 vrb 1
F2 vddb ib2 vrb 1
F3 vddb ib3 vrb 1
F3B vddb ib3b vrb 1

* tank-like source and the first /2
vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50
Cw_tkp inp 0 4f     $ wire estimate: tank route, as the top level
Cw_tkn inn 0 4f     $ wire estimate
X1 vdd1 0 inp inn d1p d1n ib1 en div2_cml
Cw_d1p d1p 0 3f     $ wire estimate: first /2 to the second, as the top level
Cw_d1n d1n 0 3f     $ wire estimate

* copy A: on
X2 vdd2 0 d1p d1n d2p d2n ib2 en div2_cml
X3 vdd3 0 d2p d2n c4 ib3 en cml2cmos
Cw_c4 c4 0 4f       $ wire estimate: cml2cmos to the /8, as the top level
X4 vdd4 0 c4 fb vdd4 div8_tspc

* copy B: en low
vcmb cmb 0 {vdd-0.35}
rcbp cmb d2pb 1.5k
rcbn cmb d2nb 1.5k
X3B vdd3b 0 d2pb d2nb c4b ib3b enoff cml2cmos
Cw_c4b c4b 0 4f     $ wire estimate
X4B vdd4 0 c4b fbb vdd4 div8_tspc

.ic v(x1.mp)={vdd} v(x1.mn)={vdd-0.4} v(x2.mp)={vdd} v(x2.mn)={vdd-0.4}
.options method=trap gminsteps=0

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vh = vsup / 2
let v2 = 0.2 * vsup
let v8 = 0.8 * vsup
let vi = v(d2p) - v(d2n)
let tper = 4 / fin
meas tran vipp pp vi from=4n to=$&tstop
let c2c_in_swing_mv = 1000 * vipp
* eight periods of out from its first rise after 4 ns
let k = 0
let dsum = 0
let dmin = 1
let dmax = 0
let drs = 0
let dfs = 0
while k lt 8
  let kr = k + 1
  meas tran tr when v(c4)=$&vh rise=$&kr td=4n
  meas tran tf when v(c4)=$&vh fall=1 td=$&tr
  let kr2 = 1
  meas tran tr2 when v(c4)=$&vh rise=$&kr2 td=$&tf
  let d = (tf - tr) / (tr2 - tr)
  let dsum = dsum + d
  if d lt dmin
    let dmin = d
  end
  if d gt dmax
    let dmax = d
  end
  let k = k + 1
end
let c2c_duty_pct = 100 * dsum / 8
let c2c_duty_min_pct = 100 * dmin
let c2c_duty_max_pct = 100 * dmax
* delays: the input crossing just before the 4th out rise and fall
meas tran tor when v(c4)=$&vh rise=4 td=4n
let tsr = tor - tper
meas tran tir when vi=0 rise=1 td=$&tsr
meas tran tof when v(c4)=$&vh fall=1 td=$&tor
let tsf = tof - tper
meas tran tif when vi=0 fall=1 td=$&tsf
let c2c_delay_r_ps = 1e12 * ((tor - tir) - tper * floor((tor - tir) / tper))
let c2c_delay_f_ps = 1e12 * ((tof - tif) - tper * floor((tof - tif) / tper))
meas tran t2r when v(c4)=$&v2 rise=1 td=$&tsr
meas tran t8r when v(c4)=$&v8 rise=1 td=$&t2r
meas tran t8f when v(c4)=$&v8 fall=1 td=$&tsf
meas tran t2f when v(c4)=$&v2 fall=1 td=$&t8f
let c2c_rise_ps = 1e12 * (t8r - t2r)
let c2c_fall_ps = 1e12 * (t2f - t8f)
let i3 = -i(vdd3)
meas tran i3avg avg i3 from=4n to=$&tstop
let c2c_power_uw = 1e6 * vsup * i3avg
let i3b = -i(vdd3b)
meas tran i3bavg avg i3b from=4n to=$&tstop
meas tran offout avg v(c4b) from=4n to=$&tstop
let c2c_off_current_na = 1e9 * i3bavg
let c2c_off_out_mv = 1000 * offout
echo "c2c_in_swing_mv = $&c2c_in_swing_mv"
echo "c2c_duty_pct = $&c2c_duty_pct"
echo "c2c_duty_min_pct = $&c2c_duty_min_pct"
echo "c2c_duty_max_pct = $&c2c_duty_max_pct"
echo "c2c_delay_r_ps = $&c2c_delay_r_ps"
echo "c2c_delay_f_ps = $&c2c_delay_f_ps"
echo "c2c_rise_ps = $&c2c_rise_ps"
echo "c2c_fall_ps = $&c2c_fall_ps"
echo "c2c_power_uw = $&c2c_power_uw"
echo "c2c_off_current_na = $&c2c_off_current_na"
echo "c2c_off_out_mv = $&c2c_off_out_mv"
.endc
.end
