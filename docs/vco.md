# Coquel oscillator: vco_core, vco_bank, coil

The LC oscillator of Coquel: an nMOS cross-coupled pair on a plain nMOS tail, a fixed MIM
resonator capacitance, a 4-bit binary band bank and a two-segment inversion-mode pMOS
varactor, on a centre-tapped coil of Q = 10. The contract is the analog blocks' interface
page (section "Ports and targets"); the plan is the architecture document (sections
"Blocks and ports" and "Budgets: Tuning range"); the faults it answers are the design
review's DR-1 (reach around mid-rail), DR-2 (varactor transition at mid-rail), DR-3
(Kvco flat over the lock region) and DR-4 (the divider at the top of every band).

Every figure below comes from the schematic (transistor level, junction areas and wire
estimates, no extraction) and names the run that made it. The corners are tt (tt, 1.2 V,
27 C), slow (ss, 1.14 V, 125 C, R/C wcs) and fast (ff, 1.26 V, -40 C, R/C bcs). "vco
bench" is `benches/vco.py --local CORNER` (the command bench `vco` that signoff runs);
tb_vco_core and tb_vco_bank run through `scripts/tb.py`; the held-code drift is
`benches/vco_drift.py`.

![Tuning curves of the 16 bands at tt](img/vco_tuning_tt.png)

*Tuning curves at tt (vco bench, tt, schematic): the staircase samples of each band and
the curve through them, drawn by `scripts/plot_vco.py` from the bench's vco_curves.csv.*

## Topology

```
           vdd (coil centre tap)                      the tank: outp / outn
            |                                          coil (pi model, Q = 10)
   outp ----+---- outn      fixed MIM: XCM1, XCM2 (cap_cmim, outp-outn, anti-parallel)
     |   XM1 XM2   |        bank: 4 bits of cmim - nMOS switch - cmim, outp-outn
     +--X       X--+        varactor: 2 segments x 2 pMOS, both terminals AC-coupled
          tail              out_buf and the first div2_cml load the tank
           |
          XMT (73 units, ~4.3 mA) <- XMD (I_R from the bias block) via XRF/XCF
```

- **Pair and tail.** XM1/XM2 cross-coupled on the tank; XMT mirrors the bias block's
  R-tracking I_R (sunk into XMD) by 73. en low: XMOFF grounds the tail gate, the tank
  sits at vdd through the coil and no current flows in the core.
- **Fixed resonator.** XCM1 and XCM2, two 8.6 um x 8.6 um cmim in anti-parallel across
  the tank (225 fF at tt), set the band centre with the coil.
- **Band bank (vco_bank).** Bit k is cmim (side 4.15 um x ~sqrt(2)^k) - nMOS switch
  (9 um x 2^k) - cmim from p to n. The switch nodes are biased through 20 kOhm rppd from
  the bit's inverse: at vss when on (full Vgs), at vdd when off (junctions reverse-biased,
  and the switch stays off through the ~0.35 V that the cmim couple onto its nodes).
  Code up (bit high = switch on), frequency down.
- **Varactor.** Inversion-mode sg13_lv_pmos, L = 0.2 um, 2 segments x 2 devices of 22 um.
  Each device's well and S/D take one tank side through a cmim (14 um x 14 um) and sit at
  the segment's bias vba or vbb through 5 kOhm rppd; its gate takes the other tank side
  through a cmim (13 um x 13 um, shared by both segments) and sits at vctrl through
  2.5 kOhm rppd. Each device thus sees ~75 % of the differential swing, which spreads its
  large-signal C-V step over the whole control window. Higher vctrl, less inversion, less capacitance,
  higher frequency.
