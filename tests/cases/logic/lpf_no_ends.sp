* lpf cut short
.subckt lpf vctrl vss
XR vctrl z vss rppd w=2u l=77u
XC1 z vss cap_cmim w=60u l=60u
