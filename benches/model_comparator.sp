crossrect model parameters of the comparator: trip points, turn-on and turn-off at two slopes, big and gate delays
* Body of a deck that tools/model_bench.py completes with the models and cells.

.param vrail=3.0
.param slope_low=4.5e6 slope_high=18e6
.param t1=200n t2={t1+5n+0.3/slope_low} t3={t2+100n} t4={t3+105n} t5={t4+0.09/slope_low}
.param t6={t5+300n} t7={t6+5n+0.3/slope_high} t8={t7+100n} t9={t8+105n} t10={t9+0.09/slope_high}
.param tstop={t10+200n}

* core rail and the project's bias block, comparator legs enabled
vcc vccd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en_b 10k
xbias vccd 0 vr en_b nb nb_det vref bias_ok bias_present bias
cw_nb nb 0 80f

* rail with its output capacitor
vsup sup 0 {vrail}
rvr sup vr 0.5
cvr vr 0 10n

* Pin: 300 mV below the rail, a ramp up through it and 200 mV above, a step back to +30 mV,
* then a ramp down through the rail and far below. The second cycle repeats it at the
* high slope. vshift and the two loop sources are zero except in the DC loops.
vpin pa vr pwl(0 -0.3 {t1} -0.3 {t1+5n} -0.1 {t2} 0.2 {t3} 0.2 {t3+5n} 0.03 {t4} 0.03
+ {t5} -0.06 {t5+5n} {0.3-vrail}
+ {t6} {0.3-vrail} {t6+5n} -0.1 {t7} 0.2 {t8} 0.2 {t8+5n} 0.03 {t9} 0.03
+ {t10} -0.06 {t10+5n} {0.3-vrail})
vshift pa pb 0
vhalf half 0 {vrail/2}
eloop pc pb half big 0
eraw pd pc half raw 0
rpin pd pin 20
cpin pin 0 1p

* opposite pin, high in the other half cycle to arm the gate drive
vopp opp_src 0 pwl(0 0 50n 0 55n {vrail} 150n {vrail} 155n 0 {t4} 0 {t4+5n} {vrail}
+ {t6-50n} {vrail} {t6-45n} 0)
ropp opp_src opp 200

* calibration control through level-shifter output resistance, trim code from core buffers
vcal cals 0 0
rcal cals cal 2k
vcalb calbs 0 {vrail}
rcalb calbs calb 2k
vact act_src 0 {vrail}
ract act_src act_ok 5k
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

* next stages: the gate drive with the bridge's gate loads, and the down shifter
xgd raw big opp vr vr 0 act_ok cal lead_g main_g gate_drive
rlead lead_g lead_load 100
clead lead_load 0 0.25p
rmain main_g main_load 100
cmain main_load 0 1.8p
xlsd vr vccd 0 raw 0 vr raw_c nc_b nc_por ls_dn
cw_raw raw 0 25f
cw_big big 0 15f

* Minimum on-time: a second gate drive gets a 4 ns raw pulse once it is armed.
vraw_pulse rp_src 0 pwl(0 0 400n 0 400.3n {vrail} 404n {vrail} 404.3n 0)
rraw_pulse rp_src raw_p 2k
xgd_pulse raw_p 0 opp vr vr 0 act_ok cal lead_p main_p gate_drive
rlead_p lead_p lead_p_load 100
clead_p lead_p_load 0 0.25p
rmain_p main_p main_p_load 100
cmain_p main_p_load 0 1.8p

.option itl1=300 itl2=300
.csparam vrail={vrail}
.csparam slope_low={slope_low}
.csparam slope_high={slope_high}
.csparam tstop={tstop}

.control
save pin vr raw big lead_g main_g lead_p vccd half
setplot const
let code = 0
let trial = 0
let bit = 16
let vcore = 0
let loop_code = 0
let codes = vector(3)
let trip_v = 0
let big_v = 0
let m = 0
op
let const.vcore = v(vccd)

