* Coquel closed loop on transistors
.include corners/tt.sp
.include ../circuits/bias.sp
.include ../circuits/vco_core.sp
.include ../circuits/vco_bank.sp
.include ../circuits/coil.sp
.include ../circuits/div2_cml.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/div8_tspc.sp
.include ../circuits/div4_tspc.sp
.include ../circuits/ref_buf.sp
.include ../circuits/pfd.sp
.include ../circuits/cp.sp
.include ../circuits/ota.sp
.include ../circuits/lpf.sp
.include ../circuits/vwin.sp
.include ../circuits/out_buf.sp
.include ../circuits/pll_analog.sp

.param fref=245e6
.param b0v=1
.param b1v=1
.param b2v=1
.param b3v=0
.param vpre=0.6
.param tdref=0
.param tdiv=0.5n
.param trel=1

* supply and reference (50 Ohm, 30 ps edges)
vsup vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {tdref} 30p 30p {0.5/fref-30p} {1/fref})
rrefs refs ref 50

* logic outputs, each through 1 kOhm
vben enb_s 0 {vdd}
rben enb_s en_bias 1k
vven env_s 0 {vdd}
rven env_s en_vco 1k
vhold hold_s 0 0
rhold hold_s hold 1k
vb0 b0_s 0 {b0v*vdd}
rb0 b0_s b0 1k
vb1 b1_s 0 {b1v*vdd}
rb1 b1_s b1 1k
vb2 b2_s 0 {b2v*vdd}
rb2 b2_s b2 1k
vb3 b3_s 0 {b3v*vdd}
rb3 b3_s b3 1k
vdivr divr_s 0 pwl(0 0 {tdiv} 0 {tdiv+50p} {vdd})
rdivr divr_s div_rstb 1k
vpfdr pfdr_s 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
rpfdr pfdr_s pfd_rstb 1k

xpll vdd 0 ref en_bias en_vco hold b0 b1 b2 b3 div_rstb pfd_rstb outp outn tap clk_logic
+ vlo vhi pll_analog

* loads: 200 fF a side, a logic input on each logic-bound output
cloadp outp 0 200f
cloadn outn 0 200f
ctap tap 0 5f
cclkl clk_logic 0 5f
cvlo vlo 0 5f
cvhi vhi 0 5f

* preset control voltage; the pfd is held in reset until trel, so it holds
.ic v(xpll.vctrl)={vpre}
* seed the dividers' master latches, as their own noise would
.ic v(xpll.xd1.mp)={vdd} v(xpll.xd1.mn)={vdd-0.4} v(xpll.xd2.mp)={vdd} v(xpll.xd2.mn)={vdd-0.4}
* start the tank from a small differential offset, as noise would over a few ns
.ic v(xpll.tankp)={vdd+0.03} v(xpll.tankn)={vdd-0.03}

.options method=trap
.save v(refs) v(xpll.refb) v(xpll.fb) v(xpll.vctrl) v(xpll.tankp) v(xpll.tankn) i(vsup) v(pfd_rstb)
.tran 2.5p 300n 0 2.5p
.control
set num_threads=1
run
.endc
.end
