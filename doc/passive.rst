.. Written by tools/passive_table.py (make passive), from signoff sim of the passive and
   active benches at tt, 1 mA, extracted core; do not edit.

.. list-table::
   :header-rows: 1

   * - figure
     - passive, 2.5 V
     - active, 2.5 V
     - passive, 3.3 V
     - active, 3.3 V
   * - ratio
     - 0.865
     - 0.889
     - 0.865
     - 0.914
   * - efficiency (%)
     - 48.9
     - 87.9
     - 47.9
     - 88.1
   * - reverse charge (%)
     - 76.7
     - 6.7
     - 79.2
     - 8.0
   * - mean VR (V)
     - 2.165
     - 2.224
     - 2.860
     - 3.017
