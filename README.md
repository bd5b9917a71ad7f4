# Coquel

Coquel is a forwarded-clock PLL IP for a die-to-die link chiplet on IHP SG13G2: it
multiplies a 240-250 MHz reference by 32 to make a 7.68-8.0 GHz differential clock, at
1.2 V +-5 % from -40 to 125 C, with a loop bandwidth near 10 MHz. The oscillator is an
nMOS cross-coupled LC VCO whose tank is mostly fixed MIM capacitance, tuned by a small
4-bit binary bank and a small inversion-mode pMOS varactor. Every analog block is a
hand-written ngspice subcircuit on the kit's sg13_lv transistors, rppd resistors and
cap_cmim capacitors, with junction areas and estimated wire loads.

The design has the closed loop on transistors at every corner, the calibration logic
(pll_ctrl, SystemVerilog) with its cocotb testbench on a phase-domain model, and the model
itself, fitted at each corner to block simulations made by the same command. The reference
spur bench, the logic's OpenROAD flow and the drawn bank are not built yet (see "What is
open"). The datasheet is `doc/datasheet.md`.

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

RESULTS_TABLE

![Lock transient at tt](doc/img/lock_tt.png)

*The closed loop on transistors at tt after a 100 ps phase step, with the model on the
loop's own fit (`make loop`, schematic).*

Block figures, each with its deck and corner, are in the design pages under `doc/`
(`vco.md`, `pump.md`, `dividers.md`, `bias.md`, `logic.md`, `model.md`, `model_fit.md`),
and every review finding with its test and status in `doc/design_review.rst`.

## Two commands

On a fresh machine (Debian, with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` on the PATH), each of these does all its own set-up (Debian packages, a Python
venv from `requirements.txt`):

    make loop     # the main job: the closed loop on transistors at tt; prints settle_cycles,
                  # power and the final error, and writes doc/img/lock_tt.png
    make test     # the tests: pytest, then signoff on every configuration in
                  # signoff/, whole

`make loop CORNER=slow` runs another corner; `make vco CORNER=tt` the VCO bench alone;
`make logic` the logic's testbench and reset test;
`make vco-drift` the held-code drift over tt, ss and ff;
`make tb DECK=tb_cp CORNER=slow` one block deck; `benches/pfd_slide.py --corner slow` the
phase detector's slide over more than a cycle of phase either way.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`).
`make test` runs `signoff run` on every configuration in `signoff/`: `coquel.toml` runs the
command benches (`vco`, `vco_start`, `vco_drift`, `model`, `loop` at tt, slow and fast;
`logic` once) and the planted faults, and holds each figure to the specification's locked
limits (`signoff/coquel.limits.toml`, an unchanged copy) and to the project's own rows;
`bank.toml` holds the drawn bank's locked row. Only a run whose last line is SIGNOFF PASS
is signed off. Until then a run ends SIGNOFF OPEN, and everything not met or not built
stands in `signoff/pending`, which CI prints with the sum of the benches' wall times.

## What is open

`signoff/pending` is the one list of what is not met or not built. In short: the
oscillator's start-up on the kit's RF MOS model is short of its row at slow (0.95 against
1.5); the reference spur bench, the logic's OpenROAD flow, the drawn and extracted bank
with its fault, and the duty-cycle monitor are not built; the off bank switches see more
than the kit's 1.5 V rating at fast, the loop's bandwidth at slow (17.8 MHz) and peaking (1.58 dB) are over their rows, and the
static pfd and the pump's headroom fix wait for the loop to carry them.

## Where things are

| path | what |
|---|---|
| `circuits/` | one subcircuit a file; `pll_analog.sp` the analog top |
| `rtl/` | the calibration logic pll_ctrl, one module a file |
| `coquel/` | the phase-domain model, its fit from block simulations, and the measurement code, with tests in `tests/` |
| `benches/vco.py`, `benches/vco_start.py`, `benches/vco_drift.py` | the oscillator's command benches |
| `benches/model.py` | the model bench, and with `--loop` the closed loop on transistors (`benches/tb_loop.sp`) |
| `benches/logic.py`, `benches/logic/` | the logic's cocotb testbench and its reset test |
| `benches/tb_BLOCK.sp`, `benches/div_fmax.py`, `benches/pfd_slide.py` | block decks and sweeps at one corner (`scripts/tb.py` runs a deck) |
| `benches/behav/` | behavioural loop decks, design aids only (never signed off) |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `tests/cases/`, `tests/faults/` | the project's test inputs and its planted faults |
| `doc/` | the datasheet, design pages, the review table and design notes |
