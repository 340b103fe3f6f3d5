.. Written by tools/results_table.py from signoff/pending; do not edit.

- ``crossrect:spec:comparator_turn_off``: 17.0 to 18.5 ns over corners against 4 ns (comparator bench, extracted comparator and DAC, clean-clone CI run of cefd8cb; 11 to 15 ns on the schematic): three attempts are recorded in doc/design_notes.rst, the third of which (an armed turn-off offset) met 2.8 ns at tt and ss_cold on the schematic, missed the hot corners, and lost its effect once drawn
- ``crossrect:spec:reverse_charge``: 16.1 to 22.2 % against 10 %, worst at ss_cold (reverse bench, extracted bridge, comparators and DACs, share of a settled rail, clean-clone CI run of cefd8cb): the comparator turns off 17 to 19 ns after the crossing once drawn; 28.0 to 37.8 % at 20 uA (the same runs after the load step); three attempts are recorded in doc/design_notes.rst
- ``crossrect:spec:trim_reach``: -1.18 at ss_cold (mean less 3 sigma of 30 samples, trim bench, extracted comparator and DAC, clean-clone CI run of cefd8cb), within -0.57 to 0.85 at the other corners: the step follows the bias block's PTAT current (0.97 to 1.33 mV at ss_cold, up to 1.85 mV at ff_hot); four attempts are recorded in doc/design_notes.rst, and the cascodes that now hold the trip over the rail raised the untrimmed sigma to 2.9 to 3.3 mV
