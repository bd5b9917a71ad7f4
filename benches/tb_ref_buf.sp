* tb_ref_buf: the reference buffer from a 50-Ohm source with 30 ps edges at 245 MHz.
* Loads: the real pfd's ref input (fb held low and rstb high through 1 kOhm; the ref
* input's gates load the buffer alike whatever state the pfd is in), a stand-in of the div4_tspc clock input (the first TSPC stage's clocked gates:
* two nMOS of 1 um and one pMOS of 2 um, kit devices) and the top level's 8 fF of wire.
* Prints the delay in -> out at 50 % for each edge, the output's 20-80 % rise and fall
* times, its duty cycle, and the buffer's supply power.
.include corners/tt.sp
.include ../circuits/ref_buf.sp
.include ../circuits/pfd.sp
.param per=4.0816n
.csparam vsup={vdd}
.options method=trap

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vs sin 0 PULSE(0 {vdd} 1n 30p 30p {per/2-30p} {per})
Rs sin in 50
XB vdd 0 in out ref_buf
Cw_refb out 0 8f              $ wire estimate: ref_buf to the pfd and the logic divider, ~60 um
XP vddp 0 out fbl hi up upb dn dnb pfd
Rfb fbl 0 1k
Rhi vddp hi 1k
* div4_tspc clock input stand-in (gates only)
XLN1 0 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 0 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP1 vddp out vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
tran 1p 30n 0 10p
let vh = vsup/2
let v2 = 0.2*vsup
let v8 = 0.8*vsup
let td = 1e-9 + 4*4.0816e-9 - 0.5e-9
let tdr = 1e99
let tdf = 1e99
let trr = 1e99
let tff = 1e99
let thi = 1e99
let ip = 1e99
let bad = 0
meas tran tdr trig v(sin) val=$&vh td=$&td rise=1 targ v(out) val=$&vh td=$&td rise=1
meas tran tdf trig v(sin) val=$&vh td=$&td fall=1 targ v(out) val=$&vh td=$&td fall=1
meas tran trr trig v(out) val=$&v2 td=$&td rise=1 targ v(out) val=$&v8 td=$&td rise=1
meas tran tff trig v(out) val=$&v8 td=$&td fall=1 targ v(out) val=$&v2 td=$&td fall=1
meas tran thi trig v(out) val=$&vh td=$&td rise=1 targ v(out) val=$&vh td=$&td fall=1
meas tran ip avg i(vdd) from=$&td to=29n
if tdr > 1e98 | tdf > 1e98 | trr > 1e98 | tff > 1e98 | thi > 1e98 | ip > 1e98
  let bad = 1
end
let ref_buf_delay_rise_ps = 1e12*tdr
let ref_buf_delay_fall_ps = 1e12*tdf
let ref_buf_rise_ps = 1e12*trr
let ref_buf_fall_ps = 1e12*tff
let ref_buf_duty_pct = 100*thi/4.0816e-9
let ref_buf_power_uw = -1e6*ip*vsup
if bad > 0
  echo "ERROR: a measure of tb_ref_buf failed"
else
  echo "ref_buf_delay_rise_ps = $&ref_buf_delay_rise_ps"
  echo "ref_buf_delay_fall_ps = $&ref_buf_delay_fall_ps"
  echo "ref_buf_rise_ps = $&ref_buf_rise_ps"
  echo "ref_buf_fall_ps = $&ref_buf_fall_ps"
  echo "ref_buf_duty_pct = $&ref_buf_duty_pct"
  echo "ref_buf_power_uw = $&ref_buf_power_uw"
end
.endc
.end
