# Model parameters from block simulations

The phase-domain model runs on one parameter set per corner, and the model bench makes
that set from the corner's own transistor simulations. `benches/model.py` is a short
driver over the package `coquel/fit/`, whose modules build each deck from the cells'
ports, run ngspice and read the results. `coquel/isf.py` holds the oscillator's
phase-noise arithmetic. Every figure below comes from the schematic (junction areas and
wire estimates, no extraction) and from the model bench unless another run is named.
Phase noise and jitter figures are estimates from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are silent in
transient.

## Running it

    benches/model.py --local tt                  # design run at a corner of scripts/tb.py
    benches/model.py --local slow --parts passives,tuning,pump
    benches/model.py --local tt --plot doc/img/vco_pn_tt.png

Under signoff the bench reads `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`, and you must
list every analog leaf in its cell list. It writes `params.json` (the layout the model's loader
reads) to its run folder, `build/model/CORNER/` in a design run, and prints `name =
number` lines. It exits non-zero when any simulation or readout fails, and then writes
no `params.json`. The parts run in this order, each after those it needs:

| part | decks | gives |
|---|---|---|
| passives | `fit_passives` | `lpf`, `window` |
| tuning | `fit_tuning` | `bands`, Kvco, the lock band and control |
| pump | `fit_pump` | `pump` |
| pfd | `fit_charge`, `fit_blind`, `fit_blind_fine` | `pfd`, `charge` |
| bias | `fit_bias` | `timing.bias_settle_s`, `vmid` |
| hold | `fit_hold` | `timing.hold_tau_s` |
| start | `fit_start` | `timing.vco_start_s` |
| chain | `fit_chain`, `fit_refbuf`, `fit_edges` | `noise.div_rad2_hz`, `noise.refbuf_rad2_hz` |
| isf | `fit_isf` | the oscillator's ISF |
| noise | `fit_pump_noise`, `fit_vco_noise` | `noise.pump_a2_hz`, `noise.vco_pn_dbc_hz` |

The lock band is the code whose frequency at mid-rail is nearest 32 x 245 MHz, and the
lock control the voltage inside the window that gives 7.84 GHz in it. The pfd, start,
chain, isf and noise parts run there.

The loop bench takes its own model from `own_params`, which runs `passives`, `pump`, the
charge table (`window_charge`) and the blind time (`pfd_blind`) at the preset band and
control voltage. You can call `tuning`, `window_charge` and the other parts alone in the
same way.

## Code layout

Each block's fit has a module of its own in `coquel/fit/`, with its decks, its readouts
and their constants. The modules import in one direction: every module uses `netlist`,
`noise` uses the oscillator's deck, `edges` uses both, and `loop` uses all the others.

| module | contents | parts |
|---|---|---|
| `netlist.py` | deck helpers shared by the fits (`subckt`, `instance`, `bits`, the varactor probes, `OP_OPTIONS`) and the constants `F_REF`, `N_DIV` and `TAP_DIV` | |
| `oscillator.py` | the oscillator on its loads, its tuning curves, the lock point, Kvco and the start time | tuning, start |
| `pump.py` | the pump's currents, the pfd and pump in lock (`pfd_lock`, for the spur bench), the pfd's blind time and the pump's charge per window | pump, pfd |
| `noise.py` | the raw-file reader of the .noise runs, the oscillator's ISF and phase noise, and the pump's noise | isf, noise |
| `edges.py` | the divider chain's and ref_buf's edges and their timing noise | chain |
| `loop.py` | the loop filter and window comparators, bias settling and the hold, one corner's parameters (`fit_corner`, `write_params`) and the loop bench's own fit (`own_params`) | passives, bias, hold |

The tests follow the same split, one file a module (`tests/test_fit_oscillator.py` and
so on).

The package replaced a single module, `coquel/fit.py`, with no change to any constant,
deck text, tolerance or order of simulations. The model bench was run at tt before and
after the split (`benches/model.py --local tt`, 2026-12-23, schematic with the extracted
vco_bank). It printed 72 lines each time. The 61 lines other than the 11 wall times
(`wall_*_s`, `bench_wall_s`) are byte-identical, and so are `params.json` and the 13 decks
the fit writes.

## Results

