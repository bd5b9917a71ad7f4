# logic flow: power rings

**Run.** `flow/run.sh` on the first settings (CORE_UTILIZATION 40, CORE_MARGIN 10 um).

**What it showed.** The floorplan's power step stopped with PDN-0351: the rings did not
fit inside the die by 6.42 um in x and 5.16 um in y.

**Cause.** The platform's grid puts two 5 um TopMetal rings 2 um apart, 4.5 um outside
the core. They need the platform's 17.5 um between core and die, and the 10 um margin,
chosen for a smaller die, left too little room.

**Fix.** `flow/config.mk` no longer sets CORE_MARGIN, so the platform's 17.5 um holds.
The floorplan, power grid and every later step then ran.
