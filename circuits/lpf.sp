* lpf: passive second-order loop filter, vctrl to vss.
*   R (rppd, 11.5 kOhm) in series with C1 (22 pF of cap_cmim), C2 (0.34 pF cap_cmim) across.
*   vctrl also drives the oscillator's control input, ~2 kOhm (XRG) into ~0.4 pF of varactor
*   gates, which acts as a further ~0.4 pF across up to ~100 MHz; C2 is sized so that C2, the
*   resistor's own ~0.01 pF and the gates make C1 / 30 together.
* Zero at 1/(2 pi R C1) ~0.63 MHz, pole at (C1 + C2 + Cg)/(2 pi R C1 (C2 + Cg)) ~19 MHz. R is the same
* rppd unit and width (2 um) as the bias block's R_b, so Icp * R (Icp from I_R = vmid / R_b)
* follows only the supply. The values are the subcircuit's parameters so that they can be
* retuned from the measured oscillator gain: r_len sets R (129.6 Ohm/um + 17.5 Ohm of heads
* at 2 um), c1_side the side of each of the four C1 squares, c2_side that of C2.
* Bottom plates (MINUS) on vss.
.subckt lpf vctrl vss r_len=88.49u c1_side=60.5u c2_side=15u
XR vctrl z vss rppd w=2u l={r_len}               $ 11.5 kOhm: sets the zero and Icp * R (damping at fast, where the pump's window charge is lowest against Kvco); 2 um wide like R_b, carries the pump current
XC1A z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 5.5 pF: MIM.g caps one device at 5625 um2
XC1B z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 5.5 pF
XC1C z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 5.5 pF
XC1D z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 5.5 pF
XC2 vctrl vss cap_cmim w={c2_side} l={c2_side}    $ 0.34 pF: with the gates' ~0.4 pF, C1 / 30; ripple filter, pole near 4 fc
.ends lpf
