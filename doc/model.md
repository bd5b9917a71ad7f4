# Phase-domain model

The model computes the loop's figures that no transistor run can give in CI time: bandwidth
and peaking in every band, the jitter estimate, the relock time, and the plant that the
calibration logic's testbench closes its loops around. It is plain Python on NumPy and
SciPy under `coquel/`, and it works on one corner at a time from a parameter dictionary
that the block benches fit at that corner.

| module | contents |
|---|---|
| `coquel/params.py` | loading and checking the parameters, tuning curves, Kvco and pump currents |
| `coquel/loop_model.py` | the s-domain loop, the band search, the lock region, bandwidth and peaking per band |
| `coquel/phase_noise.py` | output phase noise by source, integrated jitter, the phase-noise plot |
| `coquel/event_loop.py` | the event-driven loop, the phase step, relock, and `model_figures` |
| `coquel/plant.py` | `Plant`, the analog PLL as the logic sees it |

`model_figures(params)` in `coquel/event_loop.py` returns every figure of the
specification's limits that comes from the model alone (bw_min_mhz, bw_max_mhz,
peaking_max_db, jitter_ps, vco_pn_1mhz_dbc, relock_us), the point where each worst case
sits, the lock region and the per-band table. From a shell:

    .venv/bin/python -m coquel.event_loop PARAMS.json --plot pn.png

prints the figures as `name = value`, the per-band table in Markdown and, with `--plot`,
draws the phase noise by source at the worst band. The lock time and the monitor's figures
(lock_us, monitor_detect_us, monitor_false_flags) come from the logic's testbench on the
plant, not from this module.

## Parameters

The parameters are a JSON-able dictionary in SI units, made at one corner by the block
benches. `load()` takes a dictionary, a JSON file or an already loaded `Params`. Every key
is checked: a missing key, a list of the wrong length, a control-voltage list that does not
increase, a NaN, a wrong sign or a band table that does not fall with the code raises
`ParamError`. Nothing is ever defaulted.

| key | contents |
|---|---|
| schema, source | 1, and what made the set (bench, run, corner, schematic or extracted) |
| corner, vdd, temp | the corner's name, supply (V) and temperature (C) |
| n_div, tap_div | 32 (fb = fvco / 32) and 128 (tap = fvco / 128) |
| vmid, window.vlo, window.vhi | hold voltage and the vwin thresholds (V) |
| bands | 16 entries {code, v, f_hz}: each band's settled tuning curve |
| pump | {v, codes: {"0".."15": {i_up, i_dn}}}: up and dn currents against vctrl, per code |
| pfd | reset_delay_s (both outputs on at zero error), offset_s (t(fb) - t(ref) at zero net charge), blind_ref_s, blind_fb_s (the blind times after a reset) |
| charge | code, vctrl, error_s, direct_c, fast_c, slow_c, fast_tau_s, slow_tau_s: the pump's charge per reference window against the error at one code and control |
| lpf | r_ohm, c1_f, c2_f (C2 from vctrl to vss, R in series with C1) |
| control_input | r_ohm, c_f: the oscillator's control input, Rg in series with the varactors' gates (Cg), from vctrl to vss, measured with the tank running |
| timing | bias_settle_s, vco_start_s, hold_tau_s |
| noise | ref_floor_dbc_hz, pump_a2_hz, vco_pn_dbc_hz, div_rad2_hz, refbuf_rad2_hz |

The tuning curves are interpolated by a monotone cubic (PCHIP), so Kvco = dF/dv is
continuous and the bandwidth moves smoothly with vctrl. The pump currents are interpolated
linearly. Outside its table a curve is held flat, because the model never extrapolates a
measured curve. C2 must be positive, since the event loop's filter update divides by it.

The charge table must list at least five errors of both signs, increasing, with a
charge per window (direct charge and both tails) that rises with the error and changes
sign. Its code must have a pump table, and pfd.offset_s must be the table's zero within
0.1 ps.

## Loop gain, bandwidth and peaking

The open-loop gain is

    G(s) = (Icp / 2 pi) Z(s) D(s) (2 pi Kvco / s) / N exp(-s Td)
    1 / Z(s) = s C2 + s C1 / (1 + s R C1) + s Cg / (1 + s Rg Cg)
    D(s) = 1 / (1 + s Rg Cg)

with Icp the pump's gain about zero error, Z the impedance at vctrl (the filter and the
oscillator's control input in parallel), D the gates' voltage over vctrl's, Kvco the slope
of that band's tuning curve there (against the gates' voltage, which equals vctrl's at
DC), and Td half a reference period (the pfd samples once a cycle). The
closed loop is H = N G / (1 + G). The bandwidth is the first frequency at which |H/N|
falls 3 dB below its low-frequency value, and the peaking is the largest |H/N| in dB. Each
point also carries its phase margin. A point with no phase margin is unstable, and its
peaking is reported as infinite.

