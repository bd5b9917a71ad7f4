# Spur bench: the pfd and pump's charge dips near zero on one mismatch sample

**Run.** The clean-clone CI run of 2026-12-23 (signoff, command bench spur, tt and ten
fixed-seed mismatch samples at tt, extracted bank, filter with C1 28.6 pF). Sample 9 gave no
value: pfd_lock, the spur bench's search for the phase of zero net charge, failed with "the
pump's charge falls as fb comes later". The other nine samples and the three corners passed.

**What it showed.** pfd_lock about fb's source delays of -20 to +20 ps on that sample's
netlist (band 3 at 0.589 V), net charge a reference window against the buffered phase
t(fb) - t(ref):

| phase (ps) | -24.2 | -13.2 | -3.9 | +6.9 | +16.0 | +27.5 |
|---|---|---|---|---|---|---|
| charge (fC) | -5.47 | -2.9 | -0.44 | -1.03 | +5.0 | +7.7 |

The charge is steady from window to window (within 0.05 fC), so this is the circuit, not
the readout's scatter: between about -4 and +7 ps the net charge falls by 0.6 fC as fb
comes later, and it then rises at about twice the usual slope. With this sample's
mismatch the pfd's near-aligned edges meet a race in the reset path, much as the dead zone
would, but with a small reversal. The zero of net charge, where the loop locks, lies on the
rising side at +8.4 ps.

**Cause of the bench's failure.** The search started about zero and took a falling slope
for an error; pfd_lock's check (a later fb must give more up) is right for a fit but
stopped a search that only needs to step past the dip.

**Fix.** pfd_lock can return a falling pair (rising=False) for the spur bench's search,
which steps two of its 5 ps steps towards the side that the charges' sign asks for, unless
the points taken already bracket the zero (tests/test_spur.py: a line, the dip of this
sample in both orders, a search that never brackets, which fails). The model's fit keeps
the check. With the fix sample 9 reads -64.6 dBc with its zero-charge phase at +8.43 ps
(design run on that sample's netlist from the CI run, 50 s).

**Status.** The bench is mended. The dip itself is open: it was seen on one sample of ten,
the static pfd's nominal dead zone is -0.71 / -0.58 / -0.91 ps at tt / slow / fast
(tb_pfd), and the loop locks on the rising side past it. A Monte Carlo of the pfd's
transfer near zero was not run (pending pfd_mismatch_dip).
