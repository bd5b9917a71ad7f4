* lpf: passive second-order loop filter, vctrl to vss.
*   R (rppd, 10 kOhm) in series with C1 (28.6 pF of cap_cmim), C2 (0.74 pF cap_cmim; 0.75 pF
*   with the resistor's own capacitance) across. vctrl also drives the oscillator's control
*   input, ~2 kOhm (XRG) into ~0.4 pF of varactor gates, a further ~0.4 pF across up to
*   ~100 MHz, so C2 and the gates make about C1 / 25.
* Zero at 1/(2 pi R C1) ~0.56 MHz, pole at (C1 + C2 + Cg)/(2 pi R C1 (C2 + Cg)) ~14 MHz. R is the same
* rppd unit and width (2 um) as the bias block's R_b, so Icp * R (Icp from I_R = vmid / R_b)
* follows only the supply. The values are the subcircuit's parameters so that they can be
* retuned from the measured oscillator gain: r_len sets R (129.6 Ohm/um + 17.5 Ohm of heads
* at 2 um), c1_side the side of each of the four C1 squares, c2_side that of C2.
* Bottom plates (MINUS) on vss.
.subckt lpf vctrl vss r_len=77.02u c1_side=68.98u c2_side=22.15u
XR vctrl z vss rppd w=2u l={r_len}               $ 10 kOhm: sets the zero and Icp * R; 2 um wide like R_b, carries the pump current
XC1A z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 7.15 pF: MIM.g caps one device at 5625 um2; C1 sets the damping against the gates' added C
XC1B z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 7.15 pF
XC1C z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 7.15 pF
XC1D z vss cap_cmim w={c1_side} l={c1_side}       $ C1 quarter, 7.15 pF
XC2 vctrl vss cap_cmim w={c2_side} l={c2_side}    $ 0.74 pF: ripple filter; with the gates, pole near 1.5 fc
.ends lpf