The pump's gain is the charge table's slope (direct charge and both tails, a straight
line through its points within 30 ps of zero), scaled to the band and control voltage by
the ratio of the mean of up and dn there to that at the table's own code and control.
Below the replica loop's crossover the loop sees a window's whole charge, tails included,
so the slope takes them together.

Each band is evaluated at vmid (every band, whether a search can choose it or not) and at
both ends of its lock region. At every point the reference is the one that the band locks
there (fref = f / 32), so Td follows the band.

### Lock region

The lock region emulates the logic's band search for targets of 32 fref over 240-250 MHz
(2001 references). With the control held at vmid, each trial counts the tap over 256 logic
cycles (ref/4) and keeps its bit when the count is above 256, from the MSB down, so the
search ends on the slowest band that still counts high. The final band and code + 1 have
then both been counted, and the one nearer 256 is kept. Code 0 gets a window of its own,
and code 15 has no code + 1.

A window of a real count x reads either floor(x) or ceil(x), depending on the tap's phase
at the window's start. The emulation follows every combination of the two readings over
the windows of a search and both rules for a tie (keep the faster band, or code + 1), and
counts every band that any of them can keep. The region of a band then runs from the
control voltage that makes its lowest such target to the one that makes its highest. A
target that its band cannot make inside its tuning table is an error, and each point
records whether its voltage lies inside the vwin window.

## Phase noise and jitter

Every source is carried to the output phase by its own transfer, as a one-sided density
S_phi in rad^2/Hz:

| source | input | transfer to the output |
|---|---|---|
| reference | 2 x 10^(ref_floor_dbc_hz / 10) | \|H\|^2 |
| reference buffer | refbuf_rad2_hz | \|H\|^2 |
| divider | div_rad2_hz | \|H\|^2 |
| pump | pump_a2_hz | \|Z D (2 pi Kvco / s) / (1 + G)\|^2 |
| filter resistor | 4 k T R, T the corner's temperature in kelvin | \|Z / (R + 1 / s C1)\|^2 \|D (2 pi Kvco / s) / (1 + G)\|^2 |
| oscillator | 2 x 10^(L_vco / 10) | \|1 / (1 + G)\|^2 |

The SSB density is L = S_phi / 2. The jitter is integrated from 10 kHz to 100 MHz,
sigma_phi^2 = 2 integral L df and jitter = sigma_phi / (2 pi f_out), on a log grid of
2001 points. A noise table must cover that range, or the figure is an error. jitter_ps is
the worst over the same points as the bandwidth, and the result names that band and
voltage. vco_pn_1mhz_dbc is the oscillator's table read at 1 MHz. Every noise figure is an
estimate from device noise (the .noise and ISF runs behind the tables), never from a noisy
transient, and the plot says so in its title.

`plot(params, path, band, v)` draws the six sources and their sum to a PNG (Agg), with
the parameters' source printed beneath it.

## Event-driven loop

`Loop` advances the analog loop from event to event: reference edges, fb edges and pfd
resets. Between two events the pump's current is constant, so the filter's state (the voltages
v1 on C1, v2 = vctrl on C2 and vg on the gates' Cg) is updated exactly. With C the
diagonal of the capacitances and G the branches' conductances (1/R between v1 and v2,
1/Rg between v2 and vg), a current I into vctrl gives C dv/dt = I e2 - G v. The matrix
C^(-1/2) G C^(-1/2) is symmetric, with one zero eigenvalue (the total charge, which
rises by I t) and two decay rates 1 / tau_k, so that over each interval every voltage is

    v_j(t) = a_j + b_j t + sum_k c_jk exp(-t / tau_k)

While hold is high C1 and C2 relax to vmid with hold_tau_s instead, and the gates follow
vctrl through Rg Cg.

