# spur bench: the Kvco staircase did not reach every target of its band

**Run.** The spur bench at fast (schematic), design run, with the oscillator's staircase
at mid-rail +- 0.27 V.

**What it showed.** The bench printed a lock point of 8.020 GHz in band 8, above the
8.0 GHz end of the target range.

**Cause.** Band 8 can be kept for 7.98-8.0 GHz at fast (the counter's rounding of one count
included), which needs vctrl ~0.15-0.2 V below mid-rail. The staircase's curve did not
reach that far. The span of targets was then clipped to the curve's lowest frequency,
which lay above the span, and the targets were taken from that reversed span.

**Fix.** The staircase spans mid-rail +- 0.33 V, and the bench fails when a band's curve
ends inside the control window short of a target the band can be kept for.
