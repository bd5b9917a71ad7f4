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
itself, fitted at each corner to block simulations made by the same command. The drawn
bank passes DRC, LVS and its locked row in its own configuration. The reference spur bench
is built and meets its row in design runs, but it is not part of CI (see "What is open"). The logic goes through the kit's stock OpenROAD flow to a routed, filled layout with
no route violation and positive slack at slow and fast. The datasheet is `doc/datasheet.md`.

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

Figures of the clean-clone CI runs of 2026-12-23 on commits a4bf4df and 77b5096 (identical figures; `.ci/run`, signoff on
`signoff/coquel.toml` and `signoff/bank.toml`). The source is the transistor netlists with
the drawn bank extracted (X), the extracted bank alone (E) or the model fitted to X at the
same corner (M); rows marked (project) are the project's own rows, the others the
specification's locked limits. Rows in bold are not met and stand in `signoff/pending`.

| row: figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| range_low: f_low_ghz | at most 7.68 | 7.047 | 6.782 | 7.310 | X, vco bench |
| range_high: f_high_ghz | at least 8.0 | 8.408 | 8.145 | 8.666 | X, vco bench |
| band_overlap: overlap_min_pct | at least 30 | 150.5 | 126.4 | 185.2 | X, vco bench |
| mim_share: mim_fraction_pct (project) | at least 55 | 59.56 | 62.04 | 56.64 | X, vco bench |
| swing: swing_min_v, differential peak (project) | at least 0.4 | 0.957 | 0.490 | 1.201 | X, vco bench |
| device_vds: vds_max_v (project) | at most 1.5 | 1.372 | 1.288 | 1.466 | X, vco bench |
| **loop_gain: loop_gain_min, RF model (project, out of reach)** | at least 1.5 | 1.343 | 0.929 | 1.616 | X, vco_start bench |
| drift_reach: margin_min_steps (project) | at least 0 | 0.418 | 0.350 | 0.278 | X, vco_drift bench |
| bank_steps: step_ratio_max | at most 1.5 | 1.065 | 1.056 | 1.069 | E, bank bench (bank.toml) |
| bw_low: bw_min_mhz | at least 6 | 8.48 | 9.24 | 8.42 | M, model bench |
| bw_high: bw_max_mhz | at most 14 | 10.58 | 12.66 | 11.26 | M, model bench |
| peaking: peaking_max_db | at most 1.5 | 0.95 | 0.78 | 1.11 | M, model bench |
| jitter: jitter_ps, 10 kHz-100 MHz (estimate) | at most 1.5 | 0.163 | 0.341 | 0.131 | M, model bench |
| vco_phase_noise: at 1 MHz, dBc/Hz (estimate, stretch) | at most -104 | -114.7 | -111.7 | -108.8 | M, model bench |
| lock_time: lock_us | at most 35 | 28.06 | 31.54 | 28.06 | M, RTL on the model |
| relock: relock_us | at most 1.5 | 0.912 | 0.896 | 0.801 | M, model bench |
| monitor_detect: monitor_detect_us | at most 10 | 7.23 | 7.23 | 7.23 | M, RTL on the model |
| monitor_quiet: monitor_false_flags | at most 0 | 0 | 0 | 0 | M, RTL on the model |
| lock_typical, lock_corners: settle_cycles | at most 40 | 11 | 10 | 12 | X, loop bench |
| model_agreement: model_error_pct | at most 20 | 11.7 | 11.3 | 15.5 | X and M, loop bench |
| power: power_mw | at most 40 at tt | 27.84 | 21.84 | 34.75 | X, loop bench |
| logic_bench: failures; logic_reset: unknown outputs | 0; 0 | 0; 0 | | | RTL, logic bench (Icarus) |
| flow_setup, flow_hold: worst slack at slow and fast, 5 % derate (ns) | at least 0 | 7.447; 0.121 | | | routed logic, flow bench |
| flow_route: DRC and antenna violations | 0 | 0 | | | routed logic, flow bench |