| figure | tt | slow | fast |
|---|---|---|---|
| R / C1 / C2 (kOhm / pF / pF) | 9.988 / 28.60 / 0.748 | 11.20 / 31.47 / 0.822 | 8.909 / 25.74 / 0.675 |
| control input, transient: Rg / Cg (kOhm / pF), residue (%) | 2.094 / 0.400, 0.17 | 2.316 / 0.381, 0.19 | 1.915 / 0.416, 0.84 |
| control input, .ac at rest: Rg / Cg (kOhm / pF) | 2.074 / 0.427 | 2.296 / 0.405 | 1.878 / 0.403 |
| vlo / vhi thresholds (V) | 0.307 / 0.898 | 0.291 / 0.849 | 0.323 / 0.945 |
| vmid (V) | 0.600 | 0.570 | 0.630 |
| Kvco at mid-rail, band 0 / 7 / 8 / 15 (MHz/V) | 435 / 371 / 359 / 308 | 460 / 471 / 428 / 457 | 438 / 357 / 353 / 292 |
| lock band, lock control (V) | 5, 0.628 | 2, 0.573 | 9, 0.726 |
| largest scatter of a band's samples about its curve (%) | 0.008 | 0.013 | 0.008 |
| up / dn at mid-rail, code 0 (uA) | 315.7 / 315.8 | 268.0 / 267.9 | 375.9 / 375.6 |
| up / dn at mid-rail, code 8 (uA) | 343.7 / 343.8 | 291.6 / 291.5 | 409.4 / 409.2 |
| up / dn at mid-rail, code 15 (uA) | 363.7 / 363.8 | 308.4 / 308.4 | 433.4 / 433.2 |
| reset delay, both outputs on at zero error (ps) | 274.8 | 384.0 | 202.9 |
| blind time after a reset, new ref / new fb edge (ps) | 210.4 / 210.0 | 300.0 / 300.0 | 160.0 / 160.0 |
| static offset t(fb) - t(ref), the charge table's zero (ps) | -0.47 | -2.10 | -0.25 |
| pump gain about zero, the table's slope (uA) | 289.1 | 253.9 | 327.7 |
| tail time constants, fast / slow (ns) | 3.02 / 10.00 | 9.69 / 19.38 | 0.77 / 9.37 |
| tails of a +100 / -100 ps window, all (% of its charge) | -0.6 / -2.8 | +0.9 / +0.1 | -6.5 / -8.2 |
| of it in the next window (%) | +7.5 / +6.8 | +11.8 / +12.6 | -2.3 / -4.3 |
| held windows against their replay, largest (%) (row charge_replay: at most 5) | 1.5 | 3.0 | 1.8 |
| bias settling (ns) | 87 | 98 | 70 |
| start to 90 % of the swing (ns) | 21.1 | 32.5 | 18.3 |
| hold time constant (us) | 0.608 | 0.763 | 0.478 |
| divider ratio (tank cycles a fb period) | 32.00 | 32.03 | 32.00 |
| edge jitter, first /2, second /2, cml2cmos, /8, ref_buf (fs rms) | 49, 141, 49, 69, 56 | 80, 232, 86, 116, 97 | 35, 96, 31, 20, 34 |
| ISF rms / mean (rad/fC) | 4.19e-4 / 4.4e-06 | 5.62e-4 / 1.4e-05 | 3.50e-4 / -4.3e-06 |
| pump current noise at 1 MHz (A^2/Hz) | 3.6e-26 | 1.3e-25 | 1.3e-26 |
| oscillator L at 1 MHz (dBc/Hz) | -114.7 | -111.7 | -108.8 |
| oscillator L at 10 kHz / 100 MHz (dBc/Hz) | -61.0 / -156.6 | -59.8 / -153.0 | -51.0 / -158.4 |
| divider chain's L at fb, 1 kHz / 1 MHz (dBc/Hz) | -129.5 / -154.0 | -125.3 / -149.7 | -123.4 / -158.9 |
| ref_buf's L at its output, 1 kHz / 1 MHz (dBc/Hz) | -132.2 / -160.4 | -127.7 / -155.9 | -136.4 / -164.7 |

(Model bench, design runs `--local tt`, `slow`, `fast` of 2026-12-23, schematic with the
extracted bank, the static pfd and the filter with C1 28.6 pF. L of a noise density is S/2
in dB.)

