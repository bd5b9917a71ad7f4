# Crossing corners

CI judges Coquel at tt, slow and fast. The design must also hold at four crossings of
process, supply, temperature and passives that the specification's ranges allow. These
are run once, outside CI, and recorded here.

| crossing | devices | vdd | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

Every figure on this page comes from a design run made on 2026-12-23 on the committed
circuits. At most two ngspice runs
went at a time, on one thread each, on a host shared with other work, so wall times are
1.5-3x those of an idle host. The block decks simulate the schematic. The VCO bench and the loop bench simulate the schematic with the drawn bank's
extracted netlist (`make extracted`). You can repeat any row with the command given above
its table and the crossing's name.

## Blocks

Command: `.venv/bin/python scripts/tb.py DECK --corner CROSSING` (schematic). Each
target is the one on the block's design page or in the interface contract (Coquel analog
blocks: interfaces and design targets, section "Ports and targets"). Every one of the 52
runs ended with rc = 0 and no failed measure.

| deck: figure | ss_cold | ff_hot | ss_bcs | ff_wcs | target | result |
|---|---|---|---|---|---|---|
| tb_bias: I_R (uA) | 52.43 | 62.40 | 62.20 | 58.03 | vdd / (2 R_b), follows supply and rppd only | pass |
| tb_bias: x - vmid (mV) | 0.43 | 2.46 | 0.60 | 1.41 | a few mV (ota error) | pass |
| tb_bias: compliance min / max (%) | -2.66 / +1.12 | -3.12 / +0.90 | -3.32 / +0.88 | -3.02 / +1.23 | legs saturated over 0.35 V to vdd - 0.3 V (see below) | pass |
| tb_bias: start-up (ns) | 142 | 66 | 91 | 85 | settles without overshoot | pass |
| tb_lpf: R (kOhm), C1 (pF), C2 (pF) | 10.88, 24.20, 0.822 | 9.17, 19.82, 0.675 | 9.17, 19.82, 0.675 | 10.88, 24.20, 0.822 | 10 k, 22 p, 0.75 p within the kit's +-10 % | pass |
| tb_lpf: zero, pole (MHz) | 0.604, 18.4 | 0.875, 26.6 | 0.875, 26.6 | 0.604, 18.4 | C2 ~ C1 / 30 | pass |
| tb_ota: gain min (dB), offset max (mV) | 36.3, 1.14 | 40.9, 4.31 | 37.5, 2.32 | 41.1, 1.50 | judged through the pump (tb_cp) and the bias block (tb_bias) | pass |
| tb_ota: PM mid (deg), UGF min (MHz) | 82.2, 34.7 | 81.2, 35.6 | 82.0, 27.3 | 81.3, 39.4 | | pass |
| tb_vwin: threshold error max (mV) | 15.4 | 9.6 | 11.4 | 21.7 | within +-30 mV | pass |
| tb_vwin: hysteresis lo / hi (mV) | 6.7 / 3.2 | 13.0 / 9.3 | 8.5 / 5.5 | 12.5 / 6.8 | inward, a few mV | pass |
| tb_ref_buf: delay rise / fall (ps) | 95 / 101 | 70 / 71 | 102 / 106 | 56 / 58 | fixed shift of the reference | pass |
| tb_ref_buf: edges rise / fall (ps), duty (%) | 46 / 44, 50.14 | 37 / 36, 50.03 | 53 / 49, 50.10 | 29 / 27, 50.05 | like fb's edges at the pfd | pass |
| tb_pfd: reset pulse (ps) | 335 | 227 | 348 | 181 | removes the dead zone | pass |
| tb_pfd: max abs(net - dt), abs(dt) <= 200 ps (ps) | 6.7 | 5.7 | 7.1 | 4.9 | no dead zone, net follows dt | pass |
| tb_pfd: rstb low, up / dn max (mV) | 0.65 / 0.64 | 0.96 / 0.94 | 0.72 / 0.71 | 0.97 / 0.94 | up = dn = 0 (DR-8) | pass |
| tb_cp: Icp at vdd/2 (uA), code 7 / code 0 | 341.5, 1.452 | 389.3, 1.477 | 367.1, 1.463 | 372.8, 1.488 | ~6 I_R; 1.481 wanted | pass |
| tb_cp: mismatch max (%) | 0.23 | 0.37 | 0.31 | 0.46 | at most 5 (DR-5) | pass |
| tb_cp: droop at 0.3 V / vdd - 0.3 V (%) | +0.41 / -2.71 | +0.52 / -3.81 | +0.35 / -4.31 | +0.65 / -3.30 | under 5 (DR-5), code 0 | pass |
| tb_cp: hold, out - vmid max (mV) | 8.6 | 3.8 | 6.3 | 4.0 | out held at vmid | pass |
| tb_div2_cml: div1 / div2 ratio at 7.84 GHz | 2.000 / 2.001 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.001 | 2 / 2 | pass |
| tb_div2_cml: outp swing (mV pp), tank load (fF) | 374, 14.3 | 393, 13.8 | 347, 13.4 | 522, 14.9 | load at most ~15 fF a side | pass |
| tb_cml2cmos: duty mean (min-max) (%) | 51.1 (50.8-51.4) | 49.7 (49.4-50.0) | 50.5 (50.2-50.8) | 50.7 (50.2-51.1) | 50 +- 5 | pass |
| tb_div8_tspc: ratio, first edge A / B | 7.999, 4 / 4 | 7.999, 4 / 4 | 7.999, 4 / 4 | 7.999, 4 / 4 | 8; 4th edge after release | pass |
| tb_div8_tspc: out in reset (mV), delay (ps) | 0.01, 408 | 0.03, 295 | 0.01, 430 | 0.40, 234 | out low in reset | pass |
| tb_div4_tspc: ratio, first edge A / B | 4.000, 2 / 2 | 4.000, 2 / 2 | 4.000, 2 / 2 | 4.000, 2 / 2 | 4; 2nd edge after release | pass |
| tb_out_buf: swing at 8.0 GHz (V pp diff) | 0.628 | 0.589 | 0.477 | 0.840 | at least 0.45 | pass |
| tb_out_buf: Cin (fF), power (mW) | 9.11, 9.07 | 9.23, 11.83 | 8.81, 10.33 | 9.64, 12.75 | at most ~10 fF; ~10-12 mW | pass |
| tb_vco_bank: bit ratios b1 / b2 / b3 | 1.97 / 3.90 / 7.56 | 1.97 / 3.90 / 7.54 | 1.97 / 3.91 / 7.55 | 1.97 / 3.90 / 7.53 | as at tt (1.97 / 3.90 / 7.53) | pass |
| tb_vco_bank: all off (fF), LSB step (fF) | 35.3, 20.4 | 36.9, 16.2 | 37.5, 16.1 | 34.2, 20.6 | | pass |

