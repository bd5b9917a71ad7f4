* tb_vwin: window comparator thresholds from a slow ramp of vctrl, up then down.
* vctrl comes from a PWL source through 1 kOhm (the pump and filter drive it in the loop),
* with the top level's 20 fF wire estimate. Each output drives a stand-in of the logic's
* synchroniser input (the D input devices of the kit's flip-flop, as an inverter).
* Prints the four switching points, their distance from 0.3 V and vdd - 0.3 V, the
* hysteresis and the supply power.
.include corners/tt.sp
.include ../circuits/vwin.sp

.param tr=24u
vsup vdd 0 {vdd}
* ramp 0.1 V -> vdd - 0.1 V over tr, hold 0.5 us, back down over tr
vramp vr 0 pwl(0 0.1 0.5u 0.1 {0.5u+tr} {vdd-0.1} {1u+tr} {vdd-0.1} {1u+2*tr} 0.1 {1.5u+2*tr} 0.1)
rramp vr vctrl 1k
Cw_vctrl vctrl 0 20f          $ wire estimate: top-level vctrl route

xwin vdd 0 vctrl vlo vhi vwin

* synchroniser input stand-ins (kit flip-flop D input: 0.42 um nMOS, 0.68 um pMOS)
XLDN1 lo_b vlo 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XLDP1 lo_b vlo vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XLDN2 hi_b vhi 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XLDP2 hi_b vhi vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
Cw_lo vlo 0 10f               $ wire estimate: to the logic block, ~80 um
Cw_hi vhi 0 10f               $ wire estimate: to the logic block, ~80 um

.options method=trap
.control
set num_threads=1
tran 2n 49.5u 0 2n
let vh = v(vdd)[0]/2
* sentinels: a measure that fails leaves its old value
let vwin_lo_fall_v = 1e99
let vwin_lo_rise_v = 1e99
let vwin_hi_rise_v = 1e99
let vwin_hi_fall_v = 1e99
let ivdd = 1e99
* vctrl going up: vlo falls, vhi rises; going down: vhi falls, vlo rises
meas tran vwin_lo_rise_v find v(vctrl) when v(vlo)=$&vh fall=1
meas tran vwin_hi_rise_v find v(vctrl) when v(vhi)=$&vh rise=1
meas tran vwin_hi_fall_v find v(vctrl) when v(vhi)=$&vh fall=1
meas tran vwin_lo_fall_v find v(vctrl) when v(vlo)=$&vh rise=1
meas tran ivdd avg i(vsup) from=0.1u to=0.4u
let vdd_v = v(vdd)[0]
let vwin_lo_err_mv = 1000*(vwin_lo_fall_v - 0.3)
let vwin_lo_hyst_mv = 1000*(vwin_lo_rise_v - vwin_lo_fall_v)
let vwin_hi_err_mv = 1000*(vwin_hi_rise_v - (vdd_v - 0.3))
let vwin_hi_hyst_mv = 1000*(vwin_hi_rise_v - vwin_hi_fall_v)
let vwin_power_uw = -1e6*ivdd*vdd_v
let bad = 0
if vwin_lo_fall_v > 1e98
  let bad = 1
end
if vwin_lo_rise_v > 1e98
  let bad = 1
end
if vwin_hi_rise_v > 1e98
  let bad = 1
end
if vwin_hi_fall_v > 1e98
  let bad = 1
end
if ivdd > 1e98
  let bad = 1
end
if bad > 0
  echo "ERROR: a measure of tb_vwin failed"
end
* static levels: vctrl = 0.1 V (0.4 us) and vctrl = vdd - 0.1 V (just before the way down)
let lo_bot = 1e99
let hi_bot = 1e99
let lo_top = 1e99
let hi_top = 1e99
let ttop = 0.9u + 24u
meas tran lo_bot find v(vlo) at=0.4u
meas tran hi_bot find v(vhi) at=0.4u
meas tran lo_top find v(vlo) at=$&ttop
meas tran hi_top find v(vhi) at=$&ttop
if lo_bot < 0.9*vdd_v | hi_bot > 0.1*vdd_v | lo_top > 0.1*vdd_v | hi_top < 0.9*vdd_v
  echo "ERROR: tb_vwin outputs are not at their rails away from the thresholds"
end
let vwin_err_max_mv = max(abs(vwin_lo_err_mv), abs(vwin_hi_err_mv))
let vwin_lo_rise_err_mv = 1000*(vwin_lo_rise_v - 0.3)
let vwin_hi_fall_err_mv = 1000*(vwin_hi_fall_v - (vdd_v - 0.3))
print vdd_v vwin_lo_fall_v vwin_lo_rise_v vwin_hi_rise_v vwin_hi_fall_v
print vwin_lo_err_mv vwin_lo_hyst_mv vwin_hi_err_mv vwin_hi_hyst_mv vwin_power_uw
print vwin_lo_rise_err_mv vwin_hi_fall_err_mv vwin_err_max_mv
.endc
.end