The oscillator's phase integrates f(band, vg(t)) over each interval by three-point
Gauss-Legendre quadrature, on pieces short enough that vg moves at most 20 mV across one
and no mode that still counts decays by more than half its time constant. An fb edge is where the phase reaches its next multiple of n_div, found by Newton's
method to 1e-9 cycles. On the synthetic parameters (tests/cases, with the gates' branch),
cutting that 20 mV to 1 mV moves a phase step's errors by less than 1 fs, but a relock's
fb edges during the pull-in by up to 4.75 ps (1.4 ps without the gates' branch), which
moves band 7's relock time at 0.43 V by one reference period, from 1.056 to 1.052 us; 5 mV
agrees with 1 mV within 12 fs (model, design runs of 2026-12-23). At tt's fitted
parameters relock_us is the same to 1 ps at 20 and 5 mV, so the bench keeps 20 mV.

The time error of each cycle is t(fb) - t(ref) of the nearest reference edge, the same
pairing as the transistor loop bench's measurement.

### The pfd and the pump's charge per window

The pfd is tri-state on rising edges. Ref sets up and fb sets dn, and once both are set
they stay on for reset_delay_s and are then cleared. The edge that completes the pair
starts a blind time: a new ref edge within blind_ref_s after an fb edge that completed the
pair is lost, and so is a new fb edge within blind_fb_s after a completing ref edge. The
completing input itself is blind until the reset ends. An edge that comes after its blind
time but before the reset ends sets its side when the reset ends, and the window counts
from the edge.

Each window's net charge follows the charge table. The side that is set first draws the
pump's DC current at vctrl, held as before. When the pair completes, the window's error
e = t(dn set) - t(up set) is known, and for the reset delay both sides together carry

    i = (s D(e) + released - q) / reset_delay_s

with q the charge that the first side has delivered, D(e) the table's direct charge and
s the ratio of the mean DC current at the band and vctrl to that at the table's point.
The two tail states then take s F(e) and s S(e). At each window the states release
F (1 - exp(-dt / fast_tau_s)) and S (1 - exp(-dt / slow_tau_s)) of what they hold, dt the
time since the last window, and that release is part of the window's charge. A tail is
the replica loop's trim current, which reaches the output only while dn is on, so the
release is weighted by (reset_delay_s + max(0, -e)) / reset_delay_s: one in a window at
zero error or with ref first, more when fb comes first. A single window's tails thus come
out in the windows after it, as on transistors, and a held error of e >= 0 delivers
s (D + F + S) a window. Between the table's points the charges are linear in the error,
and beyond its ends the direct charge goes on along the end segments while the tails
stay at their end values and the weight counts dn's time no further than the table's
most negative error.

The loop settles where the charge per window is zero, at the table's zero, which is
offset_s. The reference edges reach the pfd unshifted.

### Noise in the time domain

With `noise=True` three seeded streams add white equivalents of the noise tables, one
draw each reference cycle:

| source | how |
|---|---|
| reference edge | jitter from the reference floor, the buffer and the divider, each folded into the pfd's Nyquist band (the floor gives sigma_phi^2 = L fref) |
| pump | a constant current for one cycle, from pump_a2_hz at 1 MHz plus the filter resistor's 4 k T / R, which is its Norton current above the filter's zero |
| oscillator | a random walk of phase with variance L(1 MHz) (1 MHz)^2 T cycles^2 a cycle, the 1/f^2 part of its table |

The flicker parts of the tables are left out, because they lie far inside the loop's
bandwidth. On the synthetic parameters (band 7 at vmid, 200 us) the fb edges jitter by
0.145 ps rms against the ideal grid, where the estimate integrated to the pfd's Nyquist
frequency gives 0.152 ps (model, synthetic test parameters).

### Phase step

`phase_step(params, band, error_s, fref_hz=... or v_lock=..., freq_error=0.0, cycles=60)`
starts the loop with its filter settled at the voltage that makes 32 fref (1 + freq_error),
releases the pfd half a period before the first reference edge, places the first fb edge
at error_s, and returns each cycle's time error. You give either the reference or the lock
voltage. To compare with a transistor run, start it from that run's measured initial phase
and frequency error. `settle_cycles` counts the cycles until the error stays within 20 ps,
as the loop bench does.

The loop bench (`benches/model.py --loop`) makes that comparison on the whole PLL on
transistors with the extracted bank. The band search on tuning curves gives the code and
the preset control, and one deck (`benches/tb_loop.sp`) then runs 60 ns with the pfd in
reset, reads the period of the last 64 tank cycles, gives the reference that period and
an edge 100 ps ahead of a coming fb edge, and releases the pfd 0.5 ns before that edge.
The run stops 0.25 ns after the last judged window, half a period after the 36th
reference edge. It keeps only the vectors that the bench reads, at a largest step of
2.5 ps everywhere. A 5 ps step would halve the run, but it moves the lock trajectory at
slow by 4-5 ps (loop bench design run, extracted bank; design note "loop bench: 13-17
minutes a corner, half of CI's bench time").

The model then runs on the loop's own fit: the preset band's curve scaled to the settled
oscillator, the pump at the preset code, and the charge table and blind time measured at
the preset code and control. Besides model_error_pct (the largest difference of the two
trajectories over the 36 cycles, as a share of the step), the bench prints the largest
excursion of each trajectory past zero against the step's sign, overshoot_transistor_ps
and overshoot_model_ps, and each as a share of the step (`_pct`). Two trajectories can
agree within the row and still differ in shape, and the two overshoots show it.

### Relock from standby

`relock(params, band, v_lock=...)` follows the architecture's wake sequence. At wake (a
logic edge) the bias is on, the band is the kept code, vctrl is held at vmid and the pfd
and dividers are in reset. The oscillator runs vco_start_s later, div_rstb is released on
the next logic edge, and the first fb edge comes n_div / 2 oscillator cycles after that and
raises the tap. hold and pfd_rstb are released on the third logic edge after the tap's
edge (two synchroniser flops and a registered output), and the pfd waits for its next
edges, so no stale up reaches the pump. The relock time runs from wake to the first fb edge
after which the error stays within 20 ps. The error must then hold for 1 us before the run
stops, and a run that has not settled after 10 us gives infinity. relock_us is the worst
over every band that the search can choose, at both ends of its lock region.

## The pfd and pump at each corner

The model bench measures the pfd and the pump at each corner's lock point, on the static
NAND pfd, and the parameters carry what it reads. Every figure here is from the design
runs `.venv/bin/python benches/model.py --local CORNER` of 2026-12-23 (schematic with the
extracted bank, the filter with C1 28.6 pF). The direct charge's slope and the DC currents
are from the same day's runs with C1 at 22 pF; between those runs and these the table's
direct and whole charges moved by at most 0.6 %, its tails by up to 1.2 fC (slow).

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, control (V) | 5, 0.628 | 2, 0.573 | 9, 0.726 |
| reset delay, both outputs on at zero error (ps) | 274.8 | 384.0 | 202.9 |
| blind time, new ref edge / new fb edge (ps) | 210.4 / 210.0 | 300.0 / 300.0 | 160.0 / 160.0 |
| static offset, the table's zero (ps) | -0.47 | -2.10 | -0.25 |
| pump gain about zero, tails included (uA) | 289.1 | 253.9 | 327.7 |
| direct charge's slope over +-100 ps (uA) | 298.4 | 250.9 | 354.0 |
| mean DC current of up and dn at that point (uA) | 328.9 | 273.6 | 407.4 |
| tail time constants, fast / slow (ns) | 3.02 / 10.00 | 9.69 / 19.38 | 0.77 / 9.37 |
| whole tail of a +100 / -100 ps window (% of its charge) | -0.6 / -2.8 | +0.9 / +0.1 | -6.5 / -8.2 |
| of it in the next window (%) | +7.5 / +6.8 | +11.8 / +12.6 | -2.3 / -4.3 |
| held windows against their replay, largest difference (%) (row charge_replay: at most 5) | 1.5 | 3.0 | 1.8 |

A window delivers 7-19 % less charge for its error than the DC currents give: the direct
charge alone falls 8-13 % short at tt and fast, and at fast the tails take another
6-8 %. The tail arrives after the window with the replica loop's time constants. At tt
and slow it first adds 7-12 % of the window's charge in the next window (the proportional
path through Rz) and then takes about as much back over the following 5-20 windows (the
integral path through Cc), so little of it is left in the end. At fast the replica loop
is quick enough that its first part is over within the next window, and the tails take
6-8 % away for good. A fast time constant of 0.77 ns is the fit's smallest, which means
that all of that part comes in the next window. At slow the replica loop rings, and its
two parts are each about three quarters of the window's charge, of opposite signs.

The charge table, in fC per window (the whole is what a held error of e >= 0 delivers):

| tt: error (ps) | direct D | fast tail F | slow tail S | whole |
|---|---|---|---|---|
| -299.7 | -92.32 | -19.43 | +20.26 | -91.49 |
| -200.1 | -60.21 | -11.57 | +12.94 | -58.84 |
| -99.8 | -29.83 | -5.50 | +6.33 | -29.01 |
| -50.3 | -14.86 | -2.79 | +3.37 | -14.27 |
| -25.6 | -7.43 | -1.44 | +1.72 | -7.14 |
| -10.0 | -2.88 | -0.65 | +0.87 | -2.66 |
| -0.0 | +0.13 | +0.00 | +0.00 | +0.13 |
| +10.0 | +3.10 | +0.49 | -0.42 | +3.17 |
| +25.2 | +7.54 | +1.31 | -1.35 | +7.50 |
| +50.0 | +14.95 | +2.62 | -2.72 | +14.85 |
| +99.8 | +29.74 | +5.57 | -5.74 | +29.57 |
| +200.2 | +59.17 | +12.13 | -11.46 | +59.83 |
| +300.0 | +89.68 | +20.19 | -16.97 | +92.91 |

| slow: error (ps) | direct D | fast tail F | slow tail S | whole |
|---|---|---|---|---|
| -300.0 | -75.75 | -61.49 | +60.06 | -77.18 |
| -200.2 | -50.03 | -40.46 | +40.05 | -50.44 |
| -100.5 | -24.69 | -20.14 | +20.11 | -24.73 |
| -49.9 | -11.90 | -9.76 | +9.56 | -12.10 |
| -24.6 | -5.66 | -4.75 | +4.66 | -5.75 |
| -9.9 | -1.94 | -1.71 | +1.43 | -2.22 |
| -0.0 | +0.60 | +0.00 | +0.00 | +0.60 |
| +9.9 | +3.09 | +2.06 | -2.22 | +2.92 |
| +24.7 | +6.77 | +5.05 | -5.12 | +6.70 |
| +50.2 | +13.20 | +9.89 | -9.86 | +13.23 |
| +100.0 | +25.64 | +19.56 | -19.33 | +25.86 |
| +200.1 | +50.66 | +38.52 | -37.45 | +51.73 |
| +299.9 | +75.52 | +57.06 | -54.78 | +77.80 |

| fast: error (ps) | direct D | fast tail F | slow tail S | whole |
|---|---|---|---|---|
| -299.7 | -113.75 | +0.74 | +6.54 | -106.48 |
| -199.9 | -72.95 | +1.31 | +4.08 | -67.56 |
| -99.9 | -35.53 | +0.75 | +1.93 | -32.85 |
| -50.2 | -17.83 | +0.39 | +0.91 | -16.53 |
| -25.2 | -8.87 | +0.20 | +0.41 | -8.26 |
| -10.1 | -3.49 | +0.08 | +0.10 | -3.30 |
| -0.0 | +0.08 | +0.00 | +0.00 | +0.08 |
| +10.1 | +3.56 | -0.06 | -0.24 | +3.26 |
| +25.3 | +8.99 | -0.12 | -0.59 | +8.28 |
| +50.1 | +17.87 | -0.17 | -1.11 | +16.58 |
| +100.3 | +35.33 | -0.03 | -2.11 | +33.19 |
| +199.8 | +70.83 | +2.19 | -4.37 | +68.65 |
| +300.1 | +107.88 | +7.91 | -6.90 | +108.89 |

## Agreement with the transistor loop

The loop bench compares the transistor loop after a 100 ps step with the model on its own
fit at the preset band. Every figure is from the design runs `.venv/bin/python
benches/model.py --loop --local CORNER` of 2026-12-23 (schematic with the extracted bank,
static pfd, pump as built, the filter with C1 28.6 pF), with the model's filter carrying the
oscillator's control input. The bench's log holds every cycle's error of both.

| figure | tt | slow | fast | ff_wcs |
|---|---|---|---|---|
| preset band, control (V) | 5, 0.628 | 2, 0.573 | 9, 0.726 | 1, 0.562 |
| settle_cycles, transistors / model | 11 / 11 | 10 / 10 | 12 / 12 | 11 / 11 |
| model_error_pct (row: at most 20) | 7.32 | 5.71 | 7.81 | 6.44 |
| overshoot_transistor_ps (% of the step) | 7.87 (7.8) | 17.88 (17.8) | 7.17 (7.1) | 8.42 (8.4) |
| overshoot_model_ps (% of the step) | 9.68 (9.6) | 12.18 (12.1) | 10.76 (10.7) | 10.08 (10.1) |
| err_final_ps, transistors | -3.46 | -3.64 | -4.81 | -2.46 |
| the same runs with C1 22 pF and the model without the control input: model_error_pct, overshoot transistor / model (ps) | 9.99, 10.18 / 9.82 | 12.56, 19.42 / 7.10 | 8.82, 9.74 / 11.67 | 11.69, 10.21 / 7.60 |

The last row is the loop bench's design runs of the same day on the filter as it was (C1
22 pF) with the model's filter as the lpf cell alone. With the control input on the
model's filter and that filter, the same bench read 7.87, 5.68, 8.58 and 6.75 % (design
runs of the same day; note "the filter re-sized once the oscillator's control input joined
the model"). The blind time does not act in these runs, because no edge comes near a reset
after a 100 ps step.

