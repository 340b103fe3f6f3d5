Design notes
============

Each design failure met while building crossrect, with its cause and fix. Figures name the
bench and corner that showed them, all on the schematic.

Passive output lost to a lagging gate
-------------------------------------

With 4 um pass devices in the passive gate path, the passive output at 2.5 V peak and 20 uA
was 1.76 V (tt, bridge alone with the bench's coil source). The main segment's gate (about
0.7 pF) followed the opposite pin through a few kilohms, so each commutation of the pins left
the switch half off for a few nanoseconds. The coil current then lifted the pin 0.4 V above the
rail, and that spike set the pin peak. The main-segment pass devices are now 40 um and the lead
ones 8 um, and the passive output is 2.10 V at tt and 2.15 V at ss_cold for the same peak.

Amplitude servo blind to the crest
----------------------------------

The bench servo first cleared its crest detector just before each zero crossing of the source.
In passive mode the pins commutate exactly there, and the crest is the commutation, so the servo
read 2.50 V while the pins reached 2.87 V (whole-circuit run at tt, 2.5 V peak, schematic). The detector is now cleared a quarter cycle after
the zero crossing and is fast enough (50 ps) to follow the spike.

Comparator turn-on held back by its own sink
--------------------------------------------

The first comparator turned on 27 to 35 ns after the pin crossed the rail (comparator bench,
tt, 4.5 mV/ns), and in the whole circuit the pin rose 213 mV above VR before the lead gate
closed (active bench, tt, 3.3 V peak). While the pin is below the rail the pin-side sink pulls
the drain node tp to ground. The sink is then in triode, and its channel adds about 70 fF to a
node that the pin branch charges with a few microamperes. A follower from a stack of two diodes
now holds tp near 0.63 V, below the read device's threshold, and turn-on took 11 ns at tt and
13 to 15 ns at the hot corners (comparator bench, with the first decision stage). The follower
draws about 5 uA from VRA while the pin is low.

Comparator trip point moving with the rail
------------------------------------------

At a fixed trim code the trip point moved from +10.9 mV at a 1.5 V rail to -7.0 mV at 5.0 V
(comparator_drift bench, code 16, tt, schematic). The calibration runs at the passive rail and
active mode runs several hundred millivolts higher, so the residual grew by the trip's move
between those rails, up to 2.7 mV at ff_hot from 4.39 V to 4.79 V. Two drains followed the
rail. The pin-side input device had its drain at tp, about 0.9 V, and saw the whole rail, while
the reference device is a diode at its own VSG of about 1.2 V. The reference sink had its drain
on tn, one VSG below the rail, while the pin-side sink sits at tp. With an ideal source holding
each drain in turn (DC operating points, tt, schematic), the pin device gave about 80 % of the
move from 2.85 V to 5.0 V and the reference sink the rest. Lengthening the pair from 2 um to
3 um had cut the move between 2.5 V and 5.0 V only from 12.5 mV to 11.5 mV.

Both drains are now held. A PMOS cascode (xc_pin) keeps the pin device's drain at tn. Its gate
vc comes from a quarter-size copy of the reference diode and of the cascode, stacked under the
rail and fed with 1.5 uA (xb1, xb2, xkb). The two VSG take about 2.4 V at tt and 2.7 V at
ss_cold. Below that vc sits at ground, and the cascode is a closed switch. An NMOS cascode
(xck_ref) with its gate on the keeper's diode stack (kb) holds the reference sink's drain near
0.75 V at tt. With equal drains the trip at code 16 rose to +3.4 mV at tt, so the reference
sink was widened from 24 um to 25 um to bring it back to +0.9 mV.

The trip point at code 16, in mV (comparator_drift bench, schematic):

=======  ======  ======  ======  ======  ======  ======  ======  ===========  ===========
corner   design  1.5 V   2.85 V  3.11 V  4.39 V  4.79 V  5.0 V   2.85-3.11 V  4.39-4.79 V
=======  ======  ======  ======  ======  ======  ======  ======  ===========  ===========
tt       before  10.91   0.86    0.12    -3.52   -5.51   -6.96   -0.74        -1.99
tt       after   9.69    0.85    0.80    0.78    0.75    0.70    -0.06        -0.03
ss_cold  before  7.70    -2.37   -3.02   -6.21   -7.79   -8.91   -0.65        -1.58
ss_cold  after   7.37    -2.69   -2.70   -2.60   -2.58   -2.59   -0.01        0.02
ss_hot   before  12.29   0.22    -0.65   -4.82   -7.15   -8.90   -0.88        -2.33
ss_hot   after   10.88   0.34    0.22    -0.01   -0.12   -0.24   -0.13        -0.11
ff_hot   before  17.30   5.78    4.86    0.29    -2.40   -4.41   -0.93        -2.69
ff_hot   after   15.45   6.60    6.43    6.02    5.84    5.66    -0.17        -0.18
=======  ======  ======  ======  ======  ======  ======  ======  ===========  ===========

Below about 2.4 V the cascode has no headroom, and from 1.5 V to 2.85 V the trip still moves by
8.8 mV at tt and 10.0 mV at ss_cold (10.0 mV and 10.1 mV before). At a 1.5 V rail tn sits at
about 0.26 V (tt) and the reference sink is in triode. The comparator still works there. With its 3.3 V rail
replaced by 1.5 V, the comparator bench gave a turn-off of 10.5 ns at tt and 12.0 ns at ss_cold
(10.8 and 12.1 ns before) and a turn-on of 25.0 and 33.0 ns (26.3 and 34.8 ns before).

The comparator bench on the schematic gave the figures below, with those before the change in
parentheses. t_off_ns and i_ua are the worse of the 3.3 V and 5.0 V rails, and big_mv is at
3.3 V.

=======  ===================  ===================  ===================
corner   t_off_ns             i_ua                 big_mv
=======  ===================  ===================  ===================
tt       10.65 (10.65)        20.09 (19.15)        91.4 (89.9)
ss_cold  11.46 (11.39)        15.40 (14.79)        69.3 (68.2)
ss_hot   11.17 (11.13)        23.41 (22.27)        107.6 (106.8)
ff_hot   10.40 (10.79)        27.60 (26.23)        126.1 (124.7)
=======  ===================  ===================  ===================

The cascode's gate branch and the wider reference sink cost about 1.4 uA at ff_hot. Three
designs were run on the comparator_drift bench at tt and ss_cold:

#. A pin-side cascode alone (w=24 l=1, and its copy at w=6 l=1): the trip moved -0.20 mV and
   -0.39 mV over the two steps at tt, -0.24 mV and -0.28 mV at ss_cold. The reference sink's
   drain still followed the rail. Turn-off took 11.24 ns at tt (comparator bench).
#. The same with the reference sink's cascode: -0.07 mV and -0.03 mV at tt, -0.11 mV and
   +0.01 mV at ss_cold, but turn-off took 11.50 ns at tt and 12.23 ns at ss_cold.
#. A cascode of w=8 l=0.5 (copy w=2 l=0.5), which puts less junction on tp than the pin device's
   drain did: -0.08 mV and -0.04 mV at tt, -0.03 mV and 0.00 mV at ss_cold, 10.81 ns at tt and
   11.49 ns at ss_cold. This is the design above, with the reference sink then widened.

The comparator was then drawn again with both cascodes and the gate branch on the logic side of
its rows (DRC clean, LVS matched, 7356 um2 against 5878 um2). Extracted, the trip moved 0.05,
0.01 and 0.18 mV at most over the two steps at tt, ss_cold and ff_hot (comparator_drift bench,
now the row trip_drift in signoff/comparator.toml), the turn-off took 17.0, 18.5 and 17.9 ns
against 16.9 to 18.5 ns before, and the current 20.3, 15.2 and 28.3 uA (comparator bench). The
trim bench on two samples at each of tt, ss_cold and ff_hot gave residuals at the active rail of
0.45 to 1.61 mV, against up to 2.85 mV in the same tt sample before.

Residual above 3 mV after a search at a 2.5 V peak
--------------------------------------------------

From an empty output at 2.5 V peak and 20 uA the whole circuit's own search ended on code 12
at tt, two codes below the search's rule on the swept trip points, and the trip at code 12 on
that input's active rail (2.415 V) was -3.23 mV (start-up deck through the search, then the
trip deck at DC, extracted core). There were two causes.

