# Coquel review table

Each finding of the architecture's design review (DR-1 to DR-8), the test or run in this
project that covers it, and its status. "Not built" means the part that would carry the
test does not exist yet; such findings also stand in signoff/pending. Every figure names
its run and says whether it comes from the schematic or the model; nothing here is from
an extracted layout yet.

| # | finding (short) | test or run in this project | status |
|---|---|---|---|
| DR-1 | the search leaves the varactor up to ~0.86 step; its reach must be >= +-1 step at every corner | reach part: the VCO bench (`vco`, every corner in CI) prints reach_up_steps_bK and reach_dn_steps_bK for every band and reach_min_steps; held-code drift: benches/vco_drift.py (outside CI, recorded in the oscillator's design page). Search part: the model's lock from reset over 11 references | REACH_STATUS; search and model part not built (the logic and the model come next) |
| DR-2 | a pMOS varactor with its well on the tank turns near vdd - \|Vtp\|, not mid-rail | the VCO bench prints v_kvco_peak_bK (control voltage of peak Kvco) and the reach either side for every band at every corner | DR2_STATUS |
| DR-3 | loop gain spreads past the 2.12x window | the model's bandwidth and peaking per band at mid-rail and both ends of the lock region, every corner | not built (the model comes next); R-tracking currents are built (bias page), and the pump's three legs (pump page) |
| DR-4 | the divider must divide every frequency the VCO can make (>= 8.5 GHz at slow) | the VCO bench counts fb against tank cycles at the top of every band at every corner (div_ok_bK, div_ratio_min); the divider deck tb_div2_cml prints its highest input frequency at slow (run outside CI, dividers page) | DR4_STATUS |
| DR-5 | the replica amplifier loses gain over half the window; up and dn differ by 10-30 % | the pump deck tb_cp sweeps vctrl over the window at slow and fast and prints the worst up/dn mismatch and droop (run outside CI, pump page) | DR5_STATUS |
| DR-6 | search end cases: code 0, reference past band 15, railed loop | cocotb cases on the model | not built (the logic and the model come next); the vwin comparators it relies on are built (bias page) |
| DR-7 | benches too slow for CI | CI prints each bench's run time (vco_wall_s, bench_wall_s and loop_wall_s figures, and the bench times CI prints); budgets vco 4, loop 14 minutes a corner | DR7_STATUS |
| DR-8 | the PFD latches UP during standby | the PFD deck tb_pfd shows both outputs low while rstb is low with edges arriving (pump page); the model's relock from standby with the pfd state at wake | pfd part DR8_STATUS; model part not built |
