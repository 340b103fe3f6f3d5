* Comparators with their trim DACs, gate drives, bias, detector and level shifters, as in crossrect without the bridge

* Rails of the whole circuit at tt (active bench, schematic): during calibration and settled
* in active mode, at 3.3 V peak and 1 mA and at 5.0 V peak and 1 mA.
.param vcal_3v3=2.85 vact_3v3=3.11 vcal_5v0=4.39 vact_5v0=4.79

* The comparators, their DACs and the bias come first in every trim deck, so one seed draws
* the same mismatch for them whatever else a deck holds after them.
.subckt trim_core vinp vinn vra vccd vss en_b cal_a_r cal_a_rb cal_b_r cal_b_rb raw_a raw_b big_a big_b
+ nb_det vref bias_ok bias_present ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4

xcmp_a vinp vra vra vss nb_cmp cal_a_r cal_a_rb tp_a tn_a raw_a big_a comparator
xdac_a tp_a tn_a vss nb_cmp ta0 ta1 ta2 ta3 ta4 trim_dac
xcmp_b vinn vra vra vss nb_cmp cal_b_r cal_b_rb tp_b tn_b raw_b big_b comparator
xdac_b tp_b tn_b vss nb_cmp tb0 tb1 tb2 tb3 tb4 trim_dac

xbias vccd vss vra en_b nb_cmp nb_det vref bias_ok bias_present bias
cw_nb_cmp nb_cmp vss 80f

.ends trim_core

.subckt trim_rig vinp vinn vra vccd vss por_c bias_ok raw_a_c raw_b_c en_b cal_a cal_b
+ ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 act

xcore vinp vinn vra vccd vss en_b cal_a_r cal_a_rb cal_b_r cal_b_rb raw_a raw_b big_a big_b
+ nb_det vref bias_ok bias_present ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 trim_core

xgd_a raw_a big_a vinn vra vra vss act_ok cal_a_r lead_a main_a gate_drive
xgd_b raw_b big_b vinp vra vra vss act_ok cal_b_r lead_b main_b gate_drive

xdet vra vss nb_det vref por_r detector

xlsu vccd vra vss cal_a cal_b act bias_present cal_a_r cal_a_rb cal_b_r cal_b_rb act_ok act_okb ls_up
xlsd vra vccd vss raw_a raw_b por_r raw_a_c raw_b_c por_c ls_dn

* switch gates and mode lines as the bridge loads them
cl_lead_a lead_a vss 0.25p
cl_main_a main_a vss 1.8p
cl_lead_b lead_b vss 0.25p
cl_main_b main_b vss 1.8p
cl_act_ok act_ok vss 0.5p
cl_act_okb act_okb vss 0.5p

* estimated wire loads, as in crossrect
cw_raw_a raw_a vss 25f
cw_raw_b raw_b vss 25f
cw_big_a big_a vss 15f
cw_big_b big_b vss 15f
cw_cal_a cal_a_r vss 30f
cw_cal_b cal_b_r vss 30f
cw_nb_det nb_det vss 40f
cw_vref vref vss 40f

.ends trim_rig
