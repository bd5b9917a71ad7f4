# spur bench: a run took 105-131 s against a CI share of about 30 s

**Run.** `benches/spur.py --local CORNER` at tt, slow and fast on the extracted bank, two
runs at once (design runs).

**What it showed.** The bench took 118 s at tt, 131 s at slow and 117 s at fast, and CI
runs it thirteen times. At tt the oscillator's staircases took 26 s (four bands), the
filter and pfd_lock 16 s and the ripple run 75 s (77 ns at a 5 ps largest step, 6 taus of
settling and 8 cycles read).

**Cause.** The ripple run's length was set for a start far from lock, and pfd_lock kept
the model bench's long parts. The ripple run starts every filter node at the lock
voltage with fb at the zero-charge phase, so C1 does not move and only the ripple's
shape on C2 settles, with tau. The first period puts the ripple's own size on C2, so
after 4 taus less than 2 % of it is left. pfd_lock with parts of 8 and 6 cycles (4 read)
gives the zero-charge phase within 0.1 ps of the 10 and 8 cycle parts at tt, slow and
fast.

**Fix.** The ripple run settles for 4 taus and reads 4 reference cycles, and pfd_lock
runs 8 and 6 cycles. The bench still prints the ripple of each half of the window and
fails when they differ by more than 10 %. The run takes 77 s at tt, 93 s at slow and
62 s at fast (two runs at once), which is still above the 30 s aimed at. ref_spur_dbc
moved by 0.14 dB at tt, 0.03 dB at slow and 0.04 dB at fast against the 6 tau, 8 cycle
bench, and by 0.14 and 0.15 dB on the first two mismatch samples at tt.

**What did not work.** A 100 ps largest step with breakpoints every 10 ps over the first
0.5 ns after each reference edge read the ripple within 0.5 % of a 2 ps run at tt
(426.0 against 426.2 uV, the 5 ps bench 422.5 uV) and within 0.4 % of the bench at fast,
in 37 % of the points. At slow the same deck read 239 uV with the two halves of the window
11 % apart, and 230 uV with a 20 ps largest step, against 281 uV from the 5 ps bench. The
pump's state between pulses at slow needs the short step too, and its cause was not
traced, so the ripple run keeps its 5 ps largest step everywhere. The oscillator's
staircases (one run of 3.1 ns a band, four bands at tt) are unchanged.
