# crossrect

crossrect is a self-calibrating active full-wave rectifier for the harvesting front end of
wireless sensor chips on SKY130. A 1 MHz coupled input of 2.5 to 5.0 V peak at the pins becomes
a rectified rail VR of 1.5 to 5.0 V. The bridge starts as a passive cross-coupled rectifier with
no bias at all. Once the rail is up, a small SystemVerilog controller calibrates the offset of
both comparators with their inputs shorted to the live rail, and then hands the PMOS switches
to the comparators (active mode).

Two things set it apart. Each comparator's offset is trimmed at start-up by a
successive-approximation search on a current trim whose step follows the input pair's gm. Each
PMOS switch is split into a lead segment, which the comparator drives every cycle, and a main
segment that joins only when the current is large. Light loads then pay little gate charge,
and the comparator sees a large i*R signal at turn-off.

```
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
```

## Results

The table is written by tools/results_table.py from the `signoff run` of
signoff/crossrect.toml named in its first line. "Extracted core" means the whole circuit with the
bridge, both comparators and both trim DACs simulated from their extracted layouts (capacitance
only), the bias, detector, gate drives, level shifters and the logic's buffers as schematics
with estimated wire loads between blocks, and the logic co-simulated in Icarus. The worst value
is over the four corners (tt; ss_cold at 1.62 V and -40 C; ss_hot at 1.62 V and 125 C; ff_hot
at 1.98 V and 125 C), and over 30 fixed-seed mismatch samples a corner for the trim rows. The
drawn cells' own configurations (signoff/bridge.toml, comparator.toml, trim_dac.toml) check DRC,
LVS and one row on each cell, and signoff/detector.toml holds the detector at the split corners.

<!-- results: written by tools/results_table.py, do not edit -->
From the clean-clone CI run of commit 3bd77f2 (2026-12-27).

| row | limit | tt | worst (where) | netlist |
|---|---|---|---|---|
| startup_time | at most 100 us | 15.01 us | 16.76 us (ss_cold) | extracted core |
| conversion_ratio | at least 0.85 | 0.9132 | 0.8957 (ss_hot) | extracted core |
| efficiency | at least 72 % | 88.62 % | 86.68 % (ff_hot) | extracted core |
| reverse_charge | at most 10 % | 14.67 % | 20.22 % (ss_cold), not met | extracted core |
| residual_offset | at most 3 mV | 1.132 mV | 1.509 mV (ss_cold sample 24) | extracted comparator and DAC |
| untrimmed_offset | reported (stretch) | 3.462 mV | 3.619 mV (ff_hot, sigma of 30 samples) | extracted comparator and DAC |
| trim_step | at most 2 mV | 1.435 mV | 1.893 mV (ff_hot sample 15) | extracted comparator and DAC |
| trim_reach | at least -1, at most 1 | 0.8275 | 0.9005 (ss_cold, 3sigma of 30 samples) | extracted comparator and DAC |
| detector_release | at least 0 mV |  | 132.3 mV (ss_cold) | extracted core |
| rail_current | at most 180 uA | 45.31 uA | 45.31 uA (tt) | extracted core |
| efficiency_typical | at least 85 % (stretch) | 88.62 % | 88.62 % (tt) | extracted core |
| cold_start_2v2 | at most 100 us (stretch) | 16.01 us | 16.01 us (tt vpk=2.2) | extracted core |
| main_tt | at least 0.85 | 0.9132 | 0.9132 (tt) | extracted core |
| switch_stability | at most 0 | 0 | 0 (tt) | extracted core |
| bias_startup | at most 20 us | 2.728 us | 3.227 us (ss_cold) | schematic |
| model_agreement | at most 3 % | 0.7572 % | 2.323 % (ss_hot) | model and extracted core |
| logic_bench | at most 0 | 0 | 0 (tt) | RTL in Icarus |
| logic_reset | at most 0 | 0 | 0 (tt) | RTL in Icarus |
| route_violations | at most 0 | 0 | 0 (tt) | routed layout |
| setup_slack | at least 0 ns | 19.36 ns | 19.36 ns (tt) | routed layout |
| hold_slack | at least 0 ns | 0.1422 ns | 0.1422 ns (tt) | routed layout |
| ratio_2v5 | at least 0.85 | 0.8891 | 0.8891 (tt vpk=2.5) | extracted core |
| ratio_5v0 | at least 0.85 | 0.9367 | 0.9367 (tt vpk=5.0) | extracted core |
| pin_over_vr | at most 300 mV | 137.5 mV | 200.6 mV (ss_hot) | extracted core |
| pin_over_vr_light | at most 300 mV | 114.4 mV | 152 mV (ss_hot) | extracted core |
| reverse_charge_light | at most 10 % (stretch) | 26.61 % | 35.94 % (ss_cold), not met | extracted core |
| raw_stability | at most 0 | 0 | 0 (tt) | extracted core |
| residual_active | at most 3 mV | 1.182 mV | 1.546 mV (ff_hot sample 28) | extracted comparator and DAC |
| residual_start | at most 3 mV | 1.738 mV | 2.125 mV (ff_hot sample 23) | extracted comparator and DAC |
| residual_start_circuit | at most 3 mV | 1.327 mV | 1.327 mV (tt) | extracted core |
| trim_noise | reported (stretch) | 0.5875 mV | 1.003 mV (ss_hot sample 22) | extracted comparator and DAC |
| trim_noise_shift | reported (stretch) | 1.083 mV | 1.083 mV (tt sample 27) | extracted comparator and DAC |
| switch_resistance | at most 22 ohm | 12.17 ohm | 15.99 ohm (ss_hot circuit=0) | model and extracted core |
| detector_rise | at least 1.58 V, at most 1.82 V | 1.695 V | 1.687 V (ff_hot) | schematic |
| detector_fall | at least 1.5 V | 1.585 V | 1.585 V (tt) | schematic |
| shift_up_delay | at most 50 ns | 14.94 ns | 23.91 ns (ss_cold) | schematic |
| shift_down_delay | at most 50 ns | 9.994 ns | 22.59 ns (ss_cold) | schematic |
| comparator_turn_off | at most 4 ns | 16.1 ns | 17.38 ns (ss_cold), not met | extracted comparator and DAC |
| comparator_current | at most 30 uA | 19.59 uA | 27.73 uA (ff_hot) | extracted comparator and DAC |
| comparator_big | at least 50 mV, at most 200 mV | 89.68 mV | 67.77 mV (ss_cold) | extracted comparator and DAC |
| gate_drive_delay | at most 3 ns | 1.793 ns | 2.457 ns (ss_cold) | schematic |
| logic_sequence | at least 1 | 1 | 1 (tt) | schematic and RTL |
| brownout_passive | at most 1 us | 0.9673 us | 0.9673 us (tt) | extracted core |
| brownout_reverse | at most 50 mA | 35.86 mA | 35.86 mA (tt) | extracted core |
| powerup_early_act | at most 0 | 0 | 0 (tt) | extracted core |
| powerup_active | at most 100 us | 36.5 us | 36.5 us (tt) | extracted core |
<!-- end of results -->