#. Below about 2.4 V the pin-side cascode's gate vc sat at ground, and the pin device's drain
   followed the rail while the reference diode's did not. The trip at code 16 moved by -2.06
   to -2.38 mV from 1.9 V to 2.4 V over the four corners (comparator_drift deck with those
   rails, schematic), and both the search's rail (2.1 to 2.5 V) and the active rail lie there.
#. The passive rail swings by 80 to 260 mV within each half cycle during the search, most of
   it falling within about 100 ns when the bridge commutates (start-up deck, extracted core).
   The gate of the pair had to follow it, and the drawn DAC's 16.5 fixed units hung about
   110 fF of drain and track on that node. Driven by the rail recorded in the tt run, with cal
   high, the comparator with the drawn DAC read codes 1.1 mV either side of its trip point at
   DC wrongly at some of the clock's phases (schematic comparator, and the same drawn), so the
   decision on each bit's last clock depended on where that clock fell in the swing.

The comparator now has a cascode on each side of the pair (xc_ref beside xc_pin) under the
same gate vc, and the reference diode closes through xc_ref, so both pair devices see the
same VSD at every rail. Below the rail where vc reaches ground both cascodes still saturate
at one VSG above ground. The pin side had to catch three more rail-dependent terms before the
trip held: the pull mirrored tg straight from VRA while the pair sees VR through its switches,
whose drop grows at low rails (pull now behind xs_pull of the same density), the reference
sink's cascode lost its headroom as tg fell (xck_ref now has its own gate kb2 and holds its
source at 0.2 to 0.4 V), and the DAC's fixed units moved under xck_ref, which takes their
capacitance off the gate. The drift from 1.9 to 2.4 V is now -0.22 to -0.36 mV at the four
sign-off corners and -0.58 mV at sf_cold (schematic), and -0.32, -0.38 and -0.23 mV drawn
(comparator_drift at tt, ss_cold and ff_hot, signoff/comparator.toml). On the
recorded rail codes 0.4 mV from the trip read steadily at every phase, and one 0.2 mV from it
at all phases but one (schematic comparator with the drawn DAC and the cell's estimated wire
loads).

Failures on the way, schematic at tt unless named:

- The symmetric cascode alone still moved the trip by 1.3 mV from 1.9 to 2.4 V. Ammeters on
  each branch at the trip point showed the pull's current falling by 36 nA over that step
  (the switch drop) and the reference sink's rising by 16 nA (its cascode in triode).
- kb2 first came from tg through xkp2. At DC that gave the smallest drift, but nothing but
  xck_ref pulls tg down, and xck_ref waits for kb2. In a transient the search deck ended on
  code 31 with the reference branch still off, a 25 nA sink on tg started it 1.6 us after cal
  rose, and about 5 nA from b1 started it in time. That loop still made every fresh operating
  point hard: the code deck took 293 s at ss_cold on one sample in CI, with 98 failed gmin
  steppings and 7 failed source steppings, against 12 s for the old cell. Feeding kb2 from
  the cascode stack's b1 alone moved tn with the rail, because that stack's current falls
  once vc reaches ground (-0.42 to -0.53 mV over 1.9 to 2.4 V). kb2 now hangs on a replica
  of the pair's gate with a sink of its own (xb1, xkb1), through a long xkp2. The code deck
  of the same sample took 13 s (schematic) and 10 s drawn.
- With the DAC's units off the gate, tg followed the pin through the pin device's gate
  capacitance at turn-off, and turn-off took 0.7 ns longer than before. A PMOS capacitor of
  about 200 fF from tg to the rail (xc_tg) brings it back below the old figure and costs
  up to 1.8 ns of turn-on. The pull's switch took 20 % of its current and cost 0.34 ns, so the
  pull was widened from 3 to 3.6 um with its switch. The comparator bench now gives turn-off
  of 10.91, 11.61, 11.39 and 13.30 ns at tt, ss_cold, ss_hot and ff_hot, against 11.00, 11.68,
  11.46 and 14.22 ns before, and turn-on of 22.0, 14.2, 29.4 and 26.1 ns, against 21.1, 13.9,
  29.9 and 29.0 ns (schematic comparator with the drawn DAC). Drawn, turn-off takes 16.10,
  17.38 and 16.94 ns at tt, ss_cold and ff_hot, against 17.04, 18.49 and 17.88 ns for the old
  cell, and turn-on 30.2, 22.9 and 36.1 ns, against 32.2, 24.2 and 40.7 ns.