| cycle | 2 | 3 | 5 | 7 | 9 | 12 | 16 | 20 | 28 | 36 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors (ps) | +96.2 | +92.0 | +73.0 | +52.0 | +33.3 | +10.5 | -3.5 | -7.7 | -5.9 | -3.1 |
| tt, model (ps) | +97.7 | +90.6 | +71.4 | +50.9 | +32.8 | +12.6 | -2.3 | -8.1 | -9.5 | -8.4 |
| slow, transistors (ps) | +94.7 | +91.2 | +70.1 | +44.6 | +20.9 | -7.0 | -17.9 | -14.0 | -5.3 | -5.2 |
| slow, model (ps) | +96.5 | +89.2 | +67.5 | +42.8 | +20.5 | -2.1 | -12.2 | -9.6 | -4.0 | -5.7 |
| fast, transistors (ps) | +95.2 | +90.6 | +73.3 | +55.0 | +38.7 | +18.0 | +2.9 | -4.6 | -6.8 | -4.1 |
| fast, model (ps) | +96.3 | +89.5 | +72.0 | +53.8 | +37.6 | +18.8 | +3.2 | -5.1 | -10.5 | -10.4 |
| ff_wcs, transistors (ps) | +95.6 | +91.4 | +73.8 | +53.7 | +35.1 | +11.8 | -3.8 | -8.4 | -5.2 | -1.4 |
| ff_wcs, model (ps) | +96.7 | +90.1 | +71.9 | +51.7 | +33.0 | +11.6 | -4.2 | -9.6 | -8.6 | -6.1 |

