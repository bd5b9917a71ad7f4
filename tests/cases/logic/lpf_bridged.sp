* lpf with a capacitor across the resistor
.subckt lpf vctrl vss
XR vctrl z vss rppd w=2u l=77u
XC1 z vss cap_cmim w=60u l=60u
XC2 vctrl vss cap_cmim w=22u l=22u
XC3 vctrl z cap_cmim w=10u l=10u
.ends lpf