- The trim bench's first start deck ran the ripple 3 % off the clock's frequency. On the old
  drawn comparator it ended on code 13 at tt (-1.32 mV), so it missed the fault. The ripple
  is now locked to the clock, as in the whole circuit, at one of eight phases chosen by the
  sample's seed, 62.5 ns apart. Over the first eight samples at tt the old drawn comparator
  leaves up to 4.10 mV at the active rail (sample 5) and the new one 2.15 mV (trim bench,
  extracted comparator and DAC).
- With the phases on multiples of 62.5 ns, ngspice stopped with "timestep too small" at the
  logic's output bridge in 17 of the 120 trim samples of a clean-clone CI run, each at the
  ripple's start of 250 or 375 ns. The phases now sit half a step off that grid (31.25 to
  468.75 ns), and all eight run at tt (both cells above).
- Drawn with xb1 as three 2 um fingers and xkp2 as one 4 um finger, kb2 sat 110 mV below the
  schematic's and the drawn drift at ss_cold was -0.56 mV, over the 0.5 mV row, because the
  models bin by finger width. xkp2 now has fingers as wide as xb1's, and the schematic gives
  each device of more than one finger its drawn count (nf).
- Splitting xread and xpull into two fingers for a shorter drawn cell moved the extracted
  trip point by about 4 mV from the schematic's, so both stay one finger each.

The trip at code 16 is now 2.9 to 3.5 mV at tt and 8.4 to 8.6 mV at ff_hot from 1.9 to 4.8 V,
about 2 mV above the old cell's, because the wider pull asks more of the pin branch. That
moves the whole corner spread, -0.7 to 8.6 mV (schematic), toward the side where the DAC
reaches further.

The new cell did not end the second cause alone. With the start deck's phases half a step off
the clock's grid, tt sample 29 and ss_cold sample 5 left 3.36 and 3.56 mV at the active rail
(trim bench, extracted comparator and DAC, a clean-clone CI run of d784029 stopped after the
tt samples and eleven ss_cold ones). In both the ripple's drop ended about 30 ns before every
other rising clock edge. The tt sample's start deck, run again with the comparators' outputs
saved, ended on codes 14 and 14 where the first run had ended on 8 and 11 (the search's rule
gives 10 and 11), and raw toggled within each half cycle at codes up to five steps from the
rule's, and low through the drops at code 15: at this phase each bit's single reading hung on where in the
swing it fell. The logic now reads raw on both clock edges, four times 125 ns apart from 0.5 to
0.875 us into each bit, and keeps the bit when at least two of the four read 1. The four
readings fall at four phases of the rail's 500 ns swing, so no one phase decides a bit. Over
the 30 samples
a corner the largest residual after the start deck is now 1.74, 1.09, 1.67 and 2.12 mV at tt,
ss_cold, ss_hot and ff_hot, against 3.36 and 3.56 mV at tt and ss_cold before (trim bench,
extracted comparator and DAC, clean-clone CI run of 3bd77f2). The whole circuit's own search
still ends on code 12 at tt, 1.33 mV.

- The first vote took its readings from 0.25 to 0.625 us into each bit, the latest that a
  two-flip-flop synchroniser passes to the bit's last clock. It held the start deck to 1.70
  and 1.65 mV at tt and ss_cold, but the 3.3 V search of ss_cold sample 29 kept the top bit
  and ended on code 16 against 13 for the search's rule, 2.51 mV. Its first two readings
  fell in the comparator's settling after cal rose, which in the tt sample's start deck read
  high for most of the first 250 ns at a code whose answer was low (that deck was not run
  for the ss_cold sample). Each reading is now one flip-flop, which settles for half a clock
  or a whole one before the vote takes it.

Transient stalls during the 5 V inrush
--------------------------------------

The reverse bench stopped at 0.37 us with "timestep too small" (tt, 5.0 V peak), while the
output capacitor charged from zero and the core rail was still ramping. The trapezoidal method
rang on the stiff inrush. Every bench now runs with Gear integration (`method=gear` in the
configuration's spice options), and the reverse bench completes.

A comparison read as a redirect
-------------------------------

In an ngspice control block, `let x = (a > b)` writes the result to a file named `b`. The
power-up bench therefore reported nothing useful for early activation. The comparisons are now
written as `gt`.

Trim code sweep too slow for the mismatch runs
----------------------------------------------

Sweeping each of the 32 codes over +-45 mV in 0.1 mV steps took more than three minutes a
sample. Windows of 3.6 mV in 0.1 mV steps just above the trip point of the code before still
took 5.5 min a sample with the sign-off's ngspice settings (about 60 ms a DC point). Each code
after the first is now swept in 0.75 mV steps in a window above the previous trip point, and
the trip is read where the first-stage output d2 crosses its level at the first code's trip,
which d2 follows smoothly enough to interpolate. The sweep of all 32 codes takes about 30 s
(trim bench, tt, one sample, schematic), and it agrees with the fine sweep within 0.03 mV.

Trim decks with different mismatch draws
----------------------------------------

The code sweep and the search deck are meant to hold the same sample. The search deck placed a
clock buffer ahead of the comparators, which shifted every later mismatch draw, and the code
sweep then disagreed with the search by several millivolts at the chosen code. The code sweep
now holds the same buffer, idle, in the same place.

Mode lines raised while the core rail was missing
-------------------------------------------------

In the power-up bench (tt, 3.3 V peak, VCCD late) ``act_ok`` rose to 2.0 V from 1.6 us to
4.3 us, with VCCD still at zero. The pull-up that holds ``absent`` at the rail without core
current is a 200 um long device of about 20 nA, chosen so that it costs nothing in use, and it
could not follow the rail's first rise of 1.5 V in half a microsecond. ``bias_present`` read
high for those microseconds, and the shifter latches, which hold whatever state the rail gives
them while VCCD is missing, had come up set. Each latch in ls_up now has about 30 fF from q to
ground and from qb to the rail, so it powers up cleared and the AND with ``bias_present`` has
nothing to pass. A stronger pull-up was not used, because it slows the fall of
``bias_present`` in a brown-out, which has 1 us.

A gate-drive latch flipped by a long time step
----------------------------------------------

At ss_cold, 5.0 V peak and 100 uA, the lead segment of one switch turned on for 18 ns while its
own pin was at ground, and 490 pC went back from the rail in that cycle (reverse bench, 27.8 %
reverse charge and two extra gate edges). The conduction latch of that gate drive went from
cleared to set within a single time step of 0.44 ns that followed a step of 4 ns, with both its
set and reset inputs idle. Rerun to 23 us, which holds the first such event (21.57 us), the
deck with a tolerance of 1e-4, or with steps of at most 1 ns, shows none, so the flip is the
integrator's and not the circuit's. Every
whole-circuit bench now limits its step to 1 ns, which costs about a quarter more time.

Untrimmed offset that moved with the corner
-------------------------------------------

The comparator trips where the diode on tp carries a set share of the pull current, so the
reference sink carries that share on top of the pin-side sink. In the first decision stage the
diode (W/L 2 at L = 1 um) and the read device (W/L 4 at L = 0.5 um) had different lengths, and
their current ratio changed with the corner. At code 16 the trip point sat at +1.5 mV at tt,
+3.9 mV at ss_cold and +11.9 mV at ss_hot (DC sweep of one comparator with the bias block, no
mismatch), and the trim bench's reach figure came to 1.19 in one of eight samples at ss_cold.
These are the attempts on the reach row so far, each with its figure:

#. First stage as above: trim_reach beyond 1 at ss_cold in single samples (trim bench, eight
   samples a corner).