### Where the two still differ

The lag of 9-12 ps in cycles 3-9 that the model without the oscillator's control input
showed at every corner is gone: there the two now differ by at most 2.6 ps, alternating in
sign from cycle to cycle. Two differences remain.

- At slow the transistors swing further past zero: 17.9 ps against the model's 12.2 ps at
  cycle 16, the largest difference of that run (5.7 ps). The slow corner's replica loop
  rings (tails of 9.7 and 19.4 ns, each about three quarters of a window's charge, of
  opposite signs), and its held windows depart most from the charge table there (3.0 %
  against 1.5-1.8 % at tt and fast), which points at the pump's tail as the model's weak
  part at slow. It was not traced further.
- From about cycle 25 the transistors return towards their offset faster than the model,
  by up to 7.4, 7.8 and 6.5 ps at cycle 35 at tt, fast and ff_wcs. The model's final
  error is the charge table's zero with the tails' slow settling, while the transistor
  loop's is the pump's static offset in lock. Their errors also alternate by about +-2 ps
  between odd and even cycles, which the model has no source for.

## Acquisition on transistors

The loop bench starts the transistor loop at the lock voltage with a pure phase step, so
acquisition from vmid on the search's band is run on its own, outside CI:

    make acquire CORNER=slow     # or fast; another corner needs FREF=245e6