* calibration: shorted inputs, keep a trial bit when raw reads 1
alter vcal dc = vrail
alter vcalb dc = 0
while bit >= 1
  let const.trial = code + bit
  alter vd0 dc = vcore*(trial - 2*floor(trial/2))
  alter vd1 dc = vcore*(floor(trial/2) - 2*floor(trial/4))
  alter vd2 dc = vcore*(floor(trial/4) - 2*floor(trial/8))
  alter vd3 dc = vcore*(floor(trial/8) - 2*floor(trial/16))
  alter vd4 dc = vcore*floor(trial/16)
  op
  if v(raw) > v(half)
    let const.code = trial
  end
  let const.bit = bit/2
end
alter vcal dc = 0
alter vcalb dc = vrail

* trip points at the search's code and at codes 8 and 24, by a DC loop on raw
* vshift lifts the pin from its starting level to the rail.
let const.codes[0] = code
let const.codes[1] = 8
let const.codes[2] = 24
alter vshift dc = -0.3
alter eraw gain = 0.05
while m < 3
  let const.loop_code = codes[m]
  alter vd0 dc = vcore*(loop_code - 2*floor(loop_code/2))
  alter vd1 dc = vcore*(floor(loop_code/2) - 2*floor(loop_code/4))
  alter vd2 dc = vcore*(floor(loop_code/4) - 2*floor(loop_code/8))
  alter vd3 dc = vcore*(floor(loop_code/8) - 2*floor(loop_code/16))
  alter vd4 dc = vcore*floor(loop_code/16)
  op
  let const.trip_v = v(pin) - v(vr)
  echo "cmp_trip $&loop_code $&trip_v"
  let const.m = m + 1
end
alter eraw gain = 0

* big threshold at the search's code
alter vd0 dc = vcore*(code - 2*floor(code/2))
alter vd1 dc = vcore*(floor(code/2) - 2*floor(code/4))
alter vd2 dc = vcore*(floor(code/4) - 2*floor(code/8))
alter vd3 dc = vcore*(floor(code/8) - 2*floor(code/16))
alter vd4 dc = vcore*floor(code/16)
alter eloop gain = 0.2
op
let const.big_v = v(pin) - v(vr)
alter eloop gain = 0
alter vshift dc = 0

echo "cmp_search $&code"
echo "cmp_slopes $&slope_low $&slope_high"
echo "cmp_big $&big_v"

* both ramps, edges as times
tran 0.05n $&tstop
let dv = v(pin) - v(vr)
let hv = v(vr)/2
meas tran tz_on_low when dv=0 rise=1
meas tran traw_on_low when v(raw)=hv rise=1
meas tran tlead_on_low when v(lead_g)=hv fall=1
meas tran tbx_low when dv=big_v rise=1
meas tran tbig_low when v(big)=hv rise=1
meas tran tmain_on_low when v(main_g)=hv fall=1
meas tran tz_off_low when dv=0 fall=1
meas tran traw_off_low when v(raw)=hv fall=1
meas tran tlead_off_low when v(lead_g)=hv rise=1
meas tran tz_on_high when dv=0 rise=2
meas tran traw_on_high when v(raw)=hv rise=2
meas tran tlead_on_high when v(lead_g)=hv fall=2
meas tran tbx_high when dv=big_v rise=2
meas tran tbig_high when v(big)=hv rise=2
meas tran tmain_on_high when v(main_g)=hv fall=2
meas tran tz_off_high when dv=0 fall=2
meas tran traw_off_high when v(raw)=hv fall=2
meas tran tlead_off_high when v(lead_g)=hv rise=2
meas tran tpulse_on when v(lead_p)=hv fall=1
meas tran tpulse_off when v(lead_p)=hv rise=1
echo "cmp_edges low $&tz_on_low $&traw_on_low $&tlead_on_low $&tbx_low $&tbig_low $&tmain_on_low $&tz_off_low $&traw_off_low $&tlead_off_low"
echo "cmp_edges high $&tz_on_high $&traw_on_high $&tlead_on_high $&tbx_high $&tbig_high $&tmain_on_high $&tz_off_high $&traw_off_high $&tlead_off_high"
echo "cmp_pulse $&tpulse_on $&tpulse_off"
.endc
.end