#. Diode and read device both at L = 2 um (W/L 1 and 4): the trip points at code 16 spread over
   only 3 mV, but turn-off grew to 14 to 15 ns and the current at ss_cold to 44 uA (comparator
   bench), so this was dropped.
#. Both at L = 1 um (W/L 1 and 4), with the reference sink at 4.8 uA against 4 uA: the trip
   points at code 16 lie within -3.1 to +4.3 mV over corners, turn-off takes 10.3 to 11.6 ns,
   and trim_reach is -1.28 at ss_cold as mean less three sigma of eight samples (trim bench).

The step also grows about twofold from ss_cold to ff_hot (0.98 to 1.99 mV in the same run),
because the unit current follows the bias current more closely than the input pair's gm does.
The unit was then made 10 % smaller to keep every step under 2 mV, which costs reach at
ss_cold: over 30 samples a corner the largest step is 1.82 mV (ff_hot) and trim_reach is -1.24
at ss_cold (sign-off run, trim bench, schematic). An input pair deeper in weak inversion, whose gm follows its current, is the next
attempt.

Bench measurements fooled below 1 V of rail
-------------------------------------------

The detector bench first reported a release margin of 2166 mV at ss_cold, because por_r and
half the rail cross each other within the first nanoseconds, while both are near zero, and that
crossing was taken as the release. The power-up bench counted act_ok above 0.5 V as raised, and
at tt act_ok leaked up to 0.56 V with the rail itself at 0.56 V, long before any device could
switch. Both benches now ignore the rail below 1 V, and the detector margin reads 131 mV at
ss_cold (detector bench, schematic).

Trim runs voided by a window that missed
----------------------------------------

In the sign-off run, 6 of 120 trim runs failed: where a code's trip point fell outside its
window, the window's measure printed an ngspice error, and the bench treats any error line as a
failed run, although the deck went on to find the trip by a wide sweep. The deck now checks that
d2 crosses inside the window before it measures, and the failing sample (ss_hot, sample 1)
completes with no error line.

Reach judged on one comparator only
-----------------------------------

The reach figure came from comparator a alone, while comparator b was only printed. In eight
samples at ss_cold b reached 1.25 of its reach, beyond the limit, while a stayed within 0.5 (trim bench,
first decision stage, schematic).
The figure is now the larger of the two in magnitude, with its sign, and both are still printed.

Stale layout kept after a failed Magic script
---------------------------------------------

On a second run of the bridge script, ``load bridge`` picked up the earlier ``bridge.mag``, whose
generated subcells were not saved beside it, and the script stopped on an error. Magic still
exited 0, so make kept the old GDS. The script now deletes ``bridge.mag`` before it starts, and
the Makefile deletes the target first and fails on an error line in Magic's log.

Via stacks outside their metal
------------------------------

The first drawn bridge failed DRC on the B side: the via-stack procedure took the corners of
mirrored rectangles unsorted, so the via2 regions sat 0.1 um outside their metal 3, and the metal
2 drops to the control lines stopped 0.03 um short of their via1. The corners are now sorted
and each drop spans the line's centre by 0.2 um either side (signoff/bridge.toml, DRC).

Passive output read while the servo was still winding
-----------------------------------------------------

The bridge's passive bench first averaged the rail from 6 to 10 us, while the coil source's
amplitude servo had still not settled after the rail's charge, so the pins reached 2.84 V
instead of 2.5 V and the rail read 2.24 V at ff_hot (2.13 V when settled). The window is now 14
to 18 us, and the figure is printed only when the pin peak is within 1 % of its target
(bridge_passive bench, extracted).

Bus vias painted as sheets
--------------------------

The first trim DAC layout showed tp, tn and nb shorted to the substrate in LVS. The bus via calls
passed their corners in the order x1, x2, y1, y2, which painted via2 and metal 3 sheets across
the cell. One procedure that takes the net and a y span now makes those calls.

DAC units too far from a tap
----------------------------

The trim DAC failed rule LU.2 at 85 places: with only a ring of taps around the array, inner
n-diffusion lay more than 15 um from a p-tap. Each routing channel now has a tap strip along its
foot, tied to the vss track at every unit (signoff/trim_dac.toml, DRC).

Switched DAC nodes coupling into tn
-----------------------------------

In the first trim DAC extraction tn had 35 fF to b4 and 13 fF to b3, and those nodes swing by
most of a volt at each code change during the search. The vss track now runs between tn and the
switched tracks, which cuts both to under 2 fF (trim_dac extraction).

Trim measurement window missed at the active rail
-------------------------------------------------

The first run of the residual at the 5.0 V peak's active rail failed its measure in one of two
samples (trim bench, tt): the fine sweep spanned 1.2 mV below and 0.2 mV above the coarse
crossing, but raw's steep edge interpolated between 1 mV points can place the coarse crossing
up to half a step off either way. The fine sweep is now 1.2 mV either side.

Reverse share read against a rail still charging
------------------------------------------------

