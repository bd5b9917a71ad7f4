# model bench: 4.5-6 minutes a corner, and a planted fault reruns it three times

**Run.** `benches/model.py --local CORNER` at tt, slow and fast on the extracted bank
(design runs), with each part's wall time and the user CPU of its ngspice runs in the
log. Single decks were timed alone from the bench's run folders (`ngspice -b`, user CPU).
The machine carried other work throughout, so wall times spread by up to 40 % between
runs of the same deck; the CPU times are the better guide.

**Where the time goes.** Before the changes below, at tt:

| part | wall (s) | what runs |
|---|---|---|
| tuning | 117 | 16 transients of 4.3 ns at 2.05 ps, each after a `reset` (~0.5 s to reload the deck) |
| isf | 74 | one transient of 12.8 ns at 200 steps a cycle (19,700 points) |
| start | 32 | 60 ns at 12 steps a cycle, 6,900 points (10,000 at fast: the noise kicks' breakpoints) |
| noise | 25 | 30 .noise runs of the frozen tank; each op took 603 Newton iterations |
| pump | 23 | 8 .dc sweeps (2.8 s) and 40 both-on transients (the rest) |
| chain | 21 | the chain transient, ref_buf's edge and the edge .noise deck |
| pfd | 18 | 18 reference cycles of pfd, pump and filter |
| bias, hold, passives | 10 | |
| logic on the model | ~40 | Icarus, after the fit (not part of the fit) |

An operating point of the oscillator's decks took 603 Newton iterations (0.73 s) with
ngspice's default search (direct, then gmin stepping), against 74 with source stepping
alone (`gminsteps=0 noopiter`, as the pump's and pfd's decks already had), to the same
node voltages within 1e-7. The frozen-tank noise deck is 30 operating points and almost
nothing else: with one frequency in place of 15 it took the same 16 s.

**Changes kept.**

| change | CPU of the part at tt (s) | figures moved |
|---|---|---|
| source-stepped op in the tuning, isf, start, chain, ref_buf, hold and frozen-tank decks | noise 15.9 to 4.4, tuning 118 to 106 | every figure within 0.02 % except the start (below) |
| bias run 1.5 us in place of 5 us... | | |
| start run 50 ns in place of 60 ns | | |

**Tried and dropped.**

| change | result |
|---|---|
| `.save` of only the vectors read, in the pfd, pump, bias and hold decks | no gain: user CPU 16.9 / 23.4 / 5.2 / 3.1 s before, 17.7 / 21.9 / 6.0 / 2.7 s after |
| tuning without `reset` between bands | 118 to 110 s CPU, but every band after the first differs, and one band's curve then peaked at 0.268 V inside the window (readout fails) |
| tuning at 50 steps of 1.04 x 8.7 GHz (was 1.12 x), first 1.2 ns, last leg 1.1 ns | bw_max 13.86 to 14.05 MHz (past the limit of 14), bw_min +1.1 %, relock 0.853 to 0.996 us, lock control +0.5 % (tt) |
| isf with 16 kicks in place of 20 | jitter within 0.3 %, but at fast isf_dc -5.20e-6 to -3.77e-6 rad/fC and L at 1 MHz +0.54 dB (flicker through the ISF's mean sets L there) |
| isf kicks every 3 cycles | the readout fails: fewer than 2 usable crossings after a kick |
| hold run 4 us in place of 5 us | tau within 0.3 %, 0.2 s saved |
