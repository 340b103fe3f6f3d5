crossrect trim code sweep: each comparator's trip point at every code, then the search's rule at DC
* Body of a deck that tools/trim_bench.py completes with the models and cells.
.include benches/lib/trim_rig.spice

* rails: core from {vdd}, control rail at the calibration level of a 3.3 V peak
Vcore vccd 0 {vdd}
Vrail rail_src 0 {vcal_3v3}
Rrail rail_src vra 2

* pins at the rail plus a swept offset, each from its own centre so that one sweep holds both
* comparators' windows
Voffset offset 0 0
Vcentre_a centre_a 0 0
Vcentre_b centre_b 0 0
Bpin_a pin_a_src 0 V = v(vra) + v(offset) + v(centre_a)
Rpin_a pin_a_src vinp 100
Bpin_b pin_b_src 0 V = v(vra) + v(offset) + v(centre_b)
Rpin_b pin_b_src vinn 100

* The bench sets what the logic and the shifters would: bias legs on, cal at rail levels
* through the shifters' output resistance, the codes at core levels through a buffer's.
Ven_b en_b_src 0 {vdd}
Ren_b en_b_src en_b 1k
Vcal cal_on 0 0
Bcal cal_src 0 V = v(cal_on)*v(vra)
Bcalb calb_src 0 V = (1 - v(cal_on))*v(vra)
Rcal_a cal_src cal_a_r 2k
Rcalb_a calb_src cal_a_rb 2k
Rcal_b cal_src cal_b_r 2k
Rcalb_b calb_src cal_b_rb 2k
Vca0 code_a0 0 0
Vca1 code_a1 0 0
Vca2 code_a2 0 0
Vca3 code_a3 0 0
Vca4 code_a4 0 0
Vcb0 code_b0 0 0
Vcb1 code_b1 0 0
Vcb2 code_b2 0 0
Vcb3 code_b3 0 0
Vcb4 code_b4 0 0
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

* comparators, DACs and bias only: the trip points at DC depend on nothing else
xcore vinp vinn vra vccd 0 en_b cal_a_r cal_a_rb cal_b_r cal_b_rb raw_a raw_b big_a big_b
+ nb_det vref bias_ok bias_present ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 trim_core
cw_raw_a raw_a 0 25f
cw_raw_b raw_b 0 25f
cw_big_a big_a 0 15f
cw_big_b big_b 0 15f

.csparam vcal_3v3={vcal_3v3}
.csparam vcal_5v0={vcal_5v0}
.csparam vact_5v0={vact_5v0}

* With the kit's HSPICE-compatible behaviour ngspice solves every DC point from scratch unless
* the circuit holds an event-driven instance, so an idle one on the core rail makes each point
* start from the one before. Fresh operating points still go to gmin stepping at once.
.model idle_bridge adc_bridge(in_low=0.5 in_high=1.0)
aidle [vccd] [idle] idle_bridge
.option noopiter gminsteps=5

.control
* The trip point is where raw crosses half the rail. At code 0 it is found by a wide coarse
* sweep and a fine one around it, which also gives the level of the first-stage output d2 at
* the trip. d2 moves smoothly, so each later code is swept in 0.75 mV steps in a window just
* above the trip point of the code before, and the trip is where d2 crosses that level. When d2
* does not cross inside the window, the trip is looked for again over the whole range. Each
* comparator's pin has its own centre, so one sweep gives both windows.
op
let high_now = v(vccd)
let rail_half_now = 0.5*v(vra)
set high = "$&high_now"
set rail_half = "$&rail_half_now"
dc voffset -60m 60m 2m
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
let trip = 1
meas dc trip when v(raw_a)=$rail_half rise=1
let at_trip = 0
meas dc at_trip find v(xcore.xcmp_a.d2) at=$&trip
let trip = trip + $coarse_a
set last_a = "$&trip"
set switch_a = "$&at_trip"
let trip = 1
meas dc trip when v(raw_b)=$rail_half rise=1
let at_trip = 0
meas dc at_trip find v(xcore.xcmp_b.d2) at=$&trip
let trip = trip + $coarse_b
set last_b = "$&trip"
set switch_b = "$&at_trip"
destroy
echo "code_trip 0 $last_a $last_b"

