comparator delay, supply current and big threshold
* The comparator is first calibrated the way the search does it (cal = 1, five bits read
* from raw), so the delays are measured at the trimmed trip point. The pin then ramps
* down through vr at 4.5 mV/ns, drops far below vr, and ramps back up at the same slope.

.param vrail=3.3
.param slope=4.5e6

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

* pin: on state at +30 mV, ramp down through vr, 300 ns far below, ramp up through vr.
* The series source closes a loop on big for its DC threshold and is off otherwise.
vpin pa vr pwl(0 0.03 300n 0.03 {300n+0.09/slope} -0.06 {305n+0.09/slope} {0.3-vrail}
+ 625n {0.3-vrail} 630n -0.1 {630n+0.145/slope} 0.045 1100n 0.045)
vhalf half 0 {vrail/2}
eloop pb pa half big 0
rpin pb pin 20
cpin pin 0 1p

* calibration control through level-shifter output resistance, trim code from core buffers
vcal cals 0 0
rcal cals cal 2k
vcalb calbs 0 {vrail}
rcalb calbs calb 2k
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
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

.option itl1=300 itl2=300

.control
save pin vr raw big vsup#branch
setplot const
let toff = vector(2)
let ton = vector(2)
let iq = vector(2)
let bigth = vector(2)
let rails = vector(2)
let rails[0] = 3.3
let rails[1] = 5.0
let code = 0
let trial = 0
let bit = 16
let vcore = 0
let r = 0

while r < 2
  if r = 0
    alterparam vrail = 3.3
  else
    alterparam vrail = 5.0
  end
  reset
  op
  let const.vcore = v(vccd)

* calibration: shorted inputs, keep a trial bit when raw reads 1
  alter vcal dc = rails[r]
  alter vcalb dc = 0
  let const.code = 0
  let const.bit = 16
  while bit >= 1
    let const.trial = code + bit
    alter vd0 dc = vcore*(trial - 2*floor(trial/2))
    alter vd1 dc = vcore*(floor(trial/2) - 2*floor(trial/4))
    alter vd2 dc = vcore*(floor(trial/4) - 2*floor(trial/8))
    alter vd3 dc = vcore*(floor(trial/8) - 2*floor(trial/16))
    alter vd4 dc = vcore*floor(trial/16)
    op
    if v(raw) > const.rails[const.r]/2
      let const.code = trial
    end
    let const.bit = bit/2
  end
  alter vd0 dc = vcore*(code - 2*floor(code/2))
  alter vd1 dc = vcore*(floor(code/2) - 2*floor(code/4))
  alter vd2 dc = vcore*(floor(code/4) - 2*floor(code/8))
  alter vd3 dc = vcore*(floor(code/8) - 2*floor(code/16))
  alter vd4 dc = vcore*floor(code/16)
  alter vcal dc = 0
  alter vcalb dc = rails[r]

* big threshold: close the loop on big at DC
  alter eloop gain = 0.2
  op
  let const.bigth[const.r] = (v(pin) - v(vr))*1000
  alter eloop gain = 0

* delays and supply current
  tran 0.02n 1100n
  let dv = v(pin) - v(vr)
  let hv = v(vr)/2
  meas tran tz1 when dv=0 fall=1
  meas tran tr1 when v(raw)=hv fall=1
  meas tran tz2 when dv=0 rise=1 from=600n
  meas tran tr2 when v(raw)=hv rise=1 from=600n
  meas tran isup avg vsup#branch from=100n to=1100n
  let const.toff[const.r] = (tr1 - tz1)*1e9
  let const.ton[const.r] = (tr2 - tz2)*1e9
  let const.iq[const.r] = -isup*1e6
  let const.r = r + 1
end

setplot const
let t_off_3v3 = toff[0]
let t_off_5v0 = toff[1]
let t_on_3v3 = ton[0]
let t_on_5v0 = ton[1]
let t_off_ns = vecmax(toff)
let t_on_ns = vecmax(ton)
let i_ua = vecmax(iq)
let big_mv = bigth[0]
let big_5v0_mv = bigth[1]
echo "t_off_ns = $&t_off_ns"
echo "t_on_ns = $&t_on_ns"
echo "t_off_3v3_ns = $&t_off_3v3"
echo "t_off_5v0_ns = $&t_off_5v0"
echo "t_on_3v3_ns = $&t_on_3v3"
echo "t_on_5v0_ns = $&t_on_5v0"
echo "i_ua = $&i_ua"
echo "big_mv = $&big_mv"
echo "big_5v0_mv = $&big_5v0_mv"
echo "code = $&code"
.endc
.end