The residual rows name the input whose rails the search and the read-out run on. The search
behind residual_offset runs on the passive rail of a 3.3 V peak (2.85 V), and residual_active
reads the codes found there and on the passive rail of a 5.0 V peak (4.39 V) at the active
rails of those inputs (3.11 and 4.79 V). residual_start runs the search on the passive rail of
a 2.5 V peak start at 20 uA, with the whole circuit's droop and ripple over the search, and
reads it at that input's active rail (2.415 V). residual_start_circuit reads the codes that
the whole circuit's own search ends on from an empty output at 2.5 V peak and 20 uA, at the
same rail and without mismatch. residual_start_5v0 and residual_start_circuit_5v0 do the same
at the top of the input range, a 5.0 V peak start at 100 uA, whose passive rail sits at 4.27
to 4.52 V during the search and swings by 270 to 570 mV within each half cycle, and read the
trip points at that input's active rail (4.86 V). comparator_ramp counts raw's rising edges as
the pin ramps slowly through the trip point: one clean edge, so that the search's readings near
the final codes are not left to an output that relaxes back and forth. The pin_over_vr rows hold the excess of a pin over VR that
lasts 5 ns while that pin's lead gate is off, when the switch's body diode carries the
current. They are not the drop across a conducting switch, which is larger while the lead
segment conducts alone, just before the main segment joins: at 3.3 V peak and 1 mA a pin
stands up to 273 mV above VR with its lead gate on at tt and 249 to 326 mV over the corners,
above 300 mV at ss_hot and ff_hot (active bench, extracted core, last 10 us, clean-clone CI
run of commit 3bd77f2).

Rows not met are listed in signoff/pending with their best figures and reasons, and CI prints
that list. The datasheet (doc/datasheet.rst) gives the same table with the calibration sequence,
the curves and the drawn cells.

## Ports

