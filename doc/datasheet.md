# Coquel datasheet

Coquel is a forwarded-clock PLL for a die-to-die link on IHP SG13G2. It multiplies a
240-250 MHz reference by 32 and drives a differential 7.68-8.0 GHz clock into 200 fF a
side, from a 1.2 V +-5 % supply over -40 to 125 C. The oscillator is an nMOS
cross-coupled LC VCO whose tank is mostly fixed MIM capacitance, tuned by a 4-bit bank
and an AC-coupled inversion-mode pMOS varactor. A charge pump with a passive
second-order filter closes the loop at about 10 MHz. The calibration logic (pll_ctrl)
chooses the band from a count of the feedback tap, hands the control over to the loop,
flags lock and watches it while it runs.

## Performance

Figures are from the schematic (transistors with junction areas and estimated wire
loads, no layout extracted) or from the phase-domain model fitted to it at the same
corner, as the source column says. Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V,
125 C, R and C worst), fast (ff, 1.26 V, -40 C, R and C best). The run is named below the
table. Jitter and phase noise are estimates from simulated sensitivities and device
noise, never from a noiseless transient.

Figures of the clean-clone CI run of 2026-12-22 (`.ci/run`, signoff on `signoff/coquel.toml`).
The source is the schematic (S) or the model fitted to it at the same corner (M); rows marked
(project) are the project's own rows, the others the specification's locked limits. Rows in
bold are not met and stand in `signoff/pending`.

| row: figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| range_low: f_low_ghz | at most 7.68 | 7.168 | 6.900 | 7.431 | S, vco bench |
| range_high: f_high_ghz | at least 8.0 | 8.699 | 8.430 | 8.962 | S, vco bench |
| band_overlap: overlap_min_pct | at least 30 | 137.5 | 114.4 | 169.3 | S, vco bench |
| mim_share: mim_fraction_pct (project) | at least 55 | 58.59 | 61.14 | 55.77 | S, vco bench |
| swing: swing_min_v, differential peak (project) | at least 0.4 | 0.985 | 0.533 | 1.212 | S, vco bench |
| **loop_gain: loop_gain_min, RF model (project)** | at least 1.5 | 1.346 | 0.942 | 1.589 | S, vco_start bench |
| drift_reach: margin_min_steps (project) | at least 0 | 0.396 | 0.378 | 0.257 | S, vco_drift bench |
| bw_low: bw_min_mhz | at least 6 | 12.71 | 13.22 | 13.47 | M, model bench |
| **bw_high: bw_max_mhz** | at most 14 | 14.54 | 17.97 | 15.40 | M, model bench |
| **peaking: peaking_max_db** | at most 1.5 | 0.76 | 1.63 | 0.85 | M, model bench |
| jitter: jitter_ps, 10 kHz-100 MHz (estimate) | at most 1.5 | 0.183 | 0.386 | 0.150 | M, model bench |
| vco_phase_noise: at 1 MHz, dBc/Hz (estimate, stretch) | at most -104 | -116.1 | -111.9 | -109.2 | M, model bench |
| lock_time: lock_us | at most 35 | 28.06 | 28.06 | 28.06 | M, RTL on the model |
| relock: relock_us | at most 1.5 | 0.853 | 0.838 | 0.750 | M, model bench |
| monitor_detect: monitor_detect_us | at most 10 | 7.23 | 7.23 | 7.23 | M, RTL on the model |
| monitor_quiet: monitor_false_flags | at most 0 | 0 | 0 | 0 | M, RTL on the model |
| lock_typical, lock_corners: settle_cycles | at most 40 | 9 | 17 | 9 | S, loop bench |
| model_agreement: model_error_pct | at most 20 | 12.8 | 15.6 | 17.7 | S and M, loop bench |
| power: power_mw | at most 40 at tt | 27.94 | 21.84 | 34.95 | S, loop bench |
| logic_bench: failures; logic_reset: reset_unknowns | 0; 0 | 0; 0 | | | RTL, logic bench |