The bias block's compliance figure is each output's current at 0.35 V and at
vdd - 0.3 V against I_R. The design page gives +1/-3 % as what its 1.5 um legs reach,
and fast already reads -3.08 / +1.20 %. ss_bcs reads -3.32 % at vdd - 0.3 V, where the
higher I_R of bcs resistors on ss devices needs the most Vsd. The pump's own diode holds
iref at 0.28-0.44 V over the four crossings (tb_bias), where the leg gives slightly more
than I_R, so the pump never sees that loss.

Wall time of one run (this host): tb_lpf, tb_ota and tb_vco_bank under 3 s, tb_ref_buf
4 s, tb_out_buf 4-7 s, tb_div4_tspc 9-18 s, tb_bias, tb_vwin, tb_div2_cml and tb_cml2cmos
11-31 s, tb_div8_tspc 37-60 s, tb_pfd 119-193 s, tb_cp 158-226 s.

At ss_cold and ff_hot the pfd, cp, div4_tspc, out_buf and vwin repeat the figures that
their design pages recorded earlier at those crossings, to the digits shown there. The
earlier crossing rows of tb_bias (first ota), tb_div8_tspc (first output stage),
tb_div2_cml and tb_cml2cmos (21 kOhm clock bias or former sizes) were of older cells, and
the rows above replace them.

**Static offset in lock** (tb_cp_offset, schematic, with the present oscillator's
control-input stand-in; codes 0, 8 and 15 at vctrl 0.3 V, vdd/2 and vdd - 0.3 V). The
pump's design page aims at |offset| at most 5 ps everywhere.

| crossing | max abs offset (ps) | at | charge at zero phase, max abs (fC) | wall (s) | result |
|---|---|---|---|---|---|
| ss_cold | **5.60** | code 8, vdd - 0.3 V | 2.54 | 869 | fail |
| ff_hot | 4.85 | code 0, vdd - 0.3 V | 2.03 | 561 | pass |
| ss_bcs | **5.20** | code 0, vdd - 0.3 V | 2.08 | 639 | fail |
| ff_wcs | 2.54 | code 0, 0.3 V | 1.06 | 792 | pass |

The table above is from the dynamic pfd. Every point at both ss crossings leaned fb-early
(-1.2 to -5.6 ps), as the design note "cp: static offset past 5 ps at the ss crossings"
records. With the static NAND pfd the two ss crossings read 3.56 ps (ss_cold, 466 s) and
4.49 ps (ss_bcs, 455 s), within the aim (`scripts/tb.py tb_cp_offset --corner CROSSING`,
design runs of 2026-12-23, schematic). ff_hot and ff_wcs were not rerun with it.

## VCO bench

