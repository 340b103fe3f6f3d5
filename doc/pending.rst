.. Written by tools/results_table.py from signoff/pending; do not edit.

- ``crossrect:spec:comparator_turn_off``: 16.1 to 17.4 ns over corners against 4 ns (comparator bench, extracted comparator and DAC, clean-clone CI run of 3bd77f2; 11 to 13 ns on the schematic): three attempts are recorded in doc/design_notes.rst, the third of which (an armed turn-off offset) met 2.8 ns at tt and ss_cold on the schematic, missed the hot corners, and lost its effect once drawn
- ``crossrect:spec:reverse_charge``: 14.0 to 20.2 % against 10 %, worst at ss_cold (reverse bench, extracted bridge, comparators and DACs, share of a settled rail, clean-clone CI run of 3bd77f2): the comparator turns off 16 to 17 ns after the crossing once drawn; 25.0 to 35.9 % at 20 uA (the same runs after the load step); three attempts are recorded in doc/design_notes.rst
