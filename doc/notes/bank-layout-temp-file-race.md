# vco_bank layout: two layout runs at once removed each other's PCell file

**Run.** The clean-clone CI run of 2026-12-23 (`.ci/run`). signoff builds the bank
configuration's two faults together, and each build runs `make gds`.

**What it showed.** The build of the layout fault bank_gate_open stopped in the kit's PCell
library with "No such file or directory: '/tmp/via_stack_code_pre.py'", so signoff
reported the fault as not caught (a failed build is no catch). The other fault's build,
started at the same moment, passed.

**Cause.** The kit's PCell library writes each preprocessed PCell module to a fixed name
in the temporary folder, imports it and deletes it. Two KLayout runs at once share that
name, and one deletes the file the other is about to import.

**Fix.** `make gds` gives each layout run a temporary folder of its own (TMPDIR) and
removes it afterwards.
