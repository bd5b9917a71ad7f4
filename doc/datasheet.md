# Coquel datasheet

Coquel is a forwarded-clock PLL for a die-to-die link on IHP SG13G2. It multiplies a
240-250 MHz reference by 32 and drives a differential 7.68-8.0 GHz clock into 200 fF a
side, from a 1.2 V +-5 % supply over -40 to 125 C. The oscillator is an nMOS
cross-coupled LC VCO whose tank is mostly fixed MIM capacitance, tuned by a 4-bit bank
and an AC-coupled inversion-mode pMOS varactor. A NAND tri-state phase detector of static
gates (its reset path's own gates remove the dead zone: 276 ps of reset pulse at tt, no
edge lost after a reset) drives a charge pump with a passive second-order filter, which
closes the loop at 7-11 MHz. The calibration logic (pll_ctrl)
chooses the band from a count of the feedback tap, hands the control over to the loop,
flags lock and watches it while it runs.

## Performance

Figures are from the transistor netlists with the band bank extracted from its layout
(X: every block's subcircuit with junction areas and estimated wire loads, and the drawn
bank's extracted netlist), from the extracted bank alone (E), or from the phase-domain
model fitted to X at the same corner (M), as the source column says. Corners: tt (tt,
1.2 V, 27 C), slow (ss, 1.14 V, 125 C, R and C worst), fast (ff, 1.26 V, -40 C, R and C
best). Jitter and phase noise are estimates from simulated sensitivities and device
noise, never from a noiseless transient.

Figures of the clean-clone CI run of 2026-12-23 on commit 34e85a3 (`.ci/run`, signoff on
`signoff/coquel.toml` and `signoff/bank.toml`). Rows marked (project) are the project's own
rows, the others the specification's locked limits. Rows in bold are not met and stand in
`signoff/pending`.

| row: figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| range_low: f_low_ghz | at most 7.68 | 7.047 | 6.782 | 7.310 | X, vco bench |
| range_high: f_high_ghz | at least 8.0 | 8.408 | 8.145 | 8.666 | X, vco bench |
| band_overlap: overlap_min_pct | at least 30 | 150.5 | 126.4 | 185.2 | X, vco bench |
| **vco_startup: loop_gain_min, RF model** | at least 1.5 | 1.343 | **0.929** | 1.616 | X, vco_start bench |
| mim_share: mim_fraction_pct (project) | at least 55 | 59.56 | 62.04 | 56.64 | X, vco bench |
| swing: swing_min_v, differential peak (project) | at least 0.4 | 0.957 | 0.490 | 1.201 | X, vco bench |
| device_vds: vds_max_v (project) | at most 1.5 | 1.372 | 1.288 | 1.466 | X, vco bench |
| drift_reach: margin_min_steps (project) | at least 0 | 0.418 | 0.350 | 0.278 | X, vco_drift bench |
| bank_steps: step_ratio_max | at most 1.5 | 1.065 | 1.056 | 1.069 | E, bank bench (bank.toml) |
| bw_low: bw_min_mhz | at least 6 | 7.63 | 8.59 | 6.94 | M, model bench |
| bw_high: bw_max_mhz | at most 14 | 9.36 | 11.22 | 9.17 | M, model bench |
| peaking: peaking_max_db | at most 1.5 | 0.92 | 1.30 | 1.13 | M, model bench |
| jitter: jitter_ps, 10 kHz-100 MHz (estimate) | at most 1.5 (stretch 1.0) | 0.154 | 0.328 | 0.126 | M, model bench |
| vco_phase_noise: at 1 MHz, dBc/Hz (estimate, stretch) | at most -104 | -114.7 | -111.7 | -108.8 | M, model bench |
| charge_replay: held_deviation_pct (project) | at most 5 | 1.50 | 3.03 | 1.79 | X, model bench's pfd part |
| ref_spur: ref_spur_dbc | at most -42 | -78.08 | -71.55 | -73.12 | X, spur bench |
| ref_spur_mismatch: ref_spur_dbc, worst of ten samples at tt | at most -42 | -64.59 | | | X, spur bench |
| lock_time: lock_us | at most 35 | 28.06 | 31.54 | 28.06 | M, RTL on the model |
| relock: relock_us | at most 1.5 | 0.936 | 1.080 | 0.905 | M, model bench |
| monitor_detect: monitor_detect_us | at most 10 | 7.23 | 7.23 | 7.23 | M, RTL on the model |
| monitor_quiet: monitor_false_flags | at most 0 | 0 | 0 | 0 | M, RTL on the model |
| lock_typical, lock_corners: settle_cycles | at most 40 | 11 | 10 | 12 | X, loop bench |
| model_agreement: model_error_pct | at most 20 | 7.32 | 5.71 | 7.81 | X and M, loop bench |
| power: power_mw | at most 40 at tt | 27.92 | 21.91 | 34.84 | X, loop bench |
| replica_margin: replica_pm_min_deg (project) | at least 45 | 70.0 | 73.6 | 61.9 | X, loops bench |
| bias_margin: bias_pm_deg (project) | at least 45 | 71.6 | 74.1 | 69.1 | X, loops bench |
| logic_bench: failures; logic_reset: unknown outputs | 0; 0 | 0; 0 | | | RTL, logic bench (Icarus) |
| flow_setup, flow_hold: worst slack at slow and fast, 5 % derate (ns) | at least 0 | 7.447; 0.121 | | | routed logic, flow bench |
| flow_route: DRC and antenna violations | 0 | 0 | | | routed logic, flow bench |
| duty_detect, duty_quiet and their mismatch rows | 0 cases | not built | | | |

The bank's own row (bank_steps) is judged in the bank configuration on the extracted bank
alone. The off bank switches see at most 1.35 V from gate to source or drain (fast;
vgs/vgd_bank_switch_max_v of the VCO bench), with their off-state bias at 0.6 vdd.

The reference spur is read by the spur bench (`benches/spur.py`, pump page) at the lock
point of the steepest band, with the filter free after a settled start. On the ten
fixed-seed mismatch samples at tt it reads from -64.59 to -76.77 dBc. The loop bench
starts from a 100 ps late feedback edge and also prints the largest overshoot after it:
7.87 / 17.88 / 7.17 ps on transistors and 9.68 / 12.18 / 10.76 ps in the model at tt /
slow / fast.

The logic's rows come from its routed, filled layout on the stock OpenROAD flow, timed with
the layout's extracted parasitics and a 5 % derate, one corner at a time (flow bench in the
CI run above). The worst setup slack is 7.447 ns at slow and the worst hold slack 0.121 ns
at fast, with no detailed-route DRC or antenna violation. The logic has 1,414 standard
cells on a 36,197 um2 core and draws 0.992 mW at typ, an OpenSTA estimate with every
clocked input at an activity of 0.1 (the asynchronous register port gets none, so this is
mostly the clocks and the flops).

