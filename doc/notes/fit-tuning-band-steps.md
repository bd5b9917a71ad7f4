# model fit: the bank's code cannot step inside one tuning transient

**Run.** The model bench's tuning part at tt (schematic), written first as one transient
for all 16 bands: the code stepped at each end of the control's sweep, 0.4 ns after the
step the next sweep began.

**What it showed.** The run read band 0's curve where band 8 should have been
(8.33-8.71 GHz over the control range), and band 8's own frequency fell for several
nanoseconds after the step.

**Cause.** A bit's switch nodes x and y are biased through rppd from the bank's own
minimum-size inverter. When bit 3 turns on, that inverter must pull the two 321 fF cmim
plates and the 86 um switch's junctions from vdd to vss through 0.42 kOhm; its 0.3 um
nMOS does so in ~8 ns. The bank is right for the band search, which waits 16 logic
cycles after a code change, but a tuning run cannot wait that long for each code.

**Fix.** One transient a band, all 16 in one ngspice session (`alter` of the bit
sources, then `tran`, `reset` between runs so that each starts from its own operating
point at its own code). The session saves ngspice's start-up for every band after the
first.
