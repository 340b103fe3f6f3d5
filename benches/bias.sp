bias start-up from a VCCD ramp

.param vra_level=3.3

* core rail, 1 us ramp through its source resistance
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vccd 20
cpad vccd 0 20p
vibias vccd vccd_bias 0

* control rail
vrail rail 0 {vra_level}
vicmp rail cmp_rail 0
videt rail det_rail 0
vipresent rail vra 0

xenable vccd 0 0 vccd vccd en_b sky130_fd_sc_hd__buf_2
xdut vccd_bias 0 vra en_b nb_cmp nb_det vref bias_ok bias_present bias

* comparator and DAC sinks: 276 unit copies, the 2200 um2 of gate that both comparators'
* sinks and DACs hang on nb_cmp
xsink cmp_rail nb_cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=276 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector
xdsink det_rail nb_det 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvref vref 0 50f

* logic input and level shifter gates
xokbuf bias_ok 0 0 vccd vccd ok_core sky130_fd_sc_hd__buf_2
cpresent bias_present 0 20f

.control
save vccd vra bias_ok bias_present i(vicmp) i(vibias)
tran 5n 40u 0 20n

meas tran icmp_end avg i(vicmp) from=36u to=40u
meas tran ibias_end avg i(vibias) from=36u to=40u
meas tran vccd_end avg v(vccd) from=36u to=40u

* settling of the gated leg, measured through its mirrored load
let err = abs(i(vicmp)/icmp_end - 1)
meas tran t_settle when err=0.05 cross=last
meas tran t_within10 when err=0.1 cross=last

* bias_ok against the 10 % point
let ok_rel = v(bias_ok)/vccd_end
meas tran t_ok when ok_rel=0.5 rise=1
meas tran t_ok10 when ok_rel=0.1 rise=1
meas tran t_ok90 when ok_rel=0.9 rise=1
let present_rel = v(bias_present)/v(vra)
meas tran t_present when present_rel=0.5 rise=1

let t_settle_us = t_settle*1e6
let i_unit_ua = icmp_end/276*1e6
let ivccd_ua = ibias_end*1e6
let t_ok_us = t_ok*1e6
let ok_margin_us = (t_ok - t_within10)*1e6
let ok_edge_ns = (t_ok90 - t_ok10)*1e9
let t_present_us = t_present*1e6
echo "t_settle_us = $&t_settle_us"
echo "i_unit_ua = $&i_unit_ua"
echo "ivccd_ua = $&ivccd_ua"
echo "t_ok_us = $&t_ok_us"
echo "ok_margin_us = $&ok_margin_us"
echo "ok_edge_ns = $&ok_edge_ns"
echo "t_present_us = $&t_present_us"
.endc
.end
