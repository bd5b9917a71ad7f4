# Calibration logic: pll_ctrl

pll_ctrl starts the PLL, chooses its band, hands the control voltage to the loop and then
watches the loop for as long as it runs. It is synthesisable SystemVerilog under `rtl/`,
one module a file, clocked by clk_logic (the reference divided by 4, 60-62.5 MHz). It
counts the /128 tap of the feedback divider against its own clock. In lock the tap is
exactly clk_logic, so a window of 256 clk cycles holds 256 tap edges, and every decision
below is a comparison of such a count with 256.

| module | contents |
|---|---|
| `pll_ctrl` | the top: ports, synchronisers, wiring |
| `pll_seq` | the sequencer and the band search |
| `tap_counter` | the 10-bit Gray counter, clocked by tap |
| `tap_window` | Gray to binary, windows of 256 clk cycles back to back, the count |
| `pll_regs` | control, band, status and count registers, and the capture of the host's writes |
| `sync2` | two-flop synchroniser |
| `reset_sync` | reset synchroniser (asserts at once, releases on the second clk edge) |

## Ports

| port | dir | width | domain | function |
|---|---|---|---|---|
| clk | in | 1 | | clk_logic, ref/4 |
| rst_n | in | 1 | asynchronous | reset, low active |
| tap | in | 1 | its own clock | fvco/128 from the tap div4_tspc |
| vlo, vhi | in | 1 each | asynchronous | vwin comparators: vctrl below 0.3 V, above vdd - 0.3 V |
| standby | in | 1 | asynchronous | standby request, two flops (ORed with the control bit) |
| addr | in | 2 | host | register address |
| wdata | in | 16 | host | write data |
| we | in | 1 | asynchronous | write strobe, two flops, a write on each rising edge |
| rdata | out | 16 | host | read data, combinational from addr |
| en_bias | out | 1 | clk | bias block enable |
| en_vco | out | 1 | clk | oscillator, dividers and output buffer enable |
| hold | out | 1 | clk | pump off, vctrl tied to vmid |
| band | out | 4 | clk | bank code (code up, frequency down) |
| div_rstb | out | 1 | clk | /8 and tap /4 out of reset |
| pfd_rstb | out | 1 | clk | pfd out of reset |
| lock | out | 1 | clk | loop locked |
| lol | out | 1 | clk | loss of lock, sticky |
| cal_fail | out | 1 | clk | calibration failed |

Every output to the analog is a flop, so no decode glitch reaches its enables and resets.
The register port and the standby pin are asynchronous to clk. clk_logic is made inside
the PLL and does not run until the PLL is enabled, so the host drives them from its own
clock, with the write protocol given under Registers.

## States

