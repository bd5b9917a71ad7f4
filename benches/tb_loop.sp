* Coquel closed loop on transistors: preset band code and control voltage, divider late
* The whole analog top (pll_analog) on sg13_lv transistors, rppd and cap_cmim. The
* reference enters ref_buf from a 50-ohm source with 30 ps edges; the logic's outputs
* (enables, band code, hold, resets) come from bench sources through 1 kOhm, standing
* for the logic's drivers; out_buf drives 200 fF a side. benches/loop.py sets the
* parameters below for each pass (preset search, phase alignment, the closed loop); run
* alone, this deck is the closed loop at code 7, mid-rail, with the PFD released at 10 ns.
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
.param trel=10n

* supply (its current gives the deck's power) and the reference source
vsup vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} {tdref} 30p 30p {0.5/fref-30p} {1/fref})
rrefs refs ref 50

* the logic's outputs, each through 1 kOhm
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

* loads: 200 fF a side on the forwarded clock; a logic input on each logic-bound output
cloadp outp 0 200f
cloadn outn 0 200f
ctap tap 0 5f
cclkl clk_logic 0 5f
cvlo vlo 0 5f
cvhi vhi 0 5f

.ic v(xpll.vctrl)={vpre}
* the dividers' master latches start in one state (a noiseless transient has nothing to
* tip an exactly symmetric latch; each settles from there within a cycle)
.ic v(xpll.xd1.mp)={vdd} v(xpll.xd1.mn)={vdd-0.4} v(xpll.xd2.mp)={vdd} v(xpll.xd2.mn)={vdd-0.4}
* and the tank starts from a small differential offset (held through the operating point,
* it leaves a current in the coil that starts the oscillation at once, as noise would
* over a few nanoseconds)
.ic v(xpll.tankp)={vdd+0.03} v(xpll.tankn)={vdd-0.03}

.options method=trap
.save v(xpll.refb) v(xpll.fb) v(xpll.vctrl) v(xpll.tankp) v(xpll.tankn) i(vsup) v(outp) v(outn)
.tran 2.5p 260n 0 2.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(xpll.refb) v(xpll.fb) v(xpll.vctrl) v(xpll.tankp) v(xpll.tankn) i(vsup)
.endc
.end
