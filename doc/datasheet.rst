crossrect datasheet
===================

crossrect is an active full-wave rectifier for the harvesting front end of wireless sensor chips
on SKY130. A 1 MHz coupled input of 2.5 to 5.0 V peak at the pins VINP and VINN becomes a
rectified rail VR of 1.5 to 5.0 V, which feeds a 10 nF capacitor and the load outside the IP.

The bridge starts as a passive cross-coupled rectifier and needs no bias to do so. Once the rail
is up, a power-on detector releases the calibration logic, which enables the comparators' bias,
shorts each comparator's inputs to the live rail and searches its 5-bit trim code. The logic
then hands each PMOS switch to its comparator (active mode), which turns the switch on when its
pin rises above VR and off when the current falls to zero. Each PMOS switch is split into a lead
segment (1/8 of its width), which the comparator drives every cycle, and a main segment, which
joins only when the lead's drop shows a large current. Light loads then pay little gate charge,
and the comparator sees a large i*R signal near the turn-off.

Block diagram
-------------

::

    VINP o--+-------------------+-------------------------------+
            |                   |                               |
         [bridge]           [comparator a] --raw--> ls_dn --> cal_ctrl (VCCD)
    VINN o--+ MN1/MN2 cross-     trim_dac a <-- trim_a[4:0] ----  |   ^   CLK, EN
            | coupled to VSS    [comparator b], trim_dac b (VINN) |   |
            | MPA/MPB: lead + main segments, gate mux:            |   +-- por (ls_dn) <-- [detector] on VRA
            | opposite pin (passive) or gate drive (active)       +-- cal, act (ls_up) --> rail domain
            +------------------------------------------------ VR (power rail: Cout, load)
    VRA o control rail, joined to VR outside the IP
    VCCD o--[bias] beta multiplier + start-up: gated legs (comparators, DACs), always-on leg
            (detector), VREF, bias_ok (VCCD) and bias_present (rail domain)

.. list-table::
   :header-rows: 1

   * - block
     - function
     - main sizes
   * - bridge
     - MN1 and MN2 cross-coupled to VSS, MPA and MPB split into lead and main segments, gate
       multiplexers (opposite pin in passive mode, gate drive in active mode), RC snubber
     - NMOS 300 um, PMOS lead 80 um and main 560 um, all l = 0.5 um, g5v0d10v5
   * - comparator (two)
     - common-gate PMOS pair with its sources at the pin and at VRA through matched switches,
       NMOS sinks from the gated bias, matched cascodes on both sides of the pair and an NMOS
       cascode under the reference sink and the DAC's fixed units, which hold its trip point
       from the passive rail of a 2.5 V peak up; the raw first-stage decision goes to the logic
     - at most 30 uA with its DAC
   * - trim_dac (two)
     - 5-bit binary-weighted NMOS current DAC against 16.5 units in the opposite branch
     - step 0.94 to 1.89 mV over corners and 30 samples a corner (trim bench, extracted)
   * - gate_drive (two)
     - lead and main gate drivers on the rail, one turn-on per half cycle, minimum on-time,
       transparent while cal
     -
   * - bias
     - beta multiplier on VCCD with start-up, gated legs for comparators and DACs, an always-on
       leg for the detector, VREF, bias_ok and bias_present
     - budget 10 uA from VCCD
   * - detector
     - divider from VRA against VREF with hysteresis; por low until VR reaches about 1.70 V
     - budget 3 uA
   * - ls_up, ls_dn
     - level shifters between VCCD and the rail, no static current
     - delay at most 50 ns at a 1.5 V rail
   * - cal_ctrl
     - calibration logic in sky130_fd_sc_hd (rtl/cal_ctrl.sv)
     - 36 flip-flops, 214 cells besides fill and taps, design area 2132 um2 (flow bench, routed)

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - meaning
   * - VINP, VINN
     - in
     - 0 to 5.5 V
     - coupled input pins; ratio and efficiency refer to them
   * - VR
     - out
     - 1.5 to 5.0 V
     - power rail: switch sources and n-wells; the 10 nF capacitor and the load are outside
   * - VRA
     - in
     - equal to VR
     - control rail of the comparators, gate drives, detector and shifters; join it to VR
       outside the IP (a bench reads the rail current through a 0 V source there)
   * - VCCD, VSS
     - in
     - 1.62 to 1.98 V
     - core rail and ground
   * - CLK
     - in
     - VCCD
     - 4 MHz clock
   * - EN
     - in
     - VCCD
     - 1 allows calibration and active mode, 0 keeps the bridge passive
   * - ACTIVE
     - out
     - VCCD
     - 1 in active mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - input peak at the pins (VINP - VINN)
     - 2.5 to 5.0 V at 1 MHz, behind a 4.7 uH, Q = 20 coil
   * - load current from VR
     - 20 uA to 1 mA
   * - rectified rail VR
     - 1.5 to 5.0 V, 10 nF outside the IP
   * - core rail VCCD
     - 1.62 to 1.98 V
   * - clock CLK
     - 4 MHz on VCCD
   * - temperature
     - -40 to 125 C

