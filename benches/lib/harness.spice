* Whole-circuit harness around crossrect, included at the top level of a bench (needs vpk, amp_ratio, iload)

* defaults: core rail and clock from the start, no sag, enabled
.param core_on=10n clock_on=10n sag_start=1 sag_end=1.1 sag_level=1.2 en_level={vdd}
* no load step unless a bench sets one
.param iload_late={iload} t_late=1

.include spice/crossrect.spice
.include spice/cosim/cal_ctrl_cosim.spice
.include benches/lib/coil_source.spice

* core rail through 1 ohm: it may come up late (1 us ramp) and sag for a while
Vcore core_src 0 pwl(0 0 {core_on} 0 {core_on+1u} {vdd} {sag_start} {vdd} {sag_start+100n} {sag_level}
+ {sag_end} {sag_level} {sag_end+100n} {vdd})
Vmeas_vccd core_src core_r 0
Rcore core_r vccd 1

* 4 MHz clock through a standard-cell buffer
Vclock clock_src 0 pulse(0 {vdd} {clock_on} 2n 2n 123n 250n)
Rclock clock_src clock_in 200
Xclock clock_in 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

* enable through 1 kohm
Venable en_src 0 {en_level}
Renable en_src en 1k

* Coupled input. The servo holds while the detector keeps the logic in reset, so the charge
* from an empty output is that of a fixed source, and during calibration.
xsource coilp vinn vinp vinn hold coil_source vpk={vpk} amp0={amp_ratio*vpk}
Vmeas_pin coilp vinp 0
Bhold hold 0 V = (v(xdut.por_r) < 0.5*v(vra) || v(xdut.cal_a_r) > 0.5*v(vra)) ? 1 : 0

* rectifier with ammeters on the rail pin and the control rail
Xdut vinp vinn vr_pin vra vccd 0 clk en active crossrect
Vmeas_out vr_pin vr 0
Vmeas_rail vr vra 0

* Output capacitor and load. The load holds its current above a few hundred millivolts and
* never pulls an empty rail negative.
Cout vr 0 10n
Vmeas_load vr load 0
Bload load 0 I = (time < {t_late} ? {iload} : {iload_late})*(1 - exp(-v(load)/0.1))

* Whole-circuit runs take reltol 2e-3. Against 1e-3 the active bench at tt moved its ratio by
* 2e-5, its efficiency by 0.004 points and its reverse share by 0.003 points, and ran in a
* quarter less time (schematic); the 1 ns step bound of each bench stays.
.option reltol=2e-3
