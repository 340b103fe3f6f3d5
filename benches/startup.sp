crossrect start-up from an empty output at 2.5 V peak and 20 uA (a row's `at` may set vpk and iload)
.param vpk=2.5 iload=20u amp_ratio=1 tstop=100u
.include benches/lib/harness.spice
* At reltol 2e-3 the run at 2.2 V peak (tt) stopped at 11.06 us with a time step too small;
* at 1e-3 it goes through.
.option reltol=1e-3
* steps of 1 ns at most, because longer ones let a gate-drive latch flip within one step
.tran 1n {tstop} 0 1n

.control
save v(vccd) v(active) v(vr) v(xdut.ta0) v(xdut.ta1) v(xdut.ta2) v(xdut.ta3) v(xdut.ta4) v(xdut.tb0) v(xdut.tb1) v(xdut.tb2) v(xdut.tb3) v(xdut.tb4)
* above half of the highest core rail (1.98 V), so the measure below always finds its crossing
stop when v(active) > 1.4
run
let half = 0.5*vecmax(v(vccd))
meas tran t_active when v(active)=half rise=1
let t_active_us = t_active*1e6
echo "t_active_us = $&t_active_us"

* the codes that the search ended on
let last = length(v(xdut.ta0)) - 1
let code_a = (v(xdut.ta0)[last] gt half) + 2*(v(xdut.ta1)[last] gt half) + 4*(v(xdut.ta2)[last] gt half) + 8*(v(xdut.ta3)[last] gt half) + 16*(v(xdut.ta4)[last] gt half)
let code_b = (v(xdut.tb0)[last] gt half) + 2*(v(xdut.tb1)[last] gt half) + 4*(v(xdut.tb2)[last] gt half) + 8*(v(xdut.tb3)[last] gt half) + 16*(v(xdut.tb4)[last] gt half)
echo "code_a = $&code_a"
echo "code_b = $&code_b"
.endc
.end
