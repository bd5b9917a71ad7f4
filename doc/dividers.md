# Feedback divider: div2_cml, cml2cmos, div8_tspc, div4_tspc

The feedback divider takes the tank to fb (/32) and to the tap (/128). Two static CML /2
stages run from the tank, cml2cmos turns the second stage's CML output into a rail-to-rail
clock, and a TSPC /8 makes fb, which also clocks the tap's TSPC /4. A second TSPC /4
divides the reference for the logic clock. The chain must divide every frequency the
oscillator makes, at every corner and crossing, from a tank swing of 0.35 V a side up.

```
tank (7.0-9.2 GHz, DC vdd) -> div2_cml -> div2_cml -> cml2cmos -> div8_tspc -> fb -> pfd fb
                              (3.5-4.6)   (1.75-2.3 GHz, CML)    (CMOS)          -> div4_tspc -> tap (fvco/128)
ref_buf out (240-250 MHz) -> div4_tspc -> clk_logic (ref/4)
```

Every figure below comes from the schematic (sg13_lv devices with junction areas, rppd,
cap_cmim, estimated wire loads), simulated in ngspice by the deck and corner named beside
it, run through `scripts/tb.py` (sweeps through `benches/div_fmax.py`, which runs the same
deck once a point through `scripts/tb.py`). Wall times are of one run on one core.

| corner | devices | vdd | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typ |
| slow | ss | 1.14 V | 125 C | wcs |
| fast | ff | 1.26 V | -40 C | bcs |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

