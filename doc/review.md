# Coquel review table

Each finding of the architecture's design review (DR-1 to DR-8), the test or run in this
project that covers it, and its status. "Not built" means the part that would carry the
test does not exist yet; such findings also stand in signoff/pending. Every figure names
its run and says whether it comes from the schematic or the model; nothing here is from
an extracted layout yet.

| # | finding (short) | test or run in this project | status |
|---|---|---|---|
| DR-1 | the search leaves the varactor up to ~0.86 step; its reach must be >= +-1 step at every corner, and (second review) cover the drift at a held code too | reach part: the VCO bench (`vco`, every corner in CI) prints reach_up_steps_bK and reach_dn_steps_bK for every band and reach_min_steps; held-code drift: the command bench `vco_drift` (every corner in CI), held to the project's row drift_reach. Search part: the model's lock from reset over 11 references | reach met on the schematic: reach_min_steps 1.17 / 1.04 / 1.29 (tt / slow / fast, sign-off run); the reach covers the leftover plus the held-code drift with 0.36 / 0.39 / 0.25 step to spare (drift_reach, sign-off run); search and model part not built (the logic and the model come next) |
| DR-2 | a pMOS varactor with its well on the tank turns near vdd - \|Vtp\|, not mid-rail | the VCO bench prints v_kvco_peak_bK (control voltage of peak Kvco) and the reach either side for every band at every corner | met on the schematic: Kvco peaks at 0.60-0.61 V at tt (mid-rail 0.60), 0.55-0.59 V at slow (0.57), 0.66 V at fast (0.63), with reach either side in every band (vco bench, the oscillator's design page) |
| DR-3 | loop gain spreads past the 2.12x window | the model's bandwidth and peaking per band at mid-rail and both ends of the lock region, every corner | not built (the model comes next); R-tracking currents are built (bias page), and the pump's three legs (pump page) |
| DR-4 | the divider must divide every frequency the VCO can make (>= 8.5 GHz at slow) | the VCO bench counts fb against tank cycles at the top of every band at every corner (div_ok_bK, div_ratio_min); the divider deck tb_div2_cml prints its highest input frequency at slow (run outside CI, dividers page) | met on the schematic: every band at every corner divides by 32 at its top (div_ratio 32.02-32.14, sign-off run); div2_cml's highest input frequency at slow is 9.8 GHz with the sizes that also divide at ss_bcs (dividers page; the VCO bench is rerun with them at slow and ss_bcs only) |
| DR-5 | the replica amplifier loses gain over half the window; up and dn differ by 10-30 % | the pump deck tb_cp sweeps vctrl over the window at slow and fast and prints the worst up/dn mismatch and droop (run outside CI, pump page) | met on the schematic with the reworked pump: mismatch at most 0.48 % (fast), droop at most -4.41 % (slow, at vdd - 0.3 V), at tt, slow, fast and both crossings (tb_cp, pump page); the pump and pfd's static offset in lock at most 4.78 ps at the three corners, 5.53 ps at the ss_cold crossing (tb_cp_offset, pump page; the crossings with the first oscillator's vctrl stand-in) |
| DR-6 | search end cases: code 0, reference past band 15, railed loop | cocotb cases on the model | not built (the logic and the model come next); the vwin comparators it relies on are built (bias page) |
| DR-7 | benches too slow for CI | CI prints each bench's run time (vco_wall_s, bench_wall_s and loop_wall_s figures, and the bench times CI prints); budgets vco 4, loop 14 minutes a corner | measured in CI's sign-off run with nine benches on eight cores: vco 3.7-4.1 min a corner (fast 4.1 min, over its 4 min budget under that load; 4.0 min in the clean-clone run before it), loop 9.6-10.2 min a corner (8.0-8.3 min closed-loop pass, inside 14), vco_drift 7.8-8.3 min (no budget); the whole spec part 723 s; the vco budget is not met at fast |
| DR-8 | the PFD latches UP during standby | the PFD deck tb_pfd shows both outputs low while rstb is low with edges arriving (pump page); the model's relock from standby with the pfd state at wake | pfd part met on the schematic: with rstb low and edges arriving, up and dn stay below 1 mV and upb/dnb within 0.25 mV of vdd at tt, slow, fast and both crossings (tb_pfd, pump page); model part not built |
