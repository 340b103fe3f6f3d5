comparator raw edges on a slow ramp through the trip point
* The comparator sits at code 16 with cal released, on the project's bias block, and its pin
* ramps slowly from below vr to above it. A clean comparator gives one rising edge of raw.
* One whose output edges reach its own bias through the wiring relaxes back and forth while
* the input lies within a few millivolts of the trip, which is where the search's shorted
* input sits near its final codes. The ramp runs on a low, a middle and a high rail.

.param vrail=3.0
.param slope=1e4
.param span=0.015

* core rail and the project's bias block, comparator legs enabled
vcc vccd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en_b 10k
vbias_rail bias_rail 0 {vrail}
xbias vccd 0 bias_rail en_b nb nb_det vref bias_ok bias_present bias
cw_nb nb 0 80f

* rail with its output capacitor
vsup sup 0 {vrail}
rvr sup vr 0.5
cvr vr 0 10n

* pin: 300 ns at -span, then up to +span at slope (10 mV/us), then held; the measures below
* repeat both numbers
vpin pa vr pwl(0 {-span} 300n {-span} {300n+2*span/slope} {span})
rpin pa pin 20
cpin pin 0 1p

* cal released through level-shifter output resistance, code 16 from core buffers
vcal cals 0 0
rcal cals cal 2k
vcalb calbs 0 {vrail}
rcalb calbs calb 2k
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
vd4 d4s 0 {vdd}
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

.control
save pin vr raw
setplot const
let rails = vector(3)
let rails[0] = 1.7
let rails[1] = 3.0
let rails[2] = 4.9
let rises = vector(3)
let trips = vector(3)
let r = 0
while r < 3
  if r = 0
    alterparam vrail = 1.7
  end
  if r = 1
    alterparam vrail = 3.0
  end
  if r = 2
    alterparam vrail = 4.9
  end
  reset
* steps of 1 ns at most, so that an oscillation of tens of MHz is seen
  tran 1n 3.6u 0 1n
  let hv = v(vr)[0]/2
  let high = v(raw) gt hv
  let n = length(high)
  let before = high[0,n-2]
  let after = high[1,n-1]
  let up = after gt before
  let const.rises[const.r] = floor(mean(up)*(n - 1) + 0.5)
  meas tran tcross when v(raw)=hv rise=1
  let const.trips[const.r] = (-0.015 + (tcross - 300n)*1e4)*1000
  if high[0] > 0
    let const.rises[const.r] = 0
  end
  let const.r = r + 1
end

setplot const
let raw_rises = vecmax(rises)
let raw_rises_least = vecmin(rises)
let rises_1v7 = rises[0]
let rises_3v0 = rises[1]
let rises_4v9 = rises[2]
let trip_1v7_mv = trips[0]
let trip_3v0_mv = trips[1]
let trip_4v9_mv = trips[2]
echo "raw_rises = $&raw_rises"
echo "raw_rises_least = $&raw_rises_least"
echo "rises_1v7 = $&rises_1v7"
echo "rises_3v0 = $&rises_3v0"
echo "rises_4v9 = $&rises_4v9"
echo "trip_1v7_mv = $&trip_1v7_mv"
echo "trip_3v0_mv = $&trip_3v0_mv"
echo "trip_4v9_mv = $&trip_4v9_mv"
.endc
.end
