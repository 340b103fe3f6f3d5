crossrect trim search by the calibration logic on the passive rail of a start from an empty output
* Body of a deck that tools/trim_bench.py completes with the models and cells.
.include benches/lib/trim_rig.spice
.include spice/cosim/cal_ctrl_cosim.spice

Vcore vccd 0 {vdd}

* The rail follows the whole circuit's passive rail during the search at a 2.5 V peak and
* 20 uA, or at a 5.0 V peak and 100 uA (start-up bench, extracted core), from the parameters
* that tools/trim_bench.py gives. Its level falls from start_rail to end_rail over
* the 5 us of the search, and in each half cycle of the input it rises by ripple and then
* drops by as much within ripple_fall, where the passive bridge commutates and draws charge
* back out of the rail. The ripple is locked to the clock, as the input is in the whole
* circuit, and ripple_delay sets where its drop falls against the clock's edges. The trim
* bench reads the trip points at the codes found here with the trip deck, at DC.
.param start_rail=2.3 end_rail=2.1 ripple=60m ripple_fall=100n ripple_delay=0
Cdroop droop 0 1
Rdroop droop 0 1e12
Bdroop 0 droop I = (v(cal_a) > {0.5*vdd} && v(droop) < 1) ? 2e5 : 0
Vswing swing 0 pwl(0 {-0.5*ripple} {500n - ripple_fall} {0.5*ripple} 500n {-0.5*ripple} r=0 td={ripple_delay})
Brail rail_src 0 V = {start_rail} + ({end_rail} - {start_rail})*min(v(droop), 1) + v(swing)
Rrail rail_src vra 2

* 4 MHz clock straight into the logic, as in the search deck
Bclock clock_src 0 V = {vdd}*(0.5 - 0.5*tanh(20*cos(2.513274123e7*time)))
Rclock clock_src clock_in 200
Venable en_src 0 {vdd}
Renable en_src en 1k

* input noise while cal is high, as in the search deck
Vnoise_a noise_a 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
Vnoise_b noise_b 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
.param noise_sigma=0 noise_step=125n
Bpin_a pin_a_src 0 V = v(vra) + (v(cal_a) > {0.5*vdd} ? v(noise_a) : 0)
Rpin_a pin_a_src vinp 100
Bpin_b pin_b_src 0 V = v(vra) + (v(cal_b) > {0.5*vdd} ? v(noise_b) : 0)
Rpin_b pin_b_src vinn 100

xrig vinp vinn vra vccd 0 por_c bias_ok raw_a_c raw_b_c en_b cal_a cal_b
+ ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 act trim_rig
* after the rig, so that the rig's comparators draw the code deck's mismatch
xlogic clock_in en por_c bias_ok raw_a_c raw_b_c vccd 0 en_b cal_a cal_b
+ ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 act active cal_ctrl_cosim

* The run ends 50 ns after cal falls, from when the codes hold, and reads them there: droop
* stands above 0.5 only once cal has been high for 2.5 us.
Cended ended 0 1
Rended ended 0 1e12
Bended 0 ended I = (v(droop) > 0.5 && v(cal_a) < {0.25*vdd}) ? 1e7 : 0

.tran 2n 30u 0 20n
* This deck gives only the codes, and the trip deck reads their trip points at DC. At reltol
* 1e-2 the 5.0 V start ran in 60 % of the time of 3e-3 (tt, one sample), and with the clock's
* buffer taken out and the run ending at cal's fall as well, the codes agreed with those of
* 3e-3 in all 16 searches compared (both starts, four samples at tt and at ss_cold).
.option reltol=1e-2
.control
save v(vra) v(vccd) v(cal_a) v(ended) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)
stop when v(ended) > 0.5
run
let half = 0.5*vecmax(v(vccd))
meas tran t_cal when v(cal_a)=half rise=1
meas tran t_hold when v(cal_a)=half fall=1
let last = length(v(ta0)) - 1
let code_a = (v(ta0)[last] gt half) + 2*(v(ta1)[last] gt half) + 4*(v(ta2)[last] gt half) + 8*(v(ta3)[last] gt half) + 16*(v(ta4)[last] gt half)
let code_b = (v(tb0)[last] gt half) + 2*(v(tb1)[last] gt half) + 4*(v(tb2)[last] gt half) + 8*(v(tb3)[last] gt half) + 16*(v(tb4)[last] gt half)
meas tran rail_cal_min min v(vra) from=$&t_cal to=$&t_hold
meas tran rail_cal_max max v(vra) from=$&t_cal to=$&t_hold
echo "start_code_a = $&code_a"
echo "start_code_b = $&code_b"
echo "start_rail_min_v = $&rail_cal_min"
echo "start_rail_max_v = $&rail_cal_max"
.endc
.end
