* tb_out_buf: output swing, duty, delay and power at 7.84 GHz and 8.0 GHz into 200 fF a side;
* the load the buffer puts on the tank; the supply current and output level with en low.
* Two copies of the buffer, one at each frequency, each on its own supply source. Each is
* driven by a tank-like differential sine (DC = vdd, 0.35 V peak a side: the low end of
* the tank's swing) through 50 Ohm a side, and loads 200 fF a side (cap_cmim). ibias comes
* from the real bias block (ib_buf for the 7.84 GHz copy, the matched ib_c2c leg for the
* 8.0 GHz copy; the other legs sink into diode-connected nMOS like their users').
.include corners/tt.sp
.include ../circuits/ota.sp
.include ../circuits/bias.sp
.include ../circuits/out_buf.sp

.param amp=0.35
.param rs=50
.param fa=7.84e9
.param fb=8.0e9

vsup vdd 0 {vdd}
vsa vdda 0 {vdd}
vsb vddb 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
* the buffers' own enable (en_vco in the top level)
vbe bes 0 {vdd}
rbe bes enbuf 1k

* bias block and its other legs
xbias vdd 0 en ir ibv ibd1 ibd2 ibb ibuf vmid bias
.subckt ldiode d vss
XM d d vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends ldiode
xl1 ir 0 ldiode
xl2 ibv 0 ldiode
xl3 ibd1 0 ldiode
xl4 ibd2 0 ldiode
Cw_ibuf ibuf 0 30f     $ wire estimate: bias route to the buffer, ~250 um
Cw_ibb ibb 0 30f       $ wire estimate: bias route, ~250 um

* copy A at 7.84 GHz
vap sap 0 dc {vdd} ac 1 sin({vdd} {amp} {fa} 0 0 0)
van san 0 dc {vdd} ac 1 180 sin({vdd} {amp} {fa} 0 0 180)
rap sap inpa {rs}
ran san inna {rs}
xa vdda 0 inpa inna outpa outna ibuf enbuf out_buf
XCLAP outpa 0 cap_cmim w=11.49u l=11.49u   $ 200 fF load
XCLAN outna 0 cap_cmim w=11.49u l=11.49u   $ 200 fF load

* copy B at 8.0 GHz
vbp sbp 0 dc {vdd} sin({vdd} {amp} {fb} 0 0 0)
vbn sbn 0 dc {vdd} sin({vdd} {amp} {fb} 0 0 180)
rbp sbp inpb {rs}
rbn sbn innb {rs}
xb vddb 0 inpb innb outpb outnb ibb enbuf out_buf
XCLBP outpb 0 cap_cmim w=11.49u l=11.49u   $ 200 fF load
XCLBN outnb 0 cap_cmim w=11.49u l=11.49u   $ 200 fF load

.options method=trap
.control
set num_threads=1
* ---- the tank's load: small-signal, differential drive of copy A at 7.84 GHz
op
let ob_tail_ma = 1e3*@n.xa.xmt3.nsg13_lv_nmos[ids]
let ob_pre_tail_ma = 1e3*(@n.xa.xmt1.nsg13_lv_nmos[ids] + @n.xa.xmt2.nsg13_lv_nmos[ids])
let ob_t1_v = v(xa.t1)
print ob_tail_ma ob_pre_tail_ma ob_t1_v
ac lin 3 7.83e9 7.85e9
let yin = -i(vap)/v(inpa)
let ob_cin_ff = 1e15*imag(yin[1])/(2*pi*real(frequency[1]))
let ob_rin_kohm = 1e-3/real(yin[1])
print ob_cin_ff ob_rin_kohm

* ---- transient: 4 ns, measured over 2-4 ns
tran 0.5p 4n 0 2.5p
let vdd_v = v(vdd)[0]
foreach c a b
  let vd = v(outp$c) - v(outn$c)
  let vi = v(inp$c) - v(inn$c)
  let dmax = 1e99
  let dmin = 1e99
  let pmax = 1e99
  let pmin = 1e99
  let isup = 1e99
  let tin = 1e99
  let tr1 = 1e99
  let tf1 = 1e99
  let tr2 = 1e99
  meas tran dmax max vd from=2n to=4n
  meas tran dmin min vd from=2n to=4n
  meas tran pmax max v(outp$c) from=2n to=4n
  meas tran pmin min v(outp$c) from=2n to=4n
  meas tran isup avg i(vs$c) from=2n to=4n
  meas tran tin when vi=0 rise=1 td=2n
  meas tran tr1 when vd=0 rise=1 td=$&tin
  meas tran tf1 when vd=0 fall=1 td=$&tr1
  meas tran tr2 when vd=0 rise=2 td=$&tin
  let pmid = (pmax + pmin)/2
  let sr1 = 1e99
  let sf1 = 1e99
  let sr2 = 1e99
  meas tran sr1 when v(outp$c)=$&pmid rise=1 td=2n
  meas tran sf1 when v(outp$c)=$&pmid fall=1 td=$&sr1
  meas tran sr2 when v(outp$c)=$&pmid rise=2 td=2n
  let ok = 1
  if dmax > 1e98 | dmin > 1e98 | pmax > 1e98 | pmin > 1e98 | isup > 1e98
    let ok = 0
  end
  if tin > 1e98 | tr1 > 1e98 | tf1 > 1e98 | tr2 > 1e98
    let ok = 0
  end
  if sr1 > 1e98 | sf1 > 1e98 | sr2 > 1e98
    let ok = 0
  end
  if ok < 1
    echo "ERROR: a measure of tb_out_buf copy $c failed"
  end
  let swing_pp = dmax - dmin
  let se_pp = pmax - pmin
  let delay_ps = 1e12*(tr1 - tin)
  let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  let se_duty_pct = 100*(sf1 - sr1)/(sr2 - sr1)
  let freq_ghz = 1e-9/(tr2 - tr1)
  let power_mw = -1e3*isup*vdd_v
  echo "ob_freq_ghz_$c = $&freq_ghz"
  echo "ob_swing_diff_pp_v_$c = $&swing_pp"
  echo "ob_swing_se_pp_v_$c = $&se_pp"
  echo "ob_delay_ps_$c = $&delay_ps"
  echo "ob_duty_diff_pct_$c = $&duty_pct"
  echo "ob_duty_se_pct_$c = $&se_duty_pct"
  echo "ob_power_mw_$c = $&power_mw"
end

* ---- en low: the buffers' supply current must stop and their outputs sit at vdd
alter vbe dc = 0
op
let ob_off_supply_ua = -1e6*i(vsa)
let ob_off_outp_v = v(outpa)
print ob_off_supply_ua ob_off_outp_v
.endc
.end