- **Replica.** An rppd divider makes vdd/2 - 0.07 V and vdd/2 + 0.07 V; a pMOS source
  follower on each (10 um x 0.2 um, the varactor's length, ~20 uA from a 10 kOhm rppd)
  adds |Vgs| ~0.4 V: vba and vbb are listed under tb_vco_core below.
  The varactor's large-signal C-V step sits at V_SG ~ the follower's |Vgs|, so it stays
  at mid-rail as the supply and |Vtp| move; the two levels ~0.1 V apart stagger the
  segments.
- **Coil.** Two 0.2667 nH halves with k = 0.5 (0.80 nH differential), 1.97 Ohm each
  (Q = 10 at 7.84 GHz), 15 fF of oxide and 200 Ohm of substrate at each end.

## Sizes and why

| device | size | why |
|---|---|---|
| coil L | 0.80 nH differential | 0.47 V peak a side at mid-band at tt (0.33 V slow, 0.60 V fast) with the ~4.3 mA tail; a smaller L raises the MIM share but lowers the swing and needs more gm at slow band 15 |
| XM1, XM2 | 32 um / 0.13 um, 16 fingers | gm ~10 mS at slow (1.75 mA each): starts band 15 at slow, where every switch is on and the coil's Q is 8.8 (tank ~230 Ohm differential); each um adds ~1.8 fF across the tank |
| XMT / XMD | 73 x (2 um / 0.3 um) | 4.3 mA at tt from I_R ~60 uA (3.5 mA slow, 5.25 mA fast; tb_vco_core); L = 0.3 um for output resistance at ~0.4 V of drain |
| XRF, XCF | 2.2 kOhm, 0.15 pF | with the tail's gate, filter the bias line above ~100 MHz and keep the tail node's 2nd harmonic off the mirror |
| XCM1, XCM2 | 2 x 8.6 um x 8.6 um | sets f = 7.84 GHz between bands 7 and 8 at mid-rail (tt) |
| bank cmim | 4.15, 5.81, 8.18, 11.52 um square | LSB ~1.03 % at mid-band; the upper bits slightly above sqrt(2) a bit so each steps 2x the one below (ratios 2.01, 4.04, 8.04, tb_vco_bank tt) |
| bank switches | 9, 18, 36, 72 um / 0.13 um | same on-state Q for every bit (~21-27 at tt, ~15 at slow); off-state adds 34 fF across the tank |
| varactor | 4 x 22 um / 0.2 um | reach >= 1.1 steps either side of mid-rail at every corner and band (DR-1 with the held-code drift); L = 0.2 um keeps its Q ~10-25 on the kit's RF model |
| varactor coupling | 14 um (well), 13 um (gate) cmim | several times the varactor: it sees ~75 % of the differential swing; the gate node small enough to follow vctrl in ~1 ns |
| bias rppd | 2.5 kOhm (gate), 5 kOhm (well) | small enough for bias settling in ~1-1.5 ns and for little thermal noise, large enough to cost the tank only a few % of its Q |

## Measured figures

### The VCO bench (vco bench, schematic)

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| f_low_ghz (lowest in window) | 7.185 | 6.929 | 7.429 | max 7.68 |
| f_high_ghz (highest in window) | 8.622 | 8.449 | 8.790 | min 8.0 |
| overlap_min_pct | 137.6 | 133.0 | 144.9 | min 30 |
| reach_min_steps (all bands, up and down) | 1.13 | 1.10 | 1.17 | >= 1 (design) |
| Kvco at mid-rail, bands 7 / 8 (MHz/V) | 389 / 392 | 488 / 493 | 334 / 336 | ~300-375 (design) |
| Kvco at mid-rail, band 0 .. band 15 (MHz/V) | 403 .. 375 | 465 .. 511 | 358 .. 313 | |
| kvco_spread_max_pct: largest Kvco change over mid-rail +- 0.9 step, any band | 21.1 (band 0; band 7: 12.2) | 19.4 | 19.2 | +-20 (design) |
| v_kvco_peak, band 0 .. band 15 (V) | 0.53 .. 0.60 | 0.49 .. 0.59 | 0.54 .. 0.65 | mid-rail 0.60 / 0.57 / 0.63 |
| step at mid-band (bands 7, 8) | 1.03 %, 1.01 % | 1.12 %, 1.10 % | 0.95 %, 0.93 % | ~1.1 % |
| div_ok, all 16 bands | 1 | 1 | 1 | 1 |
| div_ratio_min .. max (fb period in tank cycles) | 32.06 .. 32.08 | 32.09 .. 32.18 | 32.03 .. 32.05 | 32 |
| mim_fraction_pct (code 8, mid-rail) | 44.2 | 47.2 | 41.5 | >= 55 (design) |
| tank capacitance, differential (fF) | 508 | 524 | 488 | |
| vco_wall_s | 207 | 202 | 199 | <= 240 |

The fb period reads slightly over 32 because the chain's delay still grows a little after
its start-up (0.06-0.18 of a tank cycle over the period); a slipped cycle would read 31
or 33.

Per band at tt (vco bench, tt, schematic):

| band | f at 0.3 V | f at 0.6 V | f at 0.9 V (GHz) | step | Kvco at 0.6 V (MHz/V) | peak at (V) | Kvco spread over +-0.9 step | reach up / down (steps) |
|---|---|---|---|---|---|---|---|---|
| 0 | 8.390 | 8.512 | 8.622 | 1.14 % | 403 | 0.53 | 21 % | 1.13 / 1.25 |
| 1 | 8.294 | 8.414 | 8.524 | 1.15 % | 401 | 0.53 | 20 % | 1.14 / 1.25 |
| 2 | 8.200 | 8.319 | 8.429 | 1.13 % | 400 | 0.54 | 18 % | 1.17 / 1.27 |
| 3 | 8.109 | 8.227 | 8.337 | 1.11 % | 397 | 0.55 | 17 % | 1.19 / 1.29 |
| 4 | 8.018 | 8.135 | 8.245 | 1.10 % | 398 | 0.56 | 16 % | 1.23 / 1.32 |
| 5 | 7.932 | 8.049 | 8.158 | 1.07 % | 394 | 0.56 | 14 % | 1.27 / 1.36 |
| 6 | 7.848 | 7.963 | 8.073 | 1.05 % | 392 | 0.57 | 13 % | 1.31 / 1.39 |
| 7 | 7.767 | 7.882 | 7.990 | 1.03 % | 389 | 0.58 | 12 % | 1.34 / 1.41 |
| 8 | 7.686 | 7.801 | 7.911 | 1.01 % | 392 | 0.58 | 11 % | 1.38 / 1.46 |
| 9 | 7.610 | 7.724 | 7.832 | 1.00 % | 389 | 0.58 | 10 % | 1.41 / 1.47 |
| 10 | 7.534 | 7.647 | 7.755 | 0.98 % | 387 | 0.59 | 10 % | 1.44 / 1.50 |
| 11 | 7.461 | 7.573 | 7.680 | 0.98 % | 384 | 0.59 | 9 % | 1.45 / 1.51 |
| 12 | 7.387 | 7.498 | 7.606 | 0.96 % | 384 | 0.59 | 9 % | 1.49 / 1.54 |
| 13 | 7.319 | 7.428 | 7.535 | 0.94 % | 381 | 0.60 | 8 % | 1.53 / 1.58 |
| 14 | 7.250 | 7.359 | 7.465 | 0.92 % | 379 | 0.60 | 6 % | 1.57 / 1.61 |
| 15 | 7.185 | 7.293 | 7.398 | 0.91 % | 375 | 0.60 | 6 % | 1.59 / 1.63 |

At slow and fast (vco bench, slow and fast, schematic): f at mid-rail 8.335 GHz (band 0)
to 7.048 GHz (band 15) at slow, 8.683 to 7.528 GHz at fast; reach up / down 1.10 / 1.21
(band 0) to 1.83 / 1.75 (band 15) at slow, 1.17 / 1.29 to 1.54 / 1.57 at fast. Every
band of every corner divides by 32 at the top of its window.

Reach in steps falls towards band 0: the step grows as f^2 (a fixed bank capacitance in a
smaller tank) while Kvco in MHz/V stays nearly flat across the bands, because the tank's
swing, and with it the width of the varactor's large-signal C-V step, grows towards band
0, where the bank's switches load it least. Band 0 at tt also has the largest Kvco spread
(21 % over mid-rail +- 0.9 step, against the +-20 % planned), its transition sitting
0.07 V below mid-rail.

### The oscillator deck (tb_vco_core, schematic)

| figure | tt | slow | fast |
|---|---|---|---|
| wake: en edge to 90 % of the settled swing (ns) | 9.7 | 17.8 | 7.7 |
| peak swing a side, code 7 / code 8 (V) | 0.473 / 0.456 | 0.333 / 0.316 | 0.604 / 0.587 |
| f at code 7, code 8, mid-rail (GHz) | 7.879, 7.798 | 7.661, 7.576 | 8.083, 8.007 |
| geometric mean of codes 7 and 8 (GHz) | 7.838 | 7.619 | 8.045 |
| tail current (mA) | 4.32 | 3.50 | 5.25 |
| oscillator supply current (mA) / power (mW) | 4.38 / 5.25 | 3.55 / 4.04 | 5.32 / 6.70 |
| replica biases vba / vbb (V) | 0.992 / 1.090 | 0.943 / 1.030 | 1.015 / 1.124 |

The crossings, once (tb_vco_core, schematic; code 7 / 8 at mid-rail):

| crossing | wake (ns) | swing a side (V) | f code 7 / 8 (GHz) | tail (mA) | vba / vbb (V) |
|---|---|---|---|---|---|
| ss, 1.14 V, -40 C, R/C wcs | 12.4 | 0.369 | 7.669 / 7.583 | 3.51 | 1.017 / 1.101 |
| ff, 1.14 V, 125 C, R/C bcs | 9.0 | 0.490 | 8.105 / 8.028 | 4.54 | 0.873 / 0.966 |
| tt, 1.2 V, 27 C, R/C wcs | 12.1 | 0.406 | 7.631 / 7.548 | 3.96 | 0.988 / 1.086 |
| tt, 1.2 V, 27 C, R/C bcs | 8.3 | 0.551 | 8.149 / 8.071 | 4.75 | 0.997 / 1.093 |

Every crossing starts and holds its swing. At slow and cold the upper segment's bias
(1.10 V) comes within 40 mV of the 1.14 V supply, where its follower runs short of
current; at fast and hot both biases fall by ~0.12 V with |Vtp|, as the replica intends.

The swing runs from 0.33 V a side (slow) to 0.60 V (fast): with the tail set by I_R,
which rises as the rppd falls, the fast corner drives the pair's gates to ~vdd + 0.6 V.

The wake is set by I_R charging the tail's gate (~0.75 pF) from vss, where en low holds
it, then by the growth of the oscillation from noise (stood for by 10 uA,
20 ps current pulses every 0.5 ns): 18 ns at slow, within the ~50 ns that the
architecture's relock budget gives the wake.

### The bank (tb_vco_bank, schematic, 7.84 GHz)

| figure | tt | slow | fast |
|---|---|---|---|
| all bits off, differential (fF) | 33.6 | 34.7 | 32.4 |
| bit steps b0, b1, b2, b3 (fF) | 10.5, 21.1, 42.3, 84.3 | 11.6, 23.4, 46.9, 93.3 | 9.3, 18.8, 37.7, 75.1 |
| ratios to b0 | 2.01, 4.04, 8.04 | 2.01, 4.03, 8.02 | 2.02, 4.05, 8.06 |
| all on (fF), on/off ratio | 191.8, 5.7 | 209.9, 6.0 | 173.2, 5.3 |
| Q: all off, b0..b3 alone, all on | 25, 27, 25, 23, 21, 22 | 29, 24, 20, 17, 15, 15 | 22, 27, 27, 26, 26, 29 |

## The fixed MIM's share of the tank (an open problem)

The architecture asks for fixed cap_cmim >= 55 % of the tank at mid-band. The vco bench
measures 44.2 % at tt, 47.2 % at slow and 41.5 % at fast (code 8, mid-rail, from the pull
of a known 6 um x 6 um cmim across the tank; vco bench, schematic): the row is not met.

Where the rest of the 508 fF tank (tt) sits: the bank 118 fF at code 8 (84 fF switched in,
34 fF of off-state switches; tb_vco_bank, tt); the varactor branch ~100 fF and the pair
~60 fF (from the frequency pull with the varactors removed and with the pair halved, in
design runs of the oscillator at tt, code 8, schematic; such pulls do not add exactly);
the loads (first div2_cml, out_buf) ~10 fF, the coil's own oxide ~8 fF and the wire
estimates ~11 fF (their values). The bank's switched-in part follows from 16 bands of
~1.05 %; the varactor's from a reach of more than one step at band 0 of every corner
(below); the pair's from starting band 15 at slow. What would move the share, with its
cost: a smaller coil (~0.6 nH) with a ~6 mA tail and a wider pair (roughly +8 points by
the budget above, +1.9 mW); a coil of higher Q, so that a narrower pair starts band 15 at
slow; a varactor of a better C ratio than the 0.2 um device (a longer one has it, at a Q
that the kit's RF model puts at 3-6). None is taken here: each changes a budget that
another block or the specification holds.

## Held-code drift (DR-1)

The band search chooses its code with vctrl at mid-rail at one temperature and supply;
the loop must then find the target inside the control window at another. The drift run
(`benches/vco_drift.py`, schematic; 708 s) runs the vco bench's deck at the four ends of
temperature (-40, 125 C) and supply (1.14, 1.26 V) for each process corner (tt with R/C
typ, ss with R/C wcs, ff with R/C bcs), for every band that can be chosen for a target in
7.68-8.0 GHz there (tt: bands 4-11, ss: 2-8, ff: 7-13) and their neighbours. For targets
5 MHz apart over 7.68-8.0 GHz and every pair of ends (A chooses, B runs), it keeps every
band within one tap count (1/256) of the nearest count to 256 at A, and at B finds the
control voltage that makes the target and its margin to the window.

| process | worst margin in steps | its case | worst margin in volts | its case | largest pull from mid-rail (leftover + drift) | largest drift of a held band at mid-rail | reach covers it |
|---|---|---|---|---|---|---|---|
| tt | 0.45 step | band 5, 7.98 GHz, chosen at -40 C 1.26 V, run at -40 C 1.14 V (vctrl 0.395 V) | 0.095 V | the same | 0.87 step | 0.20 step | yes |
| ss | 0.50 step | band 4, 8.00 GHz, chosen at -40 C 1.14 V, run at 125 C 1.26 V (vctrl 0.819 V) | 0.106 V | band 3, 7.96 GHz, chosen at 125 C 1.26 V, run at -40 C 1.14 V (vctrl 0.406 V) | 0.82 step | 0.18 step | yes |
| ff | 0.40 step | band 8, 7.96 GHz, chosen at -40 C 1.26 V, run at 125 C 1.14 V (vctrl 0.384 V) | 0.084 V | the same | 0.98 step | 0.28 step | yes |

(drift run, schematic; every figure is the worst over the targets, pairs of ends and kept
bands.) The worst cases in volts run at 1.14 V, where the window is narrowest
(0.3-0.84 V), and pull downward. The reach covers the search's leftover plus the held-code
drift with at least 0.40 step (84 mV) to spare. That margin is not spare varactor: band 0, where
a step is largest, has the least reach (1.10 steps up at slow, vco bench), and the
architecture asks +-1 step at every corner; the varactor was widened from 18 um to 22 um
a device when band 0 read 0.96 step (note "vco_core: band 0 reached less than one step
above mid-rail"), which raised Kvco at mid-band
from ~350 to ~390 MHz/V at tt (above the ~300-375 MHz/V planned: the pump's current is
set from the measured Kvco) and cost the fixed MIM ~3 points of share.

## Design notes

Design failures and their fixes are kept as notes (docs/notes, titles): "coil: coupled
halves wired against each other", "vco_core: band 15 did not start at the slow corner",
"vco_core: Kvco peaked with the varactor gates on vctrl", "vco_core: varactor length and
the kit's RF (NQS) model", "vco_core: band 0 reached less than one step above mid-rail",
"vco bench: the control staircase read Kvco against the wrong voltage" and "vco bench:
divider ratio read as 33, 34 or 17 at a correct division".

The varactors and the pair use the kit's standard MOS model. The kit's RF model
(rfmode=1, non-quasi-static channel) gives the L = 0.2 um varactor a Q of ~10-25 at 8 GHz,
which the standard model does not show; the varactor's length was chosen on the RF model,
and band 15 at slow still starts on it (design run, slow, schematic). The committed netlist
does not use it: its extra nodes double the oscillator's simulation time and would put the
VCO bench past its 4-minute budget. On it the tank (design runs, tt, code 7 and 8,
schematic) swings ~11 % less, runs ~2 % higher, has ~7 % more Kvco and a fixed MIM share
~3 points higher than on the standard model: the committed figures above are on the
standard model.

## What was run and what was not

Run: the vco bench at tt, slow and fast (all 16 bands each); tb_vco_core at tt, slow,
fast and the four crossings; tb_vco_bank at tt, slow and fast; the held-code drift run
for tt, ss and ff; the measurement tests (tests/test_vco_bench.py, 19 passed).
Not run: the vco bench under signoff itself (its configuration does not list the bench
yet); the vco bench at the crossings; phase noise (no periodic noise analysis; the model
bench estimates it from .noise and ISF runs); the bank extracted from a layout (not drawn
yet); mismatch; the oscillator on the kit's RF model beyond the design runs named in the
notes.
