crossrect bridge alone in passive mode: rail from the coil at 2.5 V peak and 20 uA
.param vpk=2.5 iload=20u vr_start=2.05 tstop=18u
.include benches/lib/coil_source.spice

* coupled input, servo free to set the pins' peak
xsource coilp vinn vinp vinn hold coil_source vpk={vpk} amp0={vpk}
vhold hold 0 0
vmeas_pin coilp vinp 0

* Passive mode: act_ok low, act_okb held at the rail by its shifter, every gate drive idle at the
* rail. Nothing else is biased.
xdut vinp vinn vr 0 act_ok act_okb lead_a main_a lead_b main_b bridge
rok act_ok 0 10k
rokb act_okb vr 10k
rlead_a lead_a vr 10k
rmain_a main_a vr 10k
rlead_b lead_b vr 10k
rmain_b main_b vr 10k

* output capacitor and a load that holds its current above a few hundred millivolts
cout vr 0 10n
vmeas_load vr load 0
bload load 0 I = {iload}*(1 - exp(-v(load)/0.1))

* The rail starts just below its settled value (2.13 to 2.19 V over the corners), so it settles
* by charging, within a few cycles, and not by the load's slow 2 mV/us discharge. That charge
* still winds up the servo, which needs most of the first 14 us to bring the pins back to vpk,
* so only the last four cycles count, and the figure is printed only if the pins' peak is then
* within 1 % of vpk. Charging from empty is the startup bench's.
.ic v(vr)={vr_start}
.tran 1n {tstop} 0 1n

* pin peak target, for the check below
vtarget target 0 {vpk}

.control
save v(vr) v(vinp) v(vinn) i(vmeas_pin) v(target)
run
let pins = v(vinp) - v(vinn)
let pin_current = abs(i(vmeas_pin))
meas tran vr_passive avg v(vr) from=14u to=18u
meas tran pin_max max pins from=14u to=18u
meas tran pin_min min pins from=14u to=18u
meas tran ipin_max max pin_current from=14u to=18u
let pin_peak = max(abs(pin_max), abs(pin_min))
let pin_error = abs(pin_peak/v(target)[0] - 1)
let ipin_peak_ma = 1e3*ipin_max
echo "pin_peak_v = $&pin_peak"
echo "pin_current_peak_ma = $&ipin_peak_ma"
if pin_error < 0.01
  echo "vr_passive_v = $&vr_passive"
else
  echo "the pins' peak is off vpk by more than 1 %: the servo has not settled"
end
.endc
.end