![ISF and phase noise by source at tt](img/vco_pn_tt.png)

*The oscillator's ISF (kicks and the fitted series) and its phase noise by source at tt
(model bench, schematic; an estimate from device noise).*

## How each parameter is measured

### Tuning curves

The oscillator (vco_core, vco_bank, coil and the bias block) drives its real loads at
the tank: the first div2_cml and out_buf into 200 fF a side. One transient a band, all
16 in one ngspice session, at 50 steps of the fastest expected cycle. Each run starts
from the operating point with the control at vdd, a 10 mA, 80 ps kick brings the swing
up at once, and after 1.3 ns the control's source steps down to 0 V in three equal steps
(0.7, 0.7 and 1.6 ns). Every tank cycle from 1.0 ns on is a sample: its frequency from its
two rising zero crossings, and the control the varactors see, averaged over the cycle.
That control is each varactor's gate less its well's offset from its own bias, found in
the netlist (a pMOS with drain, source and bulk on one node, and the rppd that biases
it), so the wells' ~14 ns bias RC needs no waiting. A quadratic through the six nearest
samples at each of 13 even points gives the curve, and a band whose samples scatter by
more than 0.02 % of f about it fails.

The curves span about 0.15-0.2 V to vdd; the model holds them flat outside. The bands
agree with the VCO bench within 0.1 % in frequency at 0.3 V, mid-rail and vdd - 0.3 V at
tt and slow. Both are short runs, and both read ~0.15 % high against a settled
oscillator (see "What is not covered").

### Pump

Up and dn current against the control from 0 V to vdd in 13 steps, for codes 0, 2, ...
14 (the legs follow bits 1-3, so code 2k + 1 copies code 2k). The pump takes its iref
and vmid from the bias block, its up/upb and dn/dnb through 150 Ohm with 40 ps edges, and
its output is held at the control through 50 Ohm over the loop filter and the
oscillator's control input. up is a .dc sweep with up on and dn off, the current into
out. up less dn comes from transients that start at the operating point with both
switches off, where the replica loop is settled as in lock: two both-on windows of 0.3
and 1.0 ns, and the difference of their charges (from a charge meter on the output's
ammeter) over the difference of their widths. That is measured at both rails, the next
grid point in from each and mid-rail, where the replica loop runs out of range, and read
between them. The currents are the settled ones: the charge the switches' edges put into
the filter is in the pfd's offset.

### PFD and the pump's charge per window

Both decks run the bias, ref_buf, pfd, cp, lpf and vwin cells with the oscillator's
control input on vctrl, at the lock code and control. ref and fb each come from a 50 Ohm
source with 30 ps edges through a ref_buf, and every time is read at the pfd's inputs.
Source times are written in picoseconds to three decimals.

**Charge per window.** vctrl is held at the lock control through 1 MOhm, so that each
window's charge stays on the filter as it does in the loop. ref runs at 245 MHz and fb's
edge is placed window by window: 10 windows at zero error, then one window at each error
of +-10, +-25, +-50, +-100, +-200 and +-300 ps, each followed by 8 windows at zero error,
then 12 windows held at +100 ps and 12 at -100 ps, each followed by 16 at zero. A window
is the reference period centred on its ref edge, and its charge comes from the charge
meter. The deck runs at reltol = 1e-4, because at the default a window's charge scatters
by ~1 fC, about 3 ps of phase.

A single-sided window moves the dump node, and the replica loop moves the trim current
(at once through Rz, then through Cc), so the next windows' both-on time delivers more or
less than at zero error. That tail is fitted as two first-order parts with per-window
decays a < b that every window shares: window k after a single window j carries
F_j (1 - a) a^(k - j - 1) + S_j (1 - b) b^(k - j - 1), the tails of earlier windows
overlapping. F_j, S_j and the zero-error charge come from a least-squares fit over every
zero-error window, a and b from a grid and then a simplex, with the slow time constant
at least twice the fast one. A single window's direct charge D_j is its own charge less
the earlier windows' tails. The held windows are then replayed from the table, window by
window, as the model delivers them, and a held window that differs from its replay by
more than 5 % of the held charge fails the row charge_replay (the fit still writes
its parameters, so that the model's own rows are judged on that pump too).

A tail is the trim current that the replica loop has moved, and it reaches the output
only while dn is on. A window with fb first keeps dn on for its error as well as for the
reset, so it carries (reset + |e|) / reset of what a zero-error window would, in the fit
and in its replay as in the model. Without that weight the held -100 ps windows at fast
came out 2 fC (6 %) smaller than their replay, and at slow 1.6 fC larger; with it every
corner's held windows agree within 3 %. At slow the replica loop rings (crossover
15-25 MHz), and two near-equal decays would fit that ring as tails of +-130 % of the
window's charge for a residue only 4 % smaller, so the fit keeps them apart.

