crossrect passive mode (EN held low) at 3.3 V peak and 1 mA, from an empty output
.param vpk=3.3 iload=1m amp_ratio=1.05 tstop=45u
.include benches/lib/harness.spice
.param en_level=0
* steps of 1 ns at most, because longer ones let a gate-drive latch flip within one step
.tran 1n {tstop} 0 1n

.control
save v(vinp) v(vinn) v(vr) v(vra) v(vccd) v(active) i(vmeas_pin) i(vmeas_load) i(vmeas_rail) i(vmeas_vccd) i(vmeas_out) v(xdut.xbridge.ga_lead) v(xdut.xbridge.gb_lead) v(xdut.raw_a) v(xdut.raw_b) v(xdut.por_r) v(xdut.cal_a_r)
run
set wr_singlescale
set wr_vecnames
wrdata passive.txt v(active) v(vccd) v(vinp) v(vinn) v(vr) v(vra) i(vmeas_pin) i(vmeas_load) i(vmeas_rail) i(vmeas_vccd) i(vmeas_out) v(xdut.xbridge.ga_lead) v(xdut.xbridge.gb_lead) v(xdut.raw_a) v(xdut.raw_b)
.endc
.end
