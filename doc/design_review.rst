Design review: cases that held for the plan
===========================================

Cases found in a second review of the plan (the architecture and the specification),
each written here in the project's words with the run that showed it and what the design
does about it. A case that did not hold for the plan is not entered.

1. The varactor has no range left for drift after the band search
-----------------------------------------------------------------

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

2. The divider chain stops at slow devices with fast passives
-------------------------------------------------------------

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
