# Feedback divider: div2_cml, cml2cmos, div8_tspc, div4_tspc

Design page for the divider chain of Coquel and the two TSPC /4. Ports and targets are
those of the interface contract (Coquel analog blocks: interfaces and design targets); the
plan is the architecture document's "Blocks and ports" and "Budgets", and the design
review's DR-4 (the chain divides every frequency the VCO can make at every corner, at least
8.5 GHz at slow; CML tails from the R-tracking current).

```
tank (7.0-9.2 GHz, DC vdd) -> div2_cml -> div2_cml -> cml2cmos -> div8_tspc -> fb -> pfd fb
                              (3.5-4.6)   (1.75-2.3 GHz, CML)    (CMOS)          -> div4_tspc -> tap (fvco/128)
ref_buf out (240-250 MHz) -> div4_tspc -> clk_logic (ref/4)
```

Every figure below comes from the schematic (sg13_lv devices with junction areas, rppd,
cap_cmim, estimated wire loads), simulated in ngspice by the deck and corner named beside
it, run through `scripts/tb.py` (sweeps through `benches/div_fmax.py`, which runs the same
deck once a frequency through `scripts/tb.py`). Corners: tt (tt, 1.2 V, 27 C), slow (ss,
1.14 V, 125 C, res/cap wcs), fast (ff, 1.26 V, -40 C, res/cap bcs); crossings ss_cold (ss,
1.14 V, -40 C, res/cap wcs), ff_hot (ff, 1.14 V, 125 C, res/cap bcs), tt_rc_wcs and
tt_rc_bcs (tt devices, 1.2 V, 27 C, res and cap at wcs or bcs). Wall times are of one run
on one core.

The decks drive each block through a real source with real edges and load it with the real
next block, with the top level's route estimates (pll_analog: 4 fF tank route, 3 fF from
the first /2 to the second, 4 fF to the /8, 8 fF on fb): the first /2 from a tank-like
source (a differential sine around vdd, 0.35 V peak a side, the low end of the tank's
swing, through 50 Ohm a side). In the block decks ibias comes from a stand-in of the bias
block, I_R = (vdd/2) / R_b with R_b an rppd of the bias block's unit (2 um x 77.02 um),
so it follows the supply and the rppd corner like the real one; `tb_divchain` uses the
real bias block.

