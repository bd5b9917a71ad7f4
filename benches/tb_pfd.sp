* tb_pfd: the phase-frequency detector into the real pump
.include corners/tt.sp
.include ../circuits/ref_buf.sp
.include ../circuits/pfd.sp
.include ../circuits/ota.sp
.include ../circuits/cp.sp
.include ../circuits/lpf.sp
.param per=4.0816n t0=2n dt=0
.csparam vsup={vdd}
.options method=trap gminsteps=0

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddr vddr 0 {vdd}
Vr sr 0 PULSE(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
Rr sr rin 50
Vf sf 0 PULSE(0 {vdd} {t0+dt} 30p 30p {per/2-30p} {per})
Rf sf fin 50
XBR vddr 0 rin ref ref_buf
XBF vddr 0 fin fb ref_buf
Cw_ref ref 0 8f               $ wire estimate: ref_buf to the pfd, ~60 um
Cw_fb fb 0 8f                 $ wire estimate: divider to the pfd, ~60 um
Vrs srs 0 PWL(0 {vdd} 100n {vdd})
Rrs srs rstb 1k
XP vddp 0 ref fb rstb up upb dn dnb pfd
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate
Iref vdd iref 60u
Vm vmid 0 {vdd/2}
XCP vdd 0 up upb dn dnb vc iref 0 0 0 0 vmid cp
Vctl vs 0 {vdd/2}
Rctl vs vc 50
Xlpf vc 0 lpf

.control
set num_threads=1
let vh = vsup/2
let per = 4.0816e-9
let t0 = 2e-9
let bad = 0
let ptbad = 0
let np = 15
let dts = vector(np)
let dts[0] = -1000e-12
let dts[1] = -500e-12
let dts[2] = -200e-12
let dts[3] = -100e-12
let dts[4] = -50e-12
let dts[5] = -20e-12
let dts[6] = -10e-12
let dts[7] = 0
let dts[8] = 10e-12
let dts[9] = 20e-12
let dts[10] = 50e-12
let dts[11] = 100e-12
let dts[12] = 200e-12
let dts[13] = 500e-12
let dts[14] = 1000e-12
let netv = vector(np)
let linv = vector(np)
let k = 0
let wu = 0
let wd = 0
let td5 = t0 + 4*per - 1.5e-9
let tr5 = t0 + 4*per
let res = vector(8)
let linw = vector(7)
let j = 0
let tf = 0
* DR-8 run: rstb falls 1 ns before the ref edge of cycle 2, rises 0.5 ns after that of cycle 6
let tlo = t0 + 2*per - 1e-9
let thi = t0 + 6*per + 0.5e-9
let tlo2 = tlo + 50e-12
let thi2 = thi + 50e-12
let ta = tlo + 0.5e-9
let tb = t0 + 7*per - 0.3e-9
let td7 = t0 + 7*per - 1e-9

* blind-time search (kept in the constant plot across runs)
let blind = vector(2)
let wa = t0 + 2.5*per
let wb = t0 + 3.5*per
let ts3 = t0 + 3.5*per + 0.1e-9
let step = 50e-12
let role = 0
let lo = 0
let hi = 0
let dd = 0
let nrun = 0
let tlead = 0
let tlag = 0
let au = 0
let ad = 0
let seen = 0

* ---- run 1: fb late by dt (dt > 0: ref leads), widths of up and dn in the fifth cycle
while k < np
  let dtk = dts[k]
  let tf = t0 + dtk
  alter @vf[pulse] = [ 0 $&vsup $&tf 30p 30p 2.011e-9 $&per ]
  tran 2p 24n 0 10p
  let wu = 1e99
  let wd = 1e99
  meas tran wu trig v(up) val=$&vh td=$&td5 rise=1 targ v(up) val=$&vh td=$&td5 fall=1
  meas tran wd trig v(dn) val=$&vh td=$&td5 rise=1 targ v(dn) val=$&vh td=$&td5 fall=1
  let ptbad = 0
  if wu > 1e98 | wd > 1e98
    let bad = 1
    let ptbad = 1
  end
  let netv[k] = wu - wd
  let linv[k] = abs(netv[k] - dtk)
  let n = k + 1
  let p_dt = 1e12*dtk
  let p_up = 1e12*wu
  let p_dn = 1e12*wd
  let p_net = 1e12*netv[k]
  if ptbad = 0
    echo "pfd_p{$&n}_dt_ps = $&p_dt"
    echo "pfd_p{$&n}_up_ps = $&p_up"
    echo "pfd_p{$&n}_dn_ps = $&p_dn"
    echo "pfd_p{$&n}_net_ps = $&p_net"
  end
  if k eq 7
    * dt = 0: reset pulse, delays, skews, power
    let res[0] = 0.5*(wu + wd)
    let dru = 1e99
    let dfd = 1e99
    let sku = 1e99
    let skd = 1e99
    let ip = 1e99
    let tfb = tr5 + dtk
    meas tran dru trig v(sr) val=$&vh td=$&td5 rise=1 targ v(up) val=$&vh td=$&td5 rise=1
    meas tran dfd trig v(sf) val=$&vh td=$&td5 rise=1 targ v(dn) val=$&vh td=$&td5 rise=1
    meas tran sku trig v(up) val=$&vh td=$&td5 rise=1 targ v(upb) val=$&vh td=$&td5 fall=1
    meas tran skd trig v(dn) val=$&vh td=$&td5 rise=1 targ v(dnb) val=$&vh td=$&td5 fall=1
    meas tran ip avg i(vddp) from=$&td5 to=23n
    if dru > 1e98 | dfd > 1e98 | sku > 1e98 | skd > 1e98 | ip > 1e98
      let bad = 1
    end
    let res[1] = dru
    let res[2] = dfd
    let res[3] = sku
    let res[4] = skd
    let res[5] = -ip*vsup
  end
  let k = k + 1
end
let pfd_reset_ps = 1e12*res[0]
let pfd_delay_ref_up_ps = 1e12*res[1]
let pfd_delay_fb_dn_ps = 1e12*res[2]
let pfd_skew_up_ps = 1e12*res[3]
let pfd_skew_dn_ps = 1e12*res[4]
let pfd_power_uw = 1e6*res[5]
let j = 0
while j < 7
  let linw[j] = linv[j+4]
  let j = j + 1
end
let pfd_lin_err_max_ps = 1e12*vecmax(linw)
let pfd_net_p10_ps = 1e12*netv[8]
let pfd_net_m10_ps = 1e12*netv[6]
* dead zone: the two branches' offsets from net = dt, at 10 and 20 ps either side
let bpos = 0.5*(netv[8] - dts[8] + netv[9] - dts[9])
let bneg = 0.5*(netv[6] - dts[6] + netv[5] - dts[5])
let pfd_dead_zone_ps = 1e12*(bneg - bpos)
if bad = 0
  echo "pfd_reset_ps = $&pfd_reset_ps"
  echo "pfd_lin_err_max_ps = $&pfd_lin_err_max_ps"
  echo "pfd_net_p10_ps = $&pfd_net_p10_ps"
  echo "pfd_net_m10_ps = $&pfd_net_m10_ps"
  echo "pfd_dead_zone_ps = $&pfd_dead_zone_ps"
  echo "pfd_delay_ref_up_ps = $&pfd_delay_ref_up_ps"
  echo "pfd_delay_fb_dn_ps = $&pfd_delay_fb_dn_ps"
  echo "pfd_skew_up_ps = $&pfd_skew_up_ps"
  echo "pfd_skew_dn_ps = $&pfd_skew_dn_ps"
  echo "pfd_power_uw = $&pfd_power_uw"
end

* ---- run 2: DR-8, rstb low over cycles 2-6 with fb 0.3 ns late, released while ref is high
* Read the highest up and dn and the lowest upb and dnb from 0.5 ns after rstb falls to the
* end of cycle 6, then the first up pulse after the release.
let tf = t0 + 0.3e-9
alter @vf[pulse] = [ 0 $&vsup $&tf 30p 30p 2.011e-9 $&per ]
alter @vrs[pwl] = [ 0 $&vsup $&tlo $&vsup $&tlo2 0 $&thi 0 $&thi2 $&vsup ]
tran 2p 36n 0 10p
let m1 = 1e99
let m2 = 1e99
let m3 = 1e99
let m4 = 1e99
let wk = 1e99
meas tran m1 max v(up) from=$&ta to=$&tb
meas tran m2 max v(dn) from=$&ta to=$&tb
meas tran m3 min v(upb) from=$&ta to=$&tb
meas tran m4 min v(dnb) from=$&ta to=$&tb
meas tran wk trig v(up) val=$&vh td=$&td7 rise=1 targ v(up) val=$&vh td=$&td7 fall=1
if m1 > 1e98 | m2 > 1e98 | m3 > 1e98 | m4 > 1e98 | wk > 1e98
  let bad = 1
end
let pfd_dr8_up_max_mv = 1000*m1
let pfd_dr8_dn_max_mv = 1000*m2
let pfd_dr8_upb_min_mv = 1000*m3
let pfd_dr8_dnb_min_mv = 1000*m4
let pfd_wake_up_ps = 1e12*wk
if bad = 0
  echo "pfd_dr8_up_max_mv = $&pfd_dr8_up_max_mv"
  echo "pfd_dr8_dn_max_mv = $&pfd_dr8_dn_max_mv"
  echo "pfd_dr8_upb_min_mv = $&pfd_dr8_upb_min_mv"
  echo "pfd_dr8_dnb_min_mv = $&pfd_dr8_dnb_min_mv"
  echo "pfd_wake_up_ps = $&pfd_wake_up_ps"
end

* ---- run 3: blind time after a reset
* One side leads by a period less d, so the other side's edge completes a pair and the
* leading side's next edge comes d later. A missed edge flips the detector into pulses of
* the other sign for good, so the sign of up less dn over cycle 3 shows whether it was
* seen. d is stepped by 50 ps from 20 ps until the edge is seen, then bisected to 2 ps.
* rstb is held low until 1 ns, so every run starts with both sides clear.
alter @vrs[pwl] = [ 0 0 1e-9 0 1.05e-9 $&vsup 100e-9 $&vsup ]
let role = 0
while role < 2
  let lo = 0
  let hi = 0
  let dd = 20e-12
  let nrun = 0
  while nrun < 40
    let tlead = t0
    let tlag = t0 + per - dd
    if role = 0
      alter @vr[pulse] = [ 0 $&vsup $&tlead 30p 30p 2.011e-9 $&per ]
      alter @vf[pulse] = [ 0 $&vsup $&tlag 30p 30p 2.011e-9 $&per ]
    else
      alter @vf[pulse] = [ 0 $&vsup $&tlead 30p 30p 2.011e-9 $&per ]
      alter @vr[pulse] = [ 0 $&vsup $&tlag 30p 30p 2.011e-9 $&per ]
    end
    tran 2p $&ts3 0 10p
    let au = 1e99
    let ad = 1e99
    meas tran au avg v(up) from=$&wa to=$&wb
    meas tran ad avg v(dn) from=$&wa to=$&wb
    if au > 1e98 | ad > 1e98
      let bad = 1
      break
    end
    let seen = 0
    if role = 0 & au > ad
      let seen = 1
    end
    if role = 1 & ad > au
      let seen = 1
    end
    if seen = 1
      let hi = dd
    else
      let lo = dd
    end
    * step up until the first seen edge, then halve the bracket
    if hi = 0
      let dd = dd + step
      if dd > 1.2e-9
        break
      end
    else
      if lo = 0
        break
      end
      if hi - lo < 2.1e-12
        break
      end
      let dd = 0.5*(lo + hi)
    end
    let nrun = nrun + 1
  end
  if hi = 0 | lo = 0
    let bad = 1
  end
  let blind[role] = hi
  let role = role + 1
end
let pfd_blind_ps = 1e12*blind[0]
let pfd_blind_fb_ps = 1e12*blind[1]
if bad > 0
  echo "ERROR: a measure of tb_pfd failed"
else
  echo "pfd_blind_ps = $&pfd_blind_ps"
  echo "pfd_blind_fb_ps = $&pfd_blind_fb_ps"
end
.endc
.end
