# Loop: the filter re-sized once the oscillator's control input joined the model

**Run.** The model bench at tt, slow and fast, `.venv/bin/python benches/model.py --local
CORNER`, and the loop bench at tt, slow, fast and ff_wcs, `... --loop --local CORNER`
(design runs of 2026-12-23, schematic with the extracted bank), with the model's filter
taking the oscillator's control input: XRG and the varactors' gates, measured with the
tank running as 2.09 kOhm and 0.400 pF at tt, 2.32 kOhm and 0.381 pF at slow, 1.91 kOhm
and 0.416 pF at fast (control part of the fit; the .ac at rest reads within 0.03 pF).

**What it showed.** With the lpf as it was (R 10 kOhm, C1 22 pF, C2 0.74 pF), the gates'
~0.4 pF sits across C2 at the loop's frequencies, so the filter's high pole falls from
~22 to ~14 MHz and the loop loses phase. Peaking rose to 1.456 dB at slow and at fast
against the row's 1.5 (1.197 at tt; 0.810 and 1.280 without the branch). The loop bench's
agreement improved at every corner (below).

**Attempts.**

| filter | corner | pump gain (uA) | held windows (%) | bw (MHz) | peaking (dB) |
|---|---|---|---|---|---|
| R 10 k, C1 22 p, C2 0.74 p (as it was) | tt / slow / fast | 289.6 / 254.6 / 328.0 | 1.5 / 2.9 / 1.8 | 7.67-9.38 / 8.61-11.23 / 7.03-9.22 | 1.197 / 1.455 / 1.456 |
| C2 0.34 p, so that C2 and the gates make C1 / 30 | tt / slow / fast | 261.8 / 227.7 / 293.2 | 2.2 / **5.3** / 2.5 | 6.68-8.35 / 7.64-10.69 / 6.03-7.98 | 1.127 / 0.874 / 1.426 |
| C2 0.34 p and R 11.5 k | tt / slow / fast | 262.5 / 221.2 / 292.8 | 2.2 / **5.8** / 2.5 | 7.90-9.83 / 8.68-11.81 / 7.02-9.36 | 0.932 / 0.777 / 1.178 |
| C1 28.6 p, R 10 k, C2 0.74 p (built) | tt / slow / fast | 289.1 / 253.9 / 327.7 | 1.5 / 3.0 / 1.8 | 7.63-9.36 / 8.59-11.22 / 6.94-9.17 | 0.925 / 1.301 / 1.134 |

On 0.34 pF the pump's charge per window fell by 10-11 % at every corner: each window's
charge lands first on C2, which now steps more than twice as far, and the replica loop
gives part of it back in the window's tail. The lower gain cut the damping, so peaking at
fast barely moved and bw_low kept only 0.03 MHz at fast. The held windows at slow also
departed from the charge table by 5.3-5.8 % (the project row charge_replay allows 5): a
held error's windows decay more slowly on transistors than the table's two tails predict.
A higher R restored the damping but not the held windows. The model's estimates before the
second and third runs, made by editing C2 and R in the fitted parameters, had assumed the
pump gain unchanged and read 1.32 dB at fast for C2 alone.

**Fix.** C2 and R as they were; C1 from 22 pF to 28.6 pF (four 68.98 um squares, 7.15 pF
each). The damping rises with the square root of C1, and the zero moves from 0.72 to
0.56 MHz, which gives back the phase that the gates' capacitance took. The charge per
window and the held windows are those of the old filter, since a window's charge lands on
C2 and the gates.

**Status.** Met in the design runs: peaking 0.925 / 1.301 / 1.134 dB, bw 7.63-9.36 /
8.59-11.22 / 6.94-9.17 MHz, jitter 0.154 / 0.328 / 0.126 ps (estimate), relock 0.936 /
1.080 / 0.905 us, held windows 1.5 / 3.0 / 1.8 % at tt / slow / fast (model bench, model
fitted to the schematic with the extracted bank). Relock at slow grew from 0.962 to
1.080 us with the slower zero. The loop bench with the built filter: see the model's
page, "Agreement with the transistor loop".
