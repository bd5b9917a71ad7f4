* div2_cml: static CML divide-by-2
.subckt div2_cml vdd vss inp inn outp outn ibias en

* mirror I_R and decode en
XMD ibias ibias vss vss sg13_lv_nmos w=0.889u l=0.13u ng=1 as=0.3023p ad=0.3023p ps=2.458u pd=2.458u    $ I_R diode; W = Wck/4.5, so each clock device carries 4.5 I_R at balance
XMEN ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ en low takes I_R at ~20 mV: the clock devices, and so every latch current, stop
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* couple the clock in and bias its gates from MD
XCCP inp ckp cap_cmim w=7u l=7u    $ 74 fF, ~4x the clock gate: ~80 % of the input reaches it; the source sees ~14 fF at tt
XCCN inn ckn cap_cmim w=7u l=7u
XRBP ckp ibias vss rppd w=0.5u l=10u    $ 5.3 kOhm, no DC current: the bias settles in ~0.5 ns after a start, so the second stage divides within ~1 ns
XRBN ckn ibias vss rppd w=0.5u l=10u
CwIP inp vss 1.5f    $ wire estimate
CwIN inn vss 1.5f

* master latch, tracks the inverted slave output while ckp is high
* The clock devices are the latch tails, with no source under them: a third level leaves
* the pairs no headroom at 1.14 V and 125 C.
XMCT aM ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ its gate is the tank's load
XMCH hM ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMDP mn outn aM vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u    $ ~10 uA/um: low Vgs lifts aM to ~0.28 V at slow, so the clock device leaves deep triode and steers on a small clock
XMDN mp outp aM vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMLP mn mp hM vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u    $ 7 um, not less: with a weaker hold the second stage can start free-running at ss_bcs and stay there
XMLN mp mn hM vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XRMP vdd mp vss rppd w=1u l=5.36u    $ 1458 Ohm: 0.34 V a side at balance at tt
XRMN vdd mn vss rppd w=1u l=5.36u
CwMP mp vss 1.5f    $ wire estimate
CwMN mn vss 1.5f

* slave latch, tracks the master while ckn is high
XSCT aS ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSCH hS ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSDP outn mp aS vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XSDN outp mn aS vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XSLP outn outp hS vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XSLN outp outn hS vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XRSP vdd outp vss rppd w=1u l=5.36u
XRSN vdd outn vss rppd w=1u l=5.36u
CwSP outp vss 1.5f    $ wire estimate
CwSN outn vss 1.5f
.ends div2_cml
