* tb_cp_offset: the static phase offset of the phase detector and pump in lock.
* ref and fb each come from a 50-Ohm pulse source (30 ps edges, 245 MHz) through a ref_buf
* (the reference path's edges). The real pfd drives the real cp (with its ota), whose out
* feeds the real loop filter (lpf.sp) through a 0 V ammeter. vctrl carries what it carries
* in the loop: the filter, the window comparators (vwin.sp) and a stand-in of the
* oscillator's control input (vco_core: XRG, a ~2 kOhm rppd to the varactors' common gate
* node gc, whose ~0.5 pF of gates is a cmim here). A resistor from a source at the
* wanted vctrl holds the filter there: 1 kOhm in the first run of a point (the phase may
* be far from the zero), 10 kOhm in the second (near the zero: vctrl stays within ~2 mV,
* and the ripple decays through about the filter's own resistance; 1 kOhm there moves the
* result by < 1 ps).
* With the phase held, the charge the pump leaves in the filter each reference cycle
* settles as the replica loop settles (~25 cycles at slow); it is taken as the charge
* through the ammeter over the last 6 cycles of a segment (from the charge meter below),
* divided by 6, and the phase error t(fb) - t(ref) is measured at the pfd's inputs (50 %
* crossings).
* For each point (code, vctrl):
*   run 1: fb's source at the last point's offset, 12 cycles: a first guess of the zero
*          from the charge and the code's nominal Icp;
*   run 2: fb's source (two pulse sources in series, the first stopping after nb pulses)
*          3 ps before the guess for nb = 28 cycles (B), then 3 ps after it for nc = 20
*          cycles (C); the replica loop settles within the first few cycles of each.
* The charge is linear in the phase between B and C; the phase at which it is zero is the
* static phase offset in lock (a loop locks there), the charge at zero phase error the
* pump's net charge in a cycle when the edges are aligned.
* Points: codes 0, 8 and 15 (the pump's b1-b3; code 8 = b3) at vctrl 0.3 V, vdd/2 and
* vdd - 0.3 V.
* Prints per point cp_off_pN_code, _vctrl_mv, _offset_ps, _qnet_fc (charge a cycle at
* zero phase error), _gain_ua (d charge / d phase over a cycle: the current the phase
* sees), then cp_offset_ps and cp_qnet_fc (code 8, vdd/2), cp_offset_max_ps (largest
* |offset|) and cp_qnet_max_fc (largest |charge| at zero phase).
.include corners/tt.sp
.include ../circuits/ref_buf.sp
.include ../circuits/pfd.sp
.include ../circuits/ota.sp
.include ../circuits/cp.sp
.include ../circuits/lpf.sp
.include ../circuits/vwin.sp
.param per=4.0816n t0=2n
.csparam vsup={vdd}
.options method=trap gminsteps=0

Vdd vdd 0 {vdd}
Vr sr 0 PULSE(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
Rr sr rin 50
Vf sf 0 PULSE(0 {vdd} {t0} 30p 30p {per/2-30p} {per} 1000)
Vf2 sf2 sf PULSE(0 {vdd} 1 30p 30p {per/2-30p} {per})
Rf sf2 fin 50
XBR vdd 0 rin ref ref_buf
XBF vdd 0 fin fb ref_buf
Cw_ref ref 0 8f               $ wire estimate: ref_buf to the pfd, ~60 um
Cw_fb fb 0 8f                 $ wire estimate: divider to the pfd, ~60 um
Rrs vdd rstb 1k
XP vdd 0 ref fb rstb up upb dn dnb pfd
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate

* the pump: iref from a 60 uA source (stand-in for the bias block's pMOS leg), vmid from
* vdd/2 through 10 kOhm (the bias block's divider), hold low, band bits through 1 kOhm
Iref vdd iref 60u
Vm vm 0 {vdd/2}
Rm vm vmid 10k
Rh 0 hold 1k
Vb1 vb1 0 0
Rb1 vb1 b1 1k
Vb2 vb2 0 0
Rb2 vb2 b2 1k
Vb3 vb3 0 0
Rb3 vb3 b3 1k
XCP vdd 0 up upb dn dnb out iref b1 b2 b3 hold vmid cp
Vmeas out vc 0
* charge meter (bench instrument, outside the cells): the ammeter's current into 1 pF, so
* the charge between two instants is 1 pF times the step of v(qi); the simulator's own
* integration conserves it exactly, where a .meas integral of the large, cancelling up and
* dn pulses between coarse time points is off by ~1 fC a window
Fq 0 qi Vmeas 1
Cq qi 0 1p
Rq qi 0 1T

* vctrl: loop filter, window comparators, oscillator control input (stand-in), wire
Xlpf vc 0 lpf
Xwin vdd 0 vc vlo vhi vwin
XRG vc gc 0 rppd w=0.5u l=3.8u           $ as vco_core's XRG: ~2 kOhm to the varactors' gate node
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the six varactor gates on that node
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route
Vctl vs 0 0.6
Rhold vs vc 10k

.control
set num_threads=1
let vh = vsup/2
let per = 4.0816e-9
let pw = per/2 - 30e-12
let t0 = 2e-9
let n1 = 12
let nb = 28
let nc = 20
let dstep = 6e-12
let icp0 = 366e-6
* windows: the last 6 cycles of each segment; a cycle starts 1 ns before its ref edge
let ta1 = t0 + (n1 - 6)*per - 1e-9
let tb1 = t0 + n1*per - 1e-9
let tab = t0 + (nb - 6)*per - 1e-9
let tbb = t0 + nb*per - 1e-9
let tac = t0 + (nb + nc - 6)*per - 1e-9
let tbc = t0 + (nb + nc)*per - 1e-9
let ts1 = tb1 + 0.1e-9
let ts2 = tbc + 0.1e-9
let bad = 0
let ptbad = 0
* points: code (b1 b2 b3 from it) and vctrl
let npts = 9
let codes = vector(npts)
let vcs = vector(npts)
let k = 0
while k < npts
  let kc = floor(k/3)
  let kv = k - 3*kc
  let codes[k] = 8
  if kc = 1
    let codes[k] = 0
  end
  if kc = 2
    let codes[k] = 15
  end
  let vcs[k] = vsup/2
  if kv = 1
    let vcs[k] = 0.3
  end
  if kv = 2
    let vcs[k] = vsup - 0.3
  end
  let k = k + 1
end
let offs = vector(npts)
let qz = vector(npts)
* kept in the constant plot across runs: last offset, run 1's guess
let sv = vector(2)
let sv[0] = 0
let tf = 0
let tf2 = 0

let k = 0
while k < npts
  let cd = codes[k]
  let c1 = floor(cd/2) - 2*floor(cd/4)
  let c2 = floor(cd/4) - 2*floor(cd/8)
  let c3 = floor(cd/8)
  alter vb1 dc = c1*vsup
  alter vb2 dc = c2*vsup
  alter vb3 dc = c3*vsup
  let vv = vcs[k]
  alter vctl dc = vv
  let ptbad = 0
  * run 1: at the last point's offset, vctrl held through 1 kOhm
  alter rhold = 1k
  let tf = t0 + sv[0]
  alter @vf[pulse] = [ 0 $&vsup $&tf 30p 30p $&pw $&per 1000 ]
  alter @vf2[pulse] = [ 0 $&vsup 1 30p 30p $&pw $&per ]
  tran 2p $&ts1 0 10p
  let q1 = 1e99
  let p1 = 1e99
  let q1a = 1e99
  let q1b = 1e99
  meas tran q1a find v(qi) at=$&ta1
  meas tran q1b find v(qi) at=$&tb1
  if q1a < 1e98 & q1b < 1e98
    let q1 = 1e-12*(q1b - q1a)
  end
  meas tran p1 trig v(ref) val=$&vh td=$&ta1 rise=1 targ v(fb) val=$&vh td=$&ta1 rise=1
  if q1 > 1e98 | p1 > 1e98
    let ptbad = 1
    let sv[1] = sv[0]
  else
    let est = sv[0] - (q1/6)/(icp0*(1 + 0.066*c1 + 0.135*c2 + 0.28*c3))
    if est > 150e-12
      let est = 150e-12
    end
    if est < -150e-12
      let est = -150e-12
    end
    let sv[1] = est
  end
  * run 2: B 3 ps before the guess, C 3 ps after it; vctrl on the filter alone
  alter rhold = 10k
  let tf = t0 + sv[1] - dstep/2
  let tf2 = t0 + nb*per + sv[1] + dstep/2
  alter @vf[pulse] = [ 0 $&vsup $&tf 30p 30p $&pw $&per $&nb ]
  alter @vf2[pulse] = [ 0 $&vsup $&tf2 30p 30p $&pw $&per ]
  tran 2p $&ts2 0 10p
  let qb = 1e99
  let pb = 1e99
  let qc = 1e99
  let pc = 1e99
  let qba = 1e99
  let qbb = 1e99
  let qca = 1e99
  let qcb = 1e99
  meas tran qba find v(qi) at=$&tab
  meas tran qbb find v(qi) at=$&tbb
  meas tran qca find v(qi) at=$&tac
  meas tran qcb find v(qi) at=$&tbc
  if qba < 1e98 & qbb < 1e98
    let qb = 1e-12*(qbb - qba)
  end
  if qca < 1e98 & qcb < 1e98
    let qc = 1e-12*(qcb - qca)
  end
  meas tran pb trig v(ref) val=$&vh td=$&tab rise=1 targ v(fb) val=$&vh td=$&tab rise=1
  meas tran pc trig v(ref) val=$&vh td=$&tac rise=1 targ v(fb) val=$&vh td=$&tac rise=1
  if qb > 1e98 | pb > 1e98 | qc > 1e98 | pc > 1e98
    let ptbad = 1
  end
  if ptbad = 0
    if abs(pc - pb) < 1e-12
      let ptbad = 1
    end
  end
  if ptbad = 0
    let gain = (qc - qb)/6/(pc - pb)
    let offs[k] = pb - (qb/6)/gain
    let qz[k] = qb/6 - gain*pb
    let sv[0] = offs[k]
    let n = k + 1
    let p_code = cd
    let p_vc = 1000*vv
    let p_off = 1e12*offs[k]
    let p_q = 1e15*qz[k]
    let p_g = 1e6*gain
    echo "cp_off_p{$&n}_code = $&p_code"
    echo "cp_off_p{$&n}_vctrl_mv = $&p_vc"
    echo "cp_off_p{$&n}_offset_ps = $&p_off"
    echo "cp_off_p{$&n}_qnet_fc = $&p_q"
    echo "cp_off_p{$&n}_gain_ua = $&p_g"
  else
    let bad = 1
  end
  let k = k + 1
end
let cp_offset_ps = 1e12*offs[0]
let cp_qnet_fc = 1e15*qz[0]
let cp_offset_max_ps = 1e12*vecmax(abs(offs))
let cp_qnet_max_fc = 1e15*vecmax(abs(qz))
if bad > 0
  echo "ERROR: a measure of tb_cp_offset failed"
else
  echo "cp_offset_ps = $&cp_offset_ps"
  echo "cp_qnet_fc = $&cp_qnet_fc"
  echo "cp_offset_max_ps = $&cp_offset_max_ps"
  echo "cp_qnet_max_fc = $&cp_qnet_max_fc"
end
.endc
.end
