* tb_lpf: loop-filter impedance against frequency (zero and pole) and total capacitance.
* The filter is driven from a source through 1 kOhm (standing for the pump's output
* impedance in series with a sense source); Z = v(vctrl) / i. From Y = 1/Z the bench finds
* C2 at high frequency (where Y ~ j w C2), then R and C1 from 1/(Y - j w C2) = R + 1/(j w C1)
* in the middle of the band, and prints the zero, the pole and C1 + C2, plus the phase-lead
* peak read straight from the curve.
.include corners/tt.sp
.include ../circuits/lpf.sp

vsrc src 0 dc 0.6 ac 1
rsrc src sns 1k
vsns sns vctrl dc 0
xlpf vctrl 0 lpf

.options method=trap

.control
set num_threads=1
ac dec 50 1k 10G
let z = v(vctrl)/i(vsns)
let f = real(frequency)
let w = 2*pi*f
let y = 1/z
* C2 at 5 GHz, where |1/(w C2)| is ~1/200 of R
let n5 = 0
let k = 0
while k < length(f)
  if f[k] < 5e9
    let n5 = k
  end
  let k = k + 1
end
let c2 = imag(y[n5])/w[n5]
* R and C1 at 3 MHz (between the zero and the pole)
let n3 = 0
let k = 0
while k < length(f)
  if f[k] < 3e6
    let n3 = k
  end
  let k = k + 1
end
let ys = y[n3] - j(w[n3]*c2)
let zs = 1/ys
let lpf_r_kohm = real(zs)/1e3
let c1 = -1/(w[n3]*imag(zs))
let lpf_c1_pf = c1*1e12
let lpf_c2_pf = c2*1e12
* total capacitance from the low-frequency reactance (1 kHz)
let lpf_ctot_pf = -1e12/(w[0]*imag(z[0]))
let lpf_fz_mhz = 1/(2*pi*real(zs)*c1)/1e6
let lpf_fp_mhz = (c1 + c2)/(2*pi*real(zs)*c1*c2)/1e6
let ph = 180/pi*cph(z)
let lpf_c2_over_c1 = c2/c1
* phase-lead peak (at sqrt(fz fp) for this network), read from the curve
let lpf_phase_peak_deg = -1e99
let npk = -1
let k = 0
while k < length(f)
  if ph[k] > lpf_phase_peak_deg
    let lpf_phase_peak_deg = ph[k]
    let npk = k
  end
  let k = k + 1
end
let lpf_f_peak_mhz = f[npk]/1e6
let lpf_sqrt_fz_fp_mhz = sqrt(lpf_fz_mhz*lpf_fp_mhz)
if c1 <= 0
  echo "ERROR: tb_lpf found no C1"
end
if c2 <= 0
  echo "ERROR: tb_lpf found no C2"
end
print lpf_r_kohm lpf_c1_pf lpf_c2_pf lpf_ctot_pf lpf_c2_over_c1
print lpf_fz_mhz lpf_fp_mhz lpf_phase_peak_deg lpf_f_peak_mhz lpf_sqrt_fz_fp_mhz
.endc
.end
