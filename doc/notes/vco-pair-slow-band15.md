# vco_core: band 15 did not start at the slow corner

**Run.** The oscillator (core, bank, coil, out_buf and a divider-input load) at slow (ss,
1.14 V, 125 C, res/cap wcs; schematic), code 15, vctrl at mid-rail, from a small kick;
pair 2 x 20 um / 0.13 um on a 66-unit tail (~3.4 mA at slow).

**What it showed.** The kick decayed: no oscillation at code 15. Codes 0-8 started.

**Cause.** Band 15 has every bank switch on and the coil's series R (fixed, Q = 10 at
7.84 GHz) gives Q ~8.8 at 6.9 GHz: the tank's differential resistance fell to ~230 Ohm,
so the pair needs gm > 2 / 230 Ohm = 8.7 mS; a 20 um device gives ~8 mS at 1.7 mA, hot
and slow.

**Fix.** Pair 2 x 32 um and a 73-unit tail (~4.3 mA at tt, 3.5 mA at slow): ~10 mS at
slow. Band 15 at slow now starts with a growth time constant of ~2-3.5 ns (the last
figure with the varactor on the kit's RF model), and every band oscillates in the VCO
bench at slow. A wider pair was not taken: each um adds ~1.8 fF across the tank.