The target runs the model bench at the same corner first, because the comparison needs
that corner's fitted parameters (`build/model/CORNER/params.json`), and then
`benches/acquire.py --local CORNER`. The script also takes `--params PATH`, and it fails
when no parameter file is there. The transistor run takes 1 to 2 hours of one core, and it
prints the simulated time as it goes.

The whole PLL runs on transistors with the extracted bank, from `benches/tb_loop.sp`:

| item | setting |
|---|---|
| reference | fixed from t = 0: 250 MHz at slow and 240 MHz at fast, where the band's leftover pull is largest; `--fref` (240-250 MHz) elsewhere |
| band | the code that the band search keeps for that reference on the tank-only tuning curves (the loop bench's preset) |
| vctrl | vmid (vdd/2) by `.ic`, tied there by hold through the 60 ns free run |
| release | hold falls and pfd_rstb rises together, 0.5 ns after the first reference edge past the free run |
| end | 1.5 us after the release, plus 21 reference periods and 0.25 ns |

Each fb edge after the release is paired with its nearest buffered reference edge, so the
error wraps at half a period while the loop slips. The loop has locked at the first cycle
that starts 20 cycles within 20 ps, each stretch of the run judged as the loop bench judges
its own. The lock time runs from the pfd's release to that cycle's fb edge, and it must be
at most 1.5 us. The run goes on past 1.5 us by those 20 cycles, so that a lock that starts
just before the end can be seen to hold. The overshoot and the control window are judged up
to the end of the 20 held cycles, as a run that stopped at lock would see them. The window
is judged on vctrl's mean over each reference period, because the pump's first pulses move
vctrl by several hundred millivolts for a few nanoseconds.

The run is not cut at lock. ngspice puts a breakpoint where a `stop when time` condition
falls, and a `resume` after a stop on any other condition still moved the PLL's node
voltages, so the transient runs to its end and is judged afterwards (design note
"acquisition bench: a stop and resume moves the transient"). `--max-time` ends the
transient early, for design runs only.

| printed | meaning |
|---|---|
| band, fref_mhz, lock_voltage_v | the search's code, the reference, and the control voltage that makes 32 fref on the band's tuning curve |
| free_run_offset_ppm | the oscillator at vmid against 32 fref, over the last 20 reference periods before the release |
| locked, lock_us, lock_cycle | the lock from the pfd's release, and its cycle |
| last_error_ps, last_vctrl_v | without a lock: the last cycle's error, and vctrl's mean over the last period |
| overshoot_ps, zero_crossing_cycle | the largest \|error\| from the error's first change of sign |
| after_lock_max_ps | the largest \|error\| over the rest of the run after the held cycles |
| vctrl_cycle_min_v, vctrl_cycle_max_v, vctrl_inside_window | vctrl's per-period means against 0.3 V to vdd - 0.3 V (vctrl_min_v and vctrl_max_v include the pump's pulses) |
| model_relock_us | `relock()` at the same corner, band and reference: from wake, so it includes the oscillator's start and the handover timer, and its error must then hold for 1 us |
| model_release_us, model_relock_from_release_us | the model's own pfd release from wake, and its relock from that release |
| model_lock_from_release_us, model_first_error_ps | the model's run from its release, judged as the transistor run is, and its own first error |
| model_same_start_lock_us | the model from the transistor run's own first error and free-run offset, judged as the transistor run is |

