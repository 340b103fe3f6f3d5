crossrect datasheet
===================

crossrect is an active full-wave rectifier for a 1 MHz coupled input of 2.5 to 5.0 V peak on
SKY130. It starts as a passive cross-coupled bridge, calibrates the offset of both comparators
with their inputs shorted to the live rail once the rail is up, and then drives its PMOS
switches from the comparators. The table of results, with the run behind each figure, is in the
README. The bridge, both comparators and both trim DACs are drawn, and the whole-circuit runs
simulate them from their extracted layouts (capacitance only); the bias, detector, gate drives
and level shifters are still schematics with estimated wire loads between blocks.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - input peak at the pins (VINP - VINN)
     - 2.5 to 5.0 V at 1 MHz, behind a 4.7 uH, Q = 20 coil
   * - rectified rail VR
     - 1.5 to 5.0 V, 10 nF outside the IP
   * - core rail VCCD
     - 1.62 to 1.98 V
   * - clock CLK
     - 4 MHz on VCCD
   * - temperature
     - -40 to 125 C

Start-up
--------

From an empty output the bridge charges VR passively. The power-on detector releases at about
1.70 V of rail, the logic enables the comparator bias, waits 5 us, searches both trim codes at
1 us a bit, waits 1 us and raises ACTIVE. At 2.5 V peak and 20 uA this takes 15 to 17 us over
the corners (startup bench, schematic).

Waveforms
---------

.. image:: plots/active_tt.png

The active bench at tt (bridge, comparators and DACs extracted, the rest schematic), from the
sign-off run: 3.3 V peak, 1 mA, from an empty output. ACTIVE rises at 15 us, after which the
rail climbs from its passive level to about 3.03 V (ratio 0.918). The right panel shows
the last three cycles with the pin current. The plot is drawn by tools/plot_active.py from the
bench's waveform file.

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
     - 138.6 x 129.2 um
     - multi-finger switches of 10 um fingers, 8 um metal 3 trunks for the pins and VR, guard
       rings on every device, the 10 pF snubber as six MIM units
   * - comparator
     - 98.7 x 59.6 um
     - input pair ABBA with end dummies, sinks and input switches in matched rows with dummies
   * - trim_dac
     - 145.7 x 61.2 um
     - 7 x 7 common-centroid array of units (bit 0 in the middle, every bit mirrored through it,
       the 16.5 opposite units interleaved) inside a ring of dummies

.. image:: plots/bridge_layout.png

.. image:: plots/comparator_layout.png

.. image:: plots/trim_dac_layout.png

