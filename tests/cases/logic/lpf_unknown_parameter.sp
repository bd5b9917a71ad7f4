* lpf whose resistor length names a parameter it does not have
.subckt lpf vctrl vss r_len=77u
XR vctrl z vss rppd w=2u l={r_length}
XC1 z vss cap_cmim w=60u l=60u
XC2 vctrl vss cap_cmim w=22u l=22u
.ends lpf
