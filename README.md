# Coquel

Coquel is a forwarded-clock PLL IP for a die-to-die link chiplet on IHP SG13G2: it
multiplies a 240-250 MHz reference by 32 to make a 7.68-8.0 GHz differential clock, at
1.2 V +-5 % from -40 to 125 C, with a loop bandwidth near 10 MHz. The oscillator is an
nMOS cross-coupled LC VCO whose tank is mostly fixed MIM capacitance, tuned by a small
4-bit binary bank and a small inversion-mode pMOS varactor. Every analog block is a
hand-written ngspice subcircuit on the kit's sg13_lv transistors, rppd resistors and
cap_cmim capacitors, with junction areas and estimated wire loads. The band bank is drawn
with the kit's KLayout PCells, and every bench simulates its extracted netlist.

The design has the closed loop on transistors at every corner, the calibration logic
(pll_ctrl, SystemVerilog) with its cocotb testbench on a phase-domain model, and the model
itself, fitted at each corner to block simulations made by the same command. The phase
detector is the NAND tri-state PFD of static gates, and the model takes its reset delay and
blind time and the pump's charge per reference window, measured at each corner. The drawn
bank passes DRC, LVS and its locked row in its own configuration. Every row of the
specification is judged in CI, the reference spur included. The logic goes through the
kit's stock OpenROAD flow to a routed, filled layout with no route violation and positive
slack at slow and fast. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 ref 240-250 MHz                                               outp/outn 7.68-8.0 GHz
 -> ref_buf -+-> pfd -up/dn-> cp ==> vctrl -+-> vco_core <-> coil (pi, Q=10) -> out_buf -> 200 fF/side
             |    ^ pfd_rstb   ^ b1-b3      |     ^  |  <-> vco_bank (4 b)
             |    |            | hold vmid  lpf   |  +-> div2_cml -> div2_cml -> cml2cmos -> div8_tspc -+-> fb
             |    +------------|------------------|-----------------------------------------------------+
             |                 |            vwin -> vlo vhi      div4_tspc (tap = fvco/128) <-----------+
             +-> div4_tspc -> clk_logic (ref/4)
                 bias: beta multiplier + start-up, vmid, R-tracking currents (ota + rppd)
```

One subcircuit a file under `circuits/` (ports in `doc/blocks.md`); `circuits/pll_analog.sp`
is the analog top that the decks include.

## Results

Figures of the clean-clone CI run of 2026-12-23 on commit 34e85a3 (`.ci/run`, signoff on
`signoff/coquel.toml` and `signoff/bank.toml`). The source is the transistor netlists with
the drawn bank extracted (X), the extracted bank alone (E) or the model fitted to X at the
same corner (M); rows marked (project) are the project's own rows, the others the
specification's locked limits. Rows in bold are not met and stand in `signoff/pending`.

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

The loop bench also prints the largest overshoot after the 100 ps step: 7.87 / 17.88 /
7.17 ps on transistors against 9.68 / 12.18 / 10.76 ps in the model at tt / slow / fast.
The logic routes on the stock OpenROAD flow to 1,414 cells on a 36,197 um2 core. The
datasheet gives the rows before and after this release's changes.

![Lock transient at tt](doc/img/lock_tt.png)

*The closed loop on transistors at tt after a 100 ps phase step, with the model on the
loop's own fit (`make lock-plot`, extracted bank, design run of 2026-12-23).*

Block figures, each with its deck and corner, are in the design pages under `doc/`
(`vco.md`, `pump.md`, `dividers.md`, `bias.md`, `logic.md`, `model.md`, `model_fit.md`),
and every review finding with its test and status in `doc/design_review.rst`.

## Two commands

On a fresh machine (Debian, with ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, the stock
OpenROAD flow under `$FLOW_HOME` and `signoff` on the PATH), each of these does all its own set-up (Debian packages, a Python
venv from `requirements.txt`):

    make loop     # the main job: the closed loop on transistors at tt (~11 minutes, its
                  # simulated time printed as it goes); prints settle_cycles, power, the
                  # final error and the model's agreement, and writes build/loop/lock_tt.png
    make test     # the tests: pytest, then signoff on every configuration in
                  # signoff/, whole

`make loop CORNER=slow` runs another corner; `make lock-plot` redraws the committed
doc/img/lock_tt.png from the same run; `make vco CORNER=tt` the VCO bench alone;
`make spur CORNER=tt` the reference-spur bench; `make logic` the logic's testbench and
reset test; `make vco-drift` the held-code drift over tt, ss and ff;
`make flow` the logic through the stock OpenROAD flow (build/flow);
`make acquire CORNER=slow` the transistor loop from the pfd's release (vctrl at vmid on the search's band) until lock, beside the model's relock (outside CI, 1-2 hours a corner);
`make tb DECK=tb_cp CORNER=slow` one block deck; `benches/pfd_slide.py --corner slow` the
phase detector's slide over more than a cycle of phase either way, against the ideal
detector on the same edges, with its worst deviation and its count of edges lost after
the reset. `make gds` draws the
bank (build/gds/vco_bank.gds) and `make extracted` extracts it
(build/extracted/vco_bank.merged.spice); the benches above and `make test` run both first.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`).
`make test` runs `signoff run` on every configuration in `signoff/`. `coquel.toml` runs the
command benches (`vco`, `vco_start`, `vco_drift`, `model`, `loop` and `loops` at tt, slow
and fast; `spur` at tt, slow, fast and on ten fixed-seed mismatch samples at tt; `logic` and
`flow` once), one job a core, the planted logic fault and a circuit fault that the model
bench must catch (`bias_cp_leg_width`, the bias block's leg to the pump at one finger's
width, caught by bw_low: 2.46 MHz at tt against at least 6 in a design run), and holds each figure to the specification's
locked limits (`signoff/coquel.limits.toml`, an unchanged copy) and to the project's own
rows. Its bank is the extracted netlist that `make extracted` writes: signoff's own
extraction of the layout with each switch's fingers merged into one device, which signoff
matches to the schematic. `bank.toml` checks the drawn bank (DRC, LVS, extraction), runs
the command bench `bank` on signoff's extracted netlist at tt, slow and fast against the
bank's locked row, and plants a layout fault (`bank_gate_open`, caught by LVS) and a
circuit fault (`bank_bit3_cmim`, caught by the bank row). Only a run whose last line is
SIGNOFF PASS is signed off. Until then a run ends SIGNOFF OPEN, and everything not met or
not built stands in `signoff/pending`, which CI prints with the sum of the benches' wall
times over both configurations.