The decks drive each block through a real source and load it with the real next block,
with the top level's route estimates (4 fF tank route, 3 fF from the first /2 to the
second, 4 fF to the /8, 8 fF on fb). The first /2 is driven from a tank-like source: a
differential sine around vdd, 0.35 V peak a side (the low end of the tank's swing),
through 50 Ohm a side.

**Bias.** `tb_divchain` and the VCO bench bias the chain from the real bias block.
`tb_div2_cml` and `tb_cml2cmos` use a stand-in: I_R = (vdd/2) / R_b, with R_b an rppd of
the bias block's unit and width (2 um x 77.02 um), copied by current-controlled sources
into each ibias. It follows the rppd corner and the supply as the real block does, which
is what sets the latches' current density and swing. The stand-in leaves out the real
block's leg compliance and amplifier offset (within +1/-3 % of I_R), and both decks agree
where they overlap (every tb_divchain run divides where the sweep does).

**Seeding and the start check.** ngspice has no noise and div2_cml is exactly symmetric, so
the decks seed the master latch of each div2_cml with `.ic v(X.mp)={vdd}
v(X.mn)={vdd-0.4}`, and a deck of the whole loop must seed `xd1` and `xd2` inside
pll_analog the same way. A seeded run shows that the dividing state holds. It cannot show
that the divider gets there from a real start, where the tank grows from noise and both
stages begin balanced. `tb_div2_cml` therefore has a start check: with `--set seed=0
--set kick=20u` no stage is seeded, and a 20 uA, 20 ps kick (0.4 fC) into each stage's
output at 1 ns stands for noise. A divider that passes only when seeded can lock into a
free-running mode instead (design note "div2_cml: the second stage free-runs at slow
devices with fast passives").

## div2_cml

**Topology.** A static CML divide-by-2 of two CML latches in a loop with rppd loads. The
input is AC-coupled through cap_cmim, and each clock gate is biased through a 5.3 kOhm rppd
from the block's own I_R diode MD, so one cell takes the tank (DC at vdd) and the first
stage's outputs alike. The clock transistors are the latches' tails, with their sources on
vss and their gates at MD's voltage, so at balance each mirrors 4.5 I_R. A tail source
under the clock pair left the latch pairs no headroom at 1.14 V and 125 C (design note
"div2_cml: a tail source under the clock pair"). With en low, MEN takes I_R to vss, the
clock gates follow through their rppd, every latch current stops and both outputs sit at
vdd.

The hard case is the second stage at slow devices with fast passives (ss_bcs). There the
rppd is 18 % below its wcs value, I_R is 22 % higher and every latch device runs at a
higher current density, while its clock (the first stage's output through the coupling)
is about half the first stage's. The wide track pairs, the 7 um hold pairs and the larger
coupling caps are sized for that case. A stronger hold lowers the first stage's own
oscillation frequency, so the same sizes set the highest input frequency at slow.

**Sizes and why** (all lv devices at L = 0.13 um).

| device | size | why |
|---|---|---|
| XMD | nMOS 0.889 um | I_R diode at the clock devices' L; W = Wck / 4.5, so each clock device carries 4.5 I_R at balance (270 uA at tt) |
| XCCP, XCCN | cap_cmim 7 x 7 um (74 fF) | ~4x the clock gate: ~80 % of the input reaches it in both stages (75 % at 5.5 um); the second stage's clock is the one that is short at ss_bcs |
| XRBP, XRBN | rppd 0.5 x 10 um (5.3 kOhm) | clock bias from MD, no DC current; settles in ~0.5 ns after a start (21 kOhm took ~2 ns with these caps and delayed fb's first edge, design note "div2_cml: the first fb edge comes late after a kicked start"); high-pass corner ~0.3 GHz |
| XMCT, XMCH, XSCT, XSCH | nMOS 4 um, 2 fingers | clock devices and tails; their gates are the load the tank sees |
| XMDP/N, XSDP/N | nMOS 12 um, 4 fingers | track pairs at ~10 uA/um: the low Vgs lifts the tail node to ~0.28 V at slow (0.21 V with 5 um), so the clock devices leave deep triode and steer on a small clock |
| XMLP/N, XSLP/N | nMOS 7 um, 2 fingers | hold pairs: 6.5 um failed the start check at ss_bcs at every point from 7.0 to 9.4 GHz (21 kOhm clock bias); a wider hold lowers fmax at slow (with 21 kOhm clock bias: 6.5 um 9.6 GHz, 7 um 9.0 GHz) |
| XRMP/N, XRSP/N | rppd 1 x 5.36 um (1458 Ohm) | 0.34 V a side at balance at tt |
| XMEN | nMOS 2 um | en low: takes the bias leg's I_R at ~20 mV, so the tails are off |
| XMIP, XMIN | 1 / 0.5 um | enb inverter |
| CwIP/N, CwMP/N, CwSP/N | 1.5 fF | wire estimates inside the block (the routes between blocks are the top level's) |

**Measured at 7.84 GHz** (deck `tb_div2_cml`: the first /2 from the tank-like source,
loaded by the second /2, cml2cmos and div8_tspc, stand-in bias; schematic). Ratios are
the mean output period over the mean input period from 3 ns on (X1: 8 periods, X2: 4).
Swing and level are X1's outp. Tank load is the capacitance X1 puts on each input, from
the fundamental of its input current against the input voltage (large signal, the 4 fF
route excluded). The off figures are a copy with en low.

| run | div1 / div2 ratio | outp swing (mV pp) | outp mean (mV) | X1 / X2 / cml2cmos power (mW) | tank load (fF) | off current (nA) | wall |
|---|---|---|---|---|---|---|---|
| tb_div2_cml tt | 2.000 / 2.000 | 454 | 780 | 1.392 / 1.377 / 0.293 | 14.1 | 334 | 13 s |
| tb_div2_cml slow | 2.000 / 2.000 | 328 | 778 | 1.024 / 1.010 / 0.230 | 13.6 | 767 | 13 s |
| tb_div2_cml fast, 21 kOhm | 2.000 / 2.006 | 571 | 793 | 1.811 / 1.777 / 0.367 | 15.3 | 265 | 11 s |
| tb_div2_cml ss_cold, 21 kOhm | 2.000 / 2.005 | 387 | 782 | 1.041 / 1.075 / 0.223 | 15.2 | 2 | 12 s |
| tb_div2_cml ff_hot, 21 kOhm | 2.000 / 2.007 | 410 | 753 | 1.330 / 1.280 / 0.296 | 14.6 | 12247 | 13 s |
| tb_div2_cml ss_bcs | 2.000 / 2.000 | 347 | 791 | 1.196 / 1.188 / 0.243 | 13.4 | 755 | 10 s |
| tb_div2_cml ff_wcs, 21 kOhm | 2.001 / 2.008 | 538 | 781 | 1.544 / 1.472 / 0.340 | 15.8 | 294 | 11 s |

Rows marked 21 kOhm were run with the present sizes but 21 kOhm clock bias resistors and
were not rerun. With 5.3 kOhm the tank load reads lower, since the shunt resistor changes
the phase of the input current that the deck's capacitance figure is taken from. With
en low both outputs sit at vdd in every run. The off current is leakage of the clock and
track devices with their gates near vss, highest at ff_hot (12 uA).

**Highest input frequency** (`benches/div_fmax.py tb_div2_cml --corner CORNER --ghz
6.8,7.6,8.4,8.8:10.4:0.2`, seeded, 0.35 V a side; schematic). A point divides when every
period of both stages from 3 ns on spans two input periods within 0.2 of one, and each
output swings 50 mV pp or more. fmax is the highest tested point at and below which every
tested point divides, so the lowest point (6.8 GHz, below the slowest band at slow) is
covered at every corner.

| run | fmax (GHz) | first failing point (GHz) | stage that fails first | wall |
|---|---|---|---|---|
| slow | 9.8 | 10 | both | 168 s |
| ss_cold | 10.2 | 10.4 | first | 184 s |
| ss_bcs | 10.4 (top of the sweep) | none |  | 175 s |
| tt | 10.4 (top of the sweep) | none |  | 195 s |
| ff_wcs | 10.4 (top of the sweep) | none |  | 192 s |
| fast | 10.4 (top of the sweep) | none |  | 172 s |
| ff_hot | 10.4 (top of the sweep) | none |  | 152 s |

fmax is at least 9.8 GHz at every corner and crossing, against the target of 9.5 GHz. The
oscillator's top is 8.43 GHz at slow and 9.02 GHz at ss_bcs (band 0, VCO bench below).
The lowest is slow, where the first stage's own oscillation frequency sets the limit: the
7 um hold pairs lower it, and with 21 kOhm clock bias resistors slow reached only 9.0 GHz
(same sweep, 6.8:8.4:0.4,8.6:10.4:0.2).

**Start check** (`benches/div_fmax.py tb_div2_cml --corner CORNER --ghz 7:9.4:0.6 --set
seed=0 --set kick=20u`; both stages start balanced; schematic). With the former sizes the
second stage failed even the seeded sweep at ss_bcs, at every point from 6.8 to 10 GHz.

| run | divides (GHz) | fails (GHz) | wall |
|---|---|---|---|
| ss_bcs | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 65 s |
| slow | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 60 s |
| tt | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 70 s |
| fast | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 58 s |
| ss_cold | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 66 s |
| ff_hot | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 58 s |
| ff_wcs | 7.0, 7.6, 8.2, 8.8, 9.4 | none | 74 s |

**Least input swing** (`benches/div_fmax.py tb_div2_cml --corner CORNER --ghz 8.7,FMAX
--amps 0.05:0.35:0.05`, seeded; schematic; run with the 21 kOhm clock bias resistors and
not rerun, so FMAX is that version's). The least tested amplitude (peak a side, at
the source) at and above which every tested amplitude divides, at 8.7 GHz and at the
corner's fmax. The oscillator's smallest swing at each corner must exceed it.

| run | least swing at 8.7 GHz (mV) | fmax (GHz) | least swing at fmax (mV) | wall |
|---|---|---|---|---|
| ss_bcs | 200 | 10.4 | 350 | 157 s |
| slow | 300 | 9.0 | 350 | 170 s |
| tt | 150 | 10.2 | 300 | 196 s |
| fast | 100 | 10.4 | 250 | 172 s |
| ss_cold | 200 | 9.4 | 300 | 166 s |
| ff_hot | 150 | 10.4 | 350 | 150 s |
| ff_wcs | 200 | 10.2 | 350 | 165 s |

Amplitudes were tested in 50 mV steps. A least swing of 350 mV at fmax means that only
the sweep's own 0.35 V divides there. With the present design (5.3 kOhm clock bias) the
least swing at 8.7 GHz is 200 mV at slow and at ss_bcs (`--ghz 8.7 --amps
0.05:0.35:0.05`, 75 s a corner), so a tank swinging 0.35 V a side has 150 mV of margin
at both. In the VCO bench at ss_bcs the tank swings ~0.55 V a side.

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
| tb_cml2cmos tt, 21 kOhm | 7.84 | 1259 | 50.4 (49.9-50.8) | 158 / 160 | 47 / 39 | 293 | 8.2 | 13 s |
| tb_cml2cmos slow, earlier | 7.84 | 1092 | 51.2 (50.4-52.6) | 212 / 220 | 62 / 65 | 229 | 100 | 14 s |
| tb_cml2cmos fast, earlier | 7.84 | 1412 | 50.5 (50.1-50.7) | 116 / 121 | 31 / 32 | 367 | 1.9 | 14 s |
| tb_cml2cmos ss_bcs, 21 kOhm | 7.84 | 1086 | 50.5 (50.2-50.8) | 207 / 207 | 68 / 63 | 243 | 250 | 14 s |
| tb_cml2cmos tt, earlier | 7.84 | 1305 | 50.5 (50.3-50.7) | 154 / 156 | 46 / 39 | 297 | 8 | 9 s |
| tb_cml2cmos slow, earlier | 7.84 | 1068 | 50.6 (50.3-50.9) | 209 / 215 | 62 / 66 | 235 | 101 | 8 s |
| tb_cml2cmos fast, earlier | 7.84 | 1476 | 50.5 (50.3-50.7) | 114 / 116 | 34 / 28 | 370 | 2 | 9 s |
| tb_cml2cmos ss_cold, earlier | 7.84 | 1168 | 51.3 (51.0-51.6) | 206 / 215 | 53 / 58 | 231 | 0.04 | 9 s |
| tb_cml2cmos ff_hot, earlier | 7.84 | 1096 | 49.5 (49.3-49.8) | 143 / 140 | 47 / 40 | 302 | 1449 | 8 s |
| tb_cml2cmos tt_rc_wcs, earlier | 7.84 | 1309 | 50.7 (50.5-51.0) | 157 / 164 | 43 / 43 | 287 | 6 | 9 s |
| tb_cml2cmos tt_rc_bcs, earlier | 7.84 | 1299 | 50.3 (50.1-50.5) | 150 / 150 | 47 / 40 | 308 | 12 | 9 s |
| tb_cml2cmos tt, fin 7.0, earlier | 7.0 | 1372 | 50.4 (50.1-50.7) | 150 / 156 | 43 / 43 | 280 | 8 | 8 s |
| tb_cml2cmos slow, fin 7.0, earlier | 7.0 | 1131 | 50.2 (49.9-50.5) | 209 / 214 | 61 / 64 | 224 | 101 | 8 s |
| tb_cml2cmos fast, fin 7.0, earlier | 7.0 | 1551 | 50.5 (50.3-50.7) | 112 / 115 | 34 / 28 | 350 | 2 | 8 s |
| tb_cml2cmos tt, fin 9.2, earlier | 9.2 | 1216 | 50.7 (50.4-51.0) | 154 / 160 | 43 / 44 | 320 | 8 | 9 s |
| tb_cml2cmos slow, fin 9.2, earlier | 9.2 | 933 | 51.4 (51.2-51.6) | 206 / 215 | 65 / 72 | 249 | 101 | 10 s |
| tb_cml2cmos fast, fin 9.2, earlier | 9.2 | 1379 | 50.6 (50.4-50.8) | 115 / 121 | 32 / 32 | 400 | 2 | 9 s |

Rows marked earlier were run with the former div2_cml ahead of cml2cmos (5 um track and
hold pairs, 46 fF coupling), rows marked 21 kOhm with the present sizes but 21 kOhm clock
bias resistors; neither was rerun. The fin 7.0 and 9.2 GHz rows (1.75 and 2.3 GHz at cml2cmos) are the same deck with its
`fin` changed. Duty stays within 49.3-52.6 % in every run against 50 +- 5 %. A first deck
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

The first three rows were run with the earlier pfd as fb's load. With the static NAND pfd
(8 um of gate on fb) the same deck reads 315.0 / 435.4 / 236.4 ps of delay at tt / slow /
fast (design runs of 2026-12-23, schematic); the other columns were not re-read.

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

**Measured** (deck `tb_divchain`: the tank-like source at 0.35 V a side, both div2_cml,
cml2cmos, div8_tspc, the tap div4_tspc, the pfd's fb input and the logic input stand-in,
the top level's routes and the real bias block; div_rstb released at 2 ns; seeded;
schematic). fb counts are whole input cycles between fb rising edges 2 and 5, divided by
3, and tap counts are whole input cycles over one tap period. Power is of the five divider
blocks, the bias block excluded. One run holds all four frequencies. Rows marked 21 kOhm were run with the present sizes
but 21 kOhm clock bias resistors and were not rerun. Rows marked 21 kOhm were run with the present sizes
but 21 kOhm clock bias resistors and were not rerun.

| run | fb count at 7.0 / 7.84 / 8.7 / 9.2 GHz | tap count | CML power at 7.84 GHz (mW) | TSPC power at 7.84 GHz (uW) | wall |
|---|---|---|---|---|---|
| tb_divchain ss_bcs | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 2.603 | 84 | 228 s |
| tb_divchain slow | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 2.253 | 84 | 206 s |
| tb_divchain tt | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 3.053 | 95 | 206 s |
| tb_divchain fast, 21 kOhm | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 3.973 | 108 | 198 s |
| tb_divchain ss_cold, 21 kOhm | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 2.323 | 84 | 207 s |
| tb_divchain ff_hot, 21 kOhm | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 2.916 | 89 | 217 s |
| tb_divchain ff_wcs, 21 kOhm | 32 / 32 / 32 / 32 | 128 / 128 / 128 / 128 | 3.404 | 108 | 213 s |

The deck stops 210 input periods after 2.5 ns. At 190 periods an earlier slow run ended
before the tap's second edge at 9.2 GHz. The ss_bcs, slow and tt rows are of the present
design at 210 periods, and the rows marked 21 kOhm stopped at 210 periods too.

**Power against the budget** (tt): the two div2_cml and cml2cmos take 3.053 mW (tb_divchain
tt, 7.84 GHz), against 2.91 mW with the former sizes (+5 %) and ~3.6 mW in the budget. The track
and hold pairs grew, but the tail currents are the same mirrored 4.5 I_R, so the power
rose only by what the larger clock swing at the tails adds. The TSPC dividers take
0.096 mW (/8 and tap /4) plus 0.009 mW (the logic clock's /4, tb_div4_tspc tt).

## The chain in the VCO bench

`benches/vco.py --local ss_bcs` and `benches/vco.py --local slow` run the oscillator as it
is in this tree, with the real divider chain and bias block behind it (schematic,
490 s and 431 s). fb ratios are tank cycles per fb period at the top
of each band, with the control railed high (0.84 V).

| band | ss_bcs top (GHz) | ss_bcs fb ratio | slow top (GHz) | slow fb ratio |
|---|---|---|---|---|
| 0 | 9.0282 | 31.992 | 8.4276 | 32.001 |
| 1 | 8.9129 | 31.992 | 8.3112 | 32.004 |
| 2 | 8.8048 | 31.992 | 8.2022 | 32.005 |
| 3 | 8.6973 | 31.992 | 8.0938 | 32.002 |
| 4 | 8.5997 | 31.992 | 7.9961 | 32.001 |
| 5 | 8.4990 | 31.990 | 7.8950 | 31.999 |
| 6 | 8.4044 | 31.989 | 7.8004 | 31.998 |
| 7 | 8.3100 | 31.989 | 7.7061 | 31.998 |
| 8 | 8.2436 | 31.989 | 7.6360 | 31.990 |
| 9 | 8.1547 | 31.989 | 7.5476 | 32.017 |
| 10 | 8.0710 | 31.988 | 7.4647 | 32.027 |
| 11 | 7.9873 | 31.988 | 7.3818 | 32.022 |
| 12 | 7.9112 | 31.988 | 7.3069 | 32.011 |
| 13 | 7.8322 | 31.988 | 7.2290 | 32.003 |
| 14 | 7.7577 | 31.988 | 7.1557 | 31.997 |
| 15 | 7.6831 | 31.988 | 7.0823 | 31.999 |

Every band divides by 32 at both: div_ratio_min and div_ratio_max are 31.9877 and 31.9923 at
ss_bcs and 31.9897 and 32.0272 at slow, and neither run reports a failure. With the former
sizes no band from 0 to 9 gave an fb edge at ss_bcs. With 21 kOhm clock bias resistors
the chain divided in every band, but fb's first edge came too late for the bench's window
in bands 0 to 3 at ss_bcs and 0 to 7 at slow (design note "div2_cml: the first fb edge
comes late after a kicked start").

## What was run and what was not

Run with the present design: tb_div2_cml at tt, slow and ss_bcs; the seeded sweep and
the start check at every corner and crossing; tb_divchain at ss_bcs, slow and tt at 7.0,
7.84, 8.7 and 9.2 GHz; the VCO bench at ss_bcs and slow. Run with the present sizes and
21 kOhm clock bias resistors, and not rerun: tb_div2_cml at the other corners, the least
input swing, tb_divchain at the other corners, tb_cml2cmos.

Not run: the TSPC decks (their blocks did not change); the VCO bench at tt, fast and the
other crossings with these sizes; mismatch (no Monte Carlo of the latches' offset against
the clock feedthrough); the real VCO tank as the source of tb_div2_cml; supply steps and
noise; the dividers' contribution to jitter; the whole loop.
