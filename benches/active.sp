crossrect active mode at 3.3 V peak and 1 mA, from an empty output
.param vpk=3.3 iload=1m amp_ratio=1.05 tstop=36u
* Active mode starts by 17 us at every corner and the rail settles within 0.2 % about 8 us
* later, so the last ten cycles before 36 us are measured on a settled rail.
.include benches/lib/harness.spice
* steps of 1 ns at most, because longer ones let a gate-drive latch flip within one step
.tran 1n {tstop} 0 1n

.control
save v(vinp) v(vinn) v(vr) v(vra) v(vccd) v(active) i(vmeas_pin) i(vmeas_load) i(vmeas_rail) i(vmeas_vccd) i(vmeas_out) v(xdut.xbridge.ga_lead) v(xdut.xbridge.gb_lead) v(xdut.raw_a) v(xdut.raw_b) v(xdut.por_r) v(xdut.cal_a_r)
run
set wr_singlescale
set wr_vecnames
wrdata active.txt v(active) v(vccd) v(vinp) v(vinn) v(vr) v(vra) i(vmeas_pin) i(vmeas_load) i(vmeas_rail) i(vmeas_vccd) i(vmeas_out) v(xdut.xbridge.ga_lead) v(xdut.xbridge.gb_lead) v(xdut.raw_a) v(xdut.raw_b)
let half = 0.5*vecmax(v(vccd))
meas tran t_active when v(active)=half rise=1
let t_active_us = t_active*1e6
echo "t_active_us = $&t_active_us"
.endc
.end
