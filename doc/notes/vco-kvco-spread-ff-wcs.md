# vco_core: Kvco spread past 20 % at ff_wcs

**Run.** The VCO bench at the ff_wcs crossing (ff, 1.26 V, -40 C, rppd and cap_cmim wcs),
`.venv/bin/python benches/vco.py --local ff_wcs` on 2026-12-23, schematic with the
extracted bank. Every row of the bench passed, but kvco_spread_max_pct read 26.3 %
(band 15) against the architecture's +-20 %. Fourteen bands read 20.6-26.3 %, and only
bands 7 and 8 stayed inside (15.3 and 14.8 %).

**Cause.** Two effects add up. The varactor's Kvco peak sits above mid-rail at ff and
-40 C: 0.665-0.673 V against a mid-rail of 0.63 V, so the peak is 39-43 mV high, where
the other crossings hold it within -32 to -8 mV. The replica that biases the varactor
wells (mid-rail + |Vtp|) does not take all of the threshold's shift at that corner. Then
the wcs cap_cmim make the fixed part of the tank ~10 % larger while the varactor's MOS
capacitance is not, so Kvco falls and one band step needs more control voltage. At
band 15 the bench's window of mid-rail +-0.9 step is +-178 mV wide at ff_wcs. Its low end
is then ~220 mV below the peak, on the flank of the Kvco curve.

| crossing | band 15: 0.9 step (mV) | peak - mid-rail (mV) | spread (%) |
|---|---|---|---|
| ss_cold | 155 | -8 | 18.8 |
| ff_hot | 186 | -22 | 15.2 |
| ss_bcs | 185 | -32 | 17.3 |
| ff_wcs | 178 | +43 | 26.3 |

(VCO bench design runs of 2026-12-23, schematic with the extracted bank.)

**Fix.** None in this change. The spread is a design aim, not a row, and it is the same
open point as the slow corner's 26.8 % (pending list, vco_kvco_flatness). Centring the
peak means a change to the varactor's bias replica, which moves Kvco at every corner, so
it is not a small mend. The model's bandwidth rows judge the loop with the measured
curves at tt, slow and fast. The closed loop at ff_wcs settles in 10 cycles (loop bench
design run).
