* Coquel loop, swap 1: reference path, PFD, pump, filter and bias on transistors; the
* oscillator and the /32 divider behavioural (a phase integrator and a threshold on its
* phase). A design aid that places faults between the two halves of the loop; never
* signed off. Kv is the transistor oscillator's near code 8 at tt (secant of loop.py's
* preset passes: 7.797 GHz at 0.600 V, 7.841 GHz at 0.707 V).
.include ../corners/tt.sp
.include ../../circuits/bias.sp
.include ../../circuits/ota.sp
.include ../../circuits/ref_buf.sp
.include ../../circuits/pfd.sp
.include ../../circuits/cp.sp
.include ../../circuits/lpf.sp
.include ../../circuits/div4_tspc.sp
.param fref=245e6 n=32 kv=410e6 f0=7.84e9 vpre=0.707 tlate=100p trel=3.5n
.param b1v=0 b2v=0 b3v=1

vsup vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} 0 30p 30p {0.5/fref-30p} {1/fref})
rrefs refs ref 50
vben enb_s 0 {vdd}
rben enb_s en_bias 1k
vb1 b1_s 0 {b1v*vdd}
rb1 b1_s b1 1k
vb2 b2_s 0 {b2v*vdd}
rb2 b2_s b2 1k
vb3 b3_s 0 {b3v*vdd}
rb3 b3_s b3 1k
vhold hold_s 0 0
rhold hold_s hold 1k
vpfdr pfdr_s 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
rpfdr pfdr_s pfd_rstb 1k

xbias vdd 0 en_bias iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid bias
xrefbuf vdd 0 ref refb ref_buf
xpfd vdd 0 refb fb pfd_rstb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl iref b1 b2 b3 hold vmid cp
xlpf vctrl 0 lpf
xdivtap vdd 0 fb tap vdd div4_tspc
* the bias block's other outputs into diode loads like their users'
xl1 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xl2 ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xl3 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xl4 ib_c2c ib_c2c 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xl5 ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* behavioural oscillator phase (cycles) and divider; the refb edge sits ~15 ps + the
* buffer's delay after each source edge, so the phase starts tlate + 60 ps behind
bph 0 ph i={f0 + kv*(v(vctrl)-vpre)}
cph ph 0 1
.ic v(ph)={-(tlate+60p)*f0}
bfb fbs 0 v={vdd*(0.5 + 0.5*tanh(40*sin(2*3.14159265358979*v(ph)/n)))}
rfb fbs fb 200
cw fb 0 8f
.ic v(vctrl)={vpre}

.options method=trap
.tran 2.5p 250n 0 2.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata swap1.txt v(refb) v(fb) v(vctrl) v(up) v(dn) i(vsup)
.endc
.end
