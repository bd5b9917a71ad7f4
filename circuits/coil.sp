* coil: the tank inductor of the Coquel VCO, a differential pi model with centre tap.
*   The kit has no inductor model and the coil is never drawn in a block: this is an
*   L-R-C model of a symmetric centre-tapped spiral in the top metal.
*   L_diff = 0.80 nH between p and n: with the ~4.3 mA tail and the tank's own losses it
*   gives ~0.47 V peak a side at mid-band at tt (0.33 V at slow); a smaller L would raise
*   the fixed MIM's share of the tank but lower the swing and need a wider, more
*   capacitive pair to start band 15 at the slow corner.
*   Q = 10 at 7.84 GHz is set by the series R alone: R_diff = w L_diff / Q = 3.94 Ohm.
*   Each half is 0.2667 nH with coupling k = 0.5 between the halves, so the differential
*   inductance is 2 * 0.2667 nH * (1 + k) = 0.80 nH and the common mode sees less.
*   Substrate shunt per side: 15 fF of oxide (half of ~30 fF for ~0.9e4 um2 of top metal
*   ~11 um over the substrate) in series with 200 Ohm of substrate, to vss (node 0; the
*   model has no vss port, as the coil sits outside every drawn block).
*   ct is the centre tap; the oscillator ties it to vdd.
.subckt coil p n ct
L1 p a 0.2667n          $ half coil, p side
R1 a ct 1.970           $ series loss of the p half: Q = 10 at 7.84 GHz
L2 b n 0.2667n          $ half coil, n side (dot at b: differential current adds the flux)
R2 ct b 1.970           $ series loss of the n half
K1 L1 L2 0.5            $ coupling of the two halves of one spiral
C1 p sp 15f             $ oxide capacitance to the substrate, p side
Rs1 sp 0 200            $ substrate resistance, p side
C2 n sn 15f             $ oxide capacitance to the substrate, n side
Rs2 sn 0 200            $ substrate resistance, n side
.ends coil
