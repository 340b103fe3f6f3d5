crossrect start-up from an empty output at 2.5 V peak and 20 uA
.param vpk=2.5 iload=20u amp_ratio=1 tstop=100u
.include benches/lib/harness.spice
* At reltol 2e-3 the run at 2.2 V peak (tt) stopped at 11.06 us with a time step too small;
* at 1e-3 it goes through.
.option reltol=1e-3
* steps of 1 ns at most, because longer ones let a gate-drive latch flip within one step
.tran 1n {tstop} 0 1n

.control
save v(vccd) v(active) v(vr)
* above half of the highest core rail (1.98 V), so the measure below always finds its crossing
stop when v(active) > 1.4
run
let half = 0.5*vecmax(v(vccd))
meas tran t_active when v(active)=half rise=1
let t_active_us = t_active*1e6
echo "t_active_us = $&t_active_us"
.endc
.end
