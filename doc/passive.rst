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
     - 0.895
     - 0.865
     - 0.918
   * - efficiency (%)
     - 49.1
     - 88.3
     - 48.0
     - 87.9
   * - reverse charge (%)
     - 76.7
     - 6.9
     - 79.3
     - 9.1
   * - mean VR (V)
     - 2.165
     - 2.237
     - 2.860
     - 3.030
