.. Written by tools/results_table.py from signoff/pending; do not edit.

- ``crossrect:spec:comparator_turn_off``: 16.9 to 18.5 ns over corners against 4 ns (comparator bench, extracted comparator and DAC; 11 to 15 ns on the schematic): three attempts are recorded in doc/design_notes.rst, the third of which (an armed turn-off offset) met 2.8 ns at tt and ss_cold on the schematic, missed the hot corners, and lost its effect once drawn
- ``crossrect:spec:reverse_charge``: 17.4 to 24.3 % against 10 %, worst at ss_cold (reverse bench, extracted bridge, comparators and DACs, share of a settled rail): the comparator turns off 17 to 19 ns after the crossing once drawn; 30.4 to 42.2 % at 20 uA (the same runs after the load step)
- ``crossrect:spec:residual_offset``: up to 9.4 mV at ss_cold against 3 mV, in sample 21 where the logic's search picked code 15 for comparator b against 28 from the search's rule at DC (trim bench, extracted comparator and DAC): at ss_cold the early bits are decided wrongly in some samples; at most 1.44 mV at the other corners
- ``crossrect:spec:trim_reach``: -1.12 at ss_cold (mean less 3 sigma of 30 samples, trim bench, extracted comparator and DAC), within -0.51 to 0.83 at the other corners: the step follows the bias block's PTAT current (0.91 to 1.19 mV at ss_cold, up to 1.86 mV at ff_hot); four attempts are recorded in doc/design_notes.rst
- ``crossrect:spec:residual_active``: up to 9.95 mV at ss_cold (sample 21, whose search went wrong as in residual_offset), 4.15 mV at ff_hot, 3.78 mV at ss_hot and 3.12 mV at tt against 3 mV (trim bench, extracted comparator and DAC, 30 samples a corner, 64 of 120 samples over): the trip moves about 5 mV per volt of rail, and the cascode that would hold it is not in the comparator yet