Calibration sequence
--------------------

The logic is held in reset while por (from the detector), EN or bias_ok is low. Reset is
asserted at once and released on the second clock edge after all three are high, so a missing
clock keeps it in reset. The times below count from that release, at 4 MHz.

.. list-table::
   :header-rows: 1

   * - time
     - event
   * - 0.25 us (third edge)
     - en_b rises: the comparators' and DACs' bias legs turn on
   * - 5.25 us
     - cal rises for both comparators: each pin-side input is shorted to VRA, and both codes
       start at 10000
   * - 5.25 to 10.25 us
     - one bit each 1 us (4 clocks), most significant first; a trial bit is kept on the bit's
       last clock when at least two of four synchronised readings of the raw output read 1,
       taken on both clock edges from 0.25 to 0.625 us into the bit, 125 ns apart
   * - 10.25 us
     - cal falls, the codes hold
   * - 11.25 us
     - act and ACTIVE rise: the gate drives take the switches
   * - any reset
     - act falls at once; en_b falls 1 us later after a reset by por or EN, and at once when
       bias_ok falls, which also returns both codes to 10000

A reset by por or EN keeps the codes, and the next release runs a whole search again. From an
empty output at 2.5 V peak and 20 uA the detector releases after 3.5 to 5.5 us, and ACTIVE rises
15 to 17 us after the input starts (startup bench, every corner, extracted core; the release is
ACTIVE's time less the 11.25 us of the sequence).

The codes are found at each release of reset and then held. Nothing refreshes them while active
mode runs, so the residual figures hold at the temperature of the search. The untrimmed offset
and the DAC's step both move with temperature, the step from 0.73 to 1.43 mV a code between
-40 and 125 C (tt, 2.85 V rail, schematic comparator with the drawn DAC), and a code found cold
and used hot leaves more than 3 mV once the search has moved it five codes or more from 10000
(failing). Taking EN low and high again runs a new search, which an integrator can do after a
large change of temperature.

Performance
-----------

The table holds every row of the specification and of the project, from the sign-off run named
in its first line. Netlist "extracted core" means the whole circuit with the bridge, both
comparators and both trim DACs simulated from their extracted layouts (capacitance only), the
other blocks as schematics with estimated wire loads, and the logic co-simulated in Icarus. The
corners are tt; ss_cold (1.62 V, -40 C, resistors and capacitors high); ss_hot (1.62 V, 125 C,
high); ff_hot (1.98 V, 125 C, low). The trim rows hold over 30 fixed-seed mismatch samples a
corner.

.. include:: results.rst

The search behind residual_offset runs on the passive rail of a 3.3 V peak (2.85 V), and
residual_active reads the codes found there and on the passive rail of a 5.0 V peak (4.39 V)
at the active rails of those inputs (3.11 and 4.79 V). residual_start runs the search on the
passive rail of a 2.5 V peak start at 20 uA, which droops by up to 180 mV over the search and
swings by 80 to 260 mV within each half cycle as the whole circuit's does, and reads it at
that input's active rail (2.415 V). residual_start_circuit reads the codes that the whole
circuit's own search ends on from an empty output at 2.5 V peak and 20 uA, at the same rail
and without mismatch. residual_start_5v0 and residual_start_circuit_5v0 do the same at the top
of the input range, a 5.0 V peak start at 100 uA, whose passive rail sits at 4.27 to 4.52 V
during the search and swings by 270 to 570 mV within each half cycle over the corners
(start-up deck, extracted core), and read the trip points at that input's active rail
(4.86 V). comparator_ramp counts raw's rising edges as the pin ramps at 10 mV/us through the
trip point on rails of 1.7, 3.0 and 4.9 V: one clean edge, so that the search's readings near
its final codes are not left to an output that relaxes back and forth.

The pin_over_vr and pin_over_vr_light rows hold the excess of a pin over VR that lasts 5 ns
while that pin's lead gate is off, so that the switch's body diode carries the current. They
are not the drop across a conducting switch, which is larger while the lead segment conducts
alone, just before the main segment joins: at 3.3 V peak and 1 mA a pin stands up to 273 mV
above VR with its lead gate on at tt and 249 to 326 mV over the corners, above 300 mV at ss_hot
and ff_hot (active bench, extracted core, last 10 us of the sign-off run).

Passive and active mode
-----------------------

EN held low keeps the bridge passive. The table compares the two modes at 1 mA, one run of each
at tt (``make passive``, extracted core).

.. include:: passive.rst

Curves
------

.. image:: plots/active_tt.png

Start-up and active mode at 3.3 V peak and 1 mA from an empty output (active bench, tt,
extracted core, from the sign-off run). The right panel shows the last three cycles with the
pin current. Drawn by tools/plot_active.py from the bench's waveform file.

.. image:: plots/model_efficiency.png

.. image:: plots/model_ratio.png

Efficiency and conversion ratio against input peak and load (model, with the parameters of the
model bench at tt; tools/model_records.py). The model agrees with the extracted core within the
figure given by the model_agreement row at 3.3 V peak and 1 mA; elsewhere it is not checked
against transistors.

.. image:: plots/model_reverse.png

Reverse charge against load at 5.0 V peak (model, parameters of the model bench at tt).

.. image:: plots/trim_tt.png

Each comparator's trip point against its trim code (trim bench, tt, sample 1 of the sign-off
run, extracted comparator and DAC; tools/plot_trim.py).

