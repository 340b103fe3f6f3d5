.. Written by tools/crossings.py (make crossings). Edit the script, not this file.

Corner crossings
================

The four sign-off corners move process, supply, temperature and the passives together in the
direction that usually hurts. The specification's ranges also let them cross, and a block can
fail at a crossing that no sign-off corner reaches (a split process, fast devices at the low
supply, or resistors that go one way while the transistors go the other). Before the corners
count as closed, the shortest testbench of each block runs once at each crossing below. A block
that stops working or misses a row there is mended and the case kept as a row, or the case is
listed as open.

These runs are outside CI. ``make crossings`` runs ``signoff sim`` on benches/crossings.toml,
which adds the crossings to signoff/crossrect.toml and, for the drawn cells, to their own
configurations. The rows that sign off each testbench therefore judge it here too. Every run
keeps its deck and log under build/crossings, and build/crossings/figures.csv holds every figure
printed.

Crossings
---------

The split corners take the typical passives. Both passives crossings run at 1.62 V. Fast devices
with high resistors and capacitors run hot, where the bias current is smallest against the
largest leakage. Slow devices with low resistors and capacitors run cold, where the largest bias
current meets the highest thresholds.

===============  =======  =======  ===============  ========================
Corner           Process  VDD (V)  Temperature (C)  Resistors and capacitors
===============  =======  =======  ===============  ========================
sf_cold          sf       1.98     -40              typical
sf_hot           sf       1.62     125              typical
fs_cold          fs       1.98     -40              typical
fs_hot           fs       1.62     125              typical
ff_hot_low       ff       1.62     125              low
ss_cold_high     ss       1.98     -40              high
ff_hot_res_high  ff       1.62     125              high
ss_cold_res_low  ss       1.62     -40              low
===============  =======  =======  ===============  ========================

Results
-------

The results below are from 2026-12-25 14:42, on commit 17bad60. The run took 8.7 minutes with 4
simulations at a time. Figures are shown as the testbenches print them, with the unit in the
name. Each row is met or missed against its limit in the configuration named, and (pending)
marks a row that is already open at the sign-off corners.

Comparator
~~~~~~~~~~

Testbench ``comparator``, rows of signoff/crossrect.toml.

===============  ========  =======  =====  ======  ====  ===================  ==================  ==============
Corner           t_off_ns  t_on_ns  i_ua   big_mv  code  comparator_turn_off  comparator_current  comparator_big
===============  ========  =======  =====  ======  ====  ===================  ==================  ==============
sf_cold          20.27     40.35    14.45  78.61   25    missed (pending)     met                 met
sf_hot           18.43     52.88    22.3   118.9   20    missed (pending)     met                 met
fs_cold          16.83     25.84    17.62  67.76   27    missed (pending)     met                 met
fs_hot           16.77     41.52    25.49  108.4   22    missed (pending)     met                 met
ff_hot_low       16.53     43.18    26.47  122.8   20    missed (pending)     met                 met
ss_cold_high     18.41     31.26    14.82  67.68   28    missed (pending)     met                 met
ff_hot_res_high  17.93     48.49    21     112.2   20    missed (pending)     met                 met
ss_cold_res_low  16.8      23.39    18.15  73.6    28    missed (pending)     met                 met
===============  ========  =======  =====  ======  ====  ===================  ==================  ==============

Gate drive
~~~~~~~~~~

Testbench ``gate_drive``, rows of signoff/crossrect.toml.

===============  ===========  ===========  =============  ==============  ===========  ================
Corner           lead_off_ns  main_off_ns  min_on_ns_low  min_on_ns_high  edge_errors  gate_drive_delay
===============  ===========  ===========  =============  ==============  ===========  ================
sf_cold          2.574        6.005        17.04          29.23           0            met
sf_hot           1.796        3.951        20.31          25.06           0            met
fs_cold          1.739        3.692        19.54          40.97           0            met
fs_hot           1.661        3.406        22.95          34.83           0            met
ff_hot_low       1.447        3.047        16.54          21.97           0            met
ss_cold_high     2.457        5.565        23.21          45.76           0            met
ff_hot_res_high  1.447        3.047        27.83          34.42           0            met
ss_cold_res_low  2.457        5.565        13.8           29.04           0            met
===============  ===========  ===========  =============  ==============  ===========  ================

Bias
~~~~

Testbench ``bias``, rows of signoff/crossrect.toml.

===============  ===========  =========  ========  =======  ============  ============
Corner           t_settle_us  i_unit_ua  ivccd_ua  t_ok_us  ok_margin_us  bias_startup
===============  ===========  =========  ========  =======  ============  ============
sf_cold          1.95         0.82       4.5       3.609    1.996         met
sf_hot           2.211        1.269      6.956     3.284    1.305         met
fs_cold          1.901        0.8299     4.858     3.841    2.186         met
fs_hot           2.236        1.281      7.303     3.462    1.532         met
ff_hot_low       2.115        1.448      8.022     2.954    1.134         met
ss_cold_high     2.049        0.7463     4.271     4.091    2.379         met
ff_hot_res_high  2.34         1.094      6.092     3.422    1.459         met
ss_cold_res_low  2.223        0.9608     5.281     4.423    2.444         met
===============  ===========  =========  ========  =======  ============  ============

Power-on detector
~~~~~~~~~~~~~~~~~

Testbench ``detector_thresholds``, rows of signoff/crossrect.toml.

