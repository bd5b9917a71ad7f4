* cml2cmos: CML (the second /2's outputs, 1.7-2.3 GHz) to a rail-to-rail clock for the
* TSPC /8, duty 50 +- 5 %.
* A differential pair with a pMOS mirror load turns the CML pair into one nearly
* rail-to-rail node a. a is AC-coupled (cap_cmim) into a NAND gate whose output c feeds
* back to its input b through a high-value rppd: b sits at the gate's own trip point, and
* since no DC current flows in the rppd the mean of c equals the mean of b, which pulls
* c's duty towards 50 %: a trip point 0.1 V off mid-rail moves the duty ~3 %, where a
* DC-coupled gate on the same swing would move it ~6 %. The pull-down width sets
* the remainder so that out lands at 50 % at tt. The output inverter drives the /8's
* clock.
* en low: MEN pulls the bias diode to vss (tail off) and the NAND holds c high, b follows
* c through the rppd, out is low; no current flows.
* Ports: vdd vss inp inn out ibias en
.subckt cml2cmos vdd vss inp inn out ibias en

* bias and enable
XMD ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ I_R diode; L = 0.26 um like the tail for a better mirror
XMEN ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ en low: bias node to vss, tail off
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ enb inverter (static, minimum size)
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ enb inverter

* differential pair with mirror load
XMT t ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ tail: 4 I_R (240 uA at tt)
XM1 d1 inp t vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ input pair: switches fully on the 0.9-1.5 V pp differential CML swing; 4 um keeps the /2's load light
XM2 a inn t vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ input pair
XM3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ mirror diode: sized for the mirror pole well above 2.3 GHz
XM4 a d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ mirror output: a swings nearly rail to rail
Cwa a vss 1f    $ wire estimate

* AC-coupled, self-biased NAND: duty correction
XCC a b cap_cmim w=4u l=4u    $ 25 fF, ~5x the NAND input: most of a's swing reaches b
XRF c b vss rppd w=0.5u l=80u    $ 42 kOhm: time constant ~1.2 ns with b, long against the 0.5 ns period
XNP1 c b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ NAND pull-up from b
XNP2 c en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ NAND pull-up from en: holds c high while en is low (static)
XNN1 c b n vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u    $ NAND pull-down, two in series; 1.25 um puts out at 50 % duty at tt
XNN2 n en vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u    $ NAND pull-down, en
XON out c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ output inverter: drives the /8's first stage (~10 fF)
XOP out c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ p/n = 2 for equal edges
Cwo out vss 1.5f    $ wire estimate: local (the route to the /8 is the top's)
.ends cml2cmos
