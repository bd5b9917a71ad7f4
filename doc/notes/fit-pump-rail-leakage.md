# Model fit: the pump's up current below zero at the rail

**Run.** The model's parameters from the model bench at tt, slow and fast (schematic).
The parameter loader refused every corner's file: the up current at vctrl = vdd read
-1.4 to -11 nA.

**Cause.** At the rail the up source has no headroom and only leakage flows; the .dc
readout gives it a sign.

**Fix.** A current less than 1 uA below zero is read as no current (the constant LEAK in
coquel.fit.pump). A larger negative current is still an error.