The model's relock starts from its own phase at the release, so its time and the transistor
run's differ by their starts as well as by the two loops. `relock_times()` in
`coquel/event_loop.py` gives relock's run timed from wake and from the release. `pull_in()`
starts the model as `phase_step()` does, at the transistor run's first error and with the
oscillator at its free-run offset, and follows it however far the phase moves, each fb edge
against its nearest reference edge. The plot (`build/acquire/acquire_CORNER.png`) shows
vctrl and the error against the time from the release, with the model from the same start,
the two aligned at their first fb edge. The readout is held to known answers by
`tests/test_acquisition.py`: a pull-in that passes within 20 ps for four cycles and locks
at cycle 13, loops that never hold or hold for only 19 cycles, vctrl that leaves the window
for three periods against a pump pulse that does not, a wrap of the error that is no zero
crossing, and a moved release, a missing column, NaN, a glitch and a missed fb edge, which
fail.

### Results

| corner | reference | band | transistor lock time (us, from release) | model lock time (us: same start / relock from release / relock from wake) | notes |
|---|---|---|---|---|---|
| slow | 250 MHz | 0 (lock at 0.4955 V) | 0.124 (cycle 31) | 0.072 / 0.760 / 0.856 | first error -787 ps, free run +3026 ppm; overshoot 99.6 ps, zero crossing at cycle 17; **vctrl's per-period mean falls to 0.192 V**, below the 0.3 V window, in the pull-in |
| fast | 240 MHz | 11 (lock at 0.680 V) | 0.725 (cycle 174) | 0.616 / 0.713 / 0.796 | first error -1100 ps, free run -3336 ppm; overshoot 259.7 ps, zero crossing at cycle 16; **vctrl's per-period mean falls to 0.143 V** (0.020 V with the pump's pulses) in the pull-in |

Runs: `benches/acquire.py --local slow` and `--local fast` of 2026-12-23 (the whole PLL on
transistors, schematic with the extracted bank, static pfd, filter with C1 28.6 pF), each
after `benches/model.py --local CORNER` on the same design for the model's parameters; 3661
and 3755 s of one core. Both loops lock within the 1.5 us of the relock row, and the
largest error after the held cycles is 8.6 and 13.0 ps.

What the runs show, and what they do not:

- The run releases the pfd at whatever phase the free-running divider has at 0.5 ns after
  a reference edge, so the first error (-787 and -1100 ps, fb early) is set by the run's
  start, not by the logic's handover, which releases the pfd on the logic's edge after the
  divider's first fb edge. The model's relock starts from its own phase at its own release
  (+1784 and -1972 ps), which is why its relock from release differs from the transistor
  lock time by more than the loops do.
- From the same start the model locks earlier than the transistors: 0.072 against
  0.124 us at slow, 0.616 against 0.725 us at fast. At fast the two trajectories agree to
  within the plot's line width after ~200 ns; the difference is in the pull-in, where the
  pump's pulses are several nanoseconds long and past the charge table's +-300 ps (model
  "What the model leaves out").
- At both corners vctrl leaves the control window for tens of nanoseconds during the
  pull-in: the first error has fb early, so the pump drives vctrl down although the
  oscillator sits below (fast) or above (slow) its target frequency. The window
  comparators would show vlo in that time. The logic reads vlo and vhi (through its
  two-flop synchroniser) only when a count window ends (rtl/pll_seq.sv: a window is clean
  when its count is within 1 of 256 and neither is high, and check fails on a railed loop
  only from its second window on), and the first window ends 256 logic cycles, ~4 us,
  after the handover, long after these excursions end (read from the RTL, not simulated
  with these transistor runs).

(`build/acquire/acquire_CORNER.png` shows vctrl and both errors against the time from the
release. The plot is not committed.)

## Plant

`Plant` is the analog PLL as the logic sees it, on the event loop.

    plant = Plant(params, fref_hz, seed=1, noise=False)
    plant.set_pins(t, en_bias=..., en_vco=..., hold=..., band=..., div_rstb=..., pfd_rstb=...)
    edges = plant.tap_edges(t_until)
    plant.force_frequency_error(t, frac)

| output | meaning |
|---|---|
| `tap_edges(t_until)` | rising tap edges since the last call, up to t_until |
| `vlo`, `vhi` | vctrl below window.vlo, above window.vhi |
| `vctrl`, `f_vco` | now (f_vco is 0 while the oscillator is stopped) |
| `phase_error_s` | t(fb) - t(ref) of the last cycle that the pfd ran, None while it is in reset |

