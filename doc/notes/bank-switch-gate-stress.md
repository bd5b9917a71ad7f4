# vco_bank: the off switches saw 1.85 V from gate to source at fast

**Run.** `benches/vco.py --local fast` and `--local ff_hot` (extracted bank), every band.

**What it showed.** The off bank switches saw 1.850 V from gate to source and 1.842 V
from gate to drain at fast, and 1.661 V at ff_hot (vgs/vgd_bank_switch_max_v), above the
1.5 V that the kit's lv MOS model header states.

**Cause.** An off bit has its gate at vss, and its switch nodes x and y sit at the bit's
inverse, which was vdd. The cmim are several times the off node's capacitance, so x and y
follow nearly all of one tank side's swing, about 0.59 V peak at fast and 0.52 V at
ff_hot. The peak from gate to either node is then vdd plus that swing. Drawing the bank
did not move it.

**Fix.** The inverters' pMOS now pull the off bit's rppd to voff = 0.6 vdd in place of
vdd. voff comes from a divider of five like 12 um rppd (two above voff, three below), so
the ratio holds over the corners. It draws ~38 uA and carries no signal, because x and y
swing in antiphase and their currents cancel at the inverse. At fast the nodes now swing
from ~0.17 V to ~1.35 V: the junctions stay reverse-biased and the switch stays off at
the trough, with ~0.15 V left to the 1.5 V line at the peak. The pMOS keep their well on
vdd. The divider is drawn beside the inverters (two rppd on the p side, three on the n
side) and the rail runs between the pMOS and the well taps.

The lower reverse bias raises the off junctions' capacitance a little: the extracted bank
reads 62.06 fF at code 0 against 60.5 fF at tt, and the mean step moves by under 1 %.

| figure (VCO bench, extracted bank) | fast, before | fast, now | ff_hot, before | ff_hot, now |
|---|---|---|---|---|
| vgs_bank_switch_max_v | 1.850 | 1.345 | 1.661 | 1.217 |
| vgd_bank_switch_max_v | 1.842 | 1.342 | 1.654 | 1.238 |
| vds_bank_switch_max_v | | 1.137 | | 1.013 |
| vds_max_v (pair) | 1.464 | 1.466 | 1.398 | 1.400 |
| f_low_ghz, f_high_ghz | 7.310, 8.678 | 7.310, 8.666 | 7.340, 8.667 | 7.340, 8.655 |
| overlap_min_pct | 184.4 | 185.2 | | 137.4 |
| mim_fraction_pct | 56.69 | 56.64 | 57.50 | 57.45 |
| swing_min_v | 1.200 | 1.201 | 1.045 | 1.045 |
| reach_min_steps | 1.412 | 1.417 | | 1.162 |

Every row that the bank touches, before (clean-clone CI run on commit 09e544b) and with
the divider (design runs, extracted bank: `benches/vco.py --local CORNER`,
`benches/model.py --local CORNER`, `benches/model.py --loop --local CORNER`,
`benches/vco_start.py --local CORNER`, `signoff sim signoff/coquel.toml vco_drift
--corner CORNER -j 1`, and the bank bench in `signoff run signoff/bank.toml`). Rows in
bold were over their limits before the change and stay in the pending list.

| row: figure | limit | tt before, now | slow before, now | fast before, now |
|---|---|---|---|---|
| range_low: f_low_ghz | at most 7.68 | 7.047, 7.047 | 6.782, 6.782 | 7.310, 7.310 |
| range_high: f_high_ghz | at least 8.0 | 8.418, 8.408 | 8.154, 8.145 | 8.678, 8.666 |
| band_overlap: overlap_min_pct | at least 30 | 149.4, 150.5 | 126.1, 126.4 | 184.4, 185.2 |
| mim_share: mim_fraction_pct | at least 55 | 59.62, 59.56 | 62.09, 62.04 | 56.69, 56.64 |
| swing: swing_min_v | at least 0.4 | 0.957, 0.957 | 0.490, 0.490 | 1.200, 1.201 |
| device_vds: vds_max_v | at most 1.5 | 1.370, 1.372 | 1.287, 1.288 | 1.464, 1.466 |
| **loop_gain: loop_gain_min** | at least 1.5 | 1.341, 1.343 | 0.929, 0.929 | 1.611, 1.616 |
| drift_reach: margin_min_steps | at least 0 | 0.418, 0.418 | 0.327, 0.350 | 0.303, 0.278 |
| bank_steps: step_ratio_max | at most 1.5 | 1.063, 1.065 | 1.054, 1.056 | 1.066, 1.069 |
| bw_low: bw_min_mhz | at least 6 | 11.76, 11.70 | 11.48, 11.04 | 12.73, 12.68 |
| **bw_high: bw_max_mhz** | at most 14 | 13.86, 13.85 | 18.24, 18.23 | 14.43, 14.43 |
| **peaking: peaking_max_db** | at most 1.5 | 0.79, 0.79 | 1.71, 1.71 | 0.87, 0.87 |
| jitter: jitter_ps | at most 1.5 | 0.182, 0.183 | 0.383, 0.385 | 0.149, 0.150 |
| vco_phase_noise: dBc/Hz at 1 MHz | at most -104 | -115.5, -114.7 | -112.3, -111.7 | -109.3, -108.8 |
| lock_time: lock_us | at most 35 | 28.06, 28.06 | 31.41, 31.54 | 28.06, 28.06 |
| relock: relock_us | at most 1.5 | 0.853, 0.845 | 0.851, 0.864 | 0.747, 0.748 |
| monitor_detect: monitor_detect_us | at most 10 | 7.23, 7.23 | 7.23, 7.23 | 7.23, 7.23 |
| monitor_quiet: monitor_false_flags | at most 0 | 0, 0 | 0, 0 | 0, 0 |
| lock_typical, lock_corners: settle_cycles | at most 40 | 9, 9 | 17, 17 | 9, 9 |
| model_agreement: model_error_pct | at most 20 | 13.5, 13.67 | 13.4, 13.73 | 17.6, 17.52 |
| power: power_mw | at most 40 at tt | 27.91, 27.95 | 21.87, 21.91 | 34.90, 34.96 |

The phase noise at 1 MHz rises by 0.5-0.8 dB. It was not traced. The divider's own noise
would do this, since voff reaches every off bit's x and y alike and that common-mode
voltage moves the off junctions' capacitance; a larger divider current would then lower
it. The stretch row keeps 4.8-10.7 dB of margin, and the jitter moves by under 1 %.

**Status.** In the design. `signoff run signoff/bank.toml` passes DRC, LVS (38 devices,
21 nets) and the bank row (step_ratio_max 1.065 / 1.056 / 1.069 at tt / slow / fast).
