# Model fit: six-digit source times moved the error by a picosecond

**Run.** The charge deck's first version at tt, slow and fast (design runs, schematic),
fb's PWL source and ref's PULSE source written with six significant digits.

**What it showed.** The errors of windows meant to be at zero read -0.3 to +0.8 ps in the
same pattern at every corner, and drifted by 0.45 ps over 170 windows.

**Cause.** A time of 4e-7 s with six digits has a step of 1 ps, and ref's period written
as 4.08163 ns is 2.6 fs short, which adds up over the run.

**Fix.** Every source time of the charge and blind decks is written in picoseconds with
three decimals, and ref's period with four. The zero-error windows now read within
0.01 ps of zero, and each window's error is read at the pfd's inputs in any case.
