* crossrect top level: blocks wired as in the block diagram, with estimated wire loads
* The calibration logic is cal_ctrl_cosim (spice/cosim/), which runs rtl/cal_ctrl.sv in Icarus.
.subckt crossrect VINP VINN VR VRA VCCD VSS CLK EN ACTIVE

* power bridge
xbridge VINP VINN VR VSS act_ok act_okb lead_a main_a lead_b main_b bridge

* Comparators sense the rail on VRA, which is joined to VR outside. Their branch currents
* then count as rail current, and the VR pin carries only the switches' own current.
xcmp_a VINP VRA VRA VSS nb_cmp cal_a_r cal_a_rb tp_a tn_a raw_a big_a comparator
xdac_a tp_a tn_a VSS nb_cmp ta0 ta1 ta2 ta3 ta4 trim_dac
xcmp_b VINN VRA VRA VSS nb_cmp cal_b_r cal_b_rb tp_b tn_b raw_b big_b comparator
xdac_b tp_b tn_b VSS nb_cmp tb0 tb1 tb2 tb3 tb4 trim_dac

* gate drives, each re-armed by the opposite pin
xgd_a raw_a big_a VINN VRA VRA VSS act_ok cal_a_r lead_a main_a gate_drive
xgd_b raw_b big_b VINP VRA VRA VSS act_ok cal_b_r lead_b main_b gate_drive

* bias and power-on detector
xbias VCCD VSS VRA en_b nb_cmp nb_det vref bias_ok bias_present bias
xdet VRA VSS nb_det vref por_r detector

* level shifters
xlsu VCCD VRA VSS cal_a cal_b act bias_present cal_a_r cal_a_rb cal_b_r cal_b_rb act_ok act_okb ls_up
xlsd VRA VCCD VSS raw_a raw_b por_r raw_a_c raw_b_c por_c ls_dn

* calibration logic
xlogic CLK EN por_c bias_ok raw_a_c raw_b_c VCCD VSS en_b cal_a cal_b
+ ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 act ACTIVE cal_ctrl_cosim

* estimated wire loads between blocks
* The drawn bridge carries its own share of these nets in its extraction (12 fF on each lead
* line, 33 fF on each main line, 44 fF on each mode line), so only the runs to it stay here.
* drive lines from the gate drives to the bridge (about 200 um of metal 2)
cw_lead_a lead_a VSS 28f
cw_main_a main_a VSS 27f
cw_lead_b lead_b VSS 28f
cw_main_b main_b VSS 27f
* mode lines from the shifters to the bridge
cw_act_ok act_ok VSS 76f
cw_act_okb act_okb VSS 76f
* comparator to gate drive, shifter and logic
cw_raw_a raw_a VSS 25f
cw_raw_b raw_b VSS 25f
cw_big_a big_a VSS 15f
cw_big_b big_b VSS 15f
cw_cal_a cal_a_r VSS 30f
cw_cal_b cal_b_r VSS 30f
* bias lines cross the block
cw_nb_cmp nb_cmp VSS 80f
cw_nb_det nb_det VSS 40f
cw_vref vref VSS 40f
* pins to the comparator inputs
cw_vinp VINP VSS 150f
cw_vinn VINN VSS 150f

.ends crossrect
