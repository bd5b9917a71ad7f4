# Model: a reference edge lost after each fb edge

**Run.** The event loop's phase step on the synthetic parameters (band 7 at 0.6 V, +100 ps,
`coquel.event_loop.phase_step`, model). The error fell from +100 ps to -2.3 ps in ten
cycles and then jumped to -56, -110 and -173 ps before it recovered, while the -100 ps
step settled cleanly.

**Cause.** An fb edge that completed the pfd's pair scheduled its reset, but the interval
kept running to the next reference edge, past the reset's time. Both outputs stayed on,
and the pfd ignored that reference edge because it was still waiting for its reset. One
reference edge was lost each time the error changed sign.

**Fix.** The advance stops at every fb edge, so the next event is chosen again with the
new reset in view. The two steps are now mirror images to 0.2 ps, and the linear-response
test holds the event loop within 0.01 % of the step.
