* lpf with a plain resistor, which the reader does not know
.subckt lpf vctrl vss
R1 vctrl z 10k
XC1 z vss cap_cmim w=60u l=60u
XC2 vctrl vss cap_cmim w=22u l=22u
.ends lpf
