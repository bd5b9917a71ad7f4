* div8_tspc: divide-by-8 of Coquel's feedback path, three TSPC divide-by-2 stages in ripple.
* Each stage is a positive-edge true-single-phase flip-flop (input latch, precharged
* stage, output stage) with D tied to its own inverted output qb, so qb toggles on each
* rising edge of its clock; stage 2 is clocked by q1b, stage 3 by q2b, and out = not q3b
* (fb: the pfd's fb input and the tap divider's clock).
* rstb low: rst holds every precharged node y low (and opens its precharge path), so
* every qb is high and out is low, statically, while clk runs or stops. After release
* each y waits for its next rising clock edge: out rises on the 4th rising clk edge after
* rstb rises (stage 1 toggles on edge 1 and 2, stage 2 on q1b's rise at edge 2 and 4,
* stage 3 on q2b's rise at edge 4), then every 8 clk periods.
* Ports: vdd vss clk out rstb
.subckt div8_tspc vdd vss clk out rstb

XRN rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ rst = not rstb, static: minimum size
XRP rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1: clocked by clk; q1b toggles on each rising edge of clk (D = q1b)
XP1_1 m1 q1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ input latch (transparent while clk is low): two pMOS in series, 2x the nMOS
XP2_1 x1 clk m1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1_1 x1 q1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR_1 r1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ reset: opens the precharge path while rst is high
XP3_1 y1 clk r1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ precharges y while clk is low; in series with PR, so 2x
XN2_1 y1 x1 k1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ evaluates y = not x on the rising clk edge
XN3_1 k1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR_1 y1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ reset: holds y low, so qb is high (out low); static
XP4_1 q1b y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ output stage: drives the next stage's clock and its own D
XN4_1 q1b clk j1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN5_1 j1 y1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* stage 2: clocked by q1b; q2b toggles on each rising edge of q1b (D = q2b); same circuit as stage 1 at
* minimum sizes (it runs at half the rate or less), as is any later stage
XP1_2 m2 q2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_2 x2 q1b m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1_2 x2 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPR_2 r2 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_2 y2 q1b r2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2_2 y2 x2 k2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3_2 k2 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNR_2 y2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4_2 q2b y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4_2 q2b q1b j2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5_2 j2 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 3: clocked by q2b; q3b toggles on each rising edge of q2b (D = q3b); minimum sizes but
* for its output stage, which drives the out inverter
XP1_3 m3 q3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_3 x3 q2b m3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1_3 x3 q3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPR_3 r3 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_3 y3 q2b r3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2_3 y3 x3 k3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3_3 k3 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNR_3 y3 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4_3 q3b y3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ stage 3's output stage at stage 1's sizes: q3b drives the out inverter (6 um of gate), and its fall sets fb's rising edge
XN4_3 q3b q2b j3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ series pull-down of q3b, as stage 1's
XN5_3 j3 y3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

XON out q3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ out inverter: fb into the pfd, the tap /4 and ~60 um of route; sized as ref_buf's output, which drives the same loads: fb rises in ~48 ps (20-80 %) against ref's ~42 ps at tt
XOP out q3b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ p/n = 2 for equal edges
Cwout out vss 1f    $ wire estimate: local (the route to the loads is the top's)
.ends div8_tspc
