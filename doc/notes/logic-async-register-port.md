# pll_ctrl: register port sampled in clk's domain

**Where it showed.** The port list of pll_ctrl. The register port (addr, wdata, we) and
the standby pin were to be driven from clk's domain, and the flow's constraints timed
them against clk with 3.2 ns input budgets. clk_logic is made inside the PLL from the
reference and does not run until the PLL is enabled, so a host cannot drive these pins
from it. It writes with its own clock.

**Cause.** `pll_regs` decoded `we` and `addr` and loaded `wdata` directly at every clk
edge, and the standby pin went straight into the sequencer. A we or a wdata bit that
changes near a clk edge can then be caught by some flops and not by others, or go
metastable: a write can land twice, not at all, or with mixed data, and a standby request
can reach some of the sequencer's next-state logic a cycle before the rest.

**Fix.** we and standby pass through two-flop synchronisers (`u_we_sync`,
`u_standby_sync`). `pll_regs` follows addr and wdata in two capture registers while the
synchronised we is low, freezes them on the clk edge where it rises, and takes the write
from the frozen copy on the next cycle. The restart strobe and the lol clear act as
before. The host keeps we high and then low for at least 3 clk cycles each (50 ns at
60 MHz), with addr and wdata set before we rises and held until it falls. rdata stays
combinational, and a host reads a changing field twice until two reads agree. The flow's
constraints now cut we and standby at their first flops, bound addr and wdata into the
capture registers at one clk period without a hold check, and bound rdata at one clk
period with no output delay. The logic bench writes from a host clock, and its
write_phases case writes from 13 host clocks at several phases and frequencies against
clk and checks that each write is taken exactly once with its own data.
