# Model: phase integral over a large control swing

**Run.** The plant on the synthetic parameters, locked after a search, the same 4 us run
taken in one call and in 37 calls (`tests/test_plant.py`, model). The tap edges differed by
up to 0.9 ps from 3.38 us on, during the pull-in after the pfd's release. The relock time
of band 7 at 0.43 V moved from 1.081 us to 1.048 us once fixed.

**Cause.** Two things made the result depend on where an interval was cut. The pump's
current was taken at the vctrl of each piece's start, so a cut changed the current. And a
piece could last up to half the filter's time constant (3.6 ns), while during a long up or
dn pulse vctrl moves by up to ~0.5 V a nanosecond across C2. Three-point quadrature over a
swing that crosses many table points, or the rail, is not accurate.

**Fix.** The pump's current is taken when the pfd's state changes and held until the next
change. A piece is cut so that vctrl moves at most 20 mV across it. The two runs now agree
within 0.2 fs, and cutting the 20 mV to 1 mV moves the relock time by 0.12 ps.
