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

One subcircuit a file under `circuits/` (ports in `docs/blocks.md`); `circuits/pll_analog.sp`
is the analog top that the decks include.

## Results

RESULTS_TABLE

## Two commands

On a fresh machine (Debian, with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` on the PATH), each of these does all its own set-up (Debian packages, a Python
venv from `requirements.txt`):

    make loop     # the main job: the closed loop on transistors at tt; prints settle_cycles,
                  # power and the final error, and writes docs/img/lock_tt.png
    make test     # the tests: the measurement tests (pytest), then signoff on
                  # signoff/coquel.toml, whole

`make loop CORNER=slow` runs another corner; `make vco CORNER=tt` the VCO bench alone;
`make tb DECK=tb_cp CORNER=slow` one block deck.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`).
`make test` runs `signoff run signoff/coquel.toml`, which runs the project's command
benches (`vco` and `loop`, one process a corner) at the three locked corners and holds
each figure to the specification's locked limits (`signoff/coquel.limits.toml`, an
unchanged copy). Only a run whose last line is SIGNOFF PASS is signed off. Until then a
run ends SIGNOFF OPEN, and everything not met or not built stands in `signoff/pending`,
which CI prints.

## What is open

OPEN_LIST

## Where things are

| path | what |
|---|---|
| `circuits/` | one subcircuit a file; `pll_analog.sp` the top |
| `benches/tb_BLOCK.sp` | a short deck for each block at one corner (`scripts/tb.py` runs one) |
| `benches/loop.py`, `benches/tb_loop.sp` | the closed loop (command bench `loop`) |
| `benches/vco.py` | the VCO bench (command bench `vco`); `benches/vco_drift.py` the held-code drift run |
| `benches/behav/` | behavioural loop decks, design aids only (never signed off) |
| `coquel/` | measurement code (edges, frequency, settling, power, tuning curves), with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `docs/` | design pages of each block, the interface contract, the review table, design notes |
