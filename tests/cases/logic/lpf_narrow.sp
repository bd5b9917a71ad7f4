* lpf with a 1 um wide resistor, whose heads the reader does not know
.subckt lpf vctrl vss
XR vctrl z vss rppd w=1u l=38u
XC1 z vss cap_cmim w=60u l=60u
XC2 vctrl vss cap_cmim w=22u l=22u
.ends lpf
