* lpf with other values, numbers in place of parameters, a continuation line
.subckt lpf vctrl vss
XC2 vctrl vss cap_cmim w=20u l=20u      $ 0.6 pF
XR z vctrl vss rppd w=2u
+ l=40u                                 $ 259.2 * 20 + 17.5 = 5201.5 Ohm
XC1A z vss cap_cmim w=50u l=50u         $ 3.75 pF
XC1B vss z cap_cmim w=50u l=50u         $ 3.75 pF
XC1C z vss cap_cmim w=50u l=50u         $ 3.75 pF
.ends lpf
