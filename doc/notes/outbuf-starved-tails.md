# out_buf: starved tails in the AC-coupled two-stage buffer

**Run.** tb_out_buf at tt (schematic), first version: two CML stages; input AC-coupled
through 100 fF cap_cmim with 20 kOhm rppd to vb = 0.75 vdd; a 3 um input pair on a 2 mA
tail; a 24 um driver on 6.6 mA; en as a 2 um nMOS in series between ibias and the mirror
diode.

**What it showed.** 0.25 V pp differential at 7.84 GHz into 200 fF, with the driver tail
at 4.25 mA and the pre-driver tail at 0.73 mA instead of 6.6 and 2.0 mA.

**Cause.** The 3 um pair needed Vgs ~0.82 V even at the 0.73 mA it got. With its gates
at 0.9 V that left its tail 81 mV of Vds, deep in triode. The series enable switch, with
its source at the diode's ~0.54 V, dropped 0.55 V: ibias sat at 1.09 V, past the bias
leg's compliance (vdd - 0.3 V), and the diode got 42 uA instead of 60 uA.

**Fix.** The input stage sits straight on the tank, whose DC is vdd, so its tail keeps
~0.3 V. en became a pull-down on ibias (the bias leg's current goes to vss, and every
tail is off). The pre-driver became two stages tapered ~3x, so that a 3.5 um input pair
needs only ~1 mA.
