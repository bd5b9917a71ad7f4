* vco_bank: the 4-bit binary band bank of the Coquel VCO, between the tank nodes p and n.
*   Each bit k is cmim - nMOS switch - cmim from p to n. Bit high: switch on, the two
*   cmim in series load the tank (code up, frequency down). Bit low: switch off and only
*   its junctions load the cmim.
*   The switch nodes x/y are biased through rppd from the bit's inverse: at vss when on
*   (full Vgs on the switch), at voff = 0.6 vdd when off. An off bit's x/y swing about
*   their bias by the tank's single-ended swing (up to ~0.6 V peak at fast), and its gate
*   sits at vss, so the bias must be low enough that gate-source and gate-drain stay
*   under the lv MOS's 1.5 V at the peak and high enough that the junctions stay
*   reverse-biased and the switch stays off at the trough. At vdd the peak was 1.85 V at
*   fast; at 0.6 vdd the bias leaves ~0.15 V either way there.
*   voff comes from a divider of five like rppd (two over three), so its ratio holds over
*   the corners; it draws ~38 uA and carries no signal, because x and y swing in
*   antiphase and their currents cancel at the inverter's output.
*   The bias rppd also set the tank's loss band by band. An off bit's x/y nodes swing,
*   and its rppd (~1/(w Cx) of the node) dissipates; an on bit's x/y sit at the
*   differential midpoint and its rppd carry no signal. The rppd scale as 1/2^k, so each
*   off bit adds loss in proportion to its weight: the tank's loss is about the same in
*   every band (band 15, all on, has the coil's largest loss at its lowest frequency;
*   band 0, all off, the least coil loss and the most rppd loss), and so is the swing.
*   Band 0 no longer swings ~1.5x band 15, which widened the varactor's C-V step and cost
*   it reach; the swing at band 0 is kept above ~0.43 V a side at slow for the divider.
*   Weights: the LSB is ~1.0 % of frequency at mid-band; the cmim sides grow by ~1.40-1.41
*   a bit (just under sqrt(2)), so the bits weigh ~1.97, 3.90 and 7.5 LSB: bit 3 is light
*   and the step from band 7 to band 8 is ~0.75 of the others (overlap stays > 100 %).
*   Bits 0-2 scale their switch 2x a bit (on-state Q ~15 at tt); they are off at
*   mid-band, where their off-state capacitance counts against the fixed MIM's share, so
*   they are kept small. Bit 3 is on from code 8 to 15 and carries most of band 15's
*   switch loss, which sets the pair, so its switch is 3.3x bit 2's (Q ~27). Every size
*   scales with the tank (0.5 nH coil). A larger LSB would cost overlap margin and the
*   fixed MIM's share; a smaller one the 7.68-8.0 GHz range at the fast corner.
.subckt vco_bank p n vdd vss b0 b1 b2 b3

* off-state bias rail: voff = 0.6 vdd
XRV1 vdd rv1 vss rppd w=0.5u l=12u                $ ~6.3 kOhm unit; two above voff
XRV2 rv1 voff vss rppd w=0.5u l=12u
XRV3 voff rv3 vss rppd w=0.5u l=12u               $ three below voff
XRV4 rv3 rv4 vss rppd w=0.5u l=12u
XRV5 rv4 vss vss rppd w=0.5u l=12u

* bit inverses: bias of the switch nodes
XI0P b0n b0 voff vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ pulls the off bit's rppd to voff; the well stays at vdd
XI0N b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P b1n b1 voff vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as bit 0
XI1N b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P b2n b2 voff vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as bit 0
XI2N b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P b3n b3 voff vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as bit 0
XI3N b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 0 (LSB)
XA0 p x0 cap_cmim w=5.24u l=5.24u                 $ ~42 fF: on, 21 fF differential; step ~1.0 % of frequency at mid-band
XB0 n y0 cap_cmim w=5.24u l=5.24u                 $ matched to XA0
XS0 x0 b0 y0 vss sg13_lv_nmos w=6.5u l=0.13u ng=3 as=1.56p ad=1.56p ps=10.11u pd=10.11u   $ ~60 Ohm on: Q ~15 with the two cmim; off ~5 fF of junction and overlap
XRX0 b0n x0 vss rppd w=0.5u l=5.2u                $ ~2.8 kOhm: bias of x0; off, ~2x the node's reactance: the bit's share of the band-0 loss
XRY0 b0n y0 vss rppd w=0.5u l=5.2u                $ bias of y0

* bit 1
XA1 p x1 cap_cmim w=7.33u l=7.33u                 $ ~82 fF
XB1 n y1 cap_cmim w=7.33u l=7.33u                 $ matched to XA1
XS1 x1 b1 y1 vss sg13_lv_nmos w=13u l=0.13u ng=6 as=3.12p ad=2.47p ps=20.21u pd=15.28u   $ 2x bit 0
XRX1 b1n x1 vss rppd w=0.5u l=2.53u               $ ~1.4 kOhm: half of bit 0's
XRY1 b1n y1 vss rppd w=0.5u l=2.53u               $ bias of y1

* bit 2
XA2 p x2 cap_cmim w=10.31u l=10.31u               $ ~161 fF
XB2 n y2 cap_cmim w=10.31u l=10.31u               $ matched to XA2
XS2 x2 b2 y2 vss sg13_lv_nmos w=26u l=0.13u ng=12 as=5.59p ad=4.94p ps=35.49u pd=30.56u   $ 4x bit 0
XRX2 b2n x2 vss rppd w=0.5u l=1.18u               $ ~0.72 kOhm: quarter of bit 0's
XRY2 b2n y2 vss rppd w=0.5u l=1.18u               $ bias of y2

* bit 3 (MSB)
XA3 p x3 cap_cmim w=14.57u l=14.57u               $ ~321 fF
XB3 n y3 cap_cmim w=14.57u l=14.57u               $ matched to XA3
XS3 x3 b3 y3 vss sg13_lv_nmos w=86u l=0.13u ng=38 as=17.02p ad=16.34p ps=105.6u pd=100.4u   $ 13x bit 0: ~4.7 Ohm on, Q ~27; on in bands 8-15, so its loss weighs on starting band 15 at slow
XRX3 b3n x3 vss rppd w=0.5u l=0.57u               $ ~0.42 kOhm: ~1/7 of bit 0's
XRY3 b3n y3 vss rppd w=0.5u l=0.57u               $ bias of y3
.ends vco_bank
