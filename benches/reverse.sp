crossrect reverse charge at 5.0 V peak and 100 uA, after calibration, then at 20 uA
.param vpk=5.0 iload=100u amp_ratio=1 tstop=60u
.include benches/lib/harness.spice
* The load steps to the lightest of the range once the 100 uA cycles are over, so one run
* gives both shares. The rail rises by tens of millivolts and settles within a few cycles.
.param iload_late=20u t_late=45u
* steps of 1 ns at most, because longer ones let a gate-drive latch flip within one step
.tran 1n {tstop} 0 1n

.control
save v(vinp) v(vinn) v(vr) v(vra) v(vccd) v(active) i(vmeas_pin) i(vmeas_load) i(vmeas_rail) i(vmeas_vccd) i(vmeas_out) v(xdut.xbridge.ga_lead) v(xdut.xbridge.gb_lead) v(xdut.raw_a) v(xdut.raw_b) v(xdut.por_r) v(xdut.cal_a_r)
run
set wr_singlescale
set wr_vecnames
wrdata reverse.txt v(active) v(vccd) v(vinp) v(vinn) v(vr) v(vra) i(vmeas_pin) i(vmeas_load) i(vmeas_rail) i(vmeas_vccd) i(vmeas_out) v(xdut.xbridge.ga_lead) v(xdut.xbridge.gb_lead) v(xdut.raw_a) v(xdut.raw_b)
let half = 0.5*vecmax(v(vccd))
meas tran t_active when v(active)=half rise=1
let t_active_us = t_active*1e6
echo "t_active_us = $&t_active_us"
.endc
.end