The reference spur (at most -42 dBc) reads -69.62 / -71.30 / -77.51 dBc at tt / slow / fast
in design runs of the spur bench (X); the bench is not part of CI. The logic routes on the
stock OpenROAD flow to 1,414 cells on a 36,197 um2 core. The datasheet gives the rows before
and after this release's changes.

![Lock transient at tt](doc/img/lock_tt.png)

*The closed loop on transistors at tt after a 100 ps phase step, with the model on the
loop's own fit (`make loop`, schematic bank, on the pump before its re-centring).*

Block figures, each with its deck and corner, are in the design pages under `doc/`
(`vco.md`, `pump.md`, `dividers.md`, `bias.md`, `logic.md`, `model.md`, `model_fit.md`),
and every review finding with its test and status in `doc/design_review.rst`.

## Two commands

On a fresh machine (Debian, with ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, the stock
OpenROAD flow under `$FLOW_HOME` and `signoff` on the PATH), each of these does all its own set-up (Debian packages, a Python
venv from `requirements.txt`):

    make loop     # the main job: the closed loop on transistors at tt; prints settle_cycles,
                  # power and the final error, and writes doc/img/lock_tt.png
    make test     # the tests: pytest, then signoff on every configuration in
                  # signoff/, whole

`make loop CORNER=slow` runs another corner; `make vco CORNER=tt` the VCO bench alone;
`make spur CORNER=tt` the reference-spur bench; `make logic` the logic's testbench and
reset test; `make vco-drift` the held-code drift over tt, ss and ff;
`make flow` the logic through the stock OpenROAD flow (build/flow);
`make acquire CORNER=slow` the transistor loop from the logic's handover until lock, beside the model's relock (outside CI, 1-2 hours a corner);
`make tb DECK=tb_cp CORNER=slow` one block deck; `benches/pfd_slide.py --corner slow` the
phase detector's slide over more than a cycle of phase either way, against the ideal
detector on the same edges, with its worst deviation and its count of edges lost after
the reset. `make gds` draws the
bank (build/gds/vco_bank.gds) and `make extracted` extracts it
(build/extracted/vco_bank.merged.spice); the benches above and `make test` run both first.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`).
`make test` runs `signoff run` on every configuration in `signoff/`. `coquel.toml` runs the
command benches (`vco`, `vco_start`, `vco_drift`, `model`, `loop` at tt, slow and fast;
`logic` and `flow` once), the planted logic fault and a circuit fault that the model bench must catch
(`bias_cp_leg_width`, the bias block's leg to the pump at one finger's width, caught by
bw_low at tt, slow and fast in design runs), and holds each figure to the specification's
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
oscillator's start-up loop gain on the kit's RF MOS model is short of its project row at
slow and is out of reach with the Q = 10 coil after three recorded redesigns; the reference
spur meets its rows in design runs (-70 to -78 dBc) but its thirteen runs do not fit CI's
bench time; the duty-cycle monitor is later work; and some design aims stay open (Kvco
flatness at slow and ff_wcs, the pump's static offset at the ss crossings, its droop at
ff_hot, the dynamic pfd's lost edge, the model's agreement at ff_wcs), each with its
attempts recorded. CI's benches, with the flow and the fault reruns, took 112.1 and
124.6 bench-minutes in the two clean-clone runs, over the 90 that CI aims at; half of it is the loop
bench, which could not be made cheaper without moving its figures.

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
| `benches/model.py` | the model bench, and with `--loop` the closed loop on transistors (`benches/tb_loop.sp`) |
| `benches/logic.py`, `benches/logic/` | the logic's cocotb testbench and its reset test |
| `benches/flow.py`, `benches/flow_timing.tcl` | the flow bench: the stock flow afresh, then timing of the routed layout at slow, fast and typ |
| `benches/tb_BLOCK.sp`, `benches/div_fmax.py`, `benches/pfd_slide.py` | block decks and sweeps at one corner (`scripts/tb.py` runs a deck) |
| `benches/behav/` | behavioural loop decks, design aids only (never signed off) |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `scripts/` | set-up, block-deck runner, bench times, and the extracted bank's finger merge |
| `tests/cases/`, `tests/faults/` | the project's test inputs and its planted faults |
| `doc/` | the datasheet, design pages, the review table and design notes |
