* div2_cml: static CML divide-by-2 of Coquel (both /2 stages use this cell).
* Two CML latches in a loop: the master tracks the inverted slave output while ckp is
* high, the slave tracks the master while ckn is high. The input is AC-coupled through
* cap_cmim (top plate on the input) and the clock gates are biased through rppd from the
* block's own bias diode MD, so the cell takes the tank (DC at vdd) or the first stage's
* outputs alike.
* The clock transistors are the latches' tails: at balance each one mirrors 4.5 I_R from
* MD, so the tail current follows the R-tracking I_R and the swing I*R follows the supply
* (rppd loads track the bias block's rppd); the clock peaks add to the current, so the
* tracking is within -10 % / +3 % at the corners. There is no tail source under the clock
* devices: at 1.14 V and 125 C a third level leaves no headroom for the latch pair
* (design note 'div2_cml: a tail source under the clock pair').
* en low pulls MD's node to vss: the clock devices and so every latch current stop, and
* both outputs sit at vdd.
* A simulation without noise keeps the balanced operating point: benches seed the master
* (.ic on mp/mn), as a real divider is seeded by its own noise.
* Ports: vdd vss inp inn outp outn ibias en
.subckt div2_cml vdd vss inp inn outp outn ibias en

* bias
XMD ibias ibias vss vss sg13_lv_nmos w=0.889u l=0.13u ng=1 as=0.3023p ad=0.3023p ps=2.458u pd=2.458u    $ I_R diode; W = Wck/4.5 at the clock devices' L: each carries 4.5 I_R (270 uA) at balance
XMEN ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ en low: takes I_R at ~20 mV (tt), so the clock devices (the tails) are off
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ enb inverter (static, minimum size)
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ enb inverter

* input coupling: the source sees Cc in series with the clock gate, ~12 fF a side
XCCP inp ckp cap_cmim w=5.5u l=5.5u    $ 46 fF, ~3x the clock gate (~16 fF with its Miller part): ~75 % of the input reaches it
XCCN inn ckn cap_cmim w=5.5u l=5.5u    $ as XCCP
XRBP ckp ibias vss rppd w=0.5u l=40u    $ 21 kOhm to the bias diode: high-pass corner ~124 MHz; no DC current
XRBN ckn ibias vss rppd w=0.5u l=40u    $ as XRBP
CwIP inp vss 1.5f    $ wire estimate: local input route and cmim plate
CwIN inn vss 1.5f    $ wire estimate

* master latch: tracks the inverted slave output while ckp is high
XMCT aM ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ clock device = tail of the track pair (4.5 I_R at balance); its gate is the load the source sees
XMCH hM ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ clock device = tail of the hold pair, matched to the track one
XMDP mn outn aM vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ track pair: ~25 uA/um at balance, Vgs ~0.63 V, so the clock devices keep ~0.22 V of drain at slow
XMDN mp outp aM vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ track pair
XMLP mn mp hM vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ hold pair: gm*R = 1.4 at balance at slow (1.6 tt), so the latch holds at any clock rate (static)
XMLN mp mn hM vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ hold pair
XRMP vdd mp vss rppd w=1u l=5.36u    $ 1458 Ohm load: 0.34 V a side at balance at tt (4.5 I_R * R = 0.39 V less the clock devices' triode loss)
XRMN vdd mn vss rppd w=1u l=5.36u    $ as XRMP
CwMP mp vss 1.5f    $ wire estimate: master to slave, local
CwMN mn vss 1.5f    $ wire estimate

* slave latch: tracks the master while ckn is high
XSCT aS ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ as XMCT
XSCH hS ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ as XMCH
XSDP outn mp aS vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ as XMDP
XSDN outp mn aS vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ track pair
XSLP outn outp hS vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ as XMLP
XSLN outp outn hS vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u    $ hold pair
XRSP vdd outp vss rppd w=1u l=5.36u    $ as XRMP
XRSN vdd outn vss rppd w=1u l=5.36u    $ as XRMP
CwSP outp vss 1.5f    $ wire estimate: output, local (the route to the next block is the top's)
CwSN outn vss 1.5f    $ wire estimate
.ends div2_cml
