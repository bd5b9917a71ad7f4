# logic flow: stale results after a settings change

**Run.** `make -f $FLOW_HOME/Makefile ... finish` again, after the core margin was
changed in `flow/config.mk` (note "logic flow: power rings").

**What it showed.** The power step failed with the same PDN-0351 figures as before,
although the margin had changed.

**Cause.** The flow's Makefile rebuilds a step when its input files change, but it does
not track the design's settings. The floorplan made with the old margin was still in the
results folder, so make did not run it again.

**Fix.** `flow/run.sh` removes the logs, objects, reports and results folders before
every run, so each run of `make flow` and of the flow bench starts from synthesis.