The reverse bench took its ten cycles from 35 to 45 us, and at 5.0 V peak the rail was still
rising there: by 24 mV over cycles 25 to 35 us at 100 uA and by 10 mV at 20 uA (reverse bench,
tt, schematic, measured on a run started at 4.6 V). The charge that the output capacitor
takes counts as forward charge, so a rising rail makes the reverse share read low, by about a
tenth of itself for 10 mV over ten cycles at 100 uA. The share is now taken against the forward
charge less the capacitor's net charge over the same cycles (the current at the rail pin less
the load and control-rail currents), which gives the share of a settled rail, and the bench
also prints the uncorrected share (qrev_unsettled_pct) and the rail's drift (vr_drift_mv). A run
whose rail still moves by more than 1 % over the measured cycles fails.

A start from a charged rail discharged it
-----------------------------------------

To shorten the reverse bench, the output was started at 4.6 V with the coil field still
building up. With the pins near each other, both PMOS switches and both NMOS of the
cross-coupled bridge conducted at once, and the rail fell to 3.0 V within 2 us before the
field took over (reverse bench, tt, schematic). The bench starts from an empty output again.

Brown-out moved earlier missed its row
--------------------------------------

To shorten the brown-out bench, the core-rail sag was moved from 30 us to 20 us, 5 us after
active mode was entered. act_ok then fell 1.017 us after the sag began, against 1 us (brownout
bench, tt, schematic), while the rail was still climbing from its passive level. The sag is
back at 30 us, where the row was met.

Turn-off offset switched in by the lead gate
--------------------------------------------

A second attempt at the comparator's turn-off delay made each side of the input pair a
self-cascode (w=24 l=2 under w=24 l=0.5) and switched a sink of about 2.8 uA from nb onto tp
while the lead gate was low, about 30 mV of offset at tt. The comparator bench gave 3.78 ns at
tt, 6.39 ns at ss_cold, 2.73 ns at ss_hot and 3.91 ns at ff_hot (i_ua up to 30.03 at
ff_hot), and the reverse bench's share fell to 2.85 % at tt and 3.53 % at ss_cold. But the
offset exceeds the lead's drop for much of a light-load conduction pulse, so the lead turned off
after its minimum on-time, the body diode carried the rest (pin 821 mV over VR at tt) and raw
fired again (20 extra raw edges), so it was not taken. Its current also mirrors the bias
block's PTAT current, so the offset in mV grows about 1.7 times from -40 to 125 C while the
native delay stays at 10 to 12 ns. The self-cascode cut the trip's drift with rail from 5.1 to
2.9 mV/V at tt, mostly above 3 V, because at a 1.5 V rail tn sits at 0.26 V and the reference
sink is near triode.

Detector released by a starved first stage
------------------------------------------

At the split corners sf_cold and sf_hot the power-on detector released at 1.29 V and 1.02 V of
rail instead of about 1.63 V, and at sf_hot por went high again between 1.15 V and 0.99 V on
the way down (detector_thresholds bench, crossings run, schematic). Below about 1.4 V both input
devices were in triode, the mirror held o1 a few millivolts above d2, and the first stage had
no gain. The decision then fell to the second stage, whose pull-up was at a shorter length than
the load diode and carried about twice its current, enough to beat the 78 nA sink, so a starved
first stage read as a release. The second-stage pull-up is now an eighth of the load diode at
the same length, so a stage without gain holds por low. A first attempt that only shrank the
pull-up met every corner, but the falling threshold at sf_hot still moved 55 mV when the pull-up
was halved again, because headroom and not the divider set it. The input pair is now w=4 l=8
and the loads w=8 l=2 (same areas), which lowers the tail by about 70 mV and gives the first
stage gain from about 1.0 V. The rising threshold is now 1.62 to 1.77 V over the sign-off
corners and the crossings, the falling one 1.52 to 1.65 V, and the release margin against the
passive output at ss_cold is 179 mV (detector bench). The case is kept as rows in
signoff/detector.toml, at tt, sf_cold and sf_hot.

Planted divider fault caught by 2 mV
------------------------------------

The planted fault that miswires one segment of the detector's divider moved the rising threshold
below its 1.58 V limit only at ff_hot, by 2 mV, both before and after the detector was mended
(detector_thresholds bench). It moves the falling threshold to 1.48 to 1.49 V at every corner,
so the fault is now aimed at the detector_fall row.

Reverse share over the limit once the bridge was drawn
------------------------------------------------------

With the bridge and the trim DACs simulated from their extracted layouts, the reverse share at
5.0 V peak and 100 uA rose to 11.15 % at ss_cold (reverse bench, extracted bridge and DACs,
schematic comparator), against 9.3 % on the schematic before and the specification's 10 %. At
20 uA it reads 21.6 %. The extracted pins carry about 340 fF of wiring each beside the
estimate of 150 fF, and the comparator still turns off 11 to 12 ns after the zero crossing.
The two shares (displacement charge of the larger pin capacitance, current that flows back
during the late turn-off) were not separated by a run. A faster turn-off is the fix that the
comparator's turn-off row asks for anyway.

Turn-off offset armed within each conduction
--------------------------------------------

