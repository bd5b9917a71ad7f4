# div2_cml: the second stage free-runs at slow devices with fast passives

**Run.** The VCO bench at the ss_bcs crossing (ss, 1.14 V, 125 C, res/cap bcs) gave no fb
edge in bands 0 to 9. `benches/div_fmax.py tb_div2_cml --corner ss_bcs --ghz 6.8:10:0.4`
with the former sizes (schematic) then failed at every point: the first stage divided,
the second read a ratio of 0.88 to 1.17 with 280-400 mV of differential swing. The same
sweep with res wcs or typ (ss, 125 C) divided at 8 GHz, with res bcs and cap wcs it did not.

**Cause.** The rppd corner. At bcs the sheet resistance is 18 % below wcs, so I_R is 22 %
higher (62 against 51 uA) and the loads are 18 % lower. The swing I R stays put, but every
latch device runs at a higher current density: the hold pair's gm R at balance fell from
1.40 (slow) to 1.29, and the clock devices, which are the latch tails, sat deeper in triode
(drain at 0.21 V), so a given clock steered less current. The second stage's clock is the
first stage's output through the coupling cap, about 0.15 V peak at its gates for an 8 GHz
input, against 0.26 V for the first stage from the tank. With that clock the second
stage's two latches never switch fully, and their loop oscillates on its own near its
clock's rate (3.6 GHz at 8 GHz in). The clock does not pull that mode into division, and
cml2cmos gets no full-swing edge. A seeded dividing state decayed into it within 2 ns.

Once the seed was made to hold, a second hazard showed. Started from balance (no seed,
a 0.4 fC kick into each output, as noise would start it), the second stage locked into
the same free-running mode at ss_bcs for hold pairs up to 6.5 um, although a seeded run
divided. A real start, where the tank grows from noise, is the unseeded case. In the VCO
bench band 11 fell into the mode after the kick that starts the tank.

**Fix.** Three sizes in div2_cml, with the same currents.
- Track pairs 5 to 12 um: their lower Vgs lifts the tail node to 0.28 V, so the clock
  devices leave deep triode and steer on a small clock.
- Hold pairs 5 to 7 um: gm R ~1.5 at balance at ss_bcs. At 6 and 6.5 um the unseeded start
  failed at ss_bcs, and at 7.5 um fmax at slow fell further.
- Coupling caps 46 to 74 fF: ~80 % of the clock reaches the gates in both stages.

The start check (`div_fmax.py tb_div2_cml --set seed=0 --set kick=20u`) then divided
from 7.0 to 9.4 GHz at ss_bcs, and the seeded sweep reached 10.4 GHz there. The stronger
hold lowers the first stage's own oscillation frequency: with 21 kOhm clock bias
resistors fmax at slow was 9.0 GHz. The 5.3 kOhm resistors that a later fix brought in
(design note "div2_cml: the first fb edge comes late after a kicked start") raised it to
9.8 GHz. The design page has the figures of the present sizes.