Drawn cells
-----------

Each cell is placed and wired by its own Magic script (layout/), from the kit's device
generators. The pictures are drawn by ``make plots`` (tools/plot_layout.py in KLayout) from the
GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - matching and notes
   * - bridge
     - 114.8 x 148.9 um
     - NMOS of 37.5 um fingers and PMOS of 40 um fingers in one row per side, met2 and met3
       bands every 2.5 um across the fingers to the pin trunks, the VSS columns and the VR bar,
       guard rings on every device, the 10 pF snubber as six MIM units
   * - comparator
     - 165.5 x 61.0 um
     - input pair ABBA with end dummies, the two cascodes side by side with outer dummies, sinks
       and input switches in matched rows with dummies, the decision stage next to the spine,
       kb2's 250 fF capacitor at the left end of the sink row and kb2's tracks outermost, away
       from the output stage
   * - trim_dac
     - 145.7 x 61.2 um
     - 7 x 7 common-centroid array of units (bit 0 in the middle, every bit mirrored through it,
       the 16.5 opposite units interleaved) inside a ring of dummies

.. image:: plots/bridge_layout.png

.. image:: plots/comparator_layout.png

.. image:: plots/trim_dac_layout.png

Calibration logic
-----------------

rtl/cal_ctrl.sv is checked in Icarus by its own testbench around the comparator model and by a
reset test (doc/logic_bench.rst), and goes through the stock OpenROAD flow on sky130hd
(flow/run.sh). The routed block has no routing or antenna violation, and its worst setup and
hold slacks at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 %
derate are in the results table. The kit has no Liberty above 100 C, and both corners are timed
on the flow's one nominal RC extraction.

Real-number model
-----------------

model/crossrect_model.sv models the coil source, the pins, each switch segment as its
on-resistance with its body diode, the comparators with their delay, offset and trim step, the
output capacitor and load, and the rail current beyond the load. The model bench
(tools/model_bench.py) takes every parameter from block simulations at the corner it runs at,
runs the model and the whole circuit at 3.3 V peak and 1 mA, and prints the model's error on
the mean rail. In the sign-off run of the table the error was -0.76 % at tt, -0.08 % at ss_cold,
-2.32 % at ss_hot and -2.17 % at ff_hot (signed, printed beside the magnitude that the row
holds). The model runs 60 cycles in about 11 s of CPU, against about 10 minutes for the whole
circuit.

The model's main segment joins later than the circuit's at the hot corners, which is most of
the error there. Away from 3.3 V peak and 1 mA the model is not checked against transistors,
and its records (doc/model_records.rst, ``make records``) say so. At 100 uA and 200 uA their
reverse share jumps where the main segment first joins near the current peak.

Open items
----------

The rows not met are listed in signoff/pending with their best figures, and printed by CI:

.. include:: pending.rst
