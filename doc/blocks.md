# Coquel analog blocks: interfaces and design targets

The contract between the analog leaves: ports, levels, currents and loads that each block
is designed to. The plan behind it is the architecture document (sections "Blocks and
ports" and "Budgets"); the limits are the specification's. Figures marked ~ are design
targets, to be replaced by the measured figure (with the run that made it) in the
datasheet.

## Common rules

- One subcircuit a file, `circuits/NAME.sp`, `.subckt NAME` with the ports in the order
  below. Devices: `sg13_lv_nmos` / `sg13_lv_pmos` (instantiated as `X...`, with w, l, ng
  and explicit `as ad ps pd`: `scripts/junctions.py W NG` prints them), `rppd` (three
  terminals, third is the body: tie to vss), `cap_cmim` (w, l). Minimum L is 0.13 um.
- The reason for each size in a short comment beside the device.
- Estimated wire loads are plain capacitors named `Cw...` with the comment
  `wire estimate`, on the nets that have them (long or shared nets; each tank side).
- No ideal source, switch, delay or amplifier inside a block.
- Supplies `vdd` (1.14-1.26 V) and `vss` (0 V). Logic inputs are CMOS levels.
- `en` pins: high = on. Low stops the block's current (tail off) and leaves its outputs
  at a defined level.

## Bias currents

The bias block makes one R-tracking current, I_R = vmid / R_b, where R_b is an rppd of
the same unit and width as the loop-filter resistor (10 kOhm): I_R ~60 uA at tt,
following only the supply (vdd/2) and the rppd spread (+-10 %). Every `ibias` or `iref`
pin of a block **sinks** I_R from the bias block into a diode-connected nMOS inside the
block (gate and drain on the pin, source on vss); the block mirrors it to what it needs.
The bias block sources each output from its own pMOS mirror leg, with compliance over
0.35 V to vdd - 0.3 V at every corner.

Bias outputs and their users: `iref` -> cp, `ib_vco` -> vco_core, `ib_div1` and
`ib_div2` -> the two div2_cml, `ib_c2c` -> cml2cmos, `ib_buf` -> out_buf.

## Ports and targets

| block | ports (in order) | targets |
|---|---|---|
| coil | p n ct | differential pi model of the tank coil, Q = 10 at 7.84 GHz by series R, substrate shunt per side; the kit has no inductor model, so it is an L-R-C model outside any drawn block |
| vco_core | vdd vss outp outn vctrl ibias en | nMOS cross-coupled pair, nMOS tail (mirrored from ibias, degenerated; ~9 mA at tt as built: the 0.5 nH coil that raises the fixed MIM's share needs it, see the oscillator's design page), centre tap at vdd through the coil. Fixed cap_cmim >= 55 % of the tank at mid-band. Inversion-mode pMOS varactor, AC-coupled through cmim, well and S/D biased through rppd from a replica of mid-rail + |Vtp| so its C-V transition sits at mid-rail; 2-3 segments at staggered bias. Higher vctrl, higher frequency. Reach >= +-1 bank step around mid-rail at every corner (~2.4 steps at tt), plus the drift of temperature and supply at a held code (see "Held code" below). Kvco ~300-375 MHz/V at mid-rail planned (380-394 MHz/V at bands 7/8 at tt as built). f = 7.84 GHz at code 7/8 and vctrl = vdd/2 at tt |
| vco_bank | p n vdd vss b0 b1 b2 b3 | 4-bit binary bank, LSB ~1.1 % of frequency; each bit cmim - nMOS switch - cmim between p and n, switch nodes biased through rppd; code up (bit high = switch on) -> frequency down |
| div2_cml | vdd vss inp inn outp outn ibias en | static CML /2, input AC-coupled through cmim with an rppd bias (both instances); load on the tank <= ~15 fF a side; divides every frequency the VCO makes at every corner: at least 8.5 GHz at slow, and the fast corner's top band (~9.2 GHz) at fast. Tail from I_R, rppd loads (swing = I*R follows the supply only). Output drives the next div2_cml (or cml2cmos) |
| cml2cmos | vdd vss inp inn out ibias en | CML 1.9-2.3 GHz in, rail-to-rail out, duty 50 +- 5 %, drives div8_tspc's clk |
| div8_tspc | vdd vss clk out rstb | three TSPC /2, good to 2.2 GHz at slow (2.4 GHz at fast); rstb low holds it in reset (out low) and restarts it on release; out (fb) drives pfd fb and the tap div4_tspc clk |
| div4_tspc | vdd vss clk out rstb | two TSPC /2; tap (fvco/128, clocked by fb) and logic clock (ref/4, clocked by ref_buf out) |
| ref_buf | vdd vss in out | two inverters squaring the 240-250 MHz reference from a 50-ohm source with ~30 ps edges; drives pfd ref and div4_tspc clk |
| pfd | vdd vss ref fb rstb up upb dn dnb | NAND tri-state PFD on rising edges; the gates of its reset path (~171 ps at tt, no separate delay element) remove the dead zone; rstb low forces up = dn = 0 (upb = dnb = 1) |
| cp | vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid | current-steering pump, cascoded; Icp = Icp0 (1 + 0.066 b1 + 0.135 b2 + 0.28 b3), Icp0 ~360 uA (6 I_R); replica ota holds the dump node at vctrl so up = dn within 5 % over 0.3 V to vdd - 0.3 V at slow and fast, droop < 5 % at the ends; hold high stops the pump and ties out to vmid through a transmission gate |
| ota | vdd vss inp inn out ibias | complementary input pair, common mode 0.3 V to vdd - 0.3 V; the pump's replica amplifier and the bias block's V-to-I |
| lpf | vctrl vss | R ~10 k rppd in series with C1 ~28.6 pF (cmim, MIM.g caps one device at 5625 um2, so four devices), C2 ~0.75 pF across; the oscillator's control input (~2 k into ~0.4 pF) loads vctrl beside it |
| vwin | vdd vss vctrl vlo vhi | two small comparators: vlo high when vctrl < 0.3 V, vhi high when vctrl > vdd - 0.3 V; gate-only load on vctrl |
| bias | vdd vss en iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid | beta multiplier with start-up; vmid = vdd/2 from an rppd divider (alive while en is low: standby holds vctrl there); the ota forces vmid across R_b and its current is mirrored to the outputs |
| out_buf | vdd vss inp inn outp outn ibias en | CML pre-driver and driver into 200 fF per side, ~10-12 mW; light load on the tank (<= ~10 fF a side) |
| pll_analog | (top, not a leaf) | instantiates all of the above; decks .include it |

## Frequency plan and loop

fvco = 32 fref = 7.68-8.0 GHz; /2 3.84-4.0 GHz; /4 1.92-2.0 GHz (CMOS after cml2cmos);
/32 = fb to the pfd; tap = fb/4 = fvco/128. Loop: N = 32, Kvco ~300-375 MHz/V at
mid-rail, Icp ~400 uA, R ~10 k, C1 ~28.6 pF, C2 ~0.75 pF (with the gates' ~0.4 pF, ~C1/25); closed-loop bandwidth ~7-11 MHz.

## Held code

A band search chooses its code at one temperature and supply; the loop must then stay
inside the control window (0.3 V to vdd - 0.3 V) while temperature runs end to end and
the supply moves within +-5 %. The varactor's reach on each side of mid-rail must
therefore cover the search's worst leftover (~0.86 step) plus the drift at a held code,
measured by the VCO bench's held-code run (code fixed, temperature and supply swept end
to end, the control voltage for the target frequency tracked in steps).

## Corners

tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, res and cap wcs), fast (ff, 1.26 V,
-40 C, res and cap bcs). The crossings run once outside CI: slow and cold (ss, 1.14 V,
-40 C, res and cap wcs), fast and hot at low supply (ff, 1.14 V, 125 C, res and cap bcs),
and passives against transistors (ss, 1.14 V, 125 C with res and cap bcs; ff, 1.26 V,
-40 C with res and cap wcs). The crossings page (Crossing corners) gives
every block deck, the VCO bench and the closed loop at ss_cold, ff_hot, ss_bcs and ff_wcs,
with the runs that made them.