The third attempt at the comparator's turn-off delay takes the offset current from the clamp's
Vgs across a 335 kohm res_high_po (about 2.8 uA at the trip), which falls with temperature while
the pair's current and its n*kT/q rise, so the offset holds at 35 to 41 mV over the four
corners (DC, code 16). It engages only once the lead's drop has passed an arm level in that
conduction, so a pulse that never reaches the offset keeps its native turn-off of about 11 ns,
and it leaves once big has asked for the main segment, whose lower resistance would turn the
same millivolts into an eight times larger current. On the schematic the comparator bench, with
a pin crest between the arm level and big, gave 2.80 ns at tt and ss_cold but 4.52 ns at ss_hot
and 7.95 ns at ff_hot, and the reverse bench's share fell to 2.66 % at tt and 2.51 % at ss_cold
with no extra raw edge and the pin at most 75 mV over VR. At the hot corners the arm level and
big follow the PTAT bias, so a pulse that arms crests about 70 mV above the offset's trip, tp
rises to 1.16 V and takes 15 ns to recover after the offset crossing. Three failures were met on
the way. Arming through inverters on the detector drain came after the crest at a 5.0 V rail
(12.3 ns at tt), so each state is now set straight from its detector's drain. A state node read
by 1 um inverters rested half set at the bench's on level and drew 28.9 uA at ss_cold, so the
inverters are 4 um long (17.7 uA). A 240 ns crest raised the current at tt to 24.4 uA, so the
crest is 50 ns.
The third attempt was then drawn (layout clean in DRC and LVS, 128 x 82 um), and extracted it
turned off 17.5 ns after the crossing at tt, 19.0 ns at ss_cold and 18.7 ns at ff_hot, no better
than the comparator without the offset, with 29.1 uA at ff_hot (comparator bench, extracted).
The arm detector's drain d4 fell about 4.5 times slower than on the schematic, so the armed
state reached only 1.5 V before the crest ended: the schematic with the extracted capacitances
added as grounded capacitors gave 16.9 ns, and with d4 at 3.5 fF and arm at 10 fF it gave 7.7
ns. A tighter placement brought d4 to 6.4 fF and arm to 17.9 fF but still turned off at 15 to
19 ns, and a dip on d3 at turn-on half set the joined state and raised the current at ff_hot to
30.8 uA. The arm stage needs more current in its detector and set devices and a joined state
that never rests mid-rail before it can be drawn, so the comparator in the design is still the
one without the offset, and the turn-off row stays open with three attempts.

Search at ss_cold misled by a slow bias leg
-------------------------------------------

With the comparators and DACs simulated from their extractions, the logic's search at ss_cold
left residuals up to 9.41 mV. In 12 of 21 samples it decided the most significant bit wrongly
and every later bit rightly (trim bench, ss_cold, 21 samples, extracted comparator and DAC).
Sample 21, for example, chose 15 for both comparators where the search's rule at DC gives 17
and 28. We first suspected the DAC's bit switches, whose nodes are recharged from tp at each
code change, but the first decision comes before any code change. A rerun of that sample's
search deck with the inner nodes saved showed nb_cmp still rising when cal went high. The gated
leg charges about 2200 um2 of sink and DAC gates with its own 0.72 uA at ss_cold, so nb_cmp rose
at about 0.18 V/us from en_b at 0.51 us, stood at 0.73 V when the search began at 5.26 us, and
reached its final 0.942 V only at about 9.5 us. The comparators were nearly unbiased for the
first bit. The bias bench loaded nb_cmp with a fifth of that gate area, so it never showed
this.

The gated leg now has a kick. A copy of its diode compares nb_cmp with a quarter unit, and while
nb_cmp is below that, about three more units flow in through a switch that en_b also gates. In
the same rerun nb_cmp reached 0.914 V at 2.25 us and was within 1 mV of its final value by
4.75 us. The bias bench now loads nb_cmp with the real gate area: the leg's current is within 5 %
of its final value 3.23 us after the core rail starts at ss_cold and 2.73 us at tt, against
5.47 and 4.08 us without the kick, and the core-rail current is 4.19 against 4.00 uA at ss_cold
and 5.97 against 5.72 uA at tt (bias bench, schematic). With the kick the residual was 0.61 to
1.39 mV at ss_cold, with every code at the rule's or one step from it (trim bench, 21 samples),
0.13 to 0.87 mV at tt (4 samples), 0.50 to 1.44 mV at ff_hot and 0.39 to 1.02 mV at ss_hot
(3 samples each), all with the comparator and DAC extracted and before the trim decks' changes
below. With the bias settled, raw went high again 86 to 123 ns after a code change, well inside
the 500 ns before the synchroniser samples it, so the DAC was left as drawn. Decisions within
about 1 mV of the trip can still land either way: the same rerun stopped at 12 us chose 14
instead of 17 for comparator a.

Fourth attempt on the trim reach
--------------------------------

The trim was run again over 30 samples a corner on the drawn comparator and DAC (sign-off run,
extracted). The reach figure is -1.12 at ss_cold as mean less three sigma and within -0.51 to
0.83 elsewhere, the largest step 1.86 mV at ff_hot and the smallest 0.91 mV at ss_cold, so the
step still spreads about twofold and the row stays open. The comparator's input pair was not
changed this time, since the turn-off attempts were not taken. The step follows the bias
block's PTAT current through both the pair's gm in weak inversion and the DAC unit, so it goes
as n*kT/q, and a pair deeper in weak inversion cannot bring the spread below about 1.7. A unit
current that does not follow temperature, for example a reference voltage across a resistor in
a new bias leg, is the next attempt.

