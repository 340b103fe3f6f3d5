trim DAC steps at DC, nb from the bias block's gated leg

* tp is held at the low end of its range during the search (the keeper's level),
* where the switches have the least headroom. tn is the low end of the level at which the
* comparator's reference cascode holds it.
.param vtp=0.6
.param vtn=0.25
.param vrail=3.3

* rails and the gated leg, enabled
vcore vccd 0 {vdd}
vrail vra 0 {vrail}
ren vccd en_b 10k
xbias vccd 0 vra en_b nb_cmp nb_det vref bias_ok bias_present bias

* comparator nodes held through ammeters
vtp_hold tp_src 0 {vtp}
vitp tp_src tp 0
vtn_hold tn_src 0 {vtn}
vitn tn_src tn 0

* code from core-rail drivers
* The half added before floor keeps the swept value from landing just under an integer.
vcode code 0 0
bd0 d0s 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
bd1 d1s 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bd2 d2s 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
bd3 d3s 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
bd4 d4s 0 v = {vdd} * (floor(v(code) / 16 + 0.03125) - 2 * floor(v(code) / 32 + 0.015625))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k

xdac tp tn 0 nb_cmp d0 d1 d2 d3 d4 trim_dac

.control
save vitp#branch vitn#branch
dc vcode 0 31 1

let itp = vitp#branch
let itn = vitn#branch
let steps = itp[1,31] - itp[0,30]
let lsb = (itp[31] - itp[0]) / 31
let dnl = vecmax(abs(steps / lsb - 1))
let lsb_na = lsb * 1e9
let offset = mean(itn) / lsb
echo "dnl_lsb = $&dnl"
echo "lsb_na = $&lsb_na"
echo "offset_units = $&offset"
.endc

.end
