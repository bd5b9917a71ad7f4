* vco_bank: the 4-bit binary band bank of the Coquel VCO, between the tank nodes p and n.
*   Each bit k is cmim - nMOS switch - cmim from p to n. Bit high: switch on, the two
*   cmim in series load the tank (code up, frequency down). Bit low: switch off and only
*   its junctions load the cmim.
*   The switch nodes x/y are biased through rppd from the bit's inverse: at vss when on
*   (full Vgs on the switch), at vdd when off (junctions reverse-biased for the least
*   off-state capacitance, and the switch stays off through the ~0.35 V swing that the
*   cmim couple onto x/y).
*   Weights: the LSB is ~1.03 % of frequency at mid-band (10.5 fF differential); the cmim
*   sides grow by ~sqrt(2) a bit, slightly above it for the upper bits, whose off-state
*   junctions weigh relatively less, so that each bit steps 2x the one below. Switch
*   widths scale 2x a bit: every bit has about the same on-state Q (~21-27 at tt, ~15-24
*   at slow). A larger LSB would cost overlap; a smaller one the 7.68-8.0 GHz range at the
*   slow and fast corners (now 5.6 % above 8.0 GHz at slow, 3.3 % below 7.68 GHz at fast).
.subckt vco_bank p n vdd vss b0 b1 b2 b3

* bit inverses: bias of the switch nodes
XI0P b0n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ logic inverter: drives two 20 kOhm rppd only
XI0N b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P b1n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as bit 0
XI1N b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P b2n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as bit 0
XI2N b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P b3n b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as bit 0
XI3N b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 0 (LSB)
XA0 p x0 cap_cmim w=4.15u l=4.15u                 $ ~26 fF: on, 13 fF differential; step ~1.03 % of frequency at mid-band
XB0 n y0 cap_cmim w=4.15u l=4.15u                 $ matched to XA0
XS0 x0 b0 y0 vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u   $ ~45 Ohm on: Q ~20 with the two cmim; off ~8 fF of junction and overlap
XRX0 b0n x0 vss rppd w=0.5u l=40u                 $ ~20 kOhm: bias of x0, far above the node's ~1 kOhm at 8 GHz
XRY0 b0n y0 vss rppd w=0.5u l=40u                 $ bias of y0

* bit 1
XA1 p x1 cap_cmim w=5.81u l=5.81u                 $ ~52 fF
XB1 n y1 cap_cmim w=5.81u l=5.81u                 $ matched to XA1
XS1 x1 b1 y1 vss sg13_lv_nmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u   $ 2x bit 0
XRX1 b1n x1 vss rppd w=0.5u l=40u                 $ bias of x1
XRY1 b1n y1 vss rppd w=0.5u l=40u                 $ bias of y1

* bit 2
XA2 p x2 cap_cmim w=8.18u l=8.18u                 $ ~102 fF
XB2 n y2 cap_cmim w=8.18u l=8.18u                 $ matched to XA2
XS2 x2 b2 y2 vss sg13_lv_nmos w=36u l=0.13u ng=16 as=7.515p ad=6.84p ps=47.18u pd=42.08u   $ 4x bit 0
XRX2 b2n x2 vss rppd w=0.5u l=40u                 $ bias of x2
XRY2 b2n y2 vss rppd w=0.5u l=40u                 $ bias of y2

* bit 3 (MSB)
XA3 p x3 cap_cmim w=11.52u l=11.52u               $ ~201 fF
XB3 n y3 cap_cmim w=11.52u l=11.52u               $ matched to XA3
XS3 x3 b3 y3 vss sg13_lv_nmos w=72u l=0.13u ng=32 as=14.36p ad=13.68p ps=89.26u pd=84.16u   $ 8x bit 0
XRX3 b3n x3 vss rppd w=0.5u l=40u                 $ bias of x3
XRY3 b3n y3 vss rppd w=0.5u l=40u                 $ bias of y3

Cw_p p vss 4f                                     $ wire estimate: bank rail on the p side, ~40 um
Cw_n n vss 4f                                     $ wire estimate: bank rail on the n side, ~40 um
.ends vco_bank