Time is in seconds and never goes back between calls. Reference edges are at k / fref.
A pin change at time t acts after every event at t, because the logic's outputs follow
its clock edge.

| pin | behaviour |
|---|---|
| en_bias | the bias is ready bias_settle_s after it rises, and the pump and the oscillator need it |
| en_vco | with the bias ready, the oscillator runs vco_start_s later, and low stops it |
| hold | while high the pump is off and both capacitors relax to vmid with hold_tau_s |
| band | the frequency changes at once |
| div_rstb | while low there is no fb and no tap. After release the first fb edge comes n_div / 2 cycles later, and the tap rises on every fourth fb edge from the first |
| pfd_rstb | while low up and dn are low. After release each side waits for its next edge |

vctrl is clipped to 0 to vdd. `force_frequency_error(t, frac)` opens the loop from t
(the pump is disconnected) and runs the oscillator at 32 fref (1 + frac). None closes the
loop again from the filter's present state. While the pfd is in reset and the noise is off,
the plant solves only the tap's edges over long pieces, so the search costs little.

Run times on this machine, synthetic parameters, one core: the band search and lock to
21 us in 0.1 s, and a further 200 us locked with noise in 2.1 s.

## Checks

`tests/test_params.py`, `tests/test_loop_model.py`, `tests/test_phase_noise.py`,
`tests/test_event_loop.py` and `tests/test_plant.py` run in about 10 s on the synthetic
parameters of `tests/cases/synthetic_params.py` and the straight-curve set of
`tests/cases/linear_params.py`. They hold the model to known answers:

| check | known answer |
|---|---|
| type-II loop, C2 = 0, no delay | bandwidth and peaking of the second-order loop (natural frequency and damping), to 1e-6 |
| C2 and the delay | each lowers the phase margin and raises peaking and bandwidth |
| flat and 1/f^2 densities | jitter from the closed-form integral, to 1e-5 |
| small phase step, constant Kvco and Icp | the discrete-time linear loop, within 0.01 % of the step (twice the pump current would differ by over 10 %) |
| filter with a stuck up | closed-form C1 and C2 voltages |
| oscillator phase in hold | closed-form phase of an exponential control, within 0.001 fs |
| static offset | settles at the charge table's zero (0, +6 and -6 ps) with a 4 % up/dn mismatch |
| blind time | an edge 5 ps inside the blind time is lost and one 5 ps after it is seen, on either side, with the two sides' times unequal both ways; an edge after the blind time but inside the reset sets its side at the reset's end |
| window charge | a window of +120 or -80 ps delivers the table's direct charge within 0.1 % with a 5 % up/dn mismatch in the DC currents, and the next window the tails' release within 0.1 % |
| charge table | the gain is the slope with its tails, scaled by the DC currents at another band; beyond the table the end segments go on; an offset 0.2 ps off the table's zero fails |
| band search | nearer band kept, code 0's own window, code 15 with no code + 1 |
| plant | tap at fvco / 128 in hold, no tap with div_rstb low, lock after a search, vlo and vhi on a railed loop |

Every function that picks a worst (bandwidth, peaking, jitter, relock) is tested with the
worst case in a low band and in a high band. A missing or garbled parameter, a noise table
that does not cover the jitter band, and a band that cannot make its target each raise.

On the synthetic parameters (test inputs near the typical schematic's figures, from no
fit, so none of this is a design figure) `model_figures` gives bw_min_mhz 9.25,
bw_max_mhz 15.57, peaking_max_db 0.89, jitter_ps 0.169, vco_pn_1mhz_dbc -111.6 and
relock_us 1.06 (model). The design's figures come from the fitted parameters of each
corner and are recorded in the datasheet with their run.

## What the model leaves out

The pfd's dead zone and its charge injection are in the model only through the charge
table. The table is read at one code and control voltage and scaled elsewhere by the DC
currents, so the up/dn mismatch at other codes and voltages does not move the static
offset. Past +-300 ps of error the direct charge follows the table's end segments and the tails
stay at their end values, weighted for dn's time no further than -300 ps, while on
transistors the replica amplifier slews and the tail grows (notes "single windows of
+-1 ns broke the tail fit" and "a slipped pfd held vctrl at 0 V at fast"). The
oscillator's control input is one R-C branch (XRG and the varactors' gates), measured at
one code and control voltage with the tank running and used at every band and voltage. The oscillator's amplitude settling after a band change, supply pushing and
any spur are not modelled. vctrl is clipped at the rails rather than limited by the pump's
compliance, beyond what the pump tables show. The time-domain noise is white (see above),
and the relock follows the architecture's wake sequence, so the logic's own timing is
judged by its testbench on the plant.
