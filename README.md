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

The figures come from one `signoff run` of every configuration in signoff/ on a clean clone
(the sign-off run that preceded the last commit, 2026-12-25). The bridge, both comparators and
both trim DACs are simulated from their extracted layouts (capacitance only); the bias,
detector, gate drives, level shifters and the logic's buffers are schematics with estimated wire
loads between blocks. Each row gives the typical value and the worst of the four corners (tt;
ss_cold at 1.62 V and -40 C; ss_hot at 1.62 V and 125 C; ff_hot at 1.98 V and 125 C).

| figure (bench) | limit | tt | worst over corners |
|---|---|---|---|
| time to active mode from empty, 2.5 V peak, 20 uA (startup) | at most 100 us | 15.0 us | 16.8 us (ss_cold) |
| conversion ratio, 3.3 V peak, 1 mA (active) | at least 0.85 | 0.918 | 0.902 (ss_hot) |
| efficiency, 3.3 V peak, 1 mA (active) | at least 72 % (85 % stretch at tt) | 87.9 % | 86.4 % (ff_hot) |
| reverse charge, 5.0 V peak, 100 uA, settled rail (reverse) | at most 10 % | 19.6 %, not met | 24.3 % (ss_cold), not met |
| reverse charge, 5.0 V peak, 20 uA (reverse, printed at tt, ss_cold, ss_hot) | at most 10 % | 33.9 % | 40.6 % (ss_cold) |
| comparator turn-off delay, trimmed, 4.5 mV/ns (comparator) | at most 4 ns (own row) | 16.9 ns | 18.5 ns (ss_cold), not met |
| comparator current with its DAC (comparator) | at most 30 uA (own row) | 19.3 uA | 26.9 uA (ff_hot) |
| extra gate edges, 5.0 V peak, 100 uA (reverse) | 0 | 0 | 0 |
| rail current beyond the load, 3.3 V peak, 1 mA (active) | at most 180 uA at tt | 43.7 uA | 52.7 uA (ff_hot, reported) |
| core-rail current in active mode (active, reported) | none | 6.1 uA | 8.9 uA (ff_hot) |
| untrimmed offset sigma, 30 samples (trim, reported) | none | 3.35 mV | 3.50 mV (ff_hot) |
| residual offset after calibration, 30 samples (trim) | at most 3 mV | 1.30 mV | 9.4 mV (ss_cold), not met |
| residual offset at the active rail, 30 samples (trim, own row) | at most 3 mV | 3.12 mV, not met | 7.5 mV (ss_cold), not met |
| comparator input noise, estimate from .noise (trim, reported) | none | 0.12 to 0.22 mV | 0.55 mV (ss_hot) |
| largest trim step, 30 samples (trim) | at most 2 mV | 1.39 mV | 1.86 mV (ff_hot) |
| untrimmed offset over reach, mean plus or minus 3 sigma (trim) | within -1 to 1 | -0.51 to 0.83 | -1.12 (ss_cold), not met |
| detector release margin, 2.5 V peak, 20 uA, EN low (detector) | at least 0 at ss_cold | | 185 mV (ss_cold) |
| detector rising threshold, slow ramp (detector_thresholds) | 1.58 to 1.82 V | 1.69 V | 1.69 to 1.71 V; 1.62 V at sf_hot (signoff/detector.toml) |
| bias settling from a VCCD ramp (bias) | at most 20 us | 2.1 us | 2.4 us (ss_cold) |
| cold start from 2.2 V peak (startup, stretch) | at most 100 us at tt | 16.0 us | |

In that run one ss_cold sample (of 30) lay outside the trim bench's ramp window, which is now
wider; its residual, 9.4 mV at ss_cold (sample 21), is from the run on the final commit, and the
other trim figures are over the samples of the first run. Rows not met, and the
parts not built yet (the real-number model, the logic's own bench and flow), are listed in
signoff/pending with their figures and reasons. The drawn cells' own configurations
(signoff/bridge.toml, comparator.toml, trim_dac.toml) pass DRC, LVS and their rows.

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

`make signoff` runs every configuration in signoff/ whole, as CI does (`.ci/run`). `make layout`
draws the bridge, the comparator and the trim DAC into build/layout, `make plots` draws their
pictures for the datasheet, and `make crossings` runs each block's shortest bench at the
crossings of the ranges and writes doc/crossings.rst (outside CI, about 9 minutes on 8 cores).

The project needs these tools on the machine: ngspice 45 (with XSPICE and d_cosim), Icarus
Verilog 13, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with its venv
module (make puts numpy, pytest and matplotlib into build/venv), and `signoff`, the sign-off
command. `signoff run signoff/crossrect.toml` simulates every bench at every corner and holds
each figure to the specification's limits; signoff/bridge.toml, comparator.toml and
trim_dac.toml judge each drawn cell (DRC, LVS, extraction and one row on the cell), and
signoff/detector.toml keeps the detector's rows at the split corners that once broke it. The
last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which CI prints.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block and the top level crossrect.spice, hand-written except trim_dac.spice, which spice/trim_dac.py writes |
| layout/ | one Magic script a drawn cell (bridge, comparator, trim DAC), placing the kit's generated devices |
| rtl/ | cal_ctrl.sv, the start-up calibration controller |
| benches/ | ngspice decks, one for each figure, their shared harness in benches/lib, and crossings.toml for the crossing runs |
| tools/ | measurements on the benches' waveforms, the trim bench, the crossings runner, the datasheet plots and CI's list of slowest runs |
| tests/ | pytest tests of the measurements on synthetic waveforms, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its plots, design review, design notes, crossings record |
