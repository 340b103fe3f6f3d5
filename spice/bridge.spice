* crossrect power bridge: cross-coupled NMOS pair, split PMOS active diodes, gate multiplexers, snubber
.subckt bridge vinp vinn vr vss act_ok act_okb lead_a main_a lead_b main_b

* Junction areas and perimeters are the sums over the drawn fingers (layout/bridge.tcl): the
* power devices have 37.5 um (NMOS) and 40 um (PMOS) fingers, with 0.29 um of diffusion between
* gates, and the outer diffusions are the source's, so the drain has one region fewer.
* Perimeters include the gate edges, as Magic extracts them.

* lower pair, cross-coupled to the pins
* 300 um: 7.8 ohm at VGS 3 V (tt), 11 ohm at ss_hot; budget 10 ohm at tt
XMN1 vinn vinp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 ad=43.5 as=54.38 pd=302.32 ps=377.9
XMN2 vinp vinn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 ad=43.5 as=54.38 pd=302.32 ps=377.9

* upper switch A, VINP to VR, body at VR
* lead 80 um (1/8): 99 ohm at VSG 2.8 V tt, so 20 uA gives about 2 mV of i*R and 1 mA gives 100 mV
XMPA_LEAD vinp ga_lead vr vr sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=11.6 as=23.2 pd=80.58 ps=161.16
* main 560 um: with the lead, 640 um gives 12.4 ohm at tt and 16.2 ohm at ss_hot (budget 16 and 22)
XMPA_MAIN vinp ga_main vr vr sky130_fd_pr__pfet_g5v0d10v5 w=560 l=0.5 ad=81.2 as=92.8 pd=564.06 ps=644.64

* upper switch B, VINN to VR
XMPB_LEAD vinn gb_lead vr vr sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=11.6 as=23.2 pd=80.58 ps=161.16
XMPB_MAIN vinn gb_main vr vr sky130_fd_pr__pfet_g5v0d10v5 w=560 l=0.5 ad=81.2 as=92.8 pd=564.06 ps=644.64

* Passive path: each segment's gate follows the opposite pin while act_ok is low. With no
* rail at all both controls sit at 0 V, and the PMOS of this path still conducts once the
* opposite pin passes its threshold, so the bridge rectifies before anything is biased.
* Pass devices sized so that the gates follow the commutation of the pins within about 1 ns.
* With 4 um the main gate lagged, the pin overshot the rail by 0.4 V at each commutation and
* the passive output fell from 2.09 V to 1.76 V (2.5 V peak, 20 uA, tt).
XPA_LP ga_lead act_ok vinn vr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA_LP ga_lead act_okb vinn vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA_MP ga_main act_ok vinn vr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=5.8 as=8.7 pd=41.16 ps=61.74
XNA_MP ga_main act_okb vinn vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPB_LP gb_lead act_ok vinp vr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB_LP gb_lead act_okb vinp vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB_MP gb_main act_ok vinp vr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=5.8 as=8.7 pd=41.16 ps=61.74
XNB_MP gb_main act_okb vinp vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=5.8 as=8.7 pd=41.16 ps=61.74

* active path: the gate drive takes over
* lead 12 um pair: about 150 ohm into 0.2 pF, 30 ps
XPA_LA ga_lead act_okb lead_a vr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
XNA_LA ga_lead act_ok lead_a vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
* main 60 um pair: about 40 ohm into 1.5 pF, so the pass adds under 0.1 ns
XPA_MA ga_main act_okb main_a vr sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=8.7 as=11.6 pd=61.74 ps=82.32
XNA_MA ga_main act_ok main_a vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPB_LA gb_lead act_okb lead_b vr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
XNB_LA gb_lead act_ok lead_b vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPB_MA gb_main act_okb main_b vr sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=8.7 as=11.6 pd=61.74 ps=82.32
XNB_MA gb_main act_ok main_b vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=8.7 as=11.6 pd=61.74 ps=82.32

* Snubber across the pins. The coil and about 3 pF of pin capacitance ring near 50 MHz after
* a late turn-off, and nothing else damps that ring within a half cycle.
* 10 pF MIM: well above the pin capacitance; 22 uW at 3.3 V peak. It is drawn as six 28.58 um
* units (the same 4900 um2), because the generator stops at 30 um.
XCSN vinp snub sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 1 kohm res_high_po: near the ring's characteristic impedance (about 0.6 kohm)
XRSN snub vinn vss sky130_fd_pr__res_high_po w=1.41 l=3.4

.ends bridge
