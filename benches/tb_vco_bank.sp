* tb_vco_bank: differential capacitance and Q of the band bank at 7.84 GHz, per code.
* The bank sits between p and n at the tank's DC level (vdd), driven differentially by an
* AC source on each side through 50 Ohm; the band code drives b0-b3 through 1 kOhm. The
* admittance Y = I / (v(p) - v(n)) gives the differential capacitance C = Im(Y) / w and
* Q = Im(Y) / Re(Y) at codes 0, 1, 2, 4, 8 and 15.
* Figures: capacitance with every bit off (c_off_ff), each bit's step (on minus all off:
* dc_b0_ff ... dc_b3_ff) and its ratio to the LSB, Q with all bits off, each bit alone on
* and all on, and the on/off capacitance ratio of the whole bank.
.include corners/tt.sp
.include ../circuits/vco_bank.sp

vsup vdd 0 {vdd}
vp ps 0 dc {vdd} ac 0.5
vn ns 0 dc {vdd} ac 0.5 180
rp ps p 50
rn ns n 50
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
xbank p n vdd 0 b0 b1 b2 b3 vco_bank

.options method=trap
.control
set num_threads=1
let vdd_v = 0
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
* one ac point per code; each ac makes its own plot, so every result is kept in a
* control variable (set) and the figures are made at the end
* code 0
ac lin 1 7.84e9 7.84e9
let y = -i(vp)/(v(p) - v(n))
let c = 1e15*imag(y)/(2*pi*7.84e9)
let q = imag(y)/real(y)
set c0 = "$&c"
set q0 = "$&q"
* code 1
alter vb0 dc = $vddv
ac lin 1 7.84e9 7.84e9
let y = -i(vp)/(v(p) - v(n))
let c = 1e15*imag(y)/(2*pi*7.84e9)
let q = imag(y)/real(y)
set c1 = "$&c"
set q1 = "$&q"
alter vb0 dc = 0
* code 2
alter vb1 dc = $vddv
ac lin 1 7.84e9 7.84e9
let y = -i(vp)/(v(p) - v(n))
let c = 1e15*imag(y)/(2*pi*7.84e9)
let q = imag(y)/real(y)
set c2 = "$&c"
set q2 = "$&q"
alter vb1 dc = 0
* code 4
alter vb2 dc = $vddv
ac lin 1 7.84e9 7.84e9
let y = -i(vp)/(v(p) - v(n))
let c = 1e15*imag(y)/(2*pi*7.84e9)
let q = imag(y)/real(y)
set c4 = "$&c"
set q4 = "$&q"
alter vb2 dc = 0
* code 8
alter vb3 dc = $vddv
ac lin 1 7.84e9 7.84e9
let y = -i(vp)/(v(p) - v(n))
let c = 1e15*imag(y)/(2*pi*7.84e9)
let q = imag(y)/real(y)
set c8 = "$&c"
set q8 = "$&q"
* code 15
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vb2 dc = $vddv
ac lin 1 7.84e9 7.84e9
let y = -i(vp)/(v(p) - v(n))
let c = 1e15*imag(y)/(2*pi*7.84e9)
let q = imag(y)/real(y)
set c15 = "$&c"
set q15 = "$&q"
let c_off_ff = $c0
let dc_b0_ff = $c1 - $c0
let dc_b1_ff = $c2 - $c0
let dc_b2_ff = $c4 - $c0
let dc_b3_ff = $c8 - $c0
let ratio_b1 = dc_b1_ff/dc_b0_ff
let ratio_b2 = dc_b2_ff/dc_b0_ff
let ratio_b3 = dc_b3_ff/dc_b0_ff
let c_all_on_ff = $c15
let on_off_ratio = $c15/$c0
let q_code0 = $q0
let q_code1 = $q1
let q_code2 = $q2
let q_code4 = $q4
let q_code8 = $q8
let q_code15 = $q15
print c_off_ff dc_b0_ff dc_b1_ff dc_b2_ff dc_b3_ff ratio_b1 ratio_b2 ratio_b3 c_all_on_ff on_off_ratio
print q_code0 q_code1 q_code2 q_code4 q_code8 q_code15
.endc
.end