| port | direction | domain | meaning |
|---|---|---|---|
| VINP, VINN | in | 0 to 5.5 V | coupled input pins |
| VR | out | 1.5 to 5.0 V | power rail: switch drains and n-wells; the 10 nF capacitor and the load are outside |
| VRA | in | equal to VR | control rail for comparators, gate drives, detector and shifters, joined to VR outside |
| VCCD, VSS | in | 1.62 to 1.98 V | core rail and ground |
| CLK | in | VCCD | 4 MHz clock |
| EN | in | VCCD | 1 allows calibration and active mode, 0 keeps the bridge passive |
| ACTIVE | out | VCCD | 1 in active mode |

## Using it

Everything is set up on a fresh machine by two commands:

```
make typical    # builds the logic and the layouts, runs start-up, active and reverse benches at tt
make test       # the measurement tests (pytest)
```

`make signoff` runs every configuration in signoff/ whole, as CI does (`.ci/run`): crossrect on
every core, and the four short configurations beside it on two cores each. `make layout`
draws the bridge, the comparator and the trim DAC into build/layout, and `make plots` draws their
pictures for the datasheet. Longer records run outside CI and write their results under doc/:
`make crossings` runs each block's shortest bench at the crossings of the ranges
(doc/crossings.rst, about 9 minutes on 8 cores), `make records` runs the real-number model over
the input range, the load range and many mismatch draws (doc/model_records.rst), and
`make passive` runs the whole circuit with EN held low beside active mode at 2.5 and 3.3 V peak
(doc/passive.rst).

The project needs these tools on the machine: ngspice 45 (with XSPICE and d_cosim), Icarus
Verilog 13, Magic, netgen and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and
Yosys, the sky130A PDK under `$PDK_ROOT`, Python 3 with its venv module (make puts numpy, pytest
and matplotlib into build/venv), and `signoff`, the sign-off command.
`signoff run signoff/crossrect.toml` simulates every bench at every corner and holds each figure
to the specification's limits; signoff/bridge.toml, comparator.toml and trim_dac.toml judge each
drawn cell (DRC, LVS, extraction and one row on the cell), and signoff/detector.toml keeps the
detector's rows at the split corners that once broke it. The last line of each run is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending, which CI prints.

## Model, logic and flow

model/crossrect_model.sv is a real-number model of the rectifier in SystemVerilog, run in Icarus
Verilog. The model bench (tools/model_bench.py, bench `model` in signoff/crossrect.toml) takes
its parameters from block simulations at the corner it runs at (switch segments and body diodes
from the extracted bridge, the comparator's delays from the extracted comparator and DAC with
the real bias, the rail current from the rail-domain blocks), runs the model and the whole
circuit at 3.3 V peak and 1 mA, and prints the model's error on the mean rail.

The calibration logic (rtl/cal_ctrl.sv) has a self-checking testbench and a reset test in
Icarus (benches/logic, run by tools/logic_bench.py; doc/logic_bench.rst), and goes through the
stock OpenROAD flow on sky130hd by flow/run.sh, which times the routed block at the slow and
fast Liberty corners with a 5 % derate. The whole-circuit benches co-simulate the RTL, not the
flow's synthesised netlist, through d_cosim. The synthesised netlist (1_2_yosys.v with the
kit's cell models, compiled by Icarus 13) was co-simulated once outside CI in three 26 us
decks, where it matched the RTL edge for edge except that its flip-flops clear at once when
bias_ok starts low (the RTL clears them at the first clock edge). That run came before the
search's vote of four readings a bit, and the present netlist has not been co-simulated. The
benches share no results,
so the flow bench's netlist can't feed them, and a synthesis of their own in `make rtl` is not
set up yet: the gate-level netlist is not co-simulated in CI.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block and the top level crossrect.spice, hand-written except trim_dac.spice, which spice/trim_dac.py writes |
| layout/ | one Magic script a drawn cell (bridge, comparator, trim DAC), placing the kit's generated devices |
| rtl/ | cal_ctrl.sv, the start-up calibration controller |
| model/ | the real-number model of the rectifier and its comparator model |
| flow/ | the OpenROAD flow script of cal_ctrl, its configuration, constraints and timing script |
| benches/ | ngspice decks, one for each figure, their shared harness in benches/lib, the logic's Icarus testbenches in benches/logic, and crossings.toml and passive.toml for the runs outside CI |
| tools/ | measurements on the benches' waveforms, the trim, model and logic benches, the crossings runner, the model records, the datasheet's plots and tables, and CI's list of slowest runs |
| tests/ | pytest tests of the measurements on synthetic waveforms, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its plots, design review, design notes, crossings record |