The table holds D, F and S at each error with 0 for the quiet windows' own point.
fast_tau_s and slow_tau_s are a period over -ln a and -ln b. offset_s is the table's zero
(the error where D + F + S crosses zero), the pump's gain (`pfd_gain_ua`) the slope of
D + F + S within 30 ps of zero, and reset_delay_s the time both up and dn are above
mid-rail in the last 5 quiet windows.

**Blind time.** Each probe opens a pair with one input (0.6 ns pulse), completes it with
the other d before that first input's next edge, 2.3 ns after its first, and then holds
that second pulse for 1.2 ns; rstb low afterwards clears whatever the probe left set.
vctrl is held through 50 Ohm. The readout checks that the first edge set its side and
that the completing edge set the other, and counts the new edge as seen when the probed
output (up for ref, dn for fb) is above mid-rail 1 ns after it. A coarse sweep steps d from
0 to 1.5 ns by 100 ps in both orders, and a fine one by 10 ps across each order's step
from lost to seen. Every sweep must run from lost to seen once. blind_ref_s is the first
d at which a new ref edge after a completing fb edge still sets up, blind_fb_s the same
with the roles swapped, and `blind_ps` the longer of the two.

`pfd_lock` (fb's source 5 ps before ref's for 10 cycles, then 5 ps after it for 8, with
vctrl through 10 kOhm) stays for the spur bench. It no longer feeds the model, because
its charge readout carries the default tolerance's scatter (note "a window's charge
scattered by 1 fC at the default tolerance").

### Loop filter and window

R, C1 and C2 come from the impedance of the lpf cell alone from 10 kHz to 10 GHz,
1/Z = s C2 + s C1 / (1 + s R C1), fitted by least squares (the fit fails beyond 2 %).
The window's thresholds are where vlo and vhi cross mid-rail as vctrl is swept down from
and up from mid-rail.

### The oscillator's control input

vctrl also drives the oscillator's control pin: XRG (rppd, ~2 kOhm) into the gates of the
six varactor segments, whose capacitance depends on the tank's swing. The model takes it
as one branch, Rg in series with Cg, from vctrl to vss beside the filter, with the tank
tuned from the gate node. The fit measures it on the oscillator's deck (its loads as for
the tuning curves) at the lock band and control, with an ideal source on vctrl metered
into the pin:

- a .ac at the operating point, tank at rest: Z = R + 1/(s C) fitted over 50 MHz-1 GHz,
  failing where a point departs by more than 5 %; printed for comparison only;
- two transients with the tank running that step the control 10 mV up and 10 mV down at
  2.5 ns (20 ps ramps). Half the difference of the two runs is the step's own response,
  free of the start's drift and of the swing's even-order effect on the gates. Its charge
  is read at each tank cycle's rising zero crossing (whole cycles, so the tank's
  second-harmonic current into the gates cancels) over 6 ns after the step, and fitted by
  C times the response of a lag tau = Rg Cg to the control's own difference: C in closed
  form for each tau, tau by a bounded search. The fit fails when tau leaves the read span,
  when C comes out negative (a reversed meter) or when the residue exceeds 3 % of the
  step's charge.

The transient's Rg and Cg go into the parameters (control_input); tests/test_fit_oscillator.py
holds the readout to known answers: branches of known R and C within 1 %, with a drift
and the gates' second-harmonic current, twice R and twice C told apart; a reversed meter,
swapped runs, no step, a missing or NaN current, a stopped tank, a run that stops inside
the span and two branches of 0.3 and 3 ns, which fail. The .ac readout is held alike.

### Timing

