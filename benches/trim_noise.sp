crossrect comparator noise at its trip point, input-referred, for the trim bench's noise source
* Body of a deck that tools/trim_bench.py completes with the models and cells.
* The DAC sits at code 0 so that none of its switches is fully on, because the kit gives a
* fully-on nfet_g5v0d10v5 negative thermal noise. Its switched units are then cut off from tp,
* so the figure leaves out their share, about as much as the 16.5 opposite units give.

.param vrail=3.3

* rails and the gated bias leg
Vcore vccd 0 {vdd}
Vrail rail 0 {vrail}
Ven en_src 0 {vdd}
Ren en_src en_b 1k

* pin at the rail plus an offset, through a quiet source resistance
Vpin pin_src rail dc 0 ac 1
Rpin pin_src pin 100 noisy=0

* no calibration, code 0
Vcal cal_src 0 0
Rcal cal_src cal 2k noisy=0
Vcalb calb_src 0 {vrail}
Rcalb calb_src calb 2k noisy=0
Vcode code 0 0
Rd0 code d0 1k noisy=0
Rd1 code d1 1k noisy=0
Rd2 code d2 1k noisy=0
Rd3 code d3 1k noisy=0
Rd4 code d4 1k noisy=0

* comparator and DAC ahead of the bias, so that they draw the mismatch of comparator a in the
* code and search decks
xcmp pin rail rail 0 nb_cmp cal calb tp tn raw big comparator
xdac tp tn 0 nb_cmp d0 d1 d2 d3 d4 trim_dac
xbias vccd 0 rail en_b nb_cmp nb_det vref bias_ok bias_present bias
Craw raw 0 25f
Cbig big 0 15f

* With the kit's HSPICE-compatible behaviour ngspice solves every DC point from scratch unless
* the circuit holds an event-driven instance, so an idle one on the core rail makes each point
* start from the one before. Fresh operating points still go to gmin stepping at once.
.model idle_bridge adc_bridge(in_low=0.5 in_high=1.0)
aidle [vccd] [idle] idle_bridge
.option noopiter gminsteps=5
.control
* trip point of raw, coarse then fine
op
let rail_half_now = 0.5*v(rail)
set rail_half = "$&rail_half_now"
dc vpin -80m 80m 2m
let coarse = 1
meas dc coarse when v(raw)=$rail_half rise=1
set coarse = "$&coarse"
destroy
let low = $coarse - 2.5e-3
let top = $coarse + 2.5e-3
dc vpin $&low $&top 0.1m
let trip = 1
meas dc trip when v(raw)=$rail_half rise=1
set trip = "$&trip"
destroy

* small-signal gain and output noise at tp, with the pin held at the trip point
alter vpin dc = $trip
ac dec 20 100k 10G
let gain = mag(v(tp))
let gain_dc = gain[0]
let power = gain*gain/(gain_dc*gain_dc)
let freq = real(frequency)
let points = length(freq)
let band = 0
let index = 1
while index < points
  let band = band + 0.5*(power[index] + power[index - 1])*(freq[index] - freq[index - 1])
  let index = index + 1
end
set gain_dc = "$&gain_dc"
set band = "$&band"
destroy
noise v(tp) vpin dec 20 100k 10G
* integrated here from the density, whatever unit the summary would use
setplot noise1
let density = onoise_spectrum
let freq = real(frequency)
let points = length(freq)
let total = 0
let index = 1
while index < points
  let total = total + 0.5*(density[index]^2 + density[index - 1]^2)*(freq[index] - freq[index - 1])
  let index = index + 1
end
let noise_in_mv = 1e3*sqrt(total)/$gain_dc
let noise_band_mhz = $band/1e6
let trip_mv = 1e3*$trip
echo "noise_in_mv = $&noise_in_mv"
echo "noise_band_mhz = $&noise_band_mhz"
echo "noise_trip_mv = $&trip_mv"
.endc
.end
