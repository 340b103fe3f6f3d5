* comparator: common-gate pin sense of one PMOS switch, rail domain

.subckt comparator pin vr vra vss nb cal calb tp tn raw big

* input switches, all three the same device
* The pin side opens and the short closes while cal, so the search sees the pair with its
* sources at vr through the same resistance as in use. The vr side is an always-on dummy.
xs_pin s_pin cal pin vra sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.5 kohm at 3.3 V, a few mV at the branch current
xs_cal s_pin calb vr vra sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs_pin
xs_ref s_ref vss vr vra sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xs_pin

* common-gate pair
xm_ref yr tg s_ref vra sky130_fd_pr__pfet_g5v0d10v5 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 72 um2 for under 1 mV sigma, long for a trip that moves little with the rail
xm_pin yp tg s_pin vra sky130_fd_pr__pfet_g5v0d10v5 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xm_ref
xc_tg vr tg vr vra sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 200 fF to the rail holds tg against the pin's pull through xm_pin at turn-off

* cascodes, one on each side
* Both drains of the pair sit under the same cascode gate vc, so the two devices see the
* same VSD at any rail and the reference diode closes through xc_ref. Above about 2.3 V
* (2.5 V at ss_cold) vc follows the rail and holds yr and yp a little above tg. Below that
* vc sits at ground, both cascodes still saturate, and yr and yp stay equal at one VSG of
* the cascode, so the trip point holds down to the passive rail of a 2.5 V peak.
xc_pin tp vc yp vra sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrow, less junction on tp than the pin device's drain had
xc_ref tg vc yr vra sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xc_pin
xbv bv bv vra vra sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a third of the pair's density, so yr clears tg by about 170 mV
xb2 vc vc bv vra sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a twelfth of the cascodes' density
xkb vc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA from the 1 uA unit

* sinks, the trim adds to them on the pin drain (tp) and under the reference cascode (tn)
* The reference sink and the DAC's fixed units sit under an NMOS cascode (xck_ref), which
* holds their drains at 0.2 to 0.4 V whatever the rail, so tg carries none of their capacitance.
* That capacitance would have to follow the rail, and on the passive rail's ripple it once
* read as more than 1 mV of offset during the search. The cascode's gate kb2 hangs on a
* replica of the pair's gate (b1) with a sink of its own, which holds below the rail where
* vc reaches ground. A gate fed from tg made a loop that every fresh operating point had to
* start, and the trim decks' DC points took four times as long. kb2 carries a quarter
* microampere, so xc_kb2 holds it to vss against what raw's edges couple in through the
* wiring; without it each edge moved kb2, and with it the trip point, by more than a slow
* input's overdrive, and the output relaxed back and forth.
xk_ref tn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 5 uA, the pin side's 4 uA plus the diode's share
xck_ref tg kb2 tn vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, its VGS at 7 uA leaves tn at 0.2 to 0.4 V over corners
xkb1 b1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA from the 1 uA unit
xb1 b1 b1 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xbv
xkp2 kb2 b1 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.25 uA, long, so its drain moves kb2 little, fingers as wide as xb1's because the models bin by finger width
xkd3 kb2 kb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, one VGS about 0.3 V above xck_ref's
xc_kb2 vss kb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 250 fF, holds kb2 against raw's edges through the wiring
xk_pin tp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 uA from the 1 uA unit, 50 um2

* keeper
* While the pin is below vr the sink would pull tp to ground, where its channel adds about
* 70 fF and turn-on waits tens of ns to charge it. A follower from two diodes holds tp
* near 0.5 V instead, below the read device's threshold.
xkp kb tg vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.5 uA from the reference branch
xkd1 kb kb kc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two Vgs
xkd2 kc kc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two Vgs
xkeep vra kb tp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one Vgs at the sink current

* decision
* The pin branch's excess current goes into a small diode, so tp swings a few hundred mV
* and recovers quickly. A four times wider copy reads the diode current against a mirror of
* the reference branch. The diode carries about 1 uA at the trip, so the reference sink is
* larger than the pin-side one by as much. The pull sits behind a switch of the pair's
* switches' density, so it sees their drop, which grows below a 2.5 V rail.
xclamp tp tp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1, the length of the read device so that their ratio holds over corners
xread d2 tp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 4, trips at a quarter of the pull current in the diode
xpull d2 tg s_pull vra sky130_fd_pr__pfet_g5v0d10v5 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ about 4.5 uA, small drain
xs_pull s_pull vss vr vra sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=0.5 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ xs_ref's density at the pull's current

* output, raw high while the pin is above vr
* The first inverter has a weak pull-up, so its threshold sits near 0.9 V and d2 only has to
* rise from its low level to there at turn-off.
xi1_p x1 d2 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low threshold
xi1_n x1 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-off edge
xi2_p x2 x1 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-off edge
xi2_n x2 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turn-on edge
xi3_p raw x2 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives gate drive, shifter and wire
xi3_n raw x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-off edge

* big: the diode current far above the trip point
xbig_read d3 tp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fiftieth of the diode, so big rises near 100 mV
xbig_pull d3 tg vra vra sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the big threshold
xbig_p big d3 vra vra sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the main latch
xbig_n big d3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the main latch

.ends comparator
