* Coquel behavioural loop: a design aid for signs, preset and settling (never signed off)
* The oscillator is a phase integrator, the /32 divider a threshold on that phase, the
* PFD two XSPICE flip-flops with a delayed reset, the pump two switched currents into the
* passive filter. Start: preset control voltage, the divider's edge 100 ps late.
.param fref=245e6 n=32 icp=400u r1=10k c1=22p c2=0.75p
.param kv=345e6 f0=7.84e9 vpre=0.6
.param tlate=100p

* reference: rising edges (50 %) at 15 ps + k/fref
vref ref 0 pulse(0 1 0 30p 30p {0.5/fref-30p} {1/fref})

* oscillator phase in cycles: d(phase)/dt = f0 + kv (vctrl - vpre)
bphase 0 ph i={f0 + kv*(v(vctrl)-vpre)}
cph ph 0 1 ic={-(tlate+15p)*f0}
* divider: fb rises each time the phase passes a multiple of n cycles
bfb fb 0 v={0.5 + 0.5*tanh(40*sin(2*3.14159265358979*v(ph)/n))}

* pfd: rising-edge flip-flops, reset when both are high (reset path delay 150 ps)
aadc [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
aup dhi dref dnull drst dup dupb dff1
adn dhi dfb dnull drst ddn ddnb dff1
.model dff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p)
aand [dup ddn] drst0 and1
.model and1 d_and(rise_delay=150p fall_delay=5p)
abuf drst0 drst buf1
.model buf1 d_buffer(rise_delay=1p fall_delay=1p)
ahi dhi pullup1
.model pullup1 d_pullup
anull dnull pulldn1
.model pulldn1 d_pulldown
adac [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* pump and passive filter
bcp 0 vctrl i={icp*(v(up)-v(dn))}
rz vctrl nz {r1}
cz nz 0 {c1} ic={vpre}
cp2 vctrl 0 {c2} ic={vpre}

.options method=trap
.ic v(vctrl)={vpre} v(nz)={vpre}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 245n uic
wrdata behav_loop.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
