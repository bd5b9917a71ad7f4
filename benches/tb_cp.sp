* tb_cp: the pump deck of design review DR-5.
* The pump's out is held at vctrl by a source through 50 Ohm, with the loop filter, the
* window comparators and a varactor-gate stand-in on that node; a 0 V ammeter between the
* pump's pin and the node takes the charge of each window. up/upb and dn/dnb come as real
* edges (40 ps ramps through 150 Ohm, the pfd's output stage) in isolated windows of
* 0.4 ns and 1.2 ns, on a 4 ns frame:
*   both on (8 ns, 16 ns)   charge = (Iup - Idn) * w + switching charge
*   up only (24 ns, 56 ns)  charge =  Iup * w        + switching charge
*   dn only (88 ns, 120 ns) charge = -Idn * w        + switching charge
* The difference of the two widths removes the switching charge. Icp is Iup from the
* up-only pair; the up/dn mismatch is taken from the both-on pair, as in lock, where the
* two overlap and the dump node stays quiet (a single-sided window moves the dump node by
* Icp * w / 4.7 pF, and the replica loop's proportional path then adds to the dn current:
* the dn-only pair shows that, it is printed but not used).
* iref comes from a 60 uA source (stand-in for the bias block's pMOS leg); vmid from
* vdd/2 through 10 kOhm (the bias block's divider).
* Runs: vctrl from 0.3 V to vdd - 0.3 V in 8 steps at code 0; codes 0-7 at vdd/2; hold
* high (the holding source lifted) with the same windows.
* Prints per point cp_vN_* (N = 1..9), then cp_icp_code0..7_ua, cp_mismatch_max_pct,
* cp_droop_lo_pct, cp_droop_hi_pct, cp_droop_max_pct, cp_qsw_max_fc (switching charge of
* a 0.4 ns both-on window), cp_hold_dev_mv, cp_hold_dc_mv, cp_power_uw (code 0, idle).
.include corners/tt.sp
.include ../circuits/ota.sp
.include ../circuits/cp.sp
.include ../circuits/lpf.sp
.include ../circuits/vwin.sp
.param vhi={vdd} vc0={vdd/2}
.csparam vsup={vdd}
.options method=trap gminsteps=0

Vdd vdd 0 {vdd}
* the window comparators and the varactor stand-in on a supply of their own (power figure)
Vddw vddw 0 {vdd}
Iref vdd iref 60u
Vm vm 0 {vdd/2}
Rm vm vmid 10k
Vh vh 0 0
Rh vh hold 1k
Vb1 vb1 0 0
Rb1 vb1 b1 1k
Vb2 vb2 0 0
Rb2 vb2 b2 1k
Vb3 vb3 0 0
Rb3 vb3 b3 1k

* window edges, 40 ps ramps
Vup sup 0 PWL(0 0 8n 0 8.04n {vhi} 8.4n {vhi} 8.44n 0 16n 0 16.04n {vhi} 17.2n {vhi} 17.24n 0
+ 24n 0 24.04n {vhi} 24.4n {vhi} 24.44n 0 56n 0 56.04n {vhi} 57.2n {vhi} 57.24n 0)
Vupb supb 0 PWL(0 {vhi} 8n {vhi} 8.04n 0 8.4n 0 8.44n {vhi} 16n {vhi} 16.04n 0 17.2n 0 17.24n {vhi}
+ 24n {vhi} 24.04n 0 24.4n 0 24.44n {vhi} 56n {vhi} 56.04n 0 57.2n 0 57.24n {vhi})
Vdn sdn 0 PWL(0 0 8n 0 8.04n {vhi} 8.4n {vhi} 8.44n 0 16n 0 16.04n {vhi} 17.2n {vhi} 17.24n 0
+ 88n 0 88.04n {vhi} 88.4n {vhi} 88.44n 0 120n 0 120.04n {vhi} 121.2n {vhi} 121.24n 0)
Vdnb sdnb 0 PWL(0 {vhi} 8n {vhi} 8.04n 0 8.4n 0 8.44n {vhi} 16n {vhi} 16.04n 0 17.2n 0 17.24n {vhi}
+ 88n {vhi} 88.04n 0 88.4n 0 88.44n {vhi} 120n {vhi} 120.04n 0 121.2n 0 121.24n {vhi})
Rup sup up 150
Rupb supb upb 150
Rdn sdn dn 150
Rdnb sdnb dnb 150

XCP vdd 0 up upb dn dnb out iref b1 b2 b3 hold vmid cp
Vmeas out vc 0
Vctl vs 0 {vc0}
Rctl vs vc 50
Xlpf vc 0 lpf
Xwin vddw 0 vc vlo vhi vwin
* varactor gates on vctrl (stand-in until the oscillator exists): 10 um x 1 um of pMOS gate
XMVAR 0 vc 0 vddw sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route

.control
set num_threads=1
let w1 = 0.4e-9
let w2 = 1.2e-9
let bad = 0
let ptbad = 0
let npts = 9
let vlist = vector(npts)
let icpv = vector(npts)
let misv = vector(npts)
let qswv = vector(npts)
let kc = 0
let icpc = vector(8)
let hd = vector(2)
let k = 0
while k < npts
  let vlist[k] = 0.3 + k*(vsup - 0.6)/(npts - 1)
  let k = k + 1
end

* ---- vctrl sweep at code 0
let k = 0
while k < npts
  let vv = vlist[k]
  alter vctl dc = vv
  tran 5p 140n 0 20p
  let qa = 1e99
  let qb = 1e99
  let qc = 1e99
  let qd = 1e99
  let qe = 1e99
  let qf = 1e99
  meas tran qa integ i(vmeas) from=7.8n to=10n
  meas tran qb integ i(vmeas) from=15.8n to=18.8n
  meas tran qc integ i(vmeas) from=23.8n to=26n
  meas tran qd integ i(vmeas) from=55.8n to=58.8n
  meas tran qe integ i(vmeas) from=87.8n to=90n
  meas tran qf integ i(vmeas) from=119.8n to=122.8n
  let ptbad = 0
  if qa > 1e98 | qb > 1e98 | qc > 1e98 | qd > 1e98 | qe > 1e98 | qf > 1e98
    let bad = 1
    let ptbad = 1
  end
  let iup = (qd - qc)/(w2 - w1)
  let idn1 = -(qf - qe)/(w2 - w1)
  let idiff = (qb - qa)/(w2 - w1)
  let icpv[k] = iup
  let misv[k] = 100*idiff/iup
  let qswv[k] = qa - idiff*w1
  let n = k + 1
  let p_vctrl_mv = 1000*vv
  let p_iup_ua = 1e6*iup
  let p_idn_single_ua = 1e6*idn1
  let p_mismatch_pct = misv[k]
  let p_qsw_fc = 1e15*qswv[k]
  if ptbad = 0
    echo "cp_v{$&n}_vctrl_mv = $&p_vctrl_mv"
    echo "cp_v{$&n}_icp_ua = $&p_iup_ua"
    echo "cp_v{$&n}_idn_single_ua = $&p_idn_single_ua"
    echo "cp_v{$&n}_mismatch_pct = $&p_mismatch_pct"
    echo "cp_v{$&n}_qsw_fc = $&p_qsw_fc"
  end
  let k = k + 1
end
let imid = icpv[4]
let cp_droop_lo_pct = 100*(icpv[0]/imid - 1)
let cp_droop_hi_pct = 100*(icpv[npts-1]/imid - 1)
let cp_droop_max_pct = 100*vecmax(abs(icpv/imid - 1))
let cp_mismatch_max_pct = vecmax(abs(misv))
let cp_qsw_max_fc = 1e15*vecmax(abs(qswv))
let cp_icp_mid_ua = 1e6*imid
if bad = 0
  echo "cp_icp_mid_ua = $&cp_icp_mid_ua"
  echo "cp_mismatch_max_pct = $&cp_mismatch_max_pct"
  echo "cp_droop_lo_pct = $&cp_droop_lo_pct"
  echo "cp_droop_hi_pct = $&cp_droop_hi_pct"
  echo "cp_droop_max_pct = $&cp_droop_max_pct"
  echo "cp_qsw_max_fc = $&cp_qsw_max_fc"
end

* ---- codes 0-7 at vdd/2
alter vctl dc = vlist[4]
let kc = 0
while kc < 8
  let c1 = kc - 2*floor(kc/2)
  let c2 = floor(kc/2) - 2*floor(kc/4)
  let c3 = floor(kc/4)
  alter vb1 dc = c1*vsup
  alter vb2 dc = c2*vsup
  alter vb3 dc = c3*vsup
  tran 5p 60n 0 20p
  let qc = 1e99
  let qd = 1e99
  meas tran qc integ i(vmeas) from=23.8n to=26n
  meas tran qd integ i(vmeas) from=55.8n to=58.8n
  let ptbad = 0
  if qc > 1e98 | qd > 1e98
    let bad = 1
    let ptbad = 1
  end
  let icpc[kc] = (qd - qc)/(w2 - w1)
  let p_icp_ua = 1e6*icpc[kc]
  let p_ratio = icpc[kc]/icpc[0]
  if ptbad = 0
    echo "cp_icp_code{$&kc}_ua = $&p_icp_ua"
    echo "cp_icp_code{$&kc}_ratio = $&p_ratio"
  end
  let kc = kc + 1
end
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0

* ---- hold high: the pump stops and out goes to vmid (the holding source lifted)
alter rctl = 1e12
alter vh dc = vsup
tran 5p 140n 0 20p
let hdev = 1e99
let hdc = 1e99
let ivdd = 1e99
let hmin = 1e99
let vdev = v(vc) - v(vmid)
meas tran hdev max vdev from=7n to=140n
meas tran hmin min vdev from=7n to=140n
meas tran hdc find vdev at=139n
meas tran ivdd avg i(vdd) from=1n to=7n
if hdev > 1e98 | hmin > 1e98 | hdc > 1e98 | ivdd > 1e98
  let bad = 1
end
let hd[0] = abs(hdev)
let hd[1] = abs(hmin)
let cp_hold_dev_mv = 1000*vecmax(hd)
let cp_hold_dc_mv = 1000*hdc
let cp_power_uw = -1e6*ivdd*vsup
if bad > 0
  echo "ERROR: a measure of tb_cp failed"
else
  echo "cp_hold_dev_mv = $&cp_hold_dev_mv"
  echo "cp_hold_dc_mv = $&cp_hold_dc_mv"
  echo "cp_power_uw = $&cp_power_uw"
end
.endc
.end