set code = 1
while $code < 32
  let rest = $code
  let level = $high*(rest - 2*floor(rest/2))
  alter vca0 dc = $&level
  alter vcb0 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca1 dc = $&level
  alter vcb1 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca2 dc = $&level
  alter vcb2 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca3 dc = $&level
  alter vcb3 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca4 dc = $&level
  alter vcb4 dc = $&level

  set found_a = 0
  set found_b = 0
  alter vcentre_a dc = $last_a
  alter vcentre_b dc = $last_b
  dc voffset 0.2m 2.45m 0.75m
  let final = length(v(xcore.xcmp_a.d2)) - 1
  if v(xcore.xcmp_a.d2)[0] > $switch_a
    if v(xcore.xcmp_a.d2)[final] < $switch_a
      meas dc trip when v(xcore.xcmp_a.d2)=$switch_a fall=1
      let trip = trip + $last_a
      set next_a = "$&trip"
      set found_a = 1
    end
  end
  if v(xcore.xcmp_b.d2)[0] > $switch_b
    if v(xcore.xcmp_b.d2)[final] < $switch_b
      meas dc trip when v(xcore.xcmp_b.d2)=$switch_b fall=1
      let trip = trip + $last_b
      set next_b = "$&trip"
      set found_b = 1
    end
  end
  destroy
  if $found_a = 1
    set last_a = "$next_a"
  end
  if $found_b = 1
    set last_b = "$next_b"
  end

  if $found_a = 0
    alter vcentre_a dc = 0
    dc voffset -60m 60m 0.5m
    let trip = 1
    meas dc trip when v(xcore.xcmp_a.d2)=$switch_a fall=1
    set last_a = "$&trip"
    destroy
  end
  if $found_b = 0
    alter vcentre_b dc = 0
    dc voffset -60m 60m 0.5m
    let trip = 1
    meas dc trip when v(xcore.xcmp_b.d2)=$switch_b fall=1
    set last_b = "$&trip"
    destroy
  end

  echo "code_trip $code $last_a $last_b"
  let next = $code + 1
  set code = "$&next"
end
alter vcentre_a dc = 0
alter vcentre_b dc = 0

* Quiet search at the calibration rail of a 5.0 V peak: the logic's rule at DC with cal
* raised and no noise, keeping a trial bit while raw reads 1. At the 3.3 V peak's calibration
* rail the bench applies the same rule to the swept trip points.
alter vcal dc = 1
alter vrail dc = $&vcal_5v0
set code_a = 0
set code_b = 0
set bit = 16
while $bit > 0
  let trial = $code_a + $bit
  set trial_a = "$&trial"
  let trial = $code_b + $bit
  set trial_b = "$&trial"
  let rest = $trial_a
  let level = $high*(rest - 2*floor(rest/2))
  alter vca0 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca1 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca2 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca3 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vca4 dc = $&level
  let rest = $trial_b
  let level = $high*(rest - 2*floor(rest/2))
  alter vcb0 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vcb1 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vcb2 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vcb3 dc = $&level
  let rest = floor(rest/2)
  let level = $high*(rest - 2*floor(rest/2))
  alter vcb4 dc = $&level
  op
  if v(raw_a) > 0.5*v(vra)
    set code_a = $trial_a
  end
  if v(raw_b) > 0.5*v(vra)
    set code_b = $trial_b
  end
  destroy
  let next = floor($bit/2)
  set bit = "$&next"
end
echo "quiet_code_5v0 $code_a $code_b"

* trip points at the active rail of a 5.0 V peak with those codes, as pin over rail like the
* search deck's
alter vcal dc = 0
alter vrail dc = $&vact_5v0
op
let rail_half_now = 0.5*v(vra)
set rail_half = "$&rail_half_now"
destroy
dc voffset -20m 20m 1m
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
set active_a = "$&at_pin"
let over = v(vinn) - v(vra)
let trip = 1
meas dc trip when v(raw_b)=$rail_half rise=1
let at_pin = 1
meas dc at_pin find over at=$&trip
set active_b = "$&at_pin"
destroy
echo "active_trip_5v0 $active_a $active_b"
.endc
.end