Command: `.venv/bin/python benches/vco.py --local CROSSING` (schematic, extracted bank),
all 16 bands and the MIM-share run. Limits are the specification's (range_low,
range_high, band_overlap) and the project's own (mim_share, swing, device_vds).

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | limit | result |
|---|---|---|---|---|---|---|
| f_low_ghz | 6.783 | 7.340 | 7.390 | 6.738 | at most 7.68 | pass |
| f_high_ghz | 8.183 | 8.667 | 8.741 | 8.122 | at least 8.0 | pass |
| overlap_min_pct | 146.5 | 137.0 | 130.8 | 173.8 | at least 30 | pass |
| swing_min_v (differential peak) | 0.672 | 1.045 | 0.978 | 0.837 | at least 0.4 | pass |
| mim_fraction_pct | 62.22 | 57.50 | 58.91 | 60.62 | at least 55 | pass |
| vds_max_v | 1.266 (pair) | 1.398 (pair) | 1.460 (pair) | 1.270 (pair) | at most 1.5 | pass |
| vgs_max_v / vgd_max_v (bank switch) | 1.586 / 1.580 | 1.661 / 1.654 | 1.660 / 1.653 | 1.750 / 1.743 | 1.5 (open row bank_switch_stress) | open |
| kvco_spread_max_pct | 19.2 | 16.5 | 18.0 | **26.3** (band 15) | +-20 (design) | fail at ff_wcs |
| reach_min_steps | 1.19 | 1.16 | 1.12 | 1.34 | at least 1 (design) | pass |
| Kvco at mid-rail, band 0 / 7 / 8 / 15 (MHz/V) | 502 / 449 / 430 / 382 | 443 / 375 / 362 / 309 | 438 / 383 / 366 / 318 | 458 / 391 / 380 / 325 | | |
| top of band 0 / band 15, control at vdd (GHz) | 8.237 / 6.990 | 8.728 / 7.541 | 8.802 / 7.593 | 8.180 / 6.959 | | |
| div_ok (all 16 bands), fb ratio min .. max | 1, 32.001 .. 32.016 | 1, 31.988 .. 31.991 | 1, 31.989 .. 31.994 | 1, 31.987 .. 32.004 | 1, 32 | pass |
| bench_wall_s | 711 | 607 | 609 | 407 | | |

Every row of the VCO bench passes at every crossing. The ff_hot figures repeat the
earlier ff_hot design run on the oscillator's design page to every digit it gives. The
off bank switches' gate stress is the open row bank_switch_stress (1.85 V at fast), and
the crossings read less than fast.

At ff_wcs Kvco changes by 20.6-26.3 % over mid-rail +-0.9 step in 14 of the 16 bands,
against the architecture's +-20 %. The Kvco peak sits 39-43 mV above mid-rail there, and
the wcs cap_cmim make one band step wider in volts. The design note "vco_core: Kvco
spread past 20 % at ff_wcs" gives the figures, and the point stands open in the pending
list (vco_kvco_spread_ff_wcs) beside the slow corner's 26.8 %.

## Closed loop

Command: `.venv/bin/python benches/model.py --loop --local CROSSING` (transistors,
schematic with the extracted bank): the closed loop from the band search's preset with
fb 100 ps late, 36 reference cycles, and the model on the loop's own fit after the same
step. The loop must settle within 20 ps and hold it for 20 cycles (at most 40 cycles),
and the model must agree within 20 % of the step. The power row binds at tt only.

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | limit | result |
|---|---|---|---|---|---|---|
| settle_cycles | 9 | 8 | 8 | 10 | at most 40 | pass |
| model_error_pct | 11.77 | 13.03 | 13.50 | **21.18** | at most 20 | fail at ff_wcs |
| power_mw | 21.07 | 28.82 | 25.95 | 28.81 | 40 (tt only) | |
| err_final_ps (cycle 36) | -4.07 | -4.02 | -5.80 | -2.42 | | |
| preset band, vctrl (V) | 2, 0.525 | 9, 0.593 | 10, 0.636 | 1, 0.542 | | |
| model_settle_cycles | 8 | 8 | 9 | 8 | | |
| bench_wall_s | 1495 | 1451 | 1691 | 1670 | | |

These runs were made with the dynamic pfd, the pump before its re-centring and the model
without the charge table. At ff_wcs the transistor loop lagged the model in cycles 3-11 by
up to 21.2 ps, and the loop still settled in 10 cycles (design note "Loop: the model runs
ahead of the transistors at ff_wcs").

Rerun at ff_wcs on the design as built (static pfd, pump as built, filter with C1 28.6 pF,
the model with the charge table, blind time and the oscillator's control input; design run
of 2026-12-23): settle_cycles 11 (model 11), model_error_pct 6.44, power_mw 28.87,
err_final_ps -2.46, preset band 1 at 0.562 V, overshoot 8.42 ps on transistors and
10.08 ps in the model, bench_wall_s 686 (seven benches at a time). ss_cold, ff_hot and
ss_bcs were not rerun.

## What was not run

- tb_vco_core at the crossings: the VCO bench covers the oscillator, and the design page
  keeps its earlier tb_vco_core runs at ss_cold and ff_hot.
- tb_cp with every leg on: the deck runs code 0 over the window. The every-leg case is
  the open row pump_headroom (6.8 % droop at ff_hot).
- tb_divchain, the divider sweeps (div_fmax.py) and the start check: the dividers' design
  page records the sweeps and the start check at every crossing with the present design,
  and tb_divchain at ss_bcs.
- Mismatch at any crossing, the kit's RF MOS model, the start-up bench (vco_start), the
  held-code drift bench, the model bench and the spur bench at the crossings.