**Seeding.** ngspice has no noise and div2_cml is exactly symmetric, so every deck seeds the
master latch of each div2_cml with `.ic v(X.mp)={vdd} v(X.mn)={vdd-0.4}`. A deck of the
whole loop must seed `xd1` and `xd2` inside pll_analog the same way (design note "div2_cml:
a noiseless simulation stays at the balanced point").

## div2_cml

**Topology.** A static CML divide-by-2: two CML latches in a loop, rppd loads. The input is
AC-coupled through cap_cmim (top plate on the input) and each clock gate is biased through
a 21 kOhm rppd from the block's own I_R diode MD, so one cell takes the tank (DC at vdd)
and the first stage's outputs alike. The clock transistors are the latches' tails: sources
on vss, gates at MD's voltage, so at balance each mirrors 4.5 I_R (same L as MD). A tail
source under the clock pair (the usual three-level latch) was tried first and left the
latch pairs no headroom at 1.14 V and 125 C: no sizing divided at 8.5 GHz at slow (design
note "div2_cml: a tail source under the clock pair"). en low: MEN takes I_R to vss, the
clock gates follow through their rppd, every latch current stops and both outputs sit at
vdd.

**Sizes and why** (all lv devices at L = 0.13 um).

| device | size | why |
|---|---|---|
| XMD | nMOS 0.889 um | I_R diode at the clock devices' L; W = Wck / 4.5: each clock device carries 4.5 I_R at balance (270 uA at tt) |
| XCCP, XCCN | cap_cmim 5.5 x 5.5 um (46 fF) | ~3x the clock gate (~16 fF with its Miller part): 74 % of the input reaches the gate (0.52 V of 0.70 V pp at tt, 7.84 GHz); the source sees ~12 fF. 6.5 um gave fmax 9.6 GHz at slow but 14.7 fF on the tank; 5.0 um 13.1 fF and 9.2 GHz |
| XRBP, XRBN | rppd 0.5 x 40 um (21 kOhm) | clock bias from MD, no DC current; high-pass corner ~0.12 GHz |
| XMCT, XMCH, XSCT, XSCH | nMOS 4 um, 2 fingers | clock devices and tails; their gates are the load the tank sees |
| XMDP/N, XSDP/N | nMOS 5 um, 2 fingers | track pairs, ~25 uA/um at balance (Vgs ~0.63 V): the clock devices keep ~0.22 V of drain at slow |
| XMLP/N, XSLP/N | nMOS 5 um, 2 fingers | hold pairs: gm R = 1.40 at balance at slow, 1.64 tt, 1.79 fast (operating points), so the latch regenerates at any clock rate |
| XRMP/N, XRSP/N | rppd 1 x 5.36 um (1458 Ohm) | 0.34 V a side at balance at tt (operating point; 4.5 I_R x R would be 0.39 V, the clock devices sit just inside triode) |
| XMEN | nMOS 2 um | en low: takes the bias leg's I_R at ~20 mV (tt operating point), so the tails are off |
| XMIP, XMIN | 1 / 0.5 um | enb inverter |
| CwIP/N, CwMP/N, CwSP/N | 1.5 fF | wire estimates inside the block (the routes between blocks are the top level's) |

**Measured at 7.84 GHz** (deck `tb_div2_cml`: the first /2 from the tank-like source,
loaded by the second /2, cml2cmos and div8_tspc; schematic). Ratios are the mean output
period over the mean input period from 3 ns on (X1: 8 periods, X2: 4; the 0.2-0.7 % above
2 in X2's is its phase still settling after the seed; the sweep below checks every period).
Swing and level are X1's outp; tank load is the capacitance X1 puts on each input, from the
fundamental of its input current against the input voltage (large signal, the 4 fF route
excluded); the off figures are a copy with en low.

| run | div1 / div2 ratio | outp swing (mV pp) | outp mean (mV) | X1 / X2 / cml2cmos power (mW) | tank load (fF) | off current (nA) | wall |
|---|---|---|---|---|---|---|---|
| tb_div2_cml tt | 2.000 / 2.005 | 518 | 801 | 1.316 / 1.300 / 0.297 | 13.7 | 165 | 8 s |
| tb_div2_cml slow | 2.000 / 2.006 | 375 | 804 | 0.951 / 0.944 / 0.234 | 13.6 | 464 | 10 s |
| tb_div2_cml fast | 2.000 / 2.002 | 613 | 810 | 1.726 / 1.708 / 0.370 | 13.7 | 123 | 8 s |
| tb_div2_cml ss_cold | 2.000 / 2.007 | 430 | 800 | 0.984 / 1.007 / 0.231 | 14.0 | 1.1 | 7 s |
| tb_div2_cml ff_hot | 2.000 / 2.003 | 441 | 775 | 1.247 / 1.203 / 0.302 | 13.3 | 8949 | 7 s |
| tb_div2_cml tt_rc_wcs | 2.000 / 2.006 | 513 | 795 | 1.223 / 1.212 / 0.287 | 14.0 | 176 | 6 s |
| tb_div2_cml tt_rc_bcs | 2.000 / 2.003 | 517 | 810 | 1.424 / 1.399 / 0.308 | 13.3 | 153 | 7 s |

With en low both outputs sit at vdd (1140-1260 mV, within 3 mV of vdd) in every run; the
off current is leakage of the clock devices with their gates near vss (9 uA at ff_hot).

**DR-4: highest input frequency** (`benches/div_fmax.py tb_div2_cml`, 0.35 V a side; a
point divides when every period of both stages, from 3 ns on, spans two input periods
within 0.2 of one and the output swings 50 mV pp or more; schematic). fmax is the highest
tested point at and below which every tested point divides.

| run | points (GHz) | fmax_ghz | first failing point | which stage fails first | wall |
|---|---|---|---|---|---|
| slow | 6.8 to 11.0 by 0.2 | **9.4** | 9.6 | second | 108 s |
| tt | 6.8 to 10.0 by 0.4, 10.2 to 13.0 by 0.2 | 12.4 | 12.6 | first | 104 s |
| fast | 6.8 to 10.0 by 0.4, 10.2 to 13.4 by 0.2 | 13.4 (top of the sweep) | none | | 96 s |
| ss_cold | 6.8 to 11.0 by 0.2 | 11.0 (top of the sweep) | none | | 91 s |
| ff_hot | 6.8 to 10.0 by 0.4, 10.2 to 12.0 by 0.2 | 10.4 | 10.6 | second | 75 s |

The VCO's top at slow (8.1-8.3 GHz for band 0, DR-4) and the target 8.5 GHz have 11 % of
margin below 9.4 GHz; at fast the top band (~9.2 GHz) is 31 % below the sweep's top. At
slow the second stage fails first: the first stage's output amplitude falls with frequency
(stage 1 differential swing 848 mV pp at 6.8 GHz, 502 mV at 9.4 GHz) and the second stage
sees it through its own coupling.

**Low end** (`benches/div_fmax.py tb_div2_cml --ghz 1,1.5,2,3,4,6.8`, schematic): every point
divides in both stages at tt, slow, fast and ss_cold (16-19 s a sweep). At ff_hot 1.0 and
1.2 GHz fail in the second stage and 1.5 GHz up divide (design note "div2_cml: the second
stage fails on a slow clock at the fast-and-hot crossing"): the lower limit is the sine
clock's slow crossing, 4.5x below the band's 6.8 GHz.

**Swing and the supply.** X1's differential swing at 1 GHz (the latches' full swing, from
the low-end sweeps) is 1413 mV pp at slow, 1638 tt, 1770 fast (1553 ss_cold, 1389
ff_hot): slow/tt 0.86 against a supply ratio of 0.95, fast/tt 1.08 against 1.05. The tail
current is mirrored from I_R at balance and rises on the clock peaks, so the swing follows
the supply within -10 % / +3 % at the corners rather than exactly; it is lower at slow, not
higher, so the latches do not go into triode there (DR-4's concern with constant-gm tails).

## cml2cmos

**Topology.** A differential pair (4 I_R tail) with a pMOS mirror load turns the second /2's
CML outputs into one nearly rail-to-rail node a. a is AC-coupled (cap_cmim) into a NAND
gate whose output feeds back to its input through a 42 kOhm rppd: the input sits at the
gate's own trip point, and since no DC current flows in the rppd the mean of the NAND's
output equals its input's mean, which pulls the duty towards 50 % (a trip point 0.1 V off
moves it ~3 %, about half as much as a DC-coupled gate would). An inverter drives the /8.
The NAND's second input is en: en low holds the NAND output high (out low) with the rppd
pulling its input to the same level, and MEN takes I_R to vss (tail off): no current.

| device | size | why |
|---|---|---|
| XMD | nMOS 1 um / 0.26 um | I_R diode, the tail's L |
| XMT | nMOS 4 um / 0.26 um | tail, 4 I_R (240 uA at tt) |
| XM1, XM2 | nMOS 4 um, 2 fingers | input pair: switches fully on the >= 0.9 V pp differential CML swing; small load on the second /2 |
| XM3, XM4 | pMOS 2 um | mirror; its pole well above 2.3 GHz; a swings nearly rail to rail |
| XCC | cap_cmim 4 x 4 um (25 fF) | ~5x the NAND input |
| XRF | rppd 0.5 x 80 um (42 kOhm) | self-bias; time constant ~1.2 ns against a 0.43-0.57 ns period |
| XNP1 / XNP2 | pMOS 1.5 / 0.5 um | NAND pull-ups (b, en) |
| XNN1, XNN2 | nMOS 1.25 um | NAND pull-down; 1.25 um puts out at 50 % at tt (1 um gave 47.6-48.5 %, 1.5 um 51.3-52.4 %) |
| XON, XOP | nMOS 1.5 um, pMOS 3 um | output inverter into the /8's first stage |
| XMEN, XMIP, XMIN | 0.5 / 1 / 0.5 um | en: bias to vss; enb inverter |

**Measured** (deck `tb_cml2cmos`: the tank-like source at fin through the real first and
second div2_cml into cml2cmos, loaded by the real div8_tspc; out at fin/4; schematic). Duty
is out's high time over its period at vdd/2, mean (min-max) of 8 periods from 4 ns; delays
from the input pair's zero crossing to out at vdd/2; edges 20-80 %; the off figures are a
second cml2cmos with en low.

| run | fin (GHz) | input swing (mV pp diff) | duty (%) | delay rise / fall (ps) | edges rise / fall (ps) | power (uW) | off current (nA) | wall |
|---|---|---|---|---|---|---|---|---|
| tb_cml2cmos tt | 7.84 | 1305 | 50.5 (50.3-50.7) | 154 / 156 | 46 / 39 | 297 | 8 | 9 s |
| tb_cml2cmos slow | 7.84 | 1068 | 50.6 (50.3-50.9) | 209 / 215 | 62 / 66 | 235 | 101 | 8 s |
| tb_cml2cmos fast | 7.84 | 1476 | 50.5 (50.3-50.7) | 114 / 116 | 34 / 28 | 370 | 2 | 9 s |
| tb_cml2cmos ss_cold | 7.84 | 1168 | 51.3 (51.0-51.6) | 206 / 215 | 53 / 58 | 231 | 0.04 | 9 s |
| tb_cml2cmos ff_hot | 7.84 | 1096 | 49.5 (49.3-49.8) | 143 / 140 | 47 / 40 | 302 | 1449 | 8 s |
| tb_cml2cmos tt_rc_wcs | 7.84 | 1309 | 50.7 (50.5-51.0) | 157 / 164 | 43 / 43 | 287 | 6 | 9 s |
| tb_cml2cmos tt_rc_bcs | 7.84 | 1299 | 50.3 (50.1-50.5) | 150 / 150 | 47 / 40 | 308 | 12 | 9 s |
| tb_cml2cmos tt, fin 7.0 | 7.0 | 1372 | 50.4 (50.1-50.7) | 150 / 156 | 43 / 43 | 280 | 8 | 8 s |
| tb_cml2cmos slow, fin 7.0 | 7.0 | 1131 | 50.2 (49.9-50.5) | 209 / 214 | 61 / 64 | 224 | 101 | 8 s |
| tb_cml2cmos fast, fin 7.0 | 7.0 | 1551 | 50.5 (50.3-50.7) | 112 / 115 | 34 / 28 | 350 | 2 | 8 s |
| tb_cml2cmos tt, fin 9.2 | 9.2 | 1216 | 50.7 (50.4-51.0) | 154 / 160 | 43 / 44 | 320 | 8 | 9 s |
| tb_cml2cmos slow, fin 9.2 | 9.2 | 933 | 51.4 (51.2-51.6) | 206 / 215 | 65 / 72 | 249 | 101 | 10 s |
| tb_cml2cmos fast, fin 9.2 | 9.2 | 1379 | 50.6 (50.4-50.8) | 115 / 121 | 32 / 32 | 400 | 2 | 9 s |

The fin 7.0 and 9.2 GHz rows (1.75 and 2.3 GHz at cml2cmos) are the same deck with its
`fin` changed. Duty stays within 49.3-51.6 % in every run against 50 +- 5 %. A first deck
drove the second /2 from a weak stand-in and showed 56-78 % at ff_hot: cml2cmos needs a
CML swing (design note "cml2cmos: duty off with a weak CML drive"). With en low out is
0 V (under 1 mV in every run).

## div8_tspc and div4_tspc

**Topology.** Ripple counters of TSPC divide-by-2 stages: each stage a positive-edge
true-single-phase flip-flop (input latch transparent while its clock is low, precharged
stage y, output stage) with D tied to its own output qb, so qb toggles on each rising edge
of its clock; stage n+1 is clocked by qb of stage n, and out is an inverter on the last
qb. div8_tspc has three stages, div4_tspc two (the same stages). rstb low drives rst (one
inverter) high, which holds every y low and opens its precharge path (a series pMOS): every
qb is high and out low, statically, with the clock running or stopped. After release each y
waits for its next rising clock edge, so out's first rise comes on the 4th rising clk edge
(/8) or the 2nd (/4), then every 8 (or 4) periods. A release 0.13 ns before a rising clk
edge (seen at slow) moved that count by one, with clean edges (design note
"div8_tspc: a reset released just before a clock edge").

| device (stage 1; stages 2-3 in parentheses) | size | why |
|---|---|---|
| P1, P2 | pMOS 2 um (1 um) | input latch: two pMOS in series, 2x the nMOS |
| N1 | nMOS 1 um (0.5 um) | input latch pull-down |
| PR, P3 | pMOS 2 um (1 um) | precharge of y, in series with the reset switch |
| N2, N3 | nMOS 1 um (0.5 um) | evaluation of y on the rising edge |
| NR | nMOS 0.5 um (0.3 um) | reset: holds y low |
| P4 / N4, N5 | pMOS 2 um / nMOS 1.5 um (stage 2: 1 / 0.5 um; stage 3 of div8: 2 / 1.5 um) | output stage: drives the next stage's clock and its own D; div8's stage 3 drives the 2/4 um out inverter, and its fall sets fb's rising edge |
| RN, RP | 0.5 / 1 um | rst inverter (static) |
| ON, OP | div8: nMOS 2 um, pMOS 4 um; div4: nMOS 1 um, pMOS 2 um | out inverter: fb into the pfd, the tap /4 and the fb route (div8), sized as ref_buf's output, which drives the same loads; with stage 3's output stage at stage 1's sizes, fb rises at the pfd in 48 ps against ref's 42 ps at tt (66 / 58 ps at slow; loop bench, schematic; design note "loop: the fb edge twice as slow as the ref edge at the pfd"); the logic input (div4) |

Stage 1 runs at the full clock rate; later stages at half or less, at minimum sizes.

**Measured, div8_tspc** (deck `tb_div8_tspc`: a 1.96 GHz pulse, 40 ps edges, through 200 Ohm
(about cml2cmos's output) and the 4 fF route; loaded by the real pfd's fb input and the real
tap div4_tspc with the 8 fF fb route; two copies released at 0.25 and 0.55 of a clock period
after a rising edge; schematic). Ratio: mean out period over the clock period, 3 out
periods; out in reset: the highest out while rstb is low and the clock runs; first edge:
which rising clk edge after release launches out's first rise, in each copy; delay: from
that clk edge to out.

| run | ratio | out in reset (mV) | first edge A / B | delay (ps) | power (uW) | wall |
|---|---|---|---|---|---|---|
| tb_div8_tspc tt, out inverter 2/4 um, stage 3 output 2/1.5 um | 7.999 | 0.02 | 4 / 4 | 311 | 86.7 | 16 s |
| tb_div8_tspc slow, the same | 7.999 | 0.01 | 4 / 4 | 430 | 76.9 | 16 s |
| tb_div8_tspc fast, the same | 7.999 | 0.40 | 4 / 4 | 234 | 97.5 | 17 s |
| tb_div8_tspc tt, out inverter 2/4 um only | 7.999 | 0.01 | 4 / 4 | 379 | 83.1 | 20 s |
| tb_div8_tspc slow, out inverter 2/4 um only | 7.998 | 0.01 | 4 / 4 | 528 | 73.6 | 20 s |
| tb_div8_tspc fast, out inverter 2/4 um only | 7.999 | 0.41 | 4 / 4 | 285 | 93.4 | 20 s |
| tb_div8_tspc tt | 7.998 | 0.03 | 4 / 4 | 355 | 77.6 | 20 s |
| tb_div8_tspc slow | 7.998 | 0.01 | 4 / 4 | 494 | 69.0 | 21 s |
| tb_div8_tspc fast | 7.999 | 0.64 | 4 / 4 | 266 | 87.0 | 19 s |
| tb_div8_tspc ss_cold | 7.998 | 0.01 | 4 / 4 | 466 | 68.5 | 19 s |
| tb_div8_tspc ff_hot | 7.998 | 0.03 | 4 / 4 | 339 | 71.7 | 17 s |
| tb_div8_tspc tt_rc_wcs | 7.998 | 0.03 | 4 / 4 | 355 | 77.8 | 16 s |
| tb_div8_tspc tt_rc_bcs | 7.998 | 0.03 | 4 / 4 | 355 | 77.8 | 15 s |

The first three rows are the present design (out inverter nMOS 2 um, pMOS 4 um; stage 3's
output stage pMOS 2 um, nMOS 1.5 um in series, as stage 1's); the next three had the wider
out inverter alone; the others are the first design's 1 um / 2 um out inverter and
minimum stage 3, kept as its record (not rerun).

(7.998 rather than 8: linear interpolation of the crossings at 64 points a clock period
over 3 out periods; the sweep's reader checks every period against 8 within 0.2.)

**Highest clock** (`benches/div_fmax.py tb_div8_tspc`, same drive; schematic):

| run | points (GHz) | fmax_ghz | first failing point | wall |
|---|---|---|---|---|
| slow | 2.2, 2.4, 3.0 to 6.2 by 0.4 | **4.2** | 4.6 | 96 s |
| fast | 2.4, 3.0 to 8.2 by 0.4 | 7.8 | 8.2 | 123 s |
| ss_cold | 2.2, 2.4, 3.0 to 6.2 by 0.4 | 4.6 | 5.0 | 90 s |

Against 2.2 GHz at slow and 2.4 GHz at fast (the /4 clock's top is 2.3 GHz): 1.9x and
3.3x of margin.

**Measured, div4_tspc** (deck `tb_div4_tspc`: a 245 MHz pulse, 40 ps edges, through 200 Ohm;
the logic's input as load: an inverter's gates (nMOS 2 um, pMOS 4 um) and 2 fF of route;
two copies released at 0.25 and 0.55 of a period; schematic):

| run | ratio | out in reset (mV) | first edge A / B | delay (ps) | power (uW) | wall |
|---|---|---|---|---|---|---|
| tb_div4_tspc tt | 4.000 | 0.10 | 2 / 2 | 234 | 9.3 | 5 s |
| tb_div4_tspc slow | 4.000 | 0.15 | 2 / 2 | 322 | 8.3 | 5 s |
| tb_div4_tspc fast | 4.000 | 0.06 | 2 / 2 | 181 | 10.5 | 7 s |
| tb_div4_tspc ss_cold | 4.000 | 0.11 | 2 / 2 | 310 | 8.2 | 5 s |
| tb_div4_tspc ff_hot | 4.000 | 0.13 | 2 / 2 | 229 | 8.7 | 5 s |

`benches/div_fmax.py tb_div4_tspc --corner slow --ghz 0.245,0.5,1:4:0.5`: divides at every
point up to 4.0 GHz, the top of the sweep (25 s). The same cell serves the tap (clocked by
fb) and the logic clock (clocked by ref_buf's output).

## The whole chain

**Measured** (deck `tb_divchain`: the tank-like source, both div2_cml, cml2cmos, div8_tspc,
the tap div4_tspc, the pfd's fb input and the logic input stand-in, the top level's routes,
the real bias block; div_rstb released at 2 ns; schematic). Counts are whole input cycles
between fb rising edges 2 and 5 (/3) and over one tap period. Power is of the five divider
blocks, the bias block excluded.

| run | fin (GHz) | fb count | tap count | CML (2x div2_cml + cml2cmos) (mW) | TSPC (/8 + tap /4) (uW) | wall |
|---|---|---|---|---|---|---|
| tb_divchain tt | 7.84 / 8.5 | 32 / 32 | 128 / 128 | 2.910 / 2.886 | 86 / 94 | 52 s |
| tb_divchain slow | 7.84 / 8.5 | 32 / 32 | 128 / 128 | 2.118 / 2.098 | 76 / 82 | 49 s |
| tb_divchain fast | 7.84 / 8.5 | 32 / 32 | 128 / 128 | 3.812 / 3.787 | 97 / 106 | 49 s |

**Power against the budget** (tt): the CML dividers and cml2cmos 2.91 mW (tb_divchain tt,
7.84 GHz) against ~3.6 mW; the TSPC dividers 0.086 mW (/8 and tap /4) plus 0.009 mW (the
logic clock's /4, tb_div4_tspc tt) against ~1.5 mW.

## What was run and what was not

Run: every deck above at tt, slow and fast; tb_div2_cml, tb_cml2cmos and tb_div8_tspc also
at ss_cold, ff_hot, tt_rc_wcs and tt_rc_bcs, tb_div4_tspc at ss_cold and ff_hot; the DR-4
sweep at slow, tt, fast, ss_cold and ff_hot, with the low end at the same five; the /8's
highest clock at slow, fast and ss_cold; the /4's at slow.

Not run: mismatch (no Monte Carlo of the latches' offset against the clock feedthrough);
the real VCO tank as source (the tank-like sine stands for it); supply steps and noise;
the dividers' contribution to jitter (the architecture's estimate stands); tb_divchain at
the crossings; the whole loop.