With the comparator drawn again for the 2.5 V start (cascodes on both sides of the pair, the
DAC's fixed units under the reference cascode), the reach figure is -0.89 to 0.90 at ss_cold and
within -0.21 to 0.83 elsewhere over 30 samples a corner, inside the row, with the step from
0.94 to 1.89 mV (clean-clone CI run of 3bd77f2, trim bench, extracted). The step still spreads
about twofold; which of the cell's changes moved the ss_cold figure was not isolated.

Drawn comparator relaxing near its trip point
---------------------------------------------

Once drawn, the comparator gave several edges of raw where its input crossed the trip point
slowly: with code 16 and cal released, a ramp of 10 mV/us from 15 mV below vr to 15 mV above
it gave 2 to 7 rising edges over rails of 1.7, 3.0 and 4.9 V and the four corners
(comparator_ramp deck, extracted comparator and DAC), and 64 at 1 mV/us on a 4.9 V rail at
ss_cold. The schematic gives one. Held within a millivolt or two of the trip, raw relaxed back
and forth at 20 to 25 MHz, and the search's shorted input sits there near its final codes.
From an empty output at 5.0 V peak and 100 uA at ss_cold the whole circuit's search ended on
codes 17 and 19 and left 2.13 mV at the 4.9 V active rail (start-up deck, extracted core),
and the trim bench's start deck on that input's passive rail left 2.06 and 1.86 mV on its first
two samples (the draws that the old netlist gives for those seeds), where the redrawn cell
leaves 0.12 to 0.54 mV on the first four. Neither run went above 3 mV, so the fault shows in
these benches as the ramp's edges and as residuals several times the redrawn cell's.

The cause was the wiring's capacitance from the output stage to kb2, the gate of the
reference sink's cascode. The tracks of x2 and kb2 ran side by side for about 20 um in the
gate channel of the sink row, 2.41 fF in the extraction, and kb2 carries only the quarter
microampere of xkp2 into the long xkd3, so each edge of raw moved it, and with it the trip
point, by more than the input's overdrive. With that one capacitor taken out of
the extracted netlist the ramp gave one edge at every rail; taking out the smaller ones from x2
to vc, tg and x1 left the edges.

The layout script now routes kb2 last in its channels, outermost, with nb between it and x2,
which leaves under 0.4 fF from x2 to kb2, and a 96 um2 NMOS (xc_kb2, about 250 fF) holds kb2
to vss. Either alone gave one edge at 10 mV/us at tt; with the capacitor alone at 150 fF the
4.9 V rail at ss_cold still gave two. Marking kb2 as a quiet net instead spread the channels,
lengthened tp by 0.8 fF and delayed turn-off by 0.08 ns at tt, so it was not kept. The
comparator_ramp row now holds one rising edge at every corner (extracted), and the
residual_start_5v0 and residual_start_circuit_5v0 rows run the search on a 5.0 V start's rail.

Trim decks slowed by the clock's buffer
---------------------------------------

The search on a 5.0 V start's rail took about 110 s a sample beside about 50 s for the 2.5 V
start, on top of a bench that already set most of CI's time. In the decks that run the logic,
a 4 MHz clock through a kit buffer cost most of the idle wait before the search: the first
5.2 us ran in 10 s with the clock held, in 28 s with the clock straight into the logic and in
44 s through the buffer (tt, one sample, runs side by side). The trim decks' core rail is an
ideal source, so the buffer reached nothing analog, and the search and start decks now feed
the clock straight in. The start decks, which give only codes, also end 50 ns after cal falls
instead of at active mode and run at reltol 1e-2. Over four samples at tt and at ss_cold both
starts found the same codes as before in all 16 searches.

Logic held in reset under a folder name with a dot
--------------------------------------------------

A clean-clone CI run from /tmp/ci.D9fw failed every command bench that co-simulates the logic
(start-up, trim, model): ngspice's ivlng reported "mismatched XSPICE/co-simulator input counts:
6/0", the logic never left reset, and the start-up runs timed out. The same trim deck with the
same compiled logic copied under a folder without a dot ran clean; the plain decks, whose
logic the sign-off copies into each run folder, were not touched. tools/trim_bench.py now
copies build/rtl/cal_ctrl.vvp into each run folder and points the deck at the copy.

Attempts on the comparator's turn-off
-------------------------------------

The comparator_turn_off row (4 ns) stays open with three recorded attempts, each described
above:

#. The diode-and-read decision stage with the keeper on tp: 10.3 to 11.8 ns over corners on the
   schematic (comparator bench), 16.9 to 18.5 ns once drawn (extracted).
#. A turn-off offset switched in by the lead gate, with a self-cascode pair: 2.7 to 6.4 ns on
   the schematic, rejected because it cut light-load pulses short.
#. An offset from the clamp's Vgs across a poly resistor, armed within each conduction: 2.80 ns
   at tt and ss_cold, 4.52 and 7.95 ns at the hot corners on the schematic, 17.5 to 19.0 ns
   once drawn.

Attempts on the reverse share
-----------------------------

The reverse_charge row (10 %) stays open with three recorded attempts, each described above.
The share follows the comparator's turn-off, so the last two are the turn-off attempts.

#. The comparator with the diode-and-read decision stage and the series snubber in the bridge:
   7.1 to 9.3 % over corners on the schematic, 17.4 to 24.3 % with the drawn core (reverse
   bench, extracted bridge, comparators and DACs).
#. A turn-off offset switched in by the lead gate: 2.85 % at tt and 3.53 % at ss_cold on the
   schematic, not taken because light-load pulses were cut short.
#. An offset armed within each conduction: 2.66 % at tt and 2.51 % at ss_cold on the schematic,
   not taken because it lost its effect once drawn.

Whole-circuit runs slowed by the drawn bridge
---------------------------------------------

With every drawn cell extracted, the active bench at tt took about twice as long as on the
schematic. A run with only the bridge extracted (comparators and DACs from their schematics)
took nearly as long as the fully extracted one (12.4 against 13.8 minutes, against 7.2 for the
schematic, each run with other runs on the machine), and gave the schematic's figures (ratio
0.941, reverse share 3.46 %). Magic extracts each finger as its own transistor, and the
bridge's 10 um fingers made about 240 BSIM4 devices of the schematic's 24. The power devices
are now drawn with long fingers, which the extracted bridge counts far fewer of. The ratio lost
on the drawn core (0.941 to 0.918 at tt) comes from the extracted comparators and DACs.

Trim sweeps merged across both comparators
------------------------------------------

Every DC sweep of the trim code deck starts from a fresh operating point, which took about 200
Newton iterations against about 4 for each further point, so one sweep spanning both
comparators' windows would have cut the deck's time by 38 % (trim bench, tt, nominal sample,
14,068 against 23,317 iterations). On mismatch samples at ss_cold it moved single trip points by
up to 1.2 mV, more than a grid step. The first stage keeps some hysteresis, so a sweep that
starts at another offset can land on the other branch near the trip. The change was dropped,
and each comparator keeps its own sweep starting 0.2 mV above its last trip point.

Trim DC points solved from scratch
---------------------------------

The trim code deck took 52 s a sample at tt against 13 to 20 s at the other corners (clean-clone
sign-off run of 888337f). With the kit's HSPICE-compatible behaviour (ngbehavior=hsa, which the
sign-off sets for sky130) ngspice solves every point of a DC sweep from scratch instead of
continuing from the point before, so the deck's 480 points are 480 operating points. At tt the
direct Newton start fails after its 100 iterations and gmin stepping then converges. The coarse
sweep of 61 points took 10,422 iterations as the sign-off runs it and 255 without that behaviour,
which the kit's models need. This also explains the hysteresis seen when the sweeps were merged
(above): a point near the trip, solved from scratch, can land on either branch.

