crossrect trip points of both comparators at DC, at given trim codes and rail
* Body of a deck that tools/startup_bench.py completes with the models and cells, and with
* the codes that the whole circuit's search ended on.
.include benches/lib/trim_rig.spice

.param code_a=16 code_b=16 vrail=2.415

Vcore vccd 0 {vdd}
Vrail rail_src 0 {vrail}
Rrail rail_src vra 2

* pins at the rail plus a swept offset, each from its own centre
Voffset offset 0 0
Vcentre_a centre_a 0 0
Vcentre_b centre_b 0 0
Bpin_a pin_a_src 0 V = v(vra) + v(offset) + v(centre_a)
Rpin_a pin_a_src vinp 100
Bpin_b pin_b_src 0 V = v(vra) + v(offset) + v(centre_b)
Rpin_b pin_b_src vinn 100

* bias legs on, cal low, the codes from core buffers' output resistance
Ven_b en_b_src 0 {vdd}
Ren_b en_b_src en_b 1k
Bcal_a cal_a_r 0 V = 0
Bcalb_a cal_a_rb 0 V = v(vra)
Bcal_b cal_b_r 0 V = 0
Bcalb_b cal_b_rb 0 V = v(vra)
Vca0 code_a0 0 {vdd*(code_a - 2*floor(code_a/2))}
Vca1 code_a1 0 {vdd*(floor(code_a/2) - 2*floor(code_a/4))}
Vca2 code_a2 0 {vdd*(floor(code_a/4) - 2*floor(code_a/8))}
Vca3 code_a3 0 {vdd*(floor(code_a/8) - 2*floor(code_a/16))}
Vca4 code_a4 0 {vdd*floor(code_a/16)}
Vcb0 code_b0 0 {vdd*(code_b - 2*floor(code_b/2))}
Vcb1 code_b1 0 {vdd*(floor(code_b/2) - 2*floor(code_b/4))}
Vcb2 code_b2 0 {vdd*(floor(code_b/4) - 2*floor(code_b/8))}
Vcb3 code_b3 0 {vdd*(floor(code_b/8) - 2*floor(code_b/16))}
Vcb4 code_b4 0 {vdd*floor(code_b/16)}
Rca0 code_a0 ta0 1k
Rca1 code_a1 ta1 1k
Rca2 code_a2 ta2 1k
Rca3 code_a3 ta3 1k
Rca4 code_a4 ta4 1k
Rcb0 code_b0 tb0 1k
Rcb1 code_b1 tb1 1k
Rcb2 code_b2 tb2 1k
Rcb3 code_b3 tb3 1k
Rcb4 code_b4 tb4 1k

xcore vinp vinn vra vccd 0 en_b cal_a_r cal_a_rb cal_b_r cal_b_rb raw_a raw_b big_a big_b
+ nb_det vref bias_ok bias_present ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 trim_core
cw_raw_a raw_a 0 25f
cw_raw_b raw_b 0 25f
cw_big_a big_a 0 15f
cw_big_b big_b 0 15f

* an idle event-driven instance makes each DC point start from the one before, as in the
* code deck
.model idle_bridge adc_bridge(in_low=0.5 in_high=1.0)
aidle [vccd] [idle] idle_bridge
.option noopiter gminsteps=5

.control
* a coarse sweep for each comparator's crossing, then a fine one around it, read as pin
* over rail where raw crosses half the rail
op
let rail_half_now = 0.5*v(vra)
set rail_half = "$&rail_half_now"
destroy
dc voffset -40m 40m 1m
let coarse_a = 1
let coarse_b = 1
meas dc coarse_a when v(raw_a)=$rail_half rise=1
meas dc coarse_b when v(raw_b)=$rail_half rise=1
set coarse_a = "$&coarse_a"
set coarse_b = "$&coarse_b"
destroy
alter vcentre_a dc = $coarse_a
alter vcentre_b dc = $coarse_b
dc voffset -1.2m 1.2m 0.1m
let over = v(vinp) - v(vra)
let trip = 1
meas dc trip when v(raw_a)=$rail_half rise=1
let at_pin = 1
meas dc at_pin find over at=$&trip
let trip_a_mv = at_pin*1e3
let over = v(vinn) - v(vra)
let trip = 1
meas dc trip when v(raw_b)=$rail_half rise=1
let at_pin = 1
meas dc at_pin find over at=$&trip
let trip_b_mv = at_pin*1e3
echo "trip_a_mv = $&trip_a_mv"
echo "trip_b_mv = $&trip_b_mv"
destroy
.endc
.end
