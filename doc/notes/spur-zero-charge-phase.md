# spur bench: the zero-charge phase from one pfd_lock run missed by hundreds of ps

**Run.** The spur bench at tt, slow and fast (schematic) with the pump's up switch to out
ten times too wide (the bench's fault, design runs).

**What it showed.** pfd_lock, run with fb 5 ps either side of ref, put the zero of net
charge at +212 ps (tt), +134 ps (slow) and +166 ps (fast). In the free-running ripple
deck vctrl then walked far from the lock point. Rerun about its own estimate, the
estimate moved to +328, +198, +254 and +243 ps at tt and did not settle in six runs.

**Cause.** The net charge is linear in the phase only near a run's centre. Near zero the
secant mixes the up and dn currents and the switch edges. The rerun's short windows
(10 and 8 cycles) also leave the replica loop moving, so each secant carries some noise.

**Fix.** pfd_lock takes a centre. The bench reruns it about each estimate until the
estimate lies within 10 ps of its centre, and once the points taken bracket the zero it
takes the next centre from the nearest bracket and stops when that bracket is 20 ps or
less. The faulty pump then lands at +245 ps (tt), +267 ps (slow) and +187 ps (fast) in
three to five runs. On the pump as built the first run is within 10 ps, so the bench
runs it once.
