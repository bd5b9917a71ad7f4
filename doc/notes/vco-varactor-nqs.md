# vco_core: varactor length and the kit's RF (NQS) model

**Run.** Small-signal C-V and Q of sg13_lv_pmos in inversion mode (S/D/B tied) at 8 GHz,
tt, L = 0.13-0.5 um, standard model and RF model (rfmode=1, pre_layout=0); then the
oscillator at slow, code 15, with the varactors on the RF model (schematic).

**What it showed.** The standard model gives Q in the thousands at any L; the RF model,
whose non-quasi-static channel charges the gate through the channel, gives Q ~3-6 at
L = 0.3 um, ~10-25 at 0.2 um and ~45-60 at 0.15 um (C ratio 3.1, 2.1 and 1.6). With
L = 0.3 um on the RF model, band 15 at slow did not start.

**Cause.** At 8 GHz the channel of a 0.3 um pMOS cannot follow: its charge lags the gate.

**Fix.** L = 0.2 um (Q ~10-25 on the RF model at a C ratio of ~2.1); with it band 15 at
slow starts on the RF model (growth time constant ~3.5 ns). The committed netlist uses
the standard model: the RF model's NQS nodes double the oscillator's simulation time and
put the VCO bench past its 4-minute budget (~13 s a band becomes ~25 s). On the final
design, design runs of the oscillator with the varactors and the pair on the RF model
(schematic) give, against the standard model: band 15 at slow starts (growth time
constant ~2.9 ns); at tt, code 7, the swing is 11 % lower (0.86 V against 0.96 V
differential), the frequency 2.2 % higher, Kvco at mid-rail ~7 % higher, and the fixed
MIM's share at code 8 ~3 points higher (46.5 % against 43.7 %).