## What is open

`signoff/pending` is the one list of what is not met or not built. In short: the
oscillator's start-up loop gain on the kit's RF MOS model (the specification's locked row
vco_startup) is 0.929 at slow against 1.5, because one tail current sets both start-up and
swing; the amplitude loop that separates them is the next work. The duty-cycle monitor
(four locked rows, its detector cell, bench and the logic's read) is not built. Some design
aims stay open, each with its attempts recorded: Kvco flatness at slow and ff_wcs, the
pump's droop at ff_hot, and the control's ripple at the ends of the window (review row
B-5), and the pfd and pump's small charge dip near zero on one mismatch sample. CI's
benches, with the flow and the fault reruns, took 132.6 bench-minutes in the clean-clone
run (at most 180 on this host), and the whole CI 1741 s on this 8-core host, signoff
running one job a core.

## Where things are

| path | what |
|---|---|
| `circuits/` | one subcircuit a file; `pll_analog.sp` the analog top |
| `layout/` | the bank's layout script and the script that draws its picture |
| `rtl/` | the calibration logic pll_ctrl, one module a file |
| `flow/` | the logic's settings, constraints and run script for the stock OpenROAD flow |
| `coquel/` | the phase-domain model, its fit from block simulations, and the measurement code, with tests in `tests/` |
| `benches/vco.py`, `benches/vco_start.py`, `benches/vco_drift.py` | the oscillator's command benches |
| `benches/bank.py`, `benches/spur.py` | the bank bench (extracted bank) and the reference-spur bench |
| `benches/loops.py`, `benches/acquire.py` | the local loops' phase margins (loop-break), and the transistor loop from the handover until lock (outside CI) |
| `benches/model.py` | the model bench, and with `--loop` the closed loop on transistors (`benches/tb_loop.sp`) |
| `benches/logic.py`, `benches/logic/` | the logic's cocotb testbench and its reset test |
| `benches/flow.py`, `benches/flow_timing.tcl` | the flow bench: the stock flow afresh, then timing of the routed layout at slow, fast and typ |
| `benches/tb_BLOCK.sp`, `benches/div_fmax.py`, `benches/pfd_slide.py` | block decks and sweeps at one corner (`scripts/tb.py` runs a deck) |
| `benches/behav/` | behavioural loop decks, design aids only (never signed off) |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `scripts/` | set-up, block-deck runner, bench times, and the extracted bank's finger merge |
| `tests/cases/`, `tests/faults/` | the project's test inputs and its planted faults |
| `doc/` | the datasheet, design pages, the review table and design notes |
