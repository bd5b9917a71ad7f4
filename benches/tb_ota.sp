* tb_ota: the ota open loop across its input common-mode range.
* ibias sinks 60 uA from a current source (stand-in for the bias block's pMOS leg). inn
* sits at the common mode vcm (source through 1 kOhm); inp = vcm + the input that holds out
* at vout0 = 0.6 V, the level both users hold it at (the pump's trim gate, the bias block's
* pMOS gate). That input comes from a bench fixture: a controlled source on out - vout0
* through a 1 GH choke into a 1 F capacitor, so it acts at DC only and the loop is open for
* the ac analysis (> 1 Hz). out is loaded with 1 pF.
* Sweep vcm from 0.3 V to vdd - 0.3 V in 8 steps; at each: input offset (the input that
* holds out at vout0), dc gain, unity-gain frequency and phase margin.
* Figures: ota_pN_* per point, ota_gain_min_db (the lowest dc gain over the window),
* ota_gain_lo_db (vcm = 0.3 V), ota_gain_mid_db (vdd/2), ota_gain_hi_db (vdd - 0.3 V),
* ota_offset_max_mv (largest |offset| over the window), ota_ugf_mid_mhz, ota_pm_mid_deg,
* ota_ugf_min_mhz, ota_power_uw (vdd/2, ibias's 60 uA included).
.include corners/tt.sp
.include ../circuits/ota.sp
.param vcm=0.6 vout0=0.6
.csparam vsup={vdd}
.options method=trap

Vdd vdd 0 {vdd}
Ib vdd ib 60u
XO vdd 0 inp inn out ib ota
Vcm cm 0 {vcm}
Rinn cm inn 1k
* fixture: inp = vcm + (vout0 - out), at DC only
Vref ref 0 {vout0}
Efb x 0 ref out 1
Lfb x y 1G
Cfb y 0 1
Einp p1 cm y 0 1
Vac p2 p1 0 ac 1
Rinp p2 inp 1k
Cl out 0 1p

.control
set num_threads=1
let bad = 0
let ptbad = 0
let npts = 9
let gv = vector(npts)
let ov = vector(npts)
let uv = vector(npts)
let pv = vector(npts)
let vv = 0
let k = 0
let n = 0
let a0 = 0
let ugf = 0
let pm = 0
let off = 0
let ivdd = 0
let pw = 0
let phd = 0
let p_vcm_mv = 0
while k < npts
  let vv = 0.3 + k*(vsup - 0.6)/(npts - 1)
  alter vcm dc = vv
  op
  let off = v(inp) - v(inn)
  let ivdd = i(vdd)
  ac dec 20 10 10g
  let a0 = 1e99
  let ugf = 1e99
  let pm = 1e99
  meas ac a0 find vdb(out) at=100
  meas ac ugf when vdb(out)=0
  let phd = 180/pi*cph(v(out))
  meas ac pm find phd at=$&ugf
  let ptbad = 0
  if a0 > 1e98 | ugf > 1e98 | pm > 1e98
    let bad = 1
    let ptbad = 1
  end
  let gv[k] = a0
  let ov[k] = 1000*off
  let uv[k] = 1e-6*ugf
  let pv[k] = 180 + pm
  let n = k + 1
  let p_vcm_mv = 1000*vv
  let p_gain = gv[k]
  let p_off = ov[k]
  let p_ugf = uv[k]
  let p_pm = pv[k]
  if ptbad = 0
    echo "ota_p{$&n}_vcm_mv = $&p_vcm_mv"
    echo "ota_p{$&n}_gain_db = $&p_gain"
    echo "ota_p{$&n}_offset_mv = $&p_off"
    echo "ota_p{$&n}_ugf_mhz = $&p_ugf"
    echo "ota_p{$&n}_pm_deg = $&p_pm"
  end
  if k = 4
    let pw = -1e6*ivdd*vsup
  end
  let k = k + 1
end
let ota_gain_min_db = vecmin(gv)
let ota_gain_lo_db = gv[0]
let ota_gain_mid_db = gv[4]
let ota_gain_hi_db = gv[npts-1]
let ota_offset_max_mv = vecmax(abs(ov))
let ota_ugf_mid_mhz = uv[4]
let ota_pm_mid_deg = pv[4]
let ota_ugf_min_mhz = vecmin(uv)
let ota_power_uw = pw
if bad > 0
  echo "ERROR: a measure of tb_ota failed"
else
  echo "ota_gain_min_db = $&ota_gain_min_db"
  echo "ota_gain_lo_db = $&ota_gain_lo_db"
  echo "ota_gain_mid_db = $&ota_gain_mid_db"
  echo "ota_gain_hi_db = $&ota_gain_hi_db"
  echo "ota_offset_max_mv = $&ota_offset_max_mv"
  echo "ota_ugf_mid_mhz = $&ota_ugf_mid_mhz"
  echo "ota_pm_mid_deg = $&ota_pm_mid_deg"
  echo "ota_ugf_min_mhz = $&ota_ugf_min_mhz"
  echo "ota_power_uw = $&ota_power_uw"
end
.endc
.end
