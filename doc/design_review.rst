Design review
=============

Every finding on Coquel's design is in the table below: the findings of the plan's design
review (DR-1 to DR-8), the held-code case found in a second reading of that plan (H-1) and the findings of the review of
the first landing (L-1 to L-12), the findings made while the bank was drawn and the
spur bench was built (B-1 to B-5), those on the model bench's circuit fault and run
time (B-6, B-7), the one on the acquisition bench (B-9), those of the logic and its flow (F-1 to F-4), those of the crossing corners (C-1 to C-3), the layout fault's race (B-8), the spur bench's mismatch sample (B-10), the findings of the review of the second round (R-1 to R-8) and the datasheet's correction (D-1). Each row gives the failing case, the fix, the test or run that holds it, and its
status. Figures come from the schematic (transistors with junction areas and estimated
wire loads), from the schematic with the extracted bank (the bank's layout extracted by
signoff, every other block as drawn in its subcircuit), or from the model fitted to either,
and name their run. Runs named "design run" were made with the command
shown at one corner outside CI, on the design as committed; rows of ``signoff/coquel.toml``
are judged again by every CI run. Random jitter and phase noise are estimates from
simulated sensitivities and device noise. Design failures found while building are kept as
notes in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 22 22 24

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The band search leaves the varactor up to ~0.86 step to pull; a reach of only +-1 step about mid-rail leaves no room for the held code's drift.
     - Reach sized for the leftover plus the measured held-code drift (H-1).
     - VCO bench (reach_min_steps), command bench vco_drift (row drift_reach), the model's lock from reset over 11 references (lock_time).
     - Met. Reach at least 1.03 step at slow and 1.30 at fast (VCO bench design runs); drift_reach and lock_time are rows of every CI run.
   * - DR-2
     - A pMOS varactor with its well on the tank turns near vdd - \|Vtp\|, not at mid-rail.
     - Varactor AC-coupled, well biased from a replica so that its step sits at mid-rail.
     - VCO bench prints the control voltage of peak Kvco (v_kvco_peak_bK) and the reach either side.
     - Met on the schematic at tt, slow and fast (VCO bench).
   * - DR-3
     - The loop gain spreads past the 2.12x window over bands and corners.
     - R-tracking currents, pump legs on b1-b3, loop re-centred on the measured Kvco (L-3).
     - Model bench: bandwidth and peaking in every band at mid-rail and both ends of the lock region (rows bw_low, bw_high, peaking).
     - See L-3.
   * - DR-4
     - The divider must divide every frequency the VCO can make (at least 8.5 GHz at slow).
     - div2_cml resized (L-11); the VCO bench divides with the control railed (L-8).
     - VCO bench div_ok at every band's top, every corner; div_fmax.py sweeps.
     - Met: div2_cml divides up to at least 9.8 GHz at every corner and crossing (div_fmax.py tb_div2_cml, design runs); the VCO bench divides every band by 32 with the control at vdd at slow, fast and ss_bcs (design runs).
   * - DR-5
     - The replica amplifier loses gain over half the window; up and dn differ by 10-30 %.
     - Folded-cascode replica amplifier with a complementary input pair, cascoded mirrors.
     - tb_cp: mismatch and droop over the window, every leg on; command bench loops for the replica loop's stability (R-4).
     - Met on the pump as built: mismatch at most 0.48 %, droop at most 4.41 % over the window at tt, slow and fast (tb_cp, pump page). The replica loop keeps at least 70.0 / 73.6 / 61.9 deg of phase margin over the window at tt / slow / fast (``benches/loops.py --local CORNER``, design runs of 2026-12-23, schematic).
   * - DR-6
     - Search end cases: code 0, a reference past band 15, a railed loop.
     - Code 0 gets its own count window; the choice fails when its count is 3 or more from 256; railed control leaves lock.
     - cocotb cases on the model (search_ends, search_ends_258, unreachable_references, railed_loop).
     - Met: logic bench failures 0 (row logic_bench), with the fault logic_code0_window caught.
   * - DR-7
     - Benches too slow for CI.
     - Per-bench budgets; tank-only drift decks; the loop fits its own model.
     - CI prints every bench's wall time and their sum, fault reruns included (scripts/bench_times.py).
     - See L-9.
   * - DR-8
     - The pfd latches UP during standby; at wake the full pump current drives vctrl towards a rail.
     - pfd_rstb held low in hold and standby, released after the first fb edge.
     - tb_pfd with rstb low and edges arriving; the model's relock from standby with the pfd state at wake (row relock).
     - Met: up and dn stay below 1 mV while rstb is low at tt, slow, fast and two crossings (tb_pfd, pump page); relock is a row of every CI run.
   * - H-1
     - The code kept through standby wakes at another temperature and supply, where the varactor may not reach.
     - Reach sized on the measured drift.
     - Command bench vco_drift, row drift_reach (at least 0 step).
     - Met; see H-1 below.
   * - L-1
     - On the kit's RF MOS model the oscillator's small-signal loop gain at slow is 0.95 (band 15), 0.97 (band 7), 1.04 (band 0); a kick decays. The bank's low-value bias rppd add loss on purpose.
     - Loop gain at least 1.5 on the RF model in every band at every corner, without added loss; now the specification's locked row vco_startup, which replaced the project row loop_gain.
     - Command bench vco_start over all 16 bands, row vco_startup (at least 1.5).
     - Open: 1.343 / 0.929 / 1.616 at tt / slow / fast (min over the 16 bands; slow: band 15, vco_start design run of 2026-12-23, extracted bank), listed unmet in signoff/pending. The tank's loss at slow band 15 is 69 % coil. Three recorded redesigns on the present tank reached 1.115 (a constant-gm tail), 1.180 (a wide pair in a re-balanced tank) and 1.510 at slow (a tail that rises at slow), the last with 1.605 V on the pair and drift_reach -0.97 to -1.72 step; one tail current sets both start-up and swing. The amplitude loop (R-2) is the next work.
   * - L-2
     - The VCO bench reads frequency only, so a tank that rings down passes.
     - Settled swing and growth per band; a decaying band fails the bench.
     - VCO bench (swing_v_bN, growth_bN, swing_min_v), row swing (at least 0.4 V differential peak, the first divider's 200 mV a side).
     - Met: swing_min_v 0.548 V at slow, 1.22 V at fast, growth at least 0.976 (VCO bench design runs).
   * - L-3
     - Kvco came in at 380-463 MHz/V against 300-375 planned; the bandwidth was up to 17.8 MHz at slow (model bench).
     - Icp0 = 5 I_R and the band legs at 0.3 of their first weight (0.02, 0.04, 0.084 Icp0), the nMOS side scaled alike; the filter unchanged.
     - Model bench, rows bw_low, bw_high, peaking at tt, slow, fast; loop bench for the transistor loop.
     - Met: bw 8.48-10.58 / 9.24-12.66 / 8.42-11.26 MHz and peaking 0.95 / 0.78 / 1.11 dB at tt / slow / fast; the transistor loop settles in 11 / 10 / 12 cycles with the model within 11.7 / 11.3 / 15.5 % (clean-clone CI run of 2026-12-23). See "Loop: bandwidth re-centred on the measured Kvco".
   * - L-4
     - The dynamic pfd lost a ref edge 0.48 ns after an fb edge and gave a wrong-sign dn pulse.
     - Static NAND-gate tri-state pfd (R-1); the model takes its blind time and the pump's charge per window.
     - benches/pfd_slide.py: fb 1 % fast and slow over more than +-2 pi against an ideal detector; the model bench's blind-time decks.
     - Met with the static pfd: no edge lost at tt, slow and fast, worst deviation 8.07 / 11.50 / 6.21 % of a period inside the reset window, blind time 209.1 / 291.9 / 151.3 ps (design runs of 2026-12-23, schematic). The dynamic cell left the tree; its notes stay.
   * - L-5
     - At ff_hot with every leg on, Iup drooped 6.8 % at vdd - 0.3 V.
     - Wider pump cascode and up switches, lower cascode bias; Icp0 = 5 I_R with half legs.
     - tb_cp every-leg droop at every corner and crossing.
     - Open. The wider cascode and up switches give 4.57 % at ff_hot and under 5 % at tt, fast, ss_cold and ff_wcs (5.20 % at slow, 5.10 % at ss_bcs), but with the dynamic pfd they raise the static offset to 9.8 ps at tt (tb_cp_offset design run). A 300 um source with 22 um switches gives 4.51 % at ff_hot but 5.87 % at slow (tb_cp every-leg sweep, design runs). Out of reach after three attempts: the source, cascode and switch share 0.3 V at the window's top (see "cp: a wider source cut the fast-hot droop but not the slow one"), so the pump as built is unchanged.
   * - L-6
     - Off bank switches see ~1.8 V gate to drain at fast; the lv MOS rating is 1.5 V.
     - The off bits' switch nodes biased at voff = 0.6 vdd from a divider of five rppd inside the bank, in place of vdd.
     - The VCO bench prints the peak \|Vgs\|, \|Vgd\| and \|Vds\| of the pair, tail, varactors and bank switches (vgs_max_v, vgd_max_v, vds_max_v and by group); project row device_vds holds \|Vds\| to 1.5 V.
     - Met. The off switches see at most 1.345 V gate to source and 1.342 V gate to drain at fast, 1.265 / 1.286 V at tt, 1.209 / 1.230 V at slow and 1.217 / 1.238 V at ff_hot, against 1.85 / 1.84 V at fast before (``benches/vco.py --local CORNER``, design runs, extracted bank). The largest \|Vds\| of any device is 1.466 V at fast (pair). No row of the VCO, drift, start-up, model or loop benches moves past its limit at tt, slow or fast (bw_high, peaking and loop_gain, over theirs before, move by under 0.01); see "vco_bank: the off switches saw 1.85 V from gate to source at fast".
   * - L-7
     - time_errors paired each ref edge with the nearest fb edge; three tests could not catch their bug; bench_times accepted a missing corner.
     - Strict edge pairing; tests that fail on the bug; missing corners fail.
     - pytest (test_measure, test_vco_bench, test_bench_times).
     - Met: a doubled fb rate, a glitch and a missing corner fail their tests.
   * - L-8
     - Division was checked at vdd - 0.3 V and on a deck whose bias came from ideal copies.
     - The VCO bench rails the control at vdd through the real bias block and chain.
     - VCO bench div_ok at every corner.
     - Met at slow, fast and ss_bcs (VCO bench design runs); every CI run repeats it at tt, slow, fast.
   * - L-9
     - CI took 156 bench-minutes on a slower host.
     - Tank-only drift decks, the loop's own short fit, benches sized to 90 bench-minutes.
     - CI prints the sum of bench wall times, fault reruns included.
     - Open. The clean-clone CI run on commit 09e544b printed 107.2 bench-minutes (vco 24.1, vco_drift 14.3, model 16.3, loop 50.4, logic and its fault 1.9, vco_start and the bank's benches 0.2). The same benches printed 83.2 in the previous clean-clone run on this machine, so each deck ran ~25 % slower on the host that evening. The spur bench (~15 bench-minutes) is kept out of CI for this budget. Signoff runs with four jobs (Makefile SIGNOFF_JOBS); two or four jobs gave the same time per run in a test of four short loop decks. The loop bench's deck now stops 0.25 ns after its last judged window, 3.8 % fewer points at tt with every figure unchanged (design runs at tt, slow and fast, extracted bank). Its 36 closed-loop cycles are 68 % of its points at the 2.5 ps step, and a 5 ps step moves the slow corner's settle_cycles from 17 to 9, so no 35 % cut was found (design note "loop bench: 13-17 minutes a corner, half of CI's bench time").
   * - L-10
     - The loop's preset was ~20 mV from its lock voltage; the run was a phase step plus a frequency step.
     - Preset from the settled oscillator (64 tank cycles after 60 ns), the reference placed on the settled divider, the model started from the measured phase and frequency error.
     - Loop bench (vctrl_shift_mv, model_error_pct); one run with the opposite step at tt.
     - Met: the control ends +0.9 / +4.0 / -2.8 mV from the preset at tt / slow / fast (vctrl_shift_mv, clean-clone CI run) against 17-25 mV before. The opposite step at tt (design run, 60 cycles, schematic) settles in 9 cycles with the model within 17.9 %; the bench's own step settles in 9 / 17 / 9 cycles with the model within 12.8 / 15.6 / 17.7 %.
   * - L-11
     - At ss_bcs the divider chain gave no fb edge in bands 0-9.
     - div2_cml with 12 um track pairs, 7 um hold pairs, 74 fF coupling, 5.3 kOhm clock bias.
     - div_fmax.py at every corner and crossing; VCO bench at ss_bcs.
     - Met; see L-11 below.
   * - L-12
     - The drawn bank's locked limits were not in any configuration.
     - A bank configuration (signoff/bank.toml) with the layout, the bank bench and its row.
     - signoff lock, DRC, LVS and bank_steps in CI.
     - Met: the bank is drawn, DRC shows no error, LVS matches, and step_ratio_max is 1.063 / 1.054 / 1.066 at tt / slow / fast (bank bench, extracted bank).
   * - B-1
     - With the extracted bank the fixed MIM's share at fast fell to 54.95 % (row mim_share, at least 55).
     - Fixed MIM 12.95 um a side in place of 12.56 um.
     - mim_share on the extracted bank in every CI run.
     - Met: 56.7 % at fast and 62.1 % at slow (``signoff sim signoff/coquel.toml vco``, extracted bank); see the note vco-extracted-mim-share.
   * - B-2
     - Magic's netlist writes each switch finger as a device; the VCO bench ran ~35 % slower.
     - ``make extracted`` merges parallel fingers into one device with ng fingers and keeps every parasitic; the main configuration names it as the bank's extracted netlist.
     - signoff matches the merged netlist to the schematic in every run; tests/test_merge_fingers.py.
     - Met: 20.7 s a band at fast, as on the schematic. Magic's 1e15 Ohm ties of the floating islands stopped the bias-settling deck at fast ("timestep too small") in the first CI run; the merge writes them at 1 GOhm. See the note bank-finger-netlist-runtime.
   * - B-3
     - The first drawing of the bank gave three pSD.b errors between the inverters' pMOS.
     - One pSD rectangle over the four pMOS.
     - DRC of the bank configuration in every CI run.
     - Met: no DRC error; see the note bank-inverter-implant-spacing.
   * - B-4
     - The spur bench's thirteen runs (three corners, ten mismatch samples) took 105-131 s each, ~25 bench-minutes, where CI had ~7 left of its 90.
     - Ripple run settled for 4 filter time constants and read over 4 periods, shorter pfd_lock parts: 62-93 s a run, within 0.15 dB of the longer runs. A ripple run with larger steps between breakpoints read 1.7 dB low at slow and was dropped. With CI's budget at 180 bench-minutes (R-7) the bench joined signoff/coquel.toml.
     - Command bench spur in every CI run (rows ref_spur at tt, slow, fast and ref_spur_mismatch on ten samples at tt); tests/test_spur.py.
     - Met: -78.08 / -71.55 / -73.12 dBc at tt / slow / fast and at worst -64.59 dBc over the ten samples (clean-clone CI run of 2026-12-23 on commit 34e85a3, extracted bank). Design runs with the static pfd and the pump as built read -78.08 / -71.53 / -73.11 dBc at tt / slow / fast (extracted bank, C1 22 pF).
   * - B-5
     - The control's ripple grows with the lock point's distance from mid-rail: at fast 447 uV at 0.53 V against 139 uV at 0.68 V (spur bench design runs, 20 ps steps).
     - Not found yet; a leak at the pump's output through the hold gate to vmid would give this.
     - Spur bench at a lock point near each end of the control window (not written).
     - Open. The spur bench reads only the steepest band's lock point, where the margin is 27-36 dB.
   * - B-6
     - The circuit fault planted on the model bench (the filter's resistor at half length) moved no bw_low item from pass to fail in a clean-clone CI run.
     - The fit read the change (R 5.011 kOhm in place of 9.988), but half the resistor lands at 6.05 MHz on the loop of that run (tt), just inside the limit. The fault is now the bias block's leg to the pump at one finger's width (bias_cp_leg_width).
     - Fault bias_cp_leg_width on the model bench (row bw_low) in every CI run.
     - Met in design runs: bw_min 3.03 / 2.93 / 3.36 MHz at tt / slow / fast with the fault against 11.76 / 11.48 / 12.73 MHz clean; ``signoff sim signoff/coquel.toml model --corner tt`` on a patched copy reads 3.03 MHz, bw_low missed. See the note model-half-resistor-margin.
   * - B-7
     - The model bench took 5.4-6.1 minutes a corner, and a fault on it adds three runs.
     - Source-stepped operating points in the oscillator's decks, a shorter bias and start run.
     - Model bench design runs at tt, slow and fast, before and after side by side; tests/test_fit_loop.py and tests/test_fit_oscillator.py hold the bias and start readouts on the shorter runs.
     - Open: 347.8 / 259.3 / 259.6 s at tt / slow / fast against 383.2 / 272.6 / 300.5 s side by side (design runs, extracted bank), every loop and noise figure within 0.006 %. The tuning curves and the ISF run are 61-64 % of the fit, and every shorter version tried moved a figure. See the note model-bench-runtime.
   * - F-1
     - The logic's flow stopped at the power grid (PDN-0351): the TopMetal rings did not fit with a 10 um core margin.
     - The platform's 17.5 um core margin.
     - Flow bench (every run of ``flow/run.sh``).
     - Met; see the note logic-flow-power-rings.
   * - F-2
     - After a settings change the flow's Makefile reused the old floorplan and repeated the old failure.
     - ``flow/run.sh`` clears the flow's folders before every run, so every run starts from synthesis.
     - Flow bench; ``make flow``.
     - Met; see the note logic-flow-stale-results.
   * - F-3
     - The flow takes 473-486 s and the flow bench 538-542.5 s on this shared machine (load average 10-13 on 8 cores), over the 5 minutes aimed at; detailed routing alone takes 347-385 s for 1,316 cells.
     - Tracks on the cells' grid and a 0.3 layer adjustment; utilisation 40 % and 55 % gave 426 s and 467 s for the whole flow. Detailed routing without via generation (-disable_via_gen) gave the same routes in 323 s, within the spread of the machine's load, so it is not used.
     - bench_wall_s of the flow bench in every CI run.
     - Open: the bench adds ~9 bench-minutes to CI.
   * - F-4
     - The register port and the standby pin were sampled in clk's domain, but the host cannot drive them from clk_logic, which is made inside the PLL and stops while it is disabled: a write could land twice, not at all or with mixed data.
     - we and standby through two-flop synchronisers, a write taken on the synchronised rising edge of we from addr and wdata frozen in capture registers, a host protocol of at least 3 clk cycles high and low, and constraints for an asynchronous port.
     - Logic bench (every case writing from a host clock, and write_phases over 13 host clocks); flow bench with the new constraints.
     - Met. Logic bench on commits f0dd1aa and 7f0e9f6: 181 checks, 0 failed, reset_unknowns 0; flow bench on the same commit: setup slack 7.4471 ns (slow), hold slack 0.1210 ns (fast), no route violations. See the note logic-async-register-port.
   * - C-1
     - At the ff_wcs crossing (ff, 1.26 V, -40 C, R/C wcs) the model disagreed with the transistor loop by 21.18 % of the step (row model_agreement, at most 20); the transistor loop lags in cycles 3-11.
     - The model takes the pump's charge per reference window against the error (single windows between zero-error stretches, with a fast and a slow tail from the replica loop, checked against held errors) and the pfd's reset delay and blind time, each measured on the pfd and pump in lock at the loop's preset.
     - ``benches/model.py --loop --local ff_wcs`` (design run, extracted bank); tests/test_fit_pump.py and tests/test_event_loop.py hold the measurements and the model's window charge and blind time.
     - Met: model_error_pct 6.44 %, settle_cycles 11, overshoot 8.42 ps on transistors and 10.08 ps in the model (``benches/model.py --loop --local ff_wcs``, design run of 2026-12-23, extracted bank, static pfd, pump as built, filter with C1 28.6 pF, model with the oscillator's control input). On the filter with C1 22 pF the model read 11.69 % with the charge table and blind time and 22.08 % without them. See the notes loop-model-agreement-ff-wcs, loop-model-control-input and loop-filter-control-input.
   * - C-2
     - At the ff_wcs crossing Kvco changed by up to 26.3 % over mid-rail +-0.9 step (band 15; 14 of 16 bands over 20 %) against the architecture's +-20 %.
     - None yet. Centring the varactor's C-V step on mid-rail at ff and -40 C (bias replica).
     - ``benches/vco.py --local ff_wcs`` (design run, extracted bank), kvco_spread_max_pct.
     - Open, with the slow corner's 26.8 % (pending vco_kvco_flatness). Every row of the VCO bench passes there. See the note vco-kvco-spread-ff-wcs.
   * - C-3
     - At ss_cold and ss_bcs the pump's static offset in lock reached 5.60 and 5.20 ps against its 5 ps aim, every point fb-early.
     - The static NAND pfd (R-1), whose matched sides move every point; the pump's switches are unchanged.
     - ``scripts/tb.py tb_cp_offset --corner CROSSING`` (design runs, schematic).
     - Met: 3.56 ps at ss_cold and 4.49 ps at ss_bcs with the static pfd (design runs of 2026-12-23, schematic); tt, slow and fast read 3.14 / 4.08 / 3.47 ps. ff_hot and ff_wcs were not rerun with it. See the note cp-offset-ss-crossings.
   * - B-8
     - In a clean-clone CI run the layout fault bank_gate_open's build stopped in the kit's PCell library (a preprocessed module in the temporary folder deleted by the other fault's build, run at the same moment), so the fault counted as not caught.
     - ``make gds`` runs KLayout with a temporary folder of its own.
     - Both bank faults in every CI run (signoff/bank.toml).
     - Met in the clean-clone CI rerun. See the note bank-layout-temp-file-race.
   * - B-9
     - Cutting the acquisition run at lock with ngspice's ``stop when`` and ``resume`` moves the transient: a condition on the time adds a time point, and a resume after a stop on a clock node moved fb by up to 0.2 uV within 3 ns at slow.
     - One transient to 1.5 us after the release plus the 20 cycles that show a lock holding, judged after it ends.
     - Straight and cut runs of the acquisition deck side by side (design runs at slow, band 0, 250 MHz, extracted bank); tests/test_acquisition.py holds the deck to one run with no stop.
     - Met. The acquisition runs (``benches/acquire.py --local slow`` and ``fast``, design runs of 2026-12-23, extracted bank, C1 28.6 pF) lock 0.124 us after the release at slow (250 MHz, band 0) and 0.725 us at fast (240 MHz, band 11); the model from the same start locks in 0.072 and 0.616 us, its own relock from its release takes 0.760 and 0.713 us. vctrl leaves the window in the pull-in at both (per-period mean down to 0.192 and 0.143 V). The model's page, "Acquisition on transistors". See the note loop-acquire-stop-resume.
   * - B-10
     - In the clean-clone CI run the spur bench gave no value on mismatch sample 9 at tt: there the pfd and pump's net charge falls by 0.6 fC as fb moves from -4 to +7 ps after ref, and the search for zero net charge stopped on pfd_lock's check of a rising charge.
     - The spur bench's search steps past a falling pair towards the side that the charges' sign asks for; the model's fit keeps the check.
     - tests/test_spur.py (a line, this sample's dip in both orders, a search that never brackets); the spur bench on that sample's netlist; ref_spur_mismatch in every CI run.
     - Met for the bench: sample 9 reads -64.6 dBc with zero net charge at +8.43 ps (design run on the CI run's netlist). The dip itself is open (pending pfd_mismatch_dip): one sample of ten, not swept. See the note spur-mismatch-charge-dip.
   * - R-1
     - The pfd was the dynamic precharge cell, which loses a ref edge within ~0.5 ns after a reset and gives that cycle a wrong-sign pulse; the event model had no blind time, and the static detector had been left out because the model then missed its agreement row.
     - circuits/pfd.sp is the NAND tri-state PFD of static gates (set gate, output latch and arm latch a side, a pair NAND, a reset NAND with rstb; the reset path's own gates remove the dead zone, 171 ps at tt). The model takes the pfd's reset delay and blind time and the pump's charge per window against the error (both signs, fast and slow tails of the replica loop, checked against held errors: row charge_replay), and the oscillator's control input on its filter; C1 raised to 28.6 pF for the damping (note loop-filter-control-input).
     - tb_pfd (dead zone, reset pulse, blind time); benches/pfd_slide.py over more than +-2 pi at tt, slow, fast; tb_cp_offset; loop bench rows model_agreement at tt, slow, fast in CI and the ff_wcs design run; the bench's overshoot figures.
     - Met. pfd (schematic, design runs of 2026-12-23): reset pulse 276.1 / 385.6 / 204.3 ps, blind time 209.1 / 291.9 / 151.3 ps, dead zone -0.71 / -0.58 / -0.91 ps, slide worst deviation 8.07 / 11.50 / 6.21 %, no edge lost, pfd and pump offset in lock at most 3.14 / 4.08 / 3.47 ps at tt / slow / fast. Loop bench design runs (extracted bank, C1 28.6 pF): model_error_pct 7.32 / 5.71 / 7.81 % and 6.44 % at ff_wcs; overshoot 7.87 / 17.88 / 7.17 / 8.42 ps on transistors against 9.68 / 12.18 / 10.76 / 10.08 ps in the model. Clean-clone CI run of 2026-12-23 on commit 34e85a3: model_error_pct 7.32 / 5.71 / 7.81 %, settle_cycles 11 / 10 / 12, charge_replay 1.50 / 3.03 / 1.79 %. Where the two still differ is in the model's page.
   * - R-2
     - The oscillator does not start at slow on the kit's RF model (gm/G 0.93 in band 15, ~1.04 in band 0); one tail current sets both start-up and swing, and the transient benches cannot see a ring-down on the RF model.
     - Amplitude control (vco_amp): the tail at its largest current until the swing reaches its target, then a loop holds ~0.8 V.
     - vco_start (locked row vco_startup, every band), the VCO bench's growth check on the RF model at slow.
     - Open: the next work. vco_startup is listed unmet in signoff/pending with its best figure (L-1).
   * - R-3
     - Only \|Vds\| of the oscillator's devices is held; the varactors' gate-to-well voltage may reach ~1.7 V with vctrl at the pump's low rail, and the pair's Vgs at fast is printed but not held.
     - Every oscillator device within 1.5 V on \|Vgs\|, \|Vgd\| and \|Vds\| with vctrl at both of the pump's rails.
     - VCO bench rows at three corners.
     - Open: the next work, with the amplitude loop, which sets the swing behind these voltages.
   * - R-4
     - The pump's replica loop and the bias block's V-to-I loop carried phase-margin figures from decks of the single-stage ota. The folded cascode has 20-30 dB more gain, and the replica loop's crossover could sit near the PLL's 10 MHz.
     - None needed for the margins. Command bench loops: each loop broken at its ota's input by a double injection, the pump between pulses at 0.3 V, vdd/2 and vdd - 0.3 V on its bias block's current.
     - Command bench loops, rows replica_margin and bias_margin (at least 45 deg); tests/test_loop_gain.py.
     - Met for the two loops built. Replica loop: phase margin at least 70.0 / 73.6 / 61.9 deg, crossover 32.2-58.8 / 14.9-25.0 / 62.8-116.7 MHz at tt / slow / fast; V-to-I loop: 71.6 / 74.1 / 69.1 deg at 37.1 / 27.3 / 47.6 MHz (``benches/loops.py --local CORNER``, design runs of 2026-12-23, schematic; rows of every CI run, the same figures in the clean-clone CI run of 2026-12-23 on commit 34e85a3). The crossings keep at least 63.5 deg. At slow, ss_bcs and ff_hot the replica crossover lies within 3-30 MHz, just above the PLL's bandwidth. The amplitude loop is not built (next work). The model takes the pump's charge per window with the replica loop's tails, measured at each corner's lock point (model bench) and at the loop bench's preset: a window delivers 7-19 % less charge than the DC currents give, with tails of 3.0 / 10.0 ns at tt, 9.7 / 19.4 ns at slow and 0.8 / 9.4 ns at fast (model bench design runs of 2026-12-23, C1 28.6 pF); the loop bench's overshoots: see R-1.
   * - R-5
     - Every current is vdd / (2 R) with vmid from an rppd divider carrying 10 fF, so supply ripple reaches every current up to the V-to-I loop's 30-46 MHz; supply pushing was never run.
     - vmid filtered with a few pF of cmim; the amplitude loop's target from a voltage that does not follow vdd; supply pushing and a supply-tone spur printed.
     - VCO bench (pushing at each corner) and a supply-tone design run; datasheet.
     - Open: the next work. Supply pushing was not measured.
   * - R-6
     - The open list and this table disagreed with the files: the Kvco-flatness row described a varactor that is not built, B-5 was open here but not in signoff/pending, C-1's figure came from the pump before its re-centring and B-4's spur figures differed from the pending row's.
     - Each corrected: the Kvco-flatness row describes the three segments as built (gates on one node through XRG, wells AC-coupled through cmim, staggered bias), B-5 stands in signoff/pending (spur_ripple_window_ends), C-1 carries the ff_wcs design run on the pump as built, and B-4 the spur bench's figures on the pump as built, now from CI.
     - Reading of signoff/pending against this table and the circuits; the ff_wcs loop bench design run.
     - Met: the rows were corrected by reading each against the files; ff_wcs reads 6.44 % (C-1).
   * - R-7
     - The CI budget of 90 bench-minutes kept the reference-spur rows out of CI, although this host ran the whole CI in 20.5 minutes.
     - signoff runs one job a core; CI aims at 30 minutes, and the sum of the benches' wall times that CI prints stays at most 180 bench-minutes on this host. The spur bench is in signoff/coquel.toml; no row of the specification stays out of CI for time.
     - CI prints each bench's wall time, their sum over both configurations (fault reruns included) and the total.
     - Met: the clean-clone CI run of 2026-12-23 on commit 34e85a3 took 132.6 bench-minutes over 43 runs (the flow and the fault reruns included; the loop bench 42.9, the model bench 23.6, the fault reruns 22.0, the VCO bench 14.9, the spur bench 12.2, the drift bench 9.9) and 1741 s in all. Every row of the specification is judged in it; the spur bench joined it (B-4). The first clean-clone run of the day (112.3 bench-minutes, 1508 s) stopped on spur's mismatch sample 9 (B-10).
   * - R-8
     - The bank's carry step (band 7 to 8) is ~60 % of the others (1.44 counts against 2.1-3.2 at tt), and the bank row (largest step over the mean) cannot show a short step.
     - Print the smallest step ratio in the VCO bench as well; find whether the MSB's off capacitance or its switch bias makes it.
     - VCO bench.
     - Open: the next work.
   * - D-1
     - Datasheet: settling after the handover quoted the loop bench's 100 ps step (12 cycles); supply pushing quoted an unmeasured ~250 MHz/V.
     - Settling from the acquisition runs on transistors; estimate withdrawn.
     - Reading against the model page.
     - Met.

Cases in detail
===============


H-1. The varactor has no range left for drift after the band search
-------------------------------------------------------------------

**The case.** The band search chooses its code with the control held at mid-rail, at the
temperature and supply of that moment, and may leave the varactor up to ~0.86 of a band
step to pull (the plan's Logic, choose). The plan asked the varactor for a reach of only
+-1 step about mid-rail (Blocks, vco_core; Budgets, Tuning range), so ~0.14 step, ~0.15 %
of frequency, was all that was left for the tank to drift while the code is held. The
non-MIM part of the tank (junctions, gates, the bank's off-state switches, the pair)
moves by more than that from -40 C to 125 C and over the supply's +-5 %, and a code kept
through standby wakes at whatever temperature the die has reached. The control would
then leave its window and the loop lose lock. Every row of the specification searches and
locks at one temperature and supply, so none of them would see it.

**What the design does.** The reach the varactor must have is the search's leftover plus
the held-code drift, not +-1 step. The drift is measured, not estimated: the held-code
drift bench runs the oscillator's deck (the VCO bench's loads, divider chain, bias block
and control staircase) at the four ends of temperature (-40, 125 C) and supply (1.14,
1.26 V) for each process corner, lets the band search choose at each end for targets
5 MHz apart over 7.68-8.0 GHz (every band within one tap count of the nearest), and
finds the control voltage that makes the target with that code at each other end. Its
worst margin to the control window, in band steps, is a row of the project's own
configuration (drift_reach, at least 0), judged at tt, slow and fast with the other rows.

Figures of the sign-off run of 2026-12-22 (command bench ``vco_drift``, schematic, the
kit's standard MOS model); the worst over targets, pairs of ends and kept bands:

=========  ==================  ==================  ====================  =====================
corner     worst margin        worst margin        largest pull from     largest drift of a
           (band steps)        (volts)             mid-rail (steps)      held band (steps)
=========  ==================  ==================  ====================  =====================
tt         0.362               0.100               1.01                  0.21
slow (ss)  0.386               0.106               0.87                  0.23
fast (ff)  0.250               0.062               1.08                  0.33
=========  ==================  ==================  ====================  =====================

The pull needed (leftover plus drift) passes one step at tt and fast, which the plan's
+-1 step would not have covered; the varactor reaches at least 1.17, 1.04 and 1.29 steps
either side of mid-rail in every band (VCO bench, same run). The worst case at fast is a
band chosen cold at high supply and run hot at low supply, where the window is narrowest
(0.3 V to 0.84 V).

**Status.** The case held for the plan and is handled in the design: the drift is measured
at every corner and the row drift_reach holds it (met, 0.25 step of margin at the worst
corner). Not covered: mismatch, the kit's RF MOS model, ageing, and a drawn and extracted
bank (the row will run on the extracted bank once it is drawn).

L-11. The divider chain stops at slow devices with fast passives
----------------------------------------------------------------

**The case.** At the ss_bcs crossing (ss, 1.14 V, 125 C, rppd and cap_cmim bcs) the VCO
bench gave no fb edge in bands 0 to 9, with the tank swinging 1.1 V differential. The
second div2_cml was the cause. The rppd corner raises I_R by 22 % against slow while the
loads fall by 18 %, so the latches run at a higher current density with less hold gain,
and the second stage's clock (the first stage's output) is about half the first stage's.
It then oscillates on its own near its clock's rate instead of dividing. A seeded dividing
state decayed into that mode, and a start from balance locked into it.

**What the design does.** div2_cml has 12 um track pairs, 7 um hold pairs and 74 fF
coupling caps at the same currents (design note "div2_cml: the second stage free-runs at
slow devices with fast passives"), and 5.3 kOhm clock bias resistors so that it starts
within ~1 ns of the tank (design note "div2_cml: the first fb edge comes late after a
kicked start"). The divider deck has a start check without a seed, and the divider sweep
runs at every corner and crossing.

**Test.** ``benches/div_fmax.py tb_div2_cml`` at each corner and crossing, seeded and with
``--set seed=0 --set kick=20u``; ``tb_divchain`` (real bias block) at 7.0, 7.84, 8.7 and
9.2 GHz; ``benches/vco.py --local ss_bcs`` and ``--local slow`` (schematic).

**Status.** Met on the schematic at the corners run: the VCO bench divides every band by
32 at ss_bcs and at slow, the seeded sweep reaches at least 9.8 GHz at every corner and
crossing, and the start check divides from 7.0 to 9.4 GHz at every corner and crossing
(dividers page). Not yet rerun with the present design: the VCO bench at tt, fast and
the other crossings.
