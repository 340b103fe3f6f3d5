crossrect trim search by the calibration logic with input noise, then each comparator's trip point at the calibration and active rails
* Body of a deck that tools/trim_bench.py completes with the models and cells.
.include benches/lib/trim_rig.spice
.include spice/cosim/cal_ctrl_cosim.spice

* rails: core from {vdd}; the control rail sits at the calibration level of a 3.3 V peak and
* moves to its active level once the first trip points are measured
Vcore vccd 0 {vdd}
Brail rail_src 0 V = {vcal_3v3} + ({vact_3v3} - {vcal_3v3})*min(max((v(after) - 2m)/5m, 0), 1)
Rrail rail_src vra 2

* 4 MHz clock straight into the logic's input bridge. The source is a smooth square with edges
* of about 4 ns, because each corner of a pulse source is a breakpoint after which the step
* restarts small. A kit buffer in the clock's path, which reaches nothing analog here on an
* ideal core rail, took about a quarter of the run time in its fast edges.
Bclock clock_src 0 V = {vdd}*(0.5 - 0.5*tanh(20*cos(2.513274123e7*time)))
Rclock clock_src clock_in 200
Venable en_src 0 {vdd}
Renable en_src en 1k

* Pins 20 mV below the rail once active mode is entered, then a slow ramp upward at the
* calibration rail until both comparators have tripped (or 20 mV above the rail), the step
* to the active rail, and a second ramp there. 10 mV/us puts a comparator delay of 10 ns at
* 0.1 mV. The integrators below count in volts of ramp.
.param noise_sigma=0 noise_step=125n
Cramp ramp 0 1
Rramp ramp 0 1e12
Bramp 0 ramp I = (v(active) > {0.5*vdd} && v(first) < 0.5) ? 10k : 0
Cfirst first 0 1
Rfirst first 0 1e12
Bfirst 0 first I = (v(ramp) > 40m || (v(ramp) > 1m && v(xrig.raw_a) > 0.5*v(vra) && v(xrig.raw_b) > 0.5*v(vra))) ? 1e8 : 0
Cafter after 0 1
Rafter after 0 1e12
Bafter 0 after I = v(first) > 0.5 ? 10k : 0
Cramp2 ramp2 0 1
Rramp2 ramp2 0 1e12
Bramp2 0 ramp2 I = v(after) > 10m ? 10k : 0
* the run stops 50 ns after both have tripped at the active rail, so the crossings lie inside it
Csecond second 0 1
Rsecond second 0 1e12
Bsecond 0 second I = (v(ramp2) > 41m || (v(ramp2) > 1m && v(xrig.raw_a) > 0.5*v(vra) && v(xrig.raw_b) > 0.5*v(vra))) ? 1e7 : 0
Boffset offset 0 V = v(first) < 0.5 ? v(ramp) - 20m : v(ramp2) - 20m

* Input noise of each comparator while cal is high, sized by the trim bench from a .noise run
* and held for noise_step, long against the comparator's own response and short against a
* bit's clocks. The trip points after the search are read without it.
Vnoise_a noise_a 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
Vnoise_b noise_b 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
Bpin_a pin_a_src 0 V = v(vra) + v(offset) + (v(cal_a) > {0.5*vdd} ? v(noise_a) : 0)
Rpin_a pin_a_src vinp 100
Bpin_b pin_b_src 0 V = v(vra) + v(offset) + (v(cal_b) > {0.5*vdd} ? v(noise_b) : 0)
Rpin_b pin_b_src vinn 100

xrig vinp vinn vra vccd 0 por_c bias_ok raw_a_c raw_b_c en_b cal_a cal_b
+ ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 act trim_rig
* after the rig, so that the rig's comparators draw the code deck's mismatch
xlogic clock_in en por_c bias_ok raw_a_c raw_b_c vccd 0 en_b cal_a cal_b
+ ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 act active cal_ctrl_cosim

.tran 2n 60u 0 20n
* The figures here are trip points on slow ramps. At reltol 3e-3 they agree with 1e-3 within
* 2 uV (tt, one sample, schematic) and the run takes a quarter less time.
.option reltol=3e-3
.control
save v(ramp) v(ramp2) v(second) v(first) v(vinp) v(vinn) v(vra) v(vccd) v(active) v(xrig.raw_a) v(xrig.raw_b) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)
stop when v(second) > 0.5
run
let half = 0.5*vecmax(v(vccd))
meas tran t_active when v(active)=half rise=1
meas tran t_second when v(ramp2)=0.5m rise=1
let last = length(v(ta0)) - 1
let code_a = (v(ta0)[last] gt half) + 2*(v(ta1)[last] gt half) + 4*(v(ta2)[last] gt half) + 8*(v(ta3)[last] gt half) + 16*(v(ta4)[last] gt half)
let code_b = (v(tb0)[last] gt half) + 2*(v(tb1)[last] gt half) + 4*(v(tb2)[last] gt half) + 8*(v(tb3)[last] gt half) + 16*(v(tb4)[last] gt half)
let over_a = v(vinp) - v(vra)
let over_b = v(vinn) - v(vra)
let raw_a = v(xrig.raw_a) - 0.5*v(vra)
let raw_b = v(xrig.raw_b) - 0.5*v(vra)

* trip points at the calibration rail, then at the active rail
meas tran t_trip_a when raw_a=0 rise=1 from=$&t_active
meas tran t_trip_b when raw_b=0 rise=1 from=$&t_active
meas tran trip_a find over_a at=$&t_trip_a
meas tran trip_b find over_b at=$&t_trip_b
meas tran t_active_trip_a when raw_a=0 rise=1 from=$&t_second
meas tran t_active_trip_b when raw_b=0 rise=1 from=$&t_second
meas tran active_trip_a find over_a at=$&t_active_trip_a
meas tran active_trip_b find over_b at=$&t_active_trip_b

let trip_a_mv = trip_a*1e3
let trip_b_mv = trip_b*1e3
let active_trip_a_mv = active_trip_a*1e3
let active_trip_b_mv = active_trip_b*1e3
let t_active_us = t_active*1e6
echo "search_t_active_us = $&t_active_us"
echo "search_code_a = $&code_a"
echo "search_code_b = $&code_b"
echo "search_trip_a_mv = $&trip_a_mv"
echo "search_trip_b_mv = $&trip_b_mv"
echo "search_active_trip_a_mv = $&active_trip_a_mv"
echo "search_active_trip_b_mv = $&active_trip_b_mv"
.endc
.end