The code and noise decks now go to gmin stepping at once with five steps (2,915 iterations for
the same sweep), which printed the same trip points at every code within 0.3 uV (trim bench, tt,
sample 1, extracted comparator and DAC). Each code's window is swept once for both comparators,
each pin offset from its own centre, so every comparator sees exactly the points it saw before.
The quiet search at the 3.3 V peak's calibration rail is now the search's rule applied to the
swept trip points. The five fresh operating points it used read raw high at code 14 of sample 1,
whose swept trip point is +0.29 mV, and so gave 14 and 15 against 13 and 14 from the rule. The
code deck takes 14 s at tt instead of 56 s (sample 1, run by hand with the sign-off's settings
on a loaded machine). With the bias kick and the comparator's cascodes added afterwards, gmin
stepping fails at about a third of the points at tt and source stepping takes over, and in the
clean-clone CI run of e50ffe5 the deck took 48 s at tt, 61 s at ss_cold and 21 to 30 s at the
hot corners. The same deck without the two options took 149,036 iterations against 62,608 (tt,
sample 1, by hand). ngspice's source solves a DC point from the point before when the circuit
holds an event-driven (XSPICE) instance, whatever the compatibility mode. An idle analog-to-
digital bridge on the core rail in the code and noise decks (and in the comparator_drift bench)
brought the same deck to 14,783 iterations and 11 s, with every trip point within 0.2 uV of the
one solved from scratch (tt, sample 1, by hand). In the trim bench the figures of tt and ss_cold
samples 1 and 2 agreed with those of the CI run within 0.4 uV, and the code deck took 8 to 21 s
and the noise deck 1 to 2 s (sign-off runs, four at a time).

The search deck held its noise sources for 50 ns through the whole run, and each held value was
a breakpoint. The noise now reaches the pins only while cal is high and is held for 125 ns, still
short against a bit's four clocks, and the ramps that read the trip points end 5 ns after both
comparators have tripped (or at 20 mV) instead of at 20 mV. The trip points after the search are
therefore read without noise. A first version stopped the run at the very time point where the
second comparator tripped, and at ff_hot sample 1 the measure of the pin at that crossing fell
outside the run ("out of interval"); the run now stops 50 ns later. For tt sample 1 the run took 4,650 accepted time points instead of
6,217 and 42.9 s instead of 52.5 s (by hand, sign-off settings); the logic chose the same codes.
Most of the remaining points sat at the clock's edges, with a median step of 0.38 ns, because
each corner of the pulse source is a breakpoint. A smooth square of the same period with edges
of about 4 ns, squared by the clock buffer, gave 2,953 points and 29.5 s, the same codes, and
trip points within 2 uV. The whole-circuit benches keep their pulse clock: the first 16 us of an
active run at ss_cold took 20,006 accepted points, 1.25 a nanosecond, so their 1 ns step bound
and not the clock sets the step there (the smooth clock was not run on them).

Start-up at 2.2 V peak stopped by a time step too small
-------------------------------------------------------

With the bias kick and the comparator's cascodes in, the start-up bench at 2.2 V peak (tt, the
stretch row cold_start_2v2) stopped at 11.06 us with a time step too small, naming a node inside
the clock buffer (clean-clone CI run of e50ffe5). The same deck to 12 us went through at reltol
1e-3, and with the old bias block at the harness's 2e-3. The kick's switch held still from 5.8
us on, with nb_cmp at 0.86 V and a bump of 14 mV at 11.05 us, so the kick is not toggling, and
the failure looks like the integrator's. The start-up bench now runs at reltol 1e-3, and the
clean-clone CI run of cefd8cb gave 16.01 us at 2.2 V peak and 14.8 to 16.8 us at 2.5 V peak.

Model bench and real-number model
---------------------------------

These were met while building the model bench (tools/model_bench.py) and the model, each at tt
with the extracted bridge, comparator and DAC unless named otherwise.

- The rail-current deck lost most turn-ons at a 1 ns step bound, because the gate drive's arm
  latch fell within the step in which raw rose. At 0.5 ns every cycle switches (41.6 uA), and
  the deck fails when a lead never turns on. The whole-circuit benches keep 1 ns and show every
  turn-on at tt, and a check of them at 0.5 ns has not been run.
- The model's rail stood 3.1 % high because a delayed big decision could arrive after its own
  reversal and join the main segment early. The comparator model now drops a decision that
  reverses within its delay (-0.18 % at tt after the fix).
- Newton's method on the two pin voltages cycled at the sharp corners of the device equations
  and where both gates of the cross-coupled pair sat near threshold. The corners are rounded
  over 20 mV, and the solver restarts damped from each state that the pair can snap into.
- A timer wait shorter than 1 ps rounded to zero and hung the comparator model at time zero.
  The decision is now taken within 1 ps of the required charge.
- Light-load runs of the model started near the peak overshot it and took hundreds of cycles
  to discharge, because the coil rings against the output capacitor at 734 kHz. Each run now
  starts at half the peak under a 20 us field ramp.
- The snubber's drawn resistor is not one lumped R from 1 to 30 MHz, so the pin admittance fit
  takes the pin capacitance where the two frequencies agree best and requires 2 % agreement.
- At ss_cold the body-diode sweep, which stopped at 0.95 V, never reached 1 mA. It now sweeps
  to 1.4 V.
- The main segment's big decision comes 45 ns (tt) to 67 ns (hot corners) after the lead's
  drop passes about 90 mV on the bench's ramp, while in the whole circuit the main segment
  joins 6 to 13 ns earlier than in the model. This is most of the model's -1.6 to -1.9 % error
  at the hot corners. The cause is thought to be the first stage charging during the pin's
  overshoot in the circuit, and is not confirmed.

Detector bench at a longer step bound
-------------------------------------

The detector bench (whole circuit with EN low, ss_cold) ran in about half the time with its step
bound at 10 ns instead of 1 ns, but its passive output rose by 40 mV (2.209 against 2.168 V) and
the release margin by 51 mV, so the longer steps misjudged the bridge's conduction near the
pin peaks. The bench keeps 1 ns.

Calibration logic through the flow
----------------------------------

These were met while setting up flow/run.sh (stock OpenROAD flow on sky130hd).

- OpenSTA's check_setup returns 1 when it finds nothing and 0 when it finds problems, so the
  first timing script failed a clean design. flow/sta.tcl now tests for the inverse.
- The router's DRC report and its antenna log are empty files when clean. The counts are read
  from the route log and held against both reports.
- The flow read the SDC's 250 ns period as 250 ps for ABC; ABC_CLOCK_PERIOD_IN_PS is set in
  flow/config.mk.
- The platform has one RC corner, so the slow and fast Liberty corners are timed on the same
  nominal extraction. The kit has no sky130_fd_sc_hd Liberty above 100 C.
