# vco_bank: the extracted netlist ran the oscillator benches a third slower

**Run.** `signoff sim signoff/coquel.toml vco --corner fast` with the bank's layout named in
the main configuration and Magic's netlist simulated as written.

**What it showed.** Each band took 28-30 s against 21 s on the schematic bank, so the VCO
bench went from ~6 to ~8 minutes a corner, and the loop deck would grow with it. CI has
no room for that in its bench-minute budget.

**Cause.** Magic writes each finger of a multi-finger transistor as its own device. The
four bank switches (3, 6, 12 and 38 fingers) became 59 PSP instances in place of 4, which
nearly doubles the MOS count of the VCO bench's deck.

**Fix.** `make extracted` runs `signoff extract` on the bank configuration and then
`scripts/merge_fingers.py`, which joins fingers with the same gate, bulk, length and
finger width whose drain and source join the same two nets into one device with ng
fingers, keeping each net's diffusion area and perimeter and every parasitic capacitor.
The main configuration names that file as the bank's `extracted` netlist, and signoff
checks that it matches the schematic. A band takes 20.7 s again at fast. The bank
configuration keeps Magic's own netlist for its bank row.

**A second failure.** The first clean-clone CI run with the merged netlist stopped the
model bench at fast: the bias-settling deck ended with "timestep too small" at 74 ns.
Magic ties each floating island (the rppd bodies' wells) to ground through 1e15 Ohm, and
with those ties the deck failed at fast while the schematic bank passed. The merge now
writes the ties at 1 GOhm (with the islands' fF, a time constant far beyond any run), and
the deck settles at tt, slow and fast (`bias_settle` design runs, 84, 99 and 71 ns).
