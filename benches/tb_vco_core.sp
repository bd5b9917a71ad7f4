* tb_vco_core: start-up, amplitude, frequency at codes 7 and 8 at mid-rail, tail current
* and power of the oscillator (vco_core + vco_bank + coil) on its real loads.
* The oscillator has its own supply source (vvco: coil centre tap, core, bank) so that its
* current is measured alone. ibias comes from the real bias block (ib_vco); the other legs
* sink into diode-connected nMOS like their users'. Loads on the tank: the real out_buf
* (200 fF a side on its outputs, its ibias from ib_buf) and the real first div2_cml
* (ib_div1), itself loaded by the second div2_cml (ib_div2); each /2 is seeded by .ic on
* its master latch, as its own noise would seed it.
* en rises at 1 ns (1 kOhm source); 10 uA, 20 ps current pulses into one tank side every
* 0.5 ns stand for the noise that starts a real oscillator (0.2 fC each, negligible
* against the tank's ~0.8 pC once it runs). vctrl = vdd/2 through
* 10 kOhm (the loop filter's resistor). The band code drives b0-b3 through 1 kOhm.
* Time step 2.2 ps: 1/50 of the period at 9.1 GHz, above any band's top at any corner.
* Each code runs 60 ns from the operating point with en low (the slow corner's wake is
* ~40-50 ns: the 300-unit tail gate charges from I_R); figures are read in 56-60 ns.
* Figures: wake time (en edge to 90 % of the settled differential peak: the tail's gate
* charging from I_R, then the oscillation's growth), peak swing a side, frequency at codes
* 7 and 8 and their geometric mean, the tail current, the oscillator's supply current and
* power, and the replica's three varactor biases; then the same start-up at code 15 (every
* bank switch on: the most loss, the least gm margin) and code 0 (every switch off: the
* highest frequency, the divider's hardest input), with their swing and frequency.
.include corners/tt.sp
.include ../circuits/ota.sp
.include ../circuits/bias.sp
.include ../circuits/out_buf.sp
.include ../circuits/coil.sp
.include ../circuits/vco_core.sp
.include ../circuits/vco_bank.sp
.include ../circuits/div2_cml.sp

vsup vdd 0 {vdd}
vvco vddv 0 {vdd}
vbe bes 0 {vdd}
rbe bes enb 1k
ven ens 0 PULSE(0 {vdd} 1n 50p 50p 100n 200n)
ren ens en 1k
vc vcs 0 {vdd/2}
rc vcs vctrl 10k
vb0 b0s 0 {vdd}
vb1 b1s 0 {vdd}
vb2 b2s 0 {vdd}
vb3 b3s 0 0
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

* bias block; the legs of other users sink into diodes
xbias vdd 0 enb ir ibv ibd1 ibd2 ibc ibuf vmid bias
.subckt ldiode d vss
XM d d vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends ldiode
xl1 ir 0 ldiode
xl5 ibc 0 ldiode
Cw_ibv ibv 0 20f       $ wire estimate: bias route to the oscillator, ~150 um
Cw_ibuf ibuf 0 20f     $ wire estimate: bias route to the buffer, ~150 um

* the oscillator
xvco vddv 0 tankp tankn vctrl ibv en vco_core
xbank tankp tankn vddv 0 b0 b1 b2 b3 vco_bank
xcoil tankp tankn vddv coil
Cw_tkp tankp 0 4f      $ wire estimate: tank to the divider and buffer inputs, ~30 um
Cw_tkn tankn 0 4f      $ wire estimate: tank to the divider and buffer inputs, ~30 um
ikick 0 tankp PULSE(0 10u 1n 5p 5p 20p 0.5n)

* loads: output buffer into 200 fF a side
xbuf vdd 0 tankp tankn bop bon ibuf en out_buf
XCLP bop 0 cap_cmim w=11.49u l=11.49u   $ 200 fF
XCLN bon 0 cap_cmim w=11.49u l=11.49u   $ 200 fF
* the first two dividers
xd1 vdd 0 tankp tankn d1p d1n ibd1 en div2_cml
xd2 vdd 0 d1p d1n d2p d2n ibd2 en div2_cml
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd-0.4} v(xd2.mp)={vdd} v(xd2.mn)={vdd-0.4}
Cw_d1p d1p 0 3f        $ wire estimate: first /2 to the second, ~25 um
Cw_d1n d1n 0 3f        $ wire estimate: first /2 to the second, ~25 um
Cw_d2p d2p 0 3f        $ wire estimate: second /2 to cml2cmos, ~25 um
Cw_d2n d2n 0 3f        $ wire estimate: second /2 to cml2cmos, ~25 um

.options method=trap
.save v(tankp) v(tankn) v(vddv) v(ibv) v(xvco.vba) v(xvco.vbb) v(xvco.vbc) i(vvco) @n.xvco.xmt.nsg13_lv_nmos[ids]
.control
set num_threads=1
let vdd_v = 0
* ---- code 7: start-up from the en edge, then the settled oscillation
tran 2.2p 60n 0 2.2p
let vdd_v = v(vddv)[0]
let vd = v(tankp) - v(tankn)
meas tran vdpk MAX vd FROM=57n TO=60n
meas tran vdmin MIN vd FROM=57n TO=60n
meas tran vpmax MAX v(tankp) FROM=57n TO=60n
meas tran vpmin MIN v(tankp) FROM=57n TO=60n
let lvl = 0.9*vdpk
meas tran t90 WHEN vd=$&lvl RISE=1
meas tran ta WHEN vd=0 RISE=5 FROM=56n
meas tran tb WHEN vd=0 RISE=25 FROM=56n
meas tran ivco AVG i(vvco) FROM=57n TO=60n
meas tran itail AVG @n.xvco.xmt.nsg13_lv_nmos[ids] FROM=57n TO=60n
meas tran vba_v AVG v(xvco.vba) FROM=57n TO=60n
meas tran vbb_v AVG v(xvco.vbb) FROM=57n TO=60n
meas tran vbc_v AVG v(xvco.vbc) FROM=57n TO=60n
let wake_ns = (t90 - 1e-9)*1e9
let swing_pk_side_v = (vpmax - vpmin)/2
let swing_pk_diff_v = (vdpk - vdmin)/2
let f7_ghz = 20/(tb - ta)/1e9
let tail_ma = itail*1e3
let vco_idd_ma = -ivco*1e3
let vco_power_mw = -ivco*vdd_v*1e3
let vba_bias_v = vba_v
let vbb_bias_v = vbb_v
let vbc_bias_v = vbc_v
print wake_ns swing_pk_side_v swing_pk_diff_v f7_ghz tail_ma vco_idd_ma vco_power_mw vba_bias_v vbb_bias_v vbc_bias_v
* ---- code 8: bit 3 on, bits 0-2 off
reset
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $&vdd_v
tran 2.2p 60n 0 2.2p
let vd = v(tankp) - v(tankn)
meas tran ta8 WHEN vd=0 RISE=5 FROM=56n
meas tran tb8 WHEN vd=0 RISE=25 FROM=56n
meas tran vp8max MAX v(tankp) FROM=57n TO=60n
meas tran vp8min MIN v(tankp) FROM=57n TO=60n
let f8_ghz = 20/(tb8 - ta8)/1e9
let swing8_pk_side_v = (vp8max - vp8min)/2
let f_mid_ghz = sqrt(tran1.f7_ghz*f8_ghz)
let step78_pct = 100*(tran1.f7_ghz/f8_ghz - 1)
print f8_ghz swing8_pk_side_v f_mid_ghz step78_pct
* ---- code 15: every switch on, start-up from the en edge
reset
alter vb0 dc = $&vdd_v
alter vb1 dc = $&vdd_v
alter vb2 dc = $&vdd_v
alter vb3 dc = $&vdd_v
tran 2.2p 60n 0 2.2p
let vd = v(tankp) - v(tankn)
meas tran vd15pk MAX vd FROM=57n TO=60n
let lvl15 = 0.9*vd15pk
meas tran t15 WHEN vd=$&lvl15 RISE=1
meas tran ta15 WHEN vd=0 RISE=5 FROM=56n
meas tran tb15 WHEN vd=0 RISE=25 FROM=56n
meas tran vp15max MAX v(tankp) FROM=57n TO=60n
meas tran vp15min MIN v(tankp) FROM=57n TO=60n
let wake15_ns = (t15 - 1e-9)*1e9
let f15_ghz = 20/(tb15 - ta15)/1e9
let swing15_pk_side_v = (vp15max - vp15min)/2
print wake15_ns f15_ghz swing15_pk_side_v
* ---- code 0: every switch off, start-up from the en edge
reset
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
tran 2.2p 60n 0 2.2p
let vd = v(tankp) - v(tankn)
meas tran vd0pk MAX vd FROM=57n TO=60n
let lvl0 = 0.9*vd0pk
meas tran t0 WHEN vd=$&lvl0 RISE=1
meas tran ta0 WHEN vd=0 RISE=5 FROM=56n
meas tran tb0 WHEN vd=0 RISE=25 FROM=56n
meas tran vp0max MAX v(tankp) FROM=57n TO=60n
meas tran vp0min MIN v(tankp) FROM=57n TO=60n
let wake0_ns = (t0 - 1e-9)*1e9
let f0_ghz = 20/(tb0 - ta0)/1e9
let swing0_pk_side_v = (vp0max - vp0min)/2
print wake0_ns f0_ghz swing0_pk_side_v
.endc
.end