Three changes since the clean-clone CI runs of 2026-12-23 on commits a4bf4df and 77b5096
moved the rows: the static NAND tri-state pfd in place of the dynamic cell; the model's
pump as a charge per reference window with its tails, the pfd's blind time and the
oscillator's control input on the filter; and the filter's C1 from 22 to 28.6 pF. Rows not
listed did not move.

| row | tt before, now | slow before, now | fast before, now |
|---|---|---|---|
| bw_low | 8.48, 7.63 | 9.24, 8.59 | 8.42, 6.94 |
| bw_high | 10.58, 9.36 | 12.66, 11.22 | 11.26, 9.17 |
| peaking | 0.95, 0.92 | 0.78, 1.30 | 1.11, 1.13 |
| jitter | 0.163, 0.154 | 0.341, 0.328 | 0.131, 0.126 |
| relock | 0.912, 0.936 | 0.896, 1.080 | 0.801, 0.905 |
| settle_cycles | 11, 11 | 10, 10 | 12, 12 |
| model_agreement | 11.7, 7.32 | 11.3, 5.71 | 15.5, 7.81 |
| power (mW) | 27.84, 27.92 | 21.84, 21.91 | 34.75, 34.84 |
| ref_spur (dBc, design runs before) | -69.62, -78.08 | -71.30, -71.55 | -77.51, -73.12 |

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
| standby | in | logic | standby request, asynchronous |
| addr, wdata, we, rdata | in/out | logic | asynchronous register port (2-bit address, 16-bit data), a write on each rising edge of we |
| lock, lol, cal_fail | out | logic | locked, loss of lock (sticky), calibration failed |

## Modes

| mode | state (status bits 7:4) | what runs | outputs |
|---|---|---|---|
| reset | 0 | nothing; vctrl held at vdd/2 | lock, lol, cal_fail low |
| bias wait | 1 | bias block | |
| band search | 2, 3 | bias, oscillator, dividers; pump held, pfd in reset | |
| handover | 4 | the divider, pump and pfd released in turn | |
| check | 5 | the closed loop; every window counted | |
| locked | 6 | the closed loop and the lock monitor | lock high |
| standby | 7 | bias only; band kept, vctrl held at vdd/2 | lock low |
| calibration failed | 8 | bias only | cal_fail high |

A band override (control register bits 2 and 7:4) skips the search: the override code is
handed over at the next restart and the same check judges it.

## Start-up

Release rst_n with ref running. clk_logic (ref/4) runs from the reference alone, so the
logic is clocked before the oscillator starts. The times below are at a 240 MHz reference,
where one clk_logic cycle is 16.7 ns, from the logic's cycle counts and the model.

| step | clk_logic cycles | time at 240 MHz |
|---|---|---|
| reset synchroniser and reset state | 3 | 0.05 us |
| bias wait (en_bias high) | 64 | 1.07 us |
| band search, four trials of 16 + 256 cycles (en_vco, div_rstb high) | 1088 | 18.13 us |
| code 0's own window, only when the search ends there | 272 | 4.53 us |
| choose and handover (div_rstb, hold, pfd_rstb in turn) | 17 | 0.28 us |
| check, two clean windows | 512 | 8.53 us |
| reset to lock | 1683.5 | 28.06 us (32.59 us when the search ends at code 0) |

