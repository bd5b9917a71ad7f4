* tb_bias: I_R and vmid, start-up from en, stop on en low, and each output's current at
* the ends of its compliance window (0.35 V and vdd - 0.3 V).
* en comes from a logic-like source (50 ps edges) through 1 kOhm. Each output sinks into a
* diode-connected nMOS like its user's bias input: copies of the pump's diode (15 um /
* 0.5 um, three fingers) on iref and of out_buf's (4 um / 0.5 um) on ib_buf, the ota's
* (8 um / 1 um, two fingers) on the others until their blocks exist,
* through a level-shift source vsh_k that is 0 V except in the compliance sweeps, where
* it moves the output from 0.35 V to vdd - 0.3 V while the diode still takes the current.
.include corners/tt.sp
.include ../circuits/ota.sp
.include ../circuits/bias.sp

.param ten=20n
.param toff=1.2u
vsup vdd 0 {vdd}
ven ens 0 pulse(0 {vdd} {ten} 50p 50p {toff-ten} 10u)
ren ens en 1k

* outputs o1..o6: iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf
xb vdd 0 en o1 o2 o3 o4 o5 o6 vmid bias

.subckt ldiode d vss
XM d d vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends ldiode
vsh1 o1 l1 0
vsh2 o2 l2 0
vsh3 o3 l3 0
vsh4 o4 l4 0
vsh5 o5 l5 0
vsh6 o6 l6 0
XL1 l1 l1 0 0 sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xl2 l2 0 ldiode
xl3 l3 0 ldiode
xl4 l4 0 ldiode
xl5 l5 0 ldiode
XL6 l6 l6 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw1 o1 0 30f       $ wire estimate: route to the pump, ~250 um
Cw2 o2 0 30f     $ wire estimate: route to the oscillator, ~250 um
Cw3 o3 0 30f    $ wire estimate: route to the first divider, ~250 um
Cw4 o4 0 30f    $ wire estimate: route to the second divider, ~250 um
Cw5 o5 0 30f     $ wire estimate: route to cml2cmos, ~250 um
Cw6 o6 0 30f     $ wire estimate: route to the output buffer, ~250 um

.options method=trap
.control
set num_threads=1
let vdd_v = 1e99
let t_en = 1e99
* ---- transient: start on en, stop on en low
tran 0.2n 1.5u 0 0.2n
let vdd_v = v(vdd)[0]
let vh = vdd_v/2
meas tran t_en when v(en)=$&vh rise=1
let iout = i(vsh1)
let tt_ = time
let n = length(tt_)
* final value: mean of the last 50 ns before en falls
let ifin = 1e99
meas tran ifin avg i(vsh1) from=1.1u to=1.15u
* settling: last time before en falls that iref is more than 1 % from the final value
let tset = 1e99
let k = 0
while k < n
  if tt_[k] < 1.15u
    if abs(iout[k] - ifin) > 0.01*abs(ifin)
      let tset = tt_[k]
    end
  end
  let k = k + 1
end
let bias_startup_ns = (tset - t_en)*1e9
let ipk = 1e99
meas tran ipk max i(vsh1) from=20n to=1.15u
let bias_overshoot_pct = 100*(ipk/ifin - 1)
* after en falls: currents stopped, vmid still at vdd/2
let ioff = 1e99
let vmid_off = 1e99
meas tran ioff avg i(vsh1) from=1.45u to=1.5u
meas tran vmid_off avg v(vmid) from=1.45u to=1.5u
let bias_off_iref_na = ioff*1e9
let vmid_off_err_mv = 1000*(vmid_off - vh)
if t_en > 1e98
  echo "ERROR: tb_bias found no en edge"
end
if tset > 1e98
  echo "ERROR: tb_bias start-up never left its final value (no start?)"
end
if ifin > 1e98
  echo "ERROR: tb_bias measure failed: ifin"
end
if ipk > 1e98
  echo "ERROR: tb_bias measure failed: ipk"
end
if ioff > 1e98
  echo "ERROR: tb_bias measure failed: ioff"
end
if vmid_off > 1e98
  echo "ERROR: tb_bias measure failed: vmid_off"
end
print bias_startup_ns bias_overshoot_pct bias_off_iref_na vmid_off_err_mv

* ---- operating point with en high
alter ven dc = $&vdd_v
alter @ven[pulse] = [ $&vdd_v $&vdd_v 0 50p 50p 1u 2u ]
op
let bias_ir_ua = 1e6*@n.xb.xmr.nsg13_lv_pmos[ids]
let bias_ir_rel_nom = bias_ir_ua/60
let bias_vmid_v = v(vmid)
let bias_vmid_err_mv = 1000*(v(vmid) - vdd_v/2)
let bias_x_err_mv = 1000*(v(xb.x) - v(vmid))
let bias_supply_ua = -1e6*i(vsup)
let bias_iout1_ua = 1e6*i(vsh1)
let bias_iout2_ua = 1e6*i(vsh2)
let bias_iout3_ua = 1e6*i(vsh3)
let bias_iout4_ua = 1e6*i(vsh4)
let bias_iout5_ua = 1e6*i(vsh5)
let bias_iout6_ua = 1e6*i(vsh6)
let bias_vout_v = v(o1)
let bias_own_uw = vdd_v*(bias_supply_ua - bias_iout1_ua - bias_iout2_ua - bias_iout3_ua - bias_iout4_ua - bias_iout5_ua - bias_iout6_ua)
let bias_ota_ibias_ua = 1e6*@n.xb.xota.xmb0.nsg13_lv_nmos[ids]
print bias_ir_ua bias_ir_rel_nom bias_vmid_v bias_vmid_err_mv bias_x_err_mv bias_vout_v
print bias_iout1_ua bias_iout2_ua bias_iout3_ua bias_iout4_ua bias_iout5_ua bias_iout6_ua
print bias_supply_ua bias_own_uw bias_ota_ibias_ua

* ---- compliance: each output swept from 0.35 V to vdd - 0.3 V by its level shift
* each sweep makes a new plot: carry the figures across as variables
let vtop = vdd_v - 0.3
let ir = bias_ir_ua*1e-6
set vtop = "$&vtop"
set irv = "$&ir"
set cmin = 1e99
set cmax = -1e99
foreach k 1 2 3 4 5 6
  dc vsh$k -0.3 0.7 0.005
  let vo = v(o$k)
  let io = i(vsh$k)
  let cilo = 1e99
  let cihi = 1e99
  meas dc cilo find io when vo=0.35
  meas dc cihi find io when vo=$vtop
  if cilo > 1e98
    echo "ERROR: tb_bias compliance sweep of output $k never reached 0.35 V"
  end
  if cihi > 1e98
    echo "ERROR: tb_bias compliance sweep of output $k never reached vdd - 0.3 V"
  end
  let rlo = cilo/$irv
  let rhi = cihi/$irv
  echo "compliance output $k: I(0.35 V)/I_R = $&rlo, I(vdd - 0.3 V)/I_R = $&rhi"
  let cmn = $cmin
  let cmx = $cmax
  if rlo < cmn
    let cmn = rlo
  end
  if rhi < cmn
    let cmn = rhi
  end
  if rlo > cmx
    let cmx = rlo
  end
  if rhi > cmx
    let cmx = rhi
  end
  set cmin = "$&cmn"
  set cmax = "$&cmx"
end
let bias_compliance_min_pct = 100*($cmin - 1)
let bias_compliance_max_pct = 100*($cmax - 1)
print bias_compliance_min_pct bias_compliance_max_pct
.endc
.end