| state | code | en_bias | en_vco | div_rstb | hold | pfd_rstb | leaves when |
|---|---|---|---|---|---|---|---|
| reset | 0 | 0 | 0 | 0 | 1 | 0 | one cycle after the reset is released |
| bias wait | 1 | 1 | 0 | 0 | 1 | 0 | 64 cycles |
| search | 2 | 1 | 1 | 1 | 1 | 0 | the fourth trial (or code 0's window) is counted |
| choose | 3 | 1 | 1 | 1 | 1 | 0 | one cycle |
| handover | 4 | 1 | 1 | stepped | stepped | stepped | 16 cycles |
| check | 5 | 1 | 1 | 1 | 0 | 1 | two clean windows in a row, or a failed check |
| locked | 6 | 1 | 1 | 1 | 0 | 1 | a bad window |
| standby | 7 | 1 | 0 | 0 | 1 | 0 | the standby request falls |
| cal_fail | 8 | 1 | 0 | 0 | 1 | 0 | a restart or a reset |

lock is high in locked only, and cal_fail in cal_fail only. A restart (control register)
goes to search from any state except reset, bias wait and standby. A standby request is
taken in handover, check and locked. One raised in bias wait, search or choose waits until
the band is chosen, so the kept code is always a chosen one. The bias stays on in standby
and cal_fail, so a wake needs no bias wait.

## Band search

The search runs with the oscillator on, the dividers running, the pump held (hold high,
vctrl at vmid) and the pfd in reset. It is a binary search from the top bit down. For
each bit the trial code is the bits kept so far with this bit set. After 16 cycles of
settling the tap is counted over one window of 256 cycles. The bit is kept when the count
is above 256, because a higher code is a lower frequency. The four counts are stored.

A binary search has always counted both its final code and code + 1 (the next band down
in frequency), except when it ends at code 0, which is never a trial. Code 0 therefore
gets one more window of its own. Choose takes whichever of the two codes counted nearer
256 (the final code on a tie), which leaves the varactor at most ~0.86 step to pull. At
code 15 there is no code + 1 and code 15 is taken.

The choice fails when its own count is 3 or more away from 256. A failed choice, or a
failed check, searches once more and then goes to cal_fail. A reference that no band can
reach therefore ends in cal_fail after two searches. With a band override enabled the
search is skipped, the override code is handed over directly, and the same check judges
it.

## Handover

| cycle of handover | action |
|---|---|
| 0 | band set to the chosen code, div_rstb low (en_vco high on a wake) |
| 8 | div_rstb high, on a clk edge, so on a reference edge |
| 10 | hold low: the pump drives the filter, the pfd still in reset |
| 11 | pfd_rstb high |
| 16 | check starts, with a new window |

The first fb edge comes n_div/2 oscillator cycles (~2 ns) after div_rstb rises, long
before cycle 10. The pump is released before the pfd so that no up pulse latched while the
pump was held can reach the filter at the release. The 8 cycles in reset cover the
oscillator's start on a wake (~50 ns needed, 128-133 ns given).

## Lock and loss-of-lock monitor

The tap clocks a 10-bit Gray counter in its own domain. clk samples it through two flops
every cycle, converts it to binary and subtracts the sample taken 256 cycles earlier.
Windows run back to back from the last restart (each trial and each handover restarts
them). vlo and vhi each pass through a two-flop synchroniser.

| window result | rule |
|---|---|
| clean | \|count - 256\| of 1 or less, and vlo and vhi low at the window's end |
| bad | \|count - 256\| of 3 or more, or vlo or vhi high at the window's end |

In check, two clean windows in a row give lock. The check fails when vlo or vhi is high
at the end of its second window or later, or when four windows pass without lock. In
locked, a bad window sets lol, drops lock and goes back to check. If that check fails,
the logic searches again (and goes to cal_fail if the search fails too). A railed loop is
never locked, even when its count reads quiet. The comparators are judged at the end of a
window because the first pump pulses after a handover kick vctrl past their thresholds for
a few nanoseconds (design note "pll_ctrl: rail glitches at handover").

In lock the count is 256 +- 1 (a tap edge can fall on either side of a sampling edge at
each end of a window). A 1.5 % frequency error is 3.84 counts in a whole window, so it
reads 3 or more in the first whole window after the error starts. The flag therefore
comes within two windows and the synchroniser's few cycles, 8.6 us at 240 MHz.

## Timing

| step | cycles | at 240 MHz |
|---|---|---|
| reset synchroniser and reset state | 3 | |
| bias wait | 64 | 1.07 us |
| search, four trials of 16 + 256 | 1088 | 18.13 us |
| code 0's own window (only when the search ends there) | 272 | 4.53 us |
| choose | 1 | |
| handover | 16 | 0.27 us |
| check, two clean windows | 512 | 8.53 us |
| reset to lock flag | 1683.5 | 28.06 us |
| reset to lock flag, search ending at code 0 | 1955.5 | 32.59 us |
| wake (standby pin low) to lock flag | 530.5 | 8.84 us |

The cycle counts are the RTL's, counted from the release of rst_n or the fall of the
standby pin (each half a cycle before a clk edge), and hold whenever the loop settles
within its first check window. The standby pin's synchroniser is two of the wake's
cycles. The logic
bench's lock_sweep case gave the same two times at 240 MHz on the synthetic test
parameters (the code 0 time with every band shifted down by 9.4 %), run with a stand-in
for the plant model before the model was in the project. The specification's limit for
lock is 35 us.

## Registers

| addr | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | control | 0 | rw | 0 | standby request |
| | | 1 | w | | restart: write 1 to search again (reads 0) |
| | | 2 | rw | 0 | band override enable |
| | | 7:4 | rw | 0 | band override code |
| 1 | band | 3:0 | r | 0 | the band code in use |
| 2 | status | 0 | r | 0 | lock |
| | | 1 | r, w1c | 0 | lol, sticky: write 1 to clear |
| | | 2 | r | 0 | cal_fail |
| | | 7:4 | r | 0 | state code |
| 3 | count | 9:0 | r | 0 | the last window's count |

Unused bits read 0. The restart strobe acts one cycle after the write, so an override
written in the same write is already in place when the search starts (design note
"pll_ctrl: restart with a stale override"). The override is read only when a search would
start (after the bias wait, at a restart and at a retry), so a change in lock has no
effect until the next restart. A new
loss of lock in the cycle of a clear wins, and the lol pin follows the status bit.

### Writing

You write from your own clock. A write is taken on each rising edge of we, after its
two-flop synchroniser. The logic follows addr and wdata while the synchronised we is low
and freezes them on the clk edge where it rises, one to two clk cycles after we. It acts
on the frozen copy one cycle later, so the registers change two to three clk cycles after
we rises, and a restart one cycle after that. The host must keep to the following, where
a cycle is one of the slowest clk_logic (60 MHz).

| step | rule | at 60 MHz |
|---|---|---|
| addr and wdata | set before we rises, held until we falls | |
| we high | at least 3 clk cycles | 50 ns |
| we low, before the next write | at least 3 clk cycles | 50 ns |
| registers loaded | 2 to 3 clk cycles after we rises | 33-50 ns |

A write therefore takes 100 ns of the port. Only the rising edge counts, so holding we high
longer does not repeat the write. A write needs clk_logic running, and one made while it is
stopped is lost. A we that is still high when clk starts, or when the reset is released,
writes once with the values on addr and wdata at that time.

### Reading

rdata is combinational from addr over registers in clk's domain, and settles within one
clk cycle (17 ns at 60 MHz) of a change of addr or of a register. You sample it on your own
clock. A field that changes while you read it can read as a mix of its old and new bits:
the count changes at the end of every window, and the band and the state code change in
the search. Read count, status and band twice, at least one clk cycle apart, and repeat
until two reads agree. The control register changes only on your own writes, so one read
taken after the write is loaded is enough. lock, lol and cal_fail are also pins, and a host
that samples a pin directly needs its own synchroniser.

## Clock domain crossings

| from | to | signal | scheme | constraint in `flow/pll_ctrl.sdc` |
|---|---|---|---|---|
| tap | clk | gray[9:0] | Gray code from a register, two flops (`u_gray_sync`) | `set_max_delay 8.0 -ignore_clock_latency -from [get_clocks tap]` to the D pins of `u_gray_sync`'s first flops, and `set_false_path -hold` on the same paths |
| vwin (analog) | clk | vlo | two flops (`u_vlo_sync`) | `set_false_path -from [get_ports {vlo vhi}]` to the D pins of the first flops of `u_vlo_sync` and `u_vhi_sync` |
| vwin (analog) | clk | vhi | two flops (`u_vhi_sync`) | as vlo |
| host | clk | we | two flops (`u_we_sync`), a write on the synchronised rising edge | `set_false_path -from [get_ports {we standby}]` to the D pins of the first flops of `u_we_sync` and `u_standby_sync` |
| host | clk | standby | two flops (`u_standby_sync`) | as we |
| host | clk | addr, wdata | held stable by the host around the write, frozen in `u_regs.write_addr` and `u_regs.write_data` on the synchronised rise of we | `set_max_delay 16.0 -ignore_clock_latency` from the ports to the D pins of those capture registers, and `set_false_path -hold -from` the ports |
| clk | host | rdata | combinational from addr and clk's registers, read twice by the host | `set_max_delay 16.0 -from [get_clocks clk]` and `set_max_delay 16.0 -from [get_ports {addr[*]}]`, both to `rdata[*]`, and no output delay |
| rst_n | clk | reset | `reset_sync`, asynchronous assert | `set_false_path -from [get_ports rst_n]`: no recovery or removal check from the pin |
| rst_n | tap | counter reset | asynchronous assert and release | the same false path: released while div_rstb holds tap low |

There is no other crossing. The tap counter's reset is released while the tap divider is
still held in reset, so its release never meets a tap edge. Only one Gray bit moves per
tap edge, and tap edges are ~16 ns apart, so a sample is either the old count or the new
one. The Gray paths are bounded at 8 ns, half a tap period at 8.0 GHz, with the clock
latencies left out, which is OpenSTA's form of a datapath-only bound; any two bits
therefore arrive less than one tap period apart. The synchronised reset (`rst_sync_n`)
is an ordinary clk path, and its recovery and removal checks at every clk register are
timed. addr and wdata are set before we rises, and the capture registers close on the
clk edge where the synchronised we rises, more than one clk cycle later. Their paths are
therefore bounded at one clk period without clock latencies, and they have no hold check
because the host changes them at any time while we is low. rdata has no output delay
against clk, and its paths from clk's registers and from addr are bounded at one clk
period. The outputs to the analog are timed against clk with a 3.2 ns (20 % of the
period) output budget and a 0 ns minimum delay. No input has an input delay, and the
first flops of the synchronisers of vlo, vhi, we and standby are the only endpoints that
check_setup reports unconstrained.

## Physical implementation

The logic goes through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`,
platform ihp-sg13g2) from `rtl/` to a routed layout filled with filler cells. You run it
with `make flow`, which calls `flow/run.sh`. The script clears the work folders and runs
the flow's `finish` target on two threads, with the logs, results and reports under
`build/flow` (or under the folder it is given). The design's settings are in
`flow/config.mk` and its constraints in `flow/pll_ctrl.sdc`. The flow's own `make lvs`
is not used.

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog with its built-in read_slang, as the synthesis test does |
| clocks | clk and tap, 16 ns each | clk_logic at 250 MHz / 4 and the tap at 8.0 GHz / 128, the fastest case of each |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | with a single library the flow repairs only that corner's paths |
| derate | late 1.05, early 0.95 (SDC) | 5 % on every cell and net, in the flow's repairs and in the bench's timing |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs to 100 ps of slack, which covers the difference between its own timing and that of the extracted final layout |
| CORE_UTILIZATION, PLACE_DENSITY | 55 %, 0.70 | a 190 um core (60 % full after repair) that routes without overflow |
| CORE_MARGIN | 17.5 um (platform) | the TopMetal power rings need it (note "logic flow: power rings") |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 applies to the clock tree too, at the leaves and at the root |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid (sites 0.48 um wide, rows 3.78 um or nine 0.42 um tracks high) |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | global routing fills at most 70 % of each layer's tracks, leaving room for the detailed router |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8 | no decap cells: the flow fills after routing, and a decap cell's supply pins spread Metal1 over the cell, where fill cells hold only the rails |
| NUM_CORES | 2 | the machine is shared |

The command bench `flow` (`benches/flow.py`, in `signoff/coquel.toml`) runs the script
afresh in its run folder. It then times `6_final.odb` in one openroad session for each
corner, with that corner's Liberty from the flow, the committed SDC, the flow's extracted
parasitics (`6_final.spef`, OpenRCX) and propagated clocks. It prints the worst setup and
hold slack over slow and fast (recovery and removal included), route_violations (the
detailed router's last DRC count, checked against its report, plus the nets that
check_antennas finds on the final layout), the cells without fill, the core area, the
power at typ and bench_wall_s. A flow step that fails, or a report that is missing or
cannot be read, ends the bench with a non-zero exit.

The figures below are from the routed, extracted layout, made by `signoff sim
signoff/coquel.toml flow` on commit f0dd1aa (the asynchronous register port, flow
settings and SDC as committed). The runs before it, on commits ddaf4d5 and b91d3d8 with
the register port timed against clk, gave 7.4508 ns of setup slack, 0.1282 ns of hold
slack, 1,316 cells on 33,095 um2 and 1.379 mW.

| figure | slow | fast | typ |
|---|---|---|---|
| worst setup slack (ns) | 7.4471 | 7.7752 | |
| worst hold slack (ns) | 0.3639 | 0.1210 | |
| detailed-route DRC violations | 0 | | |
| antenna violations | 0 | | |
| standard cells (without 1,795 fill cells) | 1,414 | | |
| core area (um2) | 36,197 | | |
| power (mW) | | | 0.992 |

The worst setup path at both corners is the Gray crossing against its 8 ns bound
(`u_tap_counter.count[9]` to `u_gray_sync.meta[9]`; synthesis merges the top Gray bit
with the top count bit). The worst hold path at both corners is `u_regs.write_data[1]`
into `u_regs.restart`. The register port's own paths are short against their bounds: at
slow, addr and wdata reach the capture registers in at most 0.43 ns, rdata settles 2.13 ns
after a clk edge and 1.44 ns after a change of addr, all against 16 ns (the same layout
timed with the committed SDC in one more openroad session). The detailed router starts with
498 violations and clears them in four iterations.

The power is OpenSTA's estimate at typ (1.2 V, 25 C) with both clocks at 62.5 MHz and
every input set to an activity of 0.1 transitions per clock period, carried through the
logic without vectors. An input without an input delay against a clock gets no activity
from that setting, and no data input has one now, so the estimate holds the clock tree
(0.369 mW) and the flops (0.604 mW) with almost no data activity: 0.019 mW in the
combinational logic. The earlier layout's 1.379 mW held 0.405 mW there, most of it from
the register port toggling at 0.1 per clk cycle, which a host that writes rarely does
not do.

![pll_ctrl routed and filled](img/pll_ctrl_layout.png)

*pll_ctrl after the stock flow: 227 um a side, TopMetal rings and stripes, routing on
Metal2 to Metal5 (the flow's final picture of the run above, scaled down).*

That run took 451 s for the flow (338 s of it in detailed routing) and 508 s for the
whole bench, on this machine shared with other work (load average 4-7 on 8 cores). The
bench's time-out is 30 minutes, for slower hosts. The flow itself, without sign-off, runs
with `make flow`; its layout is `build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds`.

## Verification

| bench | what | command |
|---|---|---|
| logic bench, closed-loop cases | cocotb on Icarus, the RTL closed around the plant model | `make logic` |
| logic bench, reset test | Icarus, every output after reset with tap, vlo, vhi and wdata unknown | `make logic` |
| synthesis | Yosys with read_slang, no latches, and a clean Icarus compile | `pytest tests/test_logic_synth.py` |
| flow bench | the stock flow to a routed, filled layout; slack at slow and fast, route violations | `signoff sim signoff/coquel.toml flow` |
| flow report reader | slack, violation, cell, area and power reading on written reports | `pytest tests/test_flow_report.py` |

The command bench `logic` (`benches/logic.py`) prints failures (failed checks of the
closed-loop cases), reset_unknowns (output bits unknown at any clk edge in the 5000 cycles
after reset) and bench_wall_s. It reads the filter's R, C1 and C2 from the lpf subcircuit
of the cells' netlist (R from the rppd's length at 129.6 Ohm/um plus 17.5 Ohm of heads at
2 um wide, C from the cmim sides at 1.5 fF/um2) and takes the rest of the plant's
parameters from the synthetic test parameters. It exits non-zero when a case crashes, a
case does not finish, a tool is missing or a result cannot be read.

| case | checks |
|---|---|
| lock_sweep | 240-250 MHz in 1 MHz steps: lock within 35 us, the band nearest 256, the handover order, lock held a further window |
| search_ends | a search ending at code 0 (count 255 there) and one past band 15 (257.5): lock on that band within 35 us |
| search_ends_258 | 258.5 at band 15 and 253.5 at band 0: exactly one of lock and cal_fail, and a lock inside the control window |
| unreachable_references | 200 MHz, 290 MHz and 0.3 % past the bands' reach at each end: cal_fail, never lock, oscillator stopped |
| railed_loop | band override with the loop railed 0.3 % off (below vlo, above vhi): never lock, cal_fail |
| monitor | +-1.5 % from lock at 240 MHz, starting 0.22 and 0.30 into a window: lol within 10 us, lock dropped, lol sticky and cleared by writing 1 |
| false_flags | 200 us of lock at 245 MHz with the plant's noise on: no flag |
| standby | from the pin and from the control bit: oscillator, dividers and pfd stopped, band kept, wake order, relock within the wake budget |
| registers | reads in lock, control read-back, override on the chosen band (no search), override four bands off (cal_fail), restart with a fresh search |
| write_phases | two control writes from each of 13 host clocks, ten at clk's frequency at 0 to 0.998 of a cycle against clk and three at 100, 50 and 42.2 MHz: each write taken exactly once and read back with its own data, and no write taken outside a write |

The cases write and read as a host does, on a 50 MHz host clock 7.3 ns off clk's edges
unless a case sets its own. A write sets addr and wdata a host cycle before we rises,
holds we high and then low for at least 3 clk cycles each, and changes addr and wdata
as we falls, so a late capture would load the wrong data. A read samples rdata at least
one clk cycle after it sets addr, and repeats until two reads agree. The standby pin
changes half a cycle before a clk edge, and the wake is timed from there.

Every cycle of every case also checks that the outputs are known, that pfd_rstb is high
only with hold low and div_rstb and en_vco high, that en_vco is high only with en_bias,
that lock and cal_fail are never both high, and that lock never stays high over a window
with vctrl railed.

The model bench calls `model_figures(params, workdir)` in `benches/logic/logic_runner.py`
at each corner. It runs lock_sweep (at least 11 references over 240-250 MHz), monitor
and false_flags on that corner's parameters and returns lock_us (the worst lock time),
monitor_detect_us (the worse of the two signs) and monitor_false_flags.

With the asynchronous register port, `signoff sim signoff/coquel.toml logic` printed
failures = 0 over 181 checks and reset_unknowns = 0 on commits f0dd1aa and 7f0e9f6 (52.2 s
and 46.8 s), on Icarus 13.0 with the synthetic test parameters and the schematic's filter. Its wake figures at
245 MHz were 8.661 us from the standby pin and 8.653 us from the clk edge that took the
clearing write. The deliberate
test bug for the logic (`tests/faults/logic_code0_window.patch`) removes code 0's own
window, and the search_ends case must then fail.
