# Loop bench: the phase pass asked for two divider edges where one can come

**Run.** The sign-off run of the loop bench (command bench `loop`) at tt, slow and fast,
in CI on the first landing's commit, and again on a clean clone of it: every corner
stopped after the preset passes with "phase pass: 1 feedback and 3 reference edges after
6 ns", so the closed loop never ran and the bench printed no figure.

**Cause.** The phase pass runs the oscillator open loop at the preset for 10.5 ns and
reads the divider's rising edges after 6 ns, once the divider chain is past its start-up.
/32 of ~7.84 GHz is one edge every 4.08 ns, so the 4.5 ns after 6 ns hold one edge or
two depending on where the chain's first edge falls; the bench asked for two, though it
only ever uses the first (it places the reference edge 100 ps before it).

**Fix.** The phase pass needs one divider edge and one reference edge after 6 ns, which
the 4.5 ns always hold (one divider period is 4.0-4.2 ns over 7.68-8.0 GHz); a pass with
none still fails.
