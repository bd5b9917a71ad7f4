* ref_buf: squares the 240-250 MHz reference (from a 50-Ohm source, ~30 ps edges, rail to
* rail) for the pfd's ref input and the logic clock's div4_tspc.
* Ports: vdd vss in out. Two inverters: a small first stage (a light load on the source and
* its line), a second stage sized like a divider output stage, so that the ref edge at the
* pfd is alike in rise time to the fb edge from div8_tspc (42 ps against fb's 48 ps, 20-80 %,
* at tt in the closed loop; loop bench, schematic).
* Non-inverting: out follows in, ~70 ps later at tt (50-Ohm source included).
.subckt ref_buf vdd vss in out
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ first inverter: ~4 fF of input gate
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 2:1 for a mid-rail trip point
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ output inverter: pfd ref, div4_tspc clk and ~60 um of wire
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_mid mid vss 1f        $ wire estimate: between the two stages
.ends ref_buf
