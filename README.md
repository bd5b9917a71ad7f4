# Coquel

Coquel is a forwarded-clock PLL IP for a die-to-die link chiplet on IHP SG13G2: it
multiplies a 240-250 MHz reference by 32 to make a 7.68-8.0 GHz differential clock, at
1.2 V +-5 % from -40 to 125 C, with a loop bandwidth near 10 MHz. The oscillator is an
nMOS cross-coupled LC VCO whose tank is mostly fixed MIM capacitance, tuned by a small
4-bit binary bank and a small inversion-mode pMOS varactor. Every analog block is a
hand-written ngspice subcircuit on the kit's sg13_lv transistors, rppd resistors and
cap_cmim capacitors, with junction areas and estimated wire loads.

This first landing is the closed loop on transistors: every analog block as a first cut,
the loop locking at the typical corner in ngspice, the VCO's tuning over corners, and
the sign-off configuration with its open list. The calibration logic, the phase-domain
model, the spur bench and the drawn bank come next (see "What is open").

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

Figures of the sign-off run in CI on a clean clone (`.ci/run`, 2026-12-22, on the
schematic: transistors with junction areas and estimated wire loads, no layout
extracted; the standard MOS model of the kit). Rows marked (project) are the project's
own rows in `signoff/coquel.toml`; the others are the specification's locked limits.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| lock_typical, lock_corners: settle_cycles (closed loop from a 100 ps error) | at most 40 | 10 | 9 | 12 |
| power_mw (closed loop in lock, out_buf at 200 fF a side) | at most 40 at tt | 27.76 | 21.72 | 34.69 |
| range_low: f_low_ghz | at most 7.68 | 7.167 | 6.900 | 7.429 |
| range_high: f_high_ghz | at least 8.0 | 8.691 | 8.425 | 8.953 |
| band_overlap: overlap_min_pct | at least 30 | 133.6 | 112.6 | 165.0 |
| mim_share: mim_fraction_pct (project) | at least 55 | 58.57 | 61.21 | 55.69 |
| drift_reach: margin_min_steps (project) | at least 0 | 0.362 | 0.386 | 0.250 |

More of the same run: the loop's final time error (mean of the last 10 of 61 cycles)
+7.6 / +4.0 / +6.9 ps with a 10-cycle spread of 1.0 / 0.8 / 0.7 ps (tt / slow / fast),
still falling by ~0.1 ps a cycle on the slow tail of the filter's zero (R C1 = 220 ns);
fitted with that tail from cycle 30 on, the error would end at +1.9 / +1.8 / -0.2 ps (an
extrapolation: the loop bench's err_end_est_ps), from preset codes
7 / 4 / 11 at 0.559 / 0.496 / 0.702 V; the VCO's reach at least 1.17 /
1.04 / 1.29 band steps either side of mid-rail in every band, Kvco 394 / 463 / 380 MHz/V
at band 7 and mid-rail, and every band divided by 32 through the real divider chain at
its top. Bench wall times, one core each with nine benches sharing eight cores: vco
3.8 / 3.7 / 4.1 min (fast over the architecture's 4-minute budget), vco_drift 7.9 / 7.8 /
8.3 min, loop 9.6 / 9.9 / 10.2 min (closed-loop pass 8.1 / 8.0 / 8.3 min); the spec part
of the run took 723 s.

![Lock transient at tt](doc/img/lock_tt.png)

*The closed loop at tt (`make loop`, schematic): the control voltage and the time error
t(fb) - t(ref) at the pfd's inputs once a reference cycle; the band is the 20 ps lock
line.*

![Tuning curves at tt](doc/img/vco_tuning_tt.png)

*The 16 bands' tuning curves at tt (vco bench, schematic).*

Block figures, each with its deck and corner, are in the design pages: `doc/vco.md`,
`doc/pump.md`, `doc/dividers.md`, `doc/bias.md`; the design review's findings and
their status in `doc/review.md`, the second review's cases in `doc/design_review.rst`.

## Two commands

On a fresh machine (Debian, with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` on the PATH), each of these does all its own set-up (Debian packages, a Python
venv from `requirements.txt`):

    make loop     # the main job: the closed loop on transistors at tt; prints settle_cycles,
                  # power and the final error, and writes doc/img/lock_tt.png
    make test     # the tests: the measurement tests (pytest), then signoff on
                  # signoff/coquel.toml, whole

`make loop CORNER=slow` runs another corner; `make vco CORNER=tt` the VCO bench alone;
`make vco-drift` the held-code drift over tt, ss and ff;
`make tb DECK=tb_cp CORNER=slow` one block deck; `benches/pfd_slide.py --corner slow` the
phase detector's slide over more than a cycle of phase either way.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`).
`make test` runs `signoff run signoff/coquel.toml`, which runs the project's command
benches (`vco`, `vco_drift` and `loop`, one process a corner) at the three locked corners
and holds each figure to the specification's locked limits (`signoff/coquel.limits.toml`,
an unchanged copy) and to the project's own rows. Only a run whose last line is SIGNOFF PASS is signed off. Until then a
run ends SIGNOFF OPEN, and everything not met or not built stands in `signoff/pending`,
which CI prints.

## What is open

`signoff/pending` is the one list of what is not met or not built, and CI prints it.
In short: the phase-domain model (bandwidth, peaking, jitter, lock time, relock,
monitor, model agreement), the spur bench, the calibration logic (pll_ctrl) with its
cocotb bench, reset test and OpenROAD flow, the drawn and extracted bank, the four
fault entries and the duty-cycle monitor are not built yet. Two design concerns are open
there too: on the kit's RF MOS model the oscillator's small-signal loop gain at slow is
0.95-1.00 (it may not start there; the signed-off benches use the standard model), and
Kvco varies up to 34 % over mid-rail +-0.9 step at slow against the plan's +-20 %.

## Where things are

| path | what |
|---|---|
| `circuits/` | one subcircuit a file; `pll_analog.sp` the top |
| `benches/tb_BLOCK.sp` | a short deck for each block at one corner (`scripts/tb.py` runs one) |
| `benches/loop.py`, `benches/tb_loop.sp` | the closed loop (command bench `loop`) |
| `benches/vco.py` | the VCO bench (command bench `vco`); `benches/vco_drift.py` the held-code drift (command bench `vco_drift`) |
| `benches/behav/` | behavioural loop decks, design aids only (never signed off) |
| `coquel/` | measurement code (edges, frequency, settling, power, tuning curves), with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design pages of each block, the interface contract, the review table, design notes |
| `doc/design_review.rst` | cases of the second review of the plan that held, and what the design does about each |