===============  ========  ========  =============  =======  ===========  =============  =============
Corner           v_rise_v  v_fall_v  hysteresis_mv  idet_ua  por_early_v  detector_rise  detector_fall
===============  ========  ========  =============  =======  ===========  =============  =============
sf_cold          1.63      1.524     106.2          1.079    7.759e-06    met            met
sf_hot           1.619     1.518     100.8          1.183    3.457e-05    met            met
fs_cold          1.772     1.651     121.2          1.022    2.304e-05    met            met
fs_hot           1.761     1.648     112.9          1.112    3.381e-05    met            met
ff_hot_low       1.669     1.568     101.3          1.334    3.257e-05    met            met
ss_cold_high     1.727     1.607     120.7          0.9234   2.391e-05    met            met
ff_hot_res_high  1.647     1.539     108.1          1.031    3.257e-05    met            met
ss_cold_res_low  1.724     1.613     111.4          1.186    3.398e-05    met            met
===============  ========  ========  =============  =======  ===========  =============  =============

Level shifters (ls_up, ls_dn)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Testbench ``level_shift``, rows of signoff/crossrect.toml.

===============  ===============  ===============  ===============  ===============  ===========  =========  ==============  ================
Corner           up_delay_ns_1v5  up_delay_ns_5v0  dn_delay_ns_1v5  dn_delay_ns_5v0  act_edge_ns  static_na  shift_up_delay  shift_down_delay
===============  ===============  ===============  ===============  ===============  ===========  =========  ==============  ================
sf_cold          22.48            2.31             7.932            8.267            9.445        0.1546     met             met
sf_hot           14.21            3.339            12.63            13.07            5.903        61.1       met             met
fs_cold          14.89            2.433            7.134            7.498            4.79         0.1506     met             met
fs_hot           13.72            3.816            11.92            12.35            5.145        6.352      met             met
ff_hot_low       10.63            3.092            9.206            9.596            4.437        30.54      met             met
ss_cold_high     23.81            2.68             10.32            10.67            7.914        0.145      met             met
ff_hot_res_high  12.07            3.462            11.36            11.78            4.404        30.54      met             met
ss_cold_res_low  20.52            3.04             18.2             18.53            7.882        0.1449     met             met
===============  ===============  ===============  ===============  ===============  ===========  =========  ==============  ================

Calibration logic and its buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Testbench ``cosim_check``, rows of signoff/crossrect.toml.

===============  ======  ======  =============  =============  =================  ================  ====  ==============
Corner           code_a  code_b  code_a_second  code_b_second  reset_no_clock_ok  stopped_clock_ok  pass  logic_sequence
===============  ======  ======  =============  =============  =================  ================  ====  ==============
sf_cold          20      9       20             9              1                  1                 1     met
sf_hot           20      9       20             9              1                  1                 1     met
fs_cold          20      9       20             9              1                  1                 1     met
fs_hot           20      9       20             9              1                  1                 1     met
ff_hot_low       20      9       20             9              1                  1                 1     met
ss_cold_high     20      9       20             9              1                  1                 1     met
ff_hot_res_high  20      9       20             9              1                  1                 1     met
ss_cold_res_low  20      9       20             9              1                  1                 1     met
===============  ======  ======  =============  =============  =================  ================  ====  ==============

Trim DAC (drawn)
~~~~~~~~~~~~~~~~

Testbench ``trim_dac_steps``, rows of signoff/trim_dac.toml.

===============  =========  ======  ============  ===
Corner           dnl_lsb    lsb_na  offset_units  dnl
===============  =========  ======  ============  ===
sf_cold          0.0008168  39.16   16.75         met
sf_hot           0.02164    81.62   16.73         met
fs_cold          0.002588   60.43   16.73         met
fs_hot           0.021      103.3   16.73         met
ff_hot_low       0.00505    100.4   16.72         met
ss_cold_high     0.001724   48.02   16.74         met
ff_hot_res_high  0.007496   76.6    16.72         met
ss_cold_res_low  0.01794    61.2    16.76         met
===============  =========  ======  ============  ===

Bridge (drawn)
~~~~~~~~~~~~~~

Testbench ``bridge_passive``, rows of signoff/bridge.toml.

===============  ============  ==========  ===================  ==============
Corner           vr_passive_v  pin_peak_v  pin_current_peak_ma  passive_output
===============  ============  ==========  ===================  ==============
sf_cold          2.196         2.508       18.79                met
sf_hot           2.136         2.506       14.75                met
fs_cold          2.193         2.502       19.74                met
fs_hot           2.134         2.505       14.93                met
ff_hot_low       2.13          2.499       16.22                met
ss_cold_high     2.191         2.499       17.52                met
ff_hot_res_high  2.117         2.501       16                   met
ss_cold_res_low  2.202         2.502       17.95                met
===============  ============  ==========  ===================  ==============

Failures
--------

Each case below must be mended and kept as a row, or listed as open.

- Comparator misses comparator_turn_off (at most 4) at every crossing: 20.275 ns at sf_cold,
  18.4338 ns at sf_hot, 16.8296 ns at fs_cold, 16.7726 ns at fs_hot, 16.5341 ns at ff_hot_low,
  18.4139 ns at ss_cold_high, 17.9255 ns at ff_hot_res_high, 16.8004 ns at ss_cold_res_low. The
  row is already open at the sign-off corners.
