# out_buf: mirror diode left off the ibias pin

**Run.** tb_out_buf at tt (schematic), twice, right after the series enable switch was
removed (see the note on starved tails).

**What it showed.** First, every tail at 73 nA and a 0.04 mW buffer; then, after half a
rename, the driver tail at 7.4 mA and 14.3 mW.

**Cause.** A netlist slip. The switch had joined ibias to the diode's node, and removing
it left the diode on a node of its own. The tails' gates first sat on that dead node,
then on ibias with no diode there: the bias leg charged the gates up to its compliance
limit.

**Fix.** The diode XMD is on ibias itself. The deck prints the tail currents at the
operating point (ob_tail_ma, ob_pre_tail_ma), which shows this at once.
