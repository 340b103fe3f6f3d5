comparator trip point against the rail at a fixed trim code
* The trip point is the pin's excess over vr at which raw rises, with cal low and the code at
* 16. The calibration and active rails are those of the trim rig (tt, 3.3 V and 5.0 V peaks),
* and for a 2.5 V peak at 20 uA the lowest passive rail (1.9 V, ff_hot) and the active rail
* (2.4 V, tt) of the whole circuit's start-up.

.param vrail=3.3
.param code=16

* core rail and the project's bias block, comparator legs enabled
vcc vccd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en_b 10k
xbias vccd 0 vr en_b nb nb_det vref bias_ok bias_present bias
cw_nb nb 0 80f

* rail, and the pin at the rail plus a swept offset
vsup sup 0 {vrail}
rvr sup vr 0.5
cvr vr 0 10n
voffset offset 0 0
bpin pin_src 0 V = v(vr) + v(offset)
rpin pin_src pin 20
cpin pin 0 1p

* cal low through the shifter's output resistance, the code from core buffers
vcal cal_src 0 0
rcal cal_src cal 2k
bcalb calb_src 0 V = v(vr)
rcalb calb_src calb 2k
vd0 d0s 0 {vdd*(code - 2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vd4 d4s 0 {vdd*floor(code/16)}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k

xcmp pin vr vr 0 nb cal calb tp tn raw big comparator
xdac tp tn 0 nb d0 d1 d2 d3 d4 trim_dac

* next stages: one g5v0d10v5 inverter plus wiring on each output
xlr rawb raw vr 0 bench_load
xlb bigb big vr 0 bench_load
.subckt bench_load y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw a vss 20f
.ends

* With the kit's HSPICE-compatible behaviour ngspice solves every DC point from scratch unless
* the circuit holds an event-driven instance, so an idle one on the core rail makes each point
* start from the one before. Fresh operating points still go to gmin stepping at once.
.model idle_bridge adc_bridge(in_low=0.5 in_high=1.0)
aidle [vccd] [idle] idle_bridge
.option noopiter gminsteps=5

.control
setplot const
let rails = vector(8)
let rails[0] = 1.5
let rails[1] = 1.9
let rails[2] = 2.4
let rails[3] = 2.85
let rails[4] = 3.11
let rails[5] = 4.39
let rails[6] = 4.79
let rails[7] = 5.0
let trips = vector(8)
let swing = vector(8)
let r = 0

* Sweeps in 2 mV, 0.2 mV and 0.01 mV steps close in on raw's rising edge. Every sweep runs
* upwards, so a first stage with hysteresis would be read on the same branch each time.
while r < 8
  alter vsup dc = const.rails[const.r]
  op
  let half_now = 0.5*v(vr)
  set rail_half = "$&half_now"
  destroy

  dc voffset -80m 80m 2m
  let coarse = 1
  meas dc coarse when v(raw)=$rail_half rise=1
  let raw_low = vecmin(v(raw))
  let raw_high = vecmax(v(raw))
  let const.swing[const.r] = (raw_high - raw_low)/v(vr)[0]
  set coarse = "$&coarse"
  destroy

  let low = $coarse - 2.4e-3
  let top = $coarse + 2.4e-3
  dc voffset $&low $&top 0.2m
  let medium = 1
  meas dc medium when v(raw)=$rail_half rise=1
  set medium = "$&medium"
  destroy

  let low = $medium - 0.3e-3
  let top = $medium + 0.3e-3
  dc voffset $&low $&top 0.01m
  let trip = 1
  meas dc trip when v(raw)=$rail_half rise=1
  let const.trips[const.r] = trip*1000
  destroy
  let const.r = r + 1
end

setplot const
let trip_1v5_mv = trips[0]
let trip_1v9_mv = trips[1]
let trip_2v4_mv = trips[2]
let trip_2v85_mv = trips[3]
let trip_3v11_mv = trips[4]
let trip_4v39_mv = trips[5]
let trip_4v79_mv = trips[6]
let trip_5v0_mv = trips[7]
let drift_2v5_mv = trips[2] - trips[1]
let drift_3v3_mv = trips[4] - trips[3]
let drift_5v0_mv = trips[6] - trips[5]
let drift_span_mv = trips[7] - trips[0]
let drift_mv = max(abs(drift_2v5_mv), max(abs(drift_3v3_mv), abs(drift_5v0_mv)))
let swing_1v5 = swing[0]
echo "trip_1v5_mv = $&trip_1v5_mv"
echo "trip_1v9_mv = $&trip_1v9_mv"
echo "trip_2v4_mv = $&trip_2v4_mv"
echo "trip_2v85_mv = $&trip_2v85_mv"
echo "trip_3v11_mv = $&trip_3v11_mv"
echo "trip_4v39_mv = $&trip_4v39_mv"
echo "trip_4v79_mv = $&trip_4v79_mv"
echo "trip_5v0_mv = $&trip_5v0_mv"
echo "drift_2v5_mv = $&drift_2v5_mv"
echo "drift_3v3_mv = $&drift_3v3_mv"
echo "drift_5v0_mv = $&drift_5v0_mv"
echo "drift_span_mv = $&drift_span_mv"
echo "drift_mv = $&drift_mv"
echo "raw_swing_1v5 = $&swing_1v5"
.endc
.end
