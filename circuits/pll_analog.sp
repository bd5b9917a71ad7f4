* pll_analog: the Coquel analog top (not a leaf). Decks .include it after the leaves.
* Ports:
*   vdd vss          supply
*   ref              240-250 MHz reference, rail to rail
*   en_bias en_vco   enables from the logic (bias; oscillator, dividers, buffer)
*   hold             pump off, control tied to vmid (band search and standby)
*   b0 b1 b2 b3      band code (code up, frequency down); b1-b3 also scale the pump
*   div_rstb         holds the /8 and the tap /4 in reset while low
*   pfd_rstb         holds the PFD in reset (both outputs low) while low
*   outp outn        forwarded clock, 7.68-8.0 GHz, each side into 200 fF
*   tap              fvco/128 to the logic's counter
*   clk_logic        ref/4, the logic's clock
*   vlo vhi          control voltage below 0.3 V / above vdd - 0.3 V
.subckt pll_analog vdd vss ref en_bias en_vco hold b0 b1 b2 b3 div_rstb pfd_rstb
+ outp outn tap clk_logic vlo vhi

* bias: one R-tracking current to each user, vmid = vdd/2
xbias vdd vss en_bias iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid bias

* reference path
xrefbuf vdd vss ref refb ref_buf
xdivref vdd vss refb clk_logic vdd div4_tspc

* phase detector, pump, filter, window comparators
xpfd vdd vss refb fb pfd_rstb up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl iref b1 b2 b3 hold vmid cp
xlpf vctrl vss lpf
xwin vdd vss vctrl vlo vhi vwin

* oscillator: core, band bank and coil (centre tap at vdd)
xvco vdd vss tankp tankn vctrl ib_vco en_vco vco_core
xbank tankp tankn vdd vss b0 b1 b2 b3 vco_bank
xcoil tankp tankn vdd coil

* feedback divider /32 and the tap /128
xd1 vdd vss tankp tankn d1p d1n ib_div1 en_vco div2_cml
xd2 vdd vss d1p d1n d2p d2n ib_div2 en_vco div2_cml
xc2c vdd vss d2p d2n c4 ib_c2c en_vco cml2cmos
xdiv8 vdd vss c4 fb div_rstb div8_tspc
xdivtap vdd vss fb tap div_rstb div4_tspc

* output buffer
xbuf vdd vss tankp tankn outp outn ib_buf en_vco out_buf

* wire estimates between blocks (top-level routes; each block carries its own inside)
Cw_vctrl vctrl vss 20f    $ wire estimate: pump/filter to the varactors, ~150 um
Cw_fb fb vss 8f           $ wire estimate: /8 output to the pfd and tap divider, ~60 um
Cw_refb refb vss 8f       $ wire estimate: ref_buf to the pfd and logic divider, ~60 um
Cw_c4 c4 vss 4f           $ wire estimate: cml2cmos to the /8, ~30 um
Cw_d1p d1p vss 3f         $ wire estimate: first /2 to the second, ~25 um
Cw_d1n d1n vss 3f         $ wire estimate: first /2 to the second, ~25 um
Cw_tkp tankp vss 4f       $ wire estimate: tank to the divider and buffer inputs, ~30 um
Cw_tkn tankn vss 4f       $ wire estimate: tank to the divider and buffer inputs, ~30 um
.ends pll_analog
