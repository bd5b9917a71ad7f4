* coil: the tank inductor of the Coquel VCO, a differential pi model with centre tap.
*   The kit has no inductor model and the coil is never drawn in a block: this is an
*   L-R-C model of a symmetric centre-tapped spiral in the top metal.
*   L_diff = 0.50 nH between p and n. A smaller coil needs a larger tank for the same
*   frequency, so the loads that do not scale with it (divider and buffer inputs, wires,
*   the coil's own oxide) take a smaller share and the fixed MIM a larger one; the tail
*   current that gives the same swing (and the gm that starts band 15 at the slow corner)
*   grows as 1/L. 0.5 nH takes ~9 mA at tt for ~0.55 V peak a side.
*   Q = 10 at 7.84 GHz is set by the series R alone: R_diff = w L_diff / Q = 2.46 Ohm.
*   Each half is 0.1667 nH with coupling k = 0.5 between the halves, so the differential
*   inductance is 2 * 0.1667 nH * (1 + k) = 0.50 nH and the common mode sees less.
*   Substrate shunt per side: 9.4 fF of oxide (half of ~19 fF for ~0.6e4 um2 of top
*   metal ~11 um over the substrate: the 0.8 nH estimate of ~0.9e4 um2 scaled with L) in
*   series with 200 Ohm of substrate, to vss (node 0; the model has no vss port, as the
*   coil sits outside every drawn block).
*   ct is the centre tap; the oscillator ties it to vdd.
.subckt coil p n ct
L1 p a 0.16667n         $ half coil, p side
R1 a ct 1.232           $ series loss of the p half: Q = 10 at 7.84 GHz
L2 b n 0.16667n         $ half coil, n side (dot at b: differential current adds the flux)
R2 ct b 1.232           $ series loss of the n half
K1 L1 L2 0.5            $ coupling of the two halves of one spiral
C1 p sp 9.375f          $ oxide capacitance to the substrate, p side
Rs1 sp 0 200            $ substrate resistance, p side
C2 n sn 9.375f          $ oxide capacitance to the substrate, n side
Rs2 sn 0 200            $ substrate resistance, n side
.ends coil