The reference spur is -65.8, -69.9 and -74.0 dBc against -42 at tt, slow and fast
(spur bench, schematic, `signoff sim signoff/coquel.toml spur --corner CORNER --samples 0`;
not yet part of a clean-clone CI run). The logic's OpenROAD flow is not built. The loop bench starts from
a 100 ps late feedback edge; one design run with the opposite step at tt (`benches/model.py
--loop --local tt --late=-100e-12 --cycles 60`, schematic) settled in 9 cycles with the model
within 17.9 %.

## Pins

The analog top is `pll_analog` (`circuits/pll_analog.sp`); the logic is `pll_ctrl`
(`rtl/pll_ctrl.sv`). The logic's outputs drive the analog top's control pins of the same
name.

| pin | dir | block | function |
|---|---|---|---|
| vdd, vss | supply | both | 1.14-1.26 V |
| ref | in | analog | 240-250 MHz reference, rail to rail |
| outp, outn | out | analog | forwarded clock, 32 x ref, each side into 200 fF |
| clk_logic | out | analog | ref / 4, the logic's clock |
| tap | out | analog | fvco / 128, to the logic's counter |
| vlo, vhi | out | analog | control voltage below 0.3 V, above vdd - 0.3 V |
| en_bias, en_vco, hold, b0-b3, div_rstb, pfd_rstb | in | analog | from pll_ctrl |
| rst_n | in | logic | asynchronous reset, low active |
| standby | in | logic | standby request, synchronous to clk_logic |
| addr, wdata, we, rdata | in/out | logic | register port (2-bit address, 16-bit data) |
| lock, lol, cal_fail | out | logic | locked, loss of lock (sticky), calibration failed |

## Operation

After reset the logic enables the bias, waits 64 clk_logic cycles, then enables the
oscillator and the dividers with the pump held (hold high, vctrl at vdd/2) and searches
the band: a binary search that counts the tap over a window of 256 clk_logic cycles per
trial and keeps the code whose count is nearer 256. It then releases the divider, the pump
and the pfd in that order, and asserts lock after two clean windows (count within 1 of 256,
control inside its window). From reset to lock takes 28.1 us (32.6 us when the search ends
at code 0).

In lock every window is checked. A count 3 or more from 256, or a control outside its
window, clears lock and sets lol, which stays set until it is written with 1. A standby
request stops the oscillator and the dividers and keeps the band, so a wake relocks
without a search in about 1 us. A band that cannot be reached ends the search in
cal_fail. The register map, the sequencer's states and the timing of each step are in the
logic's design page (`doc/logic.md`).

| addr | register | contents |
|---|---|---|
| 0 | control | standby request (bit 0), restart (bit 1), band override enable (bit 2) and code (bits 7:4) |
| 1 | band | the band code in use |
| 2 | status | lock (bit 0), lol (bit 1, write 1 to clear), cal_fail (bit 2), state (bits 7:4) |
| 3 | count | the last window's count |

## Plots

![Tuning curves at tt](img/vco_tuning_tt.png)

*The 16 bands' tuning curves at tt (VCO bench, schematic).*

![Lock transient at tt](img/lock_tt.png)

*The closed loop on transistors at tt after a 100 ps phase step, with the model on the
loop's own fit (loop bench, schematic).*

![Phase noise by source at tt](img/pn_by_source_tt.png)

*Output phase noise by source in the worst band at tt (model bench; an estimate from device
noise).*

## Limits of this data

- Nothing is extracted yet: the bank, the only block to be drawn, is not laid out.
- Mismatch was simulated only for the reference spur, in four samples at tt (-63.8 dBc at
  worst, spur bench, schematic).
- The oscillator's start-up on the kit's RF MOS model is short of its 1.5 target at slow
  (0.95 in band 15, start-up bench). The transient benches use the standard model, on which
  it starts.
- The off bank switches see up to 1.9 V gate to drain at fast, over the kit's 1.5 V
  rating.
- Supply pushing was not measured on this oscillator; an estimate from its varactor bias,
  which follows vdd, is ~250 MHz/V. The loop removes it within its bandwidth.
