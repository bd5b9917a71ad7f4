# vco_core: slow-corner start-up on the kit's RF model

**Run.** The oscillator as in the vco bench's deck (core, bank, coil, the first div2_cml
and out_buf) at slow (ss, 1.14 V, 125 C, R/C wcs; schematic), vctrl at mid-rail, with the
varactors and the pair on the kit's RF model (rfmode=1): the tank's small-signal
admittance with the tail on and off (gm/G), and a 25 mV kick watched for 12 ns. Design:
0.5 nH coil, pair 2 x 36 um, six 40 um varactors, bank bias rppd scaled 1/2^k.

**What it showed.** gm/G = 0.95 at code 15, 0.97 at code 7, 1.00 at code 8, 1.04 at code
0 (standard model: 1.13 at code 15); the kick decayed at codes 7 and 15. At tt, code 15,
the oscillator started at once. The first design (88 um of varactor, 20 kOhm bank bias
rppd) reads gm/G = 1.00 at slow code 15 on the RF model and its kick grows.

**Cause.** Two losses that the standard model does not show or that the redesign added.
(1) The RF model's non-quasi-static channel gives the 0.2 um varactor a Q of ~10-25; with
240 um of varactor (for one step of reach at slow band 0 and a fixed MIM share of 55 %),
it adds ~0.8 mS to a tank loss of ~6.7 mS at slow; the pair on the RF model gives ~7 %
less gm/G (1.13 to 1.05 with only the pair on it). (2) The bank's bias rppd, scaled 1/2^k so that band 0 swings no more than
band 15, add at codes 0-7 about the loss that band 15 has from its on switches: at code 7
they cost ~0.8 mS (gm/G on the RF model 0.97 with them, 1.09 with 20 kOhm rppd).

**Fix.** Not made; the design stands on the standard model, and the figures in the
oscillator's design page say so. Each way out costs another requirement (design runs,
slow, schematic): 20 kOhm bank rppd restore the low bands' margin but raise the swing at
band 0 and cut its reach to ~0.85 step (rppd 3x: gm/G 1.04 at code 7 on the RF model,
reach 0.85 step at slow band 0); a wider pair or more tail current costs ~1 fF of tank at
fast, ~0.13 point of the fixed MIM's share, for each 1 % of gm/G; fewer, wider fingers
(pair 6 um, varactor 5 um) raise gm/G on the RF model from 0.95 to 1.02 at code 15 for
~4.6 fF more tank at tt. A
coil of higher Q than the Q = 10 the interface page fixes would relieve all three.