`bias_settle_s`: en_bias rises through 1 kOhm with every bias output sourcing into its
own user (pump, oscillator, both /2, cml2cmos, out_buf) through a 0 V ammeter, en_vco low
and hold high as in the bias wait. It is the last time any of the six currents is
outside 1 % of its final value, which must itself have settled.

`vco_start_s`: with the bias settled, en_vco rises and enables the oscillator and its
loads. No initial condition starts the tank. Instead 0.1 fC kicks every 0.5 ns with
seeded random signs stand in for its thermal noise (about sqrt(kT C) for ~2 pF a side).
The time is the first cycle whose half peak-to-peak reaches 90 % of the swing averaged
over the run's last 3 ns, which must be within 1 % of that over the 3 ns before. This
run uses 12 steps a cycle, enough for the envelope.

`hold_tau_s`: the pump with hold high and both switches off, the filter, the window
comparators and the oscillator's control input on vctrl, which starts 0.25 V above
mid-rail. The time constant is a straight line through log|vctrl - vmid| while the
deviation falls from 60 % to 5 %.

### Pump noise

Between the pfd's pulses both currents flow into the pump's dump node, where the
replica loop moves the trim current until their difference is just the dump capacitor's
current. For the time both switches are on (the both-on time each reference cycle) the
same difference flows into the filter. The bench reads the dump node's voltage noise
with both switches off and the output held at the lock control, and turns it into that
difference current with the dump node's capacitance from .ac at 1 GHz (4.8 pF at tt).
The density is that current's times the both-on share of a cycle. Below the replica
loop's crossover it is far under the two sources' own noise, which is what the loop
does: holding the replica amplifier instead would read ~1.4e-21 A^2/Hz at 100 MHz rising as
1/f (see the note on the pump's noise).

### Divider and reference buffer noise

A transient of the oscillator at the lock band with the whole chain (div2_cml,
div2_cml, cml2cmos, div8_tspc and fb's loads), the /8 released once the tank runs, gives
each stage's output edge: the slew and swing at its rising crossing, and the levels of
its inputs then; it also checks that fb's period is 32 tank cycles. A short run of
ref_buf alone (50 Ohm source with 30 ps edges, its pfd and logic-clock loads, 1 ps
steps) gives ref_buf's. The slew is the slope at the crossing of the cubic through the
two samples on each side. In one further deck each cell's output is held at its crossing level with its
inputs at those levels and its load on it. .noise gives the held current's noise from
the cell's own devices on the output net, and .ac the node's whole capacitance C. Over
the time t the edge takes to reach its crossing (half its swing over its slew), white
noise S puts S t / 2 of charge variance on the node, and the crossing moves by the
charge over C times the slew; a slow current i moves it by i t / (C slew). One edge of
each stage lies on fb's path each fb period, so the chain's phase noise at fb is
(2 pi f_fb)^2 (2 sigma^2 / f_fb + S_t,slow) summed over the stages, and ref_buf's the same
at 245 MHz. Only each cell's output node counts: the internal stages of div8_tspc and
ref_buf's first inverter are left out.

### The oscillator's phase noise

The ISF comes from one transient at the lock band and control, 200 steps a cycle: after
2 ns, 20 kicks of 10 fC (4 ps triangles into tankp, about 6 mV on a side) every 4 cycles,
at phases spread evenly over a cycle and taken in pairs half a cycle apart. The rising
and falling zero crossings of the tank's differential voltage are fitted as a drift (a
polynomial of degree 8 in the half-cycle count) plus a step at each kick, leaving out
the two cycles after each kick and any crossing under the kick itself. A step's
sensitivity is -2 pi step / (period charge), in rad/C, and a Fourier series to the 5th
harmonic through the 20 samples is the ISF s(theta) for charge into tankp. By the tank's
symmetry, charge into tankn sees s(theta + 1/2).

The tank is then frozen at 10 phases of a cycle from the same run (both sides held by
sources) and .noise gives, for every device, the noise of the current into each side and
into both together, from ~0.8 kHz to the carrier. For each device, signed amplitudes
into the two sides follow from the three densities (the side with more noise keeps its
sign through the cycle, the other takes the sign of the cross density). Then

    L(df) = sum over devices of [ (mean over the cycle of y(df))^2
                                 + mean of y^2 at the carrier - (mean of y at the carrier)^2 ] / (2 (2 pi df)^2),
    y = s(theta) a_p + s(theta + 1/2) a_n,

which is Hajimiri and Lee's time-varying result: white noise through the ISF's rms, and
slow noise (flicker, and the tail's noise near DC) through its mean. The devices of the
oscillator, its bank, coil, bias block and loads count; the loop filter's and the bench's
own resistors do not (the model adds the filter's).

The single-run steps were checked against a deck holding a second, unkicked copy of the
oscillator at tt (band 7, 0.589 V): every kick's step agrees within 4 fs, 3 % of the
largest (design run, schematic). The ISF's rms, 4.2e11 rad/C at tt, is close to
1 / (2 C_diff A_diff sqrt(2)) = 4.3e11 rad/C for the tank's 815 fF and 1.0 V of
differential swing. At fast the tail mirror's flicker (vco_core's XMD, mirrored 300
times) and the bias block's, upconverted through the ISF's mean, set L up to ~10 MHz.

## Run time

| part | tt | slow | fast |
|---|---|---|---|
| passives | 0.4 | 0.4 | 0.3 |
| tuning | 53.2 | 50.2 | 54.7 |
| control | 12.6 | 12.3 | 12.2 |
| pump | 10.6 | 10.8 | 11.7 |
| pfd | 179.9 | 171.8 | 190.3 |
| bias | 2.1 | 3.5 | 2.6 |
| hold | 1.2 | 1.2 | 1.2 |
| start | 10.6 | 9.9 | 18.7 |
| chain | 12.3 | 11.1 | 12.7 |
| isf | 28.6 | 27.9 | 30.3 |
| noise | 5.7 | 5.4 | 5.3 |
| whole bench (`bench_wall_s`) | 359.3 | 350.8 | 379.7 |

(Seconds of wall time of each part, as the bench prints them. Design runs of 2026-12-23 on
the extracted bank, seven benches at a time on the 8-core machine. The whole bench includes the model and the
logic on the model. The pfd part is now the charge deck (~160 windows at reltol = 1e-4) and
the two blind-time sweeps, and it takes more than half of the fit's CPU, twice what the
tuning curves and the ISF run take together. The loop bench's own fit runs the
same two decks at its preset, ~3 minutes more than `pfd_lock` took there.)

The oscillator's decks find their operating point by source stepping alone
(`gminsteps=0 noopiter`), ~75 Newton iterations against ~600 for ngspice's default search.
`tuning` does so only when the caller passes `op_options=OP_OPTIONS`, as the model bench
does, so the decks of the loop and drift benches are unchanged.

## What is not covered

- The tuning curves come from 4.3 ns runs and read ~0.15 % (~0.15 of a band step) high
  against a settled oscillator at tt, because the tail's bias settles over ~20 ns once
  the tank swings (note "short tuning runs read the bands ~0.15 % high"). The lock
  control is ~35 mV low at tt for that reason.
- Above the window at slow, the top of each curve bends down (samples from the first
  nanoseconds of the run); no settled run checks it.
- The ISF's steps are read two cycles after each kick; slower amplitude-to-phase paths
  (the tail's bias, ~20 ns) fall into the fitted drift and are not counted.
- The frozen .noise runs hold only the tank: capacitively coupled nodes (the varactor
  wells, the dividers' clock gates, the bank's switch nodes) sit at their DC bias, not
  at their instantaneous values.
- The pump's noise credits the replica loop's suppression and assumes the trim does not
  move within a both-on pulse.
- Only the output node of each divider cell and of ref_buf is counted for edge noise.
- The charge table, the reset delay and the blind time are read at the lock code and
  control only. The model scales the table to other codes and voltages by the DC
  currents, so the up/dn mismatch there does not reach the static offset.
- The charge table stops at +-300 ps of error: wider single windows make the replica
  amplifier slew, and their tail is not the table's shape.
- None of this has run on an extracted layout or on the kit's RF MOS model. Of the
  crossings, only ss_bcs (ss, 1.14 V, 125 C, R/C bcs) has run, once: every part ran,
  with lock band 12 at 0.605 V, fb at 32.03 tank cycles, a start of 23.3 ns, L at 1 MHz of
  -114.6 dBc/Hz and the second /2's edge jitter at 245 fs, in 189 s (model bench
  `--local ss_bcs`, schematic).
