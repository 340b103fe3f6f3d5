* crossrect power-on detector on the control rail

.subckt detector vra vss nb_det vref por

* divider, 4 Mohm: 1.25 uA at 5 V
* The tap sits at vref with vra at 1.70 V, or 1.59 V once xmhys shorts xrh.
xrh vra hys vss sky130_fd_pr__res_high_po w=0.35 l=160
xra1 hys da1 vss sky130_fd_pr__res_high_po w=0.35 l=257
xra2 da1 da2 vss sky130_fd_pr__res_high_po w=0.35 l=257
xra3 da2 da3 vss sky130_fd_pr__res_high_po w=0.35 l=257
xra4 da3 tap vss sky130_fd_pr__res_high_po w=0.35 l=257
xrb1 tap db1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb2 db1 db2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb3 db2 db3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb4 db3 db4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb5 db4 db5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb6 db5 db6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb7 db6 db7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb8 db7 db8 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb9 db8 db9 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb10 db9 db10 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb11 db10 vss vss sky130_fd_pr__res_high_po w=0.35 l=250

* hysteresis
* 10 kohm at 1.5 V and ss_cold, 6 % of xrh
xmhys vra porb hys vra sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage
* 32 um2 pair for 2 mV sigma. W/L 1/2 sets the tail low, so the pair stays
* saturated at the falling threshold at sf_cold.
xm1 o1 tap tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d2 vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 um2 loads, 3 mV sigma each, W/L 4 for a small vsg
xm3 d2 d2 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 o1 d2 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a quarter of the unit current
xmtail tail nb_det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* An eighth of xm3 at the same length. On a rail too low for the pair, o1
* rests just above d2 instead of deciding, and xm5 then carries a sixteenth
* of the tail against xm6's half, so o2 stays low and por stays in reset.
xm5 o2 o1 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.1 uA, the static cost once released
xm6 o2 nb_det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* missing bias
* With nb_det gone, absent rises through the 300 um pull-up (15 nA at 1.5 V,
* 0.6 uA at 5 V), holds o1 at the rail and o2 at 0, so por stays low even
* though vref has collapsed to 0 as well.
xmab1 ab1 vss vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab2 ab2 vss ab1 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab3 ab3 vss ab2 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab4 ab4 vss ab3 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab5 ab5 vss ab4 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab6 ab6 vss ab5 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab7 ab7 vss ab6 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab8 ab8 vss ab7 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab9 ab9 vss ab8 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab10 ab10 vss ab9 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab11 ab11 vss ab10 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab12 ab12 vss ab11 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab13 ab13 vss ab12 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab14 ab14 vss ab13 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab15 absent vss ab14 vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three units, three times the pull-up at 5 V and ss_cold
xmas1 absent nb_det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmas2 absent nb_det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmas3 absent nb_det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaip present absent vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain present absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1 o1 present vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 o2 absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
xmp7 porb o2 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7 porb o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8 por porb vra vra sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn8 por porb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends detector
