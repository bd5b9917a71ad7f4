# vco_bank: the inverters' pMOS implants sat too close for DRC

**Run.** `signoff run signoff/bank.toml --only drc,lvs,pex` on the first drawing of the
bank (layout/vco_bank.py, build/gds/vco_bank.gds).

**What it showed.** LVS matched and extraction ran, but the kit's DRC deck gave three
pSD.b errors (pSD space at least 0.31 um), one between each pair of neighbouring
inverter pMOS.

**Cause.** Each sg13_lv_pmos PCell draws its own pSD, 0.18 um beyond its active on
either side. The inverters are placed at a pitch of 1.32 um, which keeps their gate and
drain contacts in line with their spine lines, so the pSD shapes of two neighbours were
only 0.15 um apart.

**Fix.** One pSD rectangle is drawn over the four pMOS, from the first device's implant
edge to the last one's, so the implants merge into one region. The pitch and the spine
stay as they were. DRC then reports no violation, and LVS still matches.
