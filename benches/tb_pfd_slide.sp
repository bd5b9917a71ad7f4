* tb_pfd_slide: the phase detector with fb off in frequency
.include corners/tt.sp
.include ../circuits/ref_buf.sp
.include ../circuits/pfd.sp
.include ../circuits/ota.sp
.include ../circuits/cp.sp
.include ../circuits/lpf.sp
.param per=4.0816n t0=2n
.csparam vsup={vdd}
.options method=trap gminsteps=0

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddr vddr 0 {vdd}
Vr sr 0 PULSE(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
Rr sr rin 50
Vf sf 0 PULSE(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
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
set wr_singlescale
set wr_vecnames
let per = 4.0816e-9
let pw = per/2 - 30e-12
let t0 = 2e-9

* run fb fast, then slow, by one part in a hundred
let pf = per/1.01
let pwf = pf/2 - 30e-12
alter @vf[pulse] = [ 0 $&vsup $&t0 30p 30p $&pwf $&pf ]
tran 5p 460n 0 10p
wrdata slide_fast.txt v(ref) v(fb) v(up) v(dn)
destroy all

let pf = per/0.99
let pwf = pf/2 - 30e-12
alter @vf[pulse] = [ 0 $&vsup $&t0 30p 30p $&pwf $&pf ]
tran 5p 460n 0 10p
wrdata slide_slow.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
