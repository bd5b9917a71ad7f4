# model fit: the dividers' noise at a frozen switching bias was unphysical

**Run.** .noise of each divider cell and of ref_buf at tt (schematic), the cell's input
at its crossing level (the two CML inputs equal; ref_buf's input where its output sits at
mid-rail) and the output left free.

**What it showed.** The integrated output noise read 35 mV rms for div2_cml, 190 mV for
cml2cmos and 185 mV for ref_buf: edge jitters of picoseconds.

**Cause.** At those operating points the circuits are not what an edge sees. A CML latch
with both clock phases half on has its hold pair's loop gain above one, so its small-signal
model is unstable and its low-frequency noise is amplified; a chain of inverters all at
their trip points multiplies the first stage's noise by the DC gain of the rest, where a
real edge passes through each stage in turn.

**Fix.** Each cell's output is held at its crossing level with the inputs at the levels
they have at that instant of the divider-chain transient, and only the cell's own devices
on the output net count. The held current's noise over the time the edge takes to reach
the crossing, over the node's whole capacitance (cell and load, from .ac) times the slew,
gives each edge's jitter: 49-145 fs for the chain's stages and 50 fs for ref_buf at tt
(model bench, schematic).
The internal stages of div8_tspc and ref_buf's first inverter are not counted.
