* tb_divchain: the whole feedback divider, /32 to fb and /128 to the tap, from a tank-like
* source, with the real bias block.
* Source: a differential sine around vdd, 0.35 V peak a side (the low end of the tank's
* swing), through 50 Ohm a side and the top level's 4 fF tank route. Chain and routes as in
* the top level: div2_cml -> div2_cml -> cml2cmos -> div8_tspc -> fb (pfd fb input, ref held
* low) and the tap div4_tspc -> tap (the logic's input stand-in: an inverter's gates).
* ibias of each block from the real bias block (ib_div1, ib_div2, ib_c2c); its other legs
* sink into diode-connected nMOS like their users'.
* div_rstb is low until 2 ns (the CML stages settle), then released.
* Four runs in one deck: fin = 7.0 GHz (below the slowest band at slow), 7.84 GHz (the
* centre), 8.7 GHz and 9.2 GHz (the tops at ss_bcs and fast); each prints, with the
* frequency in MHz as suffix:
*   chain_ratio_F     input cycles counted over 3 fb periods (the time between fb rising
*                     edges 2 and 5 in source periods, to the nearest whole cycle), / 3:
*                     32 when the chain divides, 31.67 or 32.33 for a cycle lost or gained
*   tap_ratio_F       input cycles counted over one tap period: 128
*   div_power_mw_F    mean power of the five divider blocks (div2 x2, cml2cmos, /8, tap /4)
*   cml_power_mw_F    of which the two div2_cml and cml2cmos
*   tspc_power_uw_F   of which the /8 and the tap /4
.include corners/tt.sp
.include ../circuits/ota.sp
.include ../circuits/bias.sp
.include ../circuits/div2_cml.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/div8_tspc.sp
.include ../circuits/div4_tspc.sp
.include ../circuits/pfd.sp
.param fin=7.84e9
.param amp=0.35
.csparam vsup={vdd}
.csparam amp={amp}

vbias vddb 0 {vdd}
vcml vddc 0 {vdd}
vtsp vddt 0 {vdd}
vlog vddl 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vrs srs 0 pwl(0 0 2n 0 2.05n {vdd})
rrs srs rstb 1k

* bias block; unused legs into diodes like their users'
xbias vddb 0 en iref ibv ib1 ib2 ib3 ibo vmid bias
.subckt ldiode d vss
XM d d vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends ldiode
xl1 iref 0 ldiode
xl2 ibv 0 ldiode
xl3 ibo 0 ldiode

* tank-like source
vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
rsp sp tkp 50
rsn sn tkn 50
Cw_tkp tkp 0 4f     $ wire estimate: tank route, as the top level
Cw_tkn tkn 0 4f     $ wire estimate

xd1 vddc 0 tkp tkn d1p d1n ib1 en div2_cml
Cw_d1p d1p 0 3f     $ wire estimate: first /2 to the second, as the top level
Cw_d1n d1n 0 3f     $ wire estimate
xd2 vddc 0 d1p d1n d2p d2n ib2 en div2_cml
xc2c vddc 0 d2p d2n c4 ib3 en cml2cmos
Cw_c4 c4 0 4f       $ wire estimate: cml2cmos to the /8, as the top level
xdiv8 vddt 0 c4 fb rstb div8_tspc
Cw_fb fb 0 8f       $ wire estimate: fb route, as the top level
xtap vddt 0 fb tap rstb div4_tspc
xpfd vddl 0 0 fb vddl up upb dn dnb pfd
XLN 0 tap 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ logic input stand-in (gates only)
XLP vddl tap vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd-0.4} v(xd2.mp)={vdd} v(xd2.mn)={vdd-0.4}
.options method=trap gminsteps=0

.control
set num_threads=1
let vh = vsup / 2
let nf = 4
let fins = vector(4)
let fins[0] = 7.0e9
let fins[1] = 7.84e9
let fins[2] = 8.7e9
let fins[3] = 9.2e9
let k = 0
while k lt nf
  let f = fins[k]
  let mhz = floor(f / 1e6 + 0.5)
  alter @vsp[sin] = [ $&vsup $&amp $&f 0 0 0 ]
  alter @vsn[sin] = [ $&vsup $&amp $&f 0 0 180 ]
  let tstep = 1 / (50 * f)
  let tstop = 2.5e-9 + 210 / f
  tran $&tstep $&tstop 0 $&tstep
  meas tran tf1 when v(fb)=$&vh rise=2
  meas tran tf4 when v(fb)=$&vh rise=5
  let chain_ratio = floor((tf4 - tf1) * f + 0.5) / 3
  meas tran tt1 when v(tap)=$&vh rise=1
  meas tran tt2 when v(tap)=$&vh rise=2
  let tap_ratio = floor((tt2 - tt1) * f + 0.5)
  let ic = -i(vcml)
  let it = -i(vtsp)
  meas tran icavg avg ic from=$&tf1 to=$&tf4
  meas tran itavg avg it from=$&tf1 to=$&tf4
  let cml_power_mw = 1000 * vsup * icavg
  let tspc_power_uw = 1e6 * vsup * itavg
  let div_power_mw = cml_power_mw + tspc_power_uw / 1000
  echo "chain_ratio_$&mhz = $&chain_ratio"
  echo "tap_ratio_$&mhz = $&tap_ratio"
  echo "div_power_mw_$&mhz = $&div_power_mw"
  echo "cml_power_mw_$&mhz = $&cml_power_mw"
  echo "tspc_power_uw_$&mhz = $&tspc_power_uw"
  destroy all
  let k = k + 1
end
.endc
.end