The phase error settles within 20 ps long before the first check window ends: within
0.73 us of the pfd's release in the acquisition runs on transistors at slow and fast
(design runs of 2026-12-23, schematic with the extracted bank; model page, Acquisition on
transistors). The loop bench's 10-12 cycles (Performance) are for a 100 ps step from the
lock voltage.

## Standby and wake

Write 1 to control bit 0, or raise the standby pin (it passes a two-flop synchroniser). The logic takes the request in
handover, check and locked (a request raised earlier waits until the band is chosen), stops
the oscillator, the dividers and the pfd, holds vctrl at vdd/2 and keeps the band and the
bias on. Lock falls at once.

To wake, clear the request. The oscillator restarts on the kept code, the divider, pump and
pfd are released as at start-up, and no search runs.

| step | time |
|---|---|
| wake to phase error below 20 ps | within 1.5 us (relock row) |
| wake (standby pin low) to lock | 530.5 clk_logic cycles, 8.84 us at 240 MHz |

Lock takes longer than the phase because lock is asserted only after two clean count
windows.

## Registers

| addr | register | contents |
|---|---|---|
| 0 | control | standby request (bit 0), restart (bit 1), band override enable (bit 2) and code (bits 7:4) |
| 1 | band | the band code in use |
| 2 | status | lock (bit 0), lol (bit 1, write 1 to clear), cal_fail (bit 2), state (bits 7:4) |
| 3 | count | the last window's count |

The register port and the standby pin are asynchronous to clk_logic, which the IP makes
from the reference, so you drive them from your own clock. For a write, set addr and wdata
before raising we and hold them until we falls, and keep we high and then low for at
least 50 ns each (3 cycles of clk_logic at 60 MHz). rdata is combinational from addr.
Read count, status and band twice, at least 17 ns apart, until two reads agree, because a
field read while it changes can read as a mix of old and new bits.

## Plots

![Tuning curves at tt](img/vco_tuning_tt.png)

*The 16 bands' tuning curves at tt (VCO bench, schematic bank, before the bank was drawn).*

![Lock transient at tt](img/lock_tt.png)

*The model against the transistors: the closed loop on transistors at tt after a 100 ps
phase step, with the model on the loop's own fit (loop bench, extracted bank, design run of
2026-12-23; `make lock-plot` redraws it).*

![Phase noise by source at tt](img/pn_by_source_tt.png)

*Output phase noise by source in the worst band at tt (model bench, model fitted to the
schematic with the extracted bank, design run of 2026-12-23; an estimate from device
noise).*

![Layout of the band bank](img/vco_bank_layout.png)

*The drawn band bank, 40.4 um x 62.1 um, p on the left (`layout/plot_vco_bank.py` from
the layout that `make gds` writes).*

![Routed calibration logic](img/pll_ctrl_layout.png)

*pll_ctrl routed and filled on the stock OpenROAD flow (`make flow`).*

## Exceptions

- vco_startup (the specification's locked row) is not met: the oscillator's small-signal
  loop gain on the kit's RF MOS model is 0.929 at slow (band 15) against 1.5, and 1.343 at
  tt. Three recorded redesigns reached 1.115, 1.180 and 1.510 at slow, the last with
  1.605 V on the pair and a negative held-code margin: one tail current sets both the
  start-up gain and the swing. The amplitude loop that separates them is the next release's
  work. The transient benches use the standard model, on which every band starts at every
  corner and crossing.
- The duty-cycle monitor (four locked rows) is not built.
- Open design aims, none of them a row of the specification: Kvco changes by up to 26.6 %
  over mid-rail +- 0.9 step at slow and 26.3 % at ff_wcs (+-20 % aimed); the pump's up
  current droops 6.3-6.8 % at the window's top at ff_hot (5 % aimed); the control's ripple
  grows towards the ends of the window, where the spur bench does not read.
- During acquisition from an arbitrary phase, vctrl's mean over a reference period leaves
  the control window for tens of nanoseconds (down to 0.19 V at slow and 0.14 V at fast,
  acquisition design runs); the logic reads vlo and vhi only at the end of each count
  window, microseconds later.

## What was not run

- Only the band bank and the logic are laid out. Every other block is its subcircuit with
  junction areas and estimated wire loads; no full-chip extraction was made.
- The crossings (ss_cold, ff_hot, ss_bcs, ff_wcs) ran as design runs on the pump before its
  re-centring and the earlier pfd (crossings page); since then only the loop bench at
  ff_wcs, tb_cp_offset at ss_cold and ss_bcs, and the loops bench were rerun there.
- Mismatch: the spur bench's ten samples at tt (in CI) and the block decks' own mismatch
  figures. No Monte Carlo of the loop or the oscillator.
- Supply pushing was not measured on this oscillator.
- Acquisition on transistors ran once at slow (250 MHz) and once at fast (240 MHz), from an
  arbitrary release phase rather than the logic's handover.
- No gate-level or timing-annotated simulation of the logic; its synchronisers are argued
  from the design and constrained in the flow.
