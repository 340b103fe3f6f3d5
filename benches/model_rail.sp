crossrect model parameter: rail current beyond the load of the rail-domain blocks in active mode
* Body of a deck that tools/model_bench.py completes with the models and cells.

.param vrail=3.0 vpk=3.3 clip=0.15 tstop=4u tavg=2u

* core rail, and the control rail measured apart from the power rail
vcore vccd 0 {vdd}
vsup sup 0 {vrail}
rsup sup vr 0.5
cvr vr 0 10n
vmeas_rail vr vra 0

* Pins: each half of the sine, clipped a little above the rail, through 1 ohm
bpin_p pin_p_src 0 V = min(max({vpk}*sin(6.283185307e6*time), 0), v(vr) + {clip})
bpin_n pin_n_src 0 V = min(max(-{vpk}*sin(6.283185307e6*time), 0), v(vr) + {clip})
rpin_p pin_p_src vinp 1
rpin_n pin_n_src vinn 1

* Logic outputs as after a search (act high, cal low, both codes mid-scale), through
* standard-cell buffers' output resistance
ven en_src 0 {vdd}
ren en_src en_b 1k
vcal cal_src 0 0
rcal_a cal_src cal_a 1k
rcal_b cal_src cal_b 1k
vact act_src 0 {vdd}
ract act_src act 1k
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
rta0 code_lo ta0 1k
rta1 code_lo ta1 1k
rta2 code_lo ta2 1k
rta3 code_lo ta3 1k
rta4 code_hi ta4 1k
rtb0 code_lo tb0 1k
rtb1 code_lo tb1 1k
rtb2 code_lo tb2 1k
rtb3 code_lo tb3 1k
rtb4 code_hi tb4 1k

* every block of the top level but the logic, wired as in spice/crossrect.spice
xbridge vinp vinn vr 0 act_ok act_okb lead_a main_a lead_b main_b bridge

* comparators and DACs on the control rail
xcmp_a vinp vra vra 0 nb_cmp cal_a_r cal_a_rb tp_a tn_a raw_a big_a comparator
xdac_a tp_a tn_a 0 nb_cmp ta0 ta1 ta2 ta3 ta4 trim_dac
xcmp_b vinn vra vra 0 nb_cmp cal_b_r cal_b_rb tp_b tn_b raw_b big_b comparator
xdac_b tp_b tn_b 0 nb_cmp tb0 tb1 tb2 tb3 tb4 trim_dac

* gate drives, bias, detector and shifters
xgd_a raw_a big_a vinn vra vra 0 act_ok cal_a_r lead_a main_a gate_drive
xgd_b raw_b big_b vinp vra vra 0 act_ok cal_b_r lead_b main_b gate_drive
xbias vccd 0 vra en_b nb_cmp nb_det vref bias_ok bias_present bias
xdet vra 0 nb_det vref por_r detector
xlsu vccd vra 0 cal_a cal_b act bias_present cal_a_r cal_a_rb cal_b_r cal_b_rb act_ok act_okb ls_up
xlsd vra vccd 0 raw_a raw_b por_r raw_a_c raw_b_c por_c ls_dn

* estimated wire loads between blocks, as in the top level
cw_lead_a lead_a 0 28f
cw_main_a main_a 0 27f
cw_lead_b lead_b 0 28f
cw_main_b main_b 0 27f
cw_act_ok act_ok 0 76f
cw_act_okb act_okb 0 76f
cw_raw_a raw_a 0 25f
cw_raw_b raw_b 0 25f
cw_big_a big_a 0 15f
cw_big_b big_b 0 15f
cw_cal_a cal_a_r 0 30f
cw_cal_b cal_b_r 0 30f
cw_nb_cmp nb_cmp 0 80f
cw_nb_det nb_det 0 40f
cw_vref vref 0 40f
cw_vinp vinp 0 150f
cw_vinn vinn 0 150f

* Steps of 0.5 ns at most. With 1 ns the arm latch of a gate drive fell in the same step
* in which raw rose, and most turn-ons were lost.
.tran 0.5n {tstop} 0 0.5n

.control
save vmeas_rail#branch vr act_ok lead_a lead_b
run
meas tran irail avg vmeas_rail#branch from=$&tfrom to=$&tstop
meas tran vra_mean avg v(vr) from=$&tfrom to=$&tstop
meas tran act_min min v(act_ok) from=$&tfrom to=$&tstop
meas tran lead_a_min min v(lead_a) from=$&tfrom to=$&tstop
meas tran lead_b_min min v(lead_b) from=$&tfrom to=$&tstop
echo "rail_current $&vra_mean $&irail $&act_min $&lead_a_min $&lead_b_min"
.endc
.csparam tstop={tstop}
.csparam tfrom={tstop-tavg}
.end
