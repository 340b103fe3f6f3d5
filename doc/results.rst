.. Written by tools/results_table.py from the clean-clone CI run of commit 3bd77f2 (2026-12-27); do not edit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - worst (where)
     - netlist
   * - startup_time
     - at most 100 us
     - 15.01 us
     - 16.76 us (ss_cold)
     - extracted core
   * - conversion_ratio
     - at least 0.85
     - 0.9132
     - 0.8957 (ss_hot)
     - extracted core
   * - efficiency
     - at least 72 %
     - 88.62 %
     - 86.68 % (ff_hot)
     - extracted core
   * - reverse_charge
     - at most 10 %
     - 14.67 %
     - 20.22 % (ss_cold), not met
     - extracted core
   * - residual_offset
     - at most 3 mV
     - 1.132 mV
     - 1.509 mV (ss_cold sample 24)
     - extracted comparator and DAC
   * - untrimmed_offset
     - reported (stretch)
     - 3.462 mV
     - 3.619 mV (ff_hot, sigma of 30 samples)
     - extracted comparator and DAC
   * - trim_step
     - at most 2 mV
     - 1.435 mV
     - 1.893 mV (ff_hot sample 15)
     - extracted comparator and DAC
   * - trim_reach
     - at least -1, at most 1
     - 0.8275
     - 0.9005 (ss_cold, 3sigma of 30 samples)
     - extracted comparator and DAC
   * - detector_release
     - at least 0 mV
     - 
     - 132.3 mV (ss_cold)
     - extracted core
   * - rail_current
     - at most 180 uA
     - 45.31 uA
     - 45.31 uA (tt)
     - extracted core
   * - efficiency_typical
     - at least 85 % (stretch)
     - 88.62 %
     - 88.62 % (tt)
     - extracted core
   * - cold_start_2v2
     - at most 100 us (stretch)
     - 16.01 us
     - 16.01 us (tt vpk=2.2)
     - extracted core
   * - main_tt
     - at least 0.85
     - 0.9132
     - 0.9132 (tt)
     - extracted core
   * - switch_stability
     - at most 0
     - 0
     - 0 (tt)
     - extracted core
   * - bias_startup
     - at most 20 us
     - 2.728 us
     - 3.227 us (ss_cold)
     - schematic
   * - model_agreement
     - at most 3 %
     - 0.7572 %
     - 2.323 % (ss_hot)
     - model and extracted core
   * - logic_bench
     - at most 0
     - 0
     - 0 (tt)
     - RTL in Icarus
   * - logic_reset
     - at most 0
     - 0
     - 0 (tt)
     - RTL in Icarus
   * - route_violations
     - at most 0
     - 0
     - 0 (tt)
     - routed layout
   * - setup_slack
     - at least 0 ns
     - 19.36 ns
     - 19.36 ns (tt)
     - routed layout
   * - hold_slack
     - at least 0 ns
     - 0.1422 ns
     - 0.1422 ns (tt)
     - routed layout
   * - ratio_2v5
     - at least 0.85
     - 0.8891
     - 0.8891 (tt vpk=2.5)
     - extracted core
   * - ratio_5v0
     - at least 0.85
     - 0.9367
     - 0.9367 (tt vpk=5.0)
     - extracted core
   * - pin_over_vr
     - at most 300 mV
     - 137.5 mV
     - 200.6 mV (ss_hot)
     - extracted core
   * - pin_over_vr_light
     - at most 300 mV
     - 114.4 mV
     - 152 mV (ss_hot)
     - extracted core
   * - reverse_charge_light
     - at most 10 % (stretch)
     - 26.61 %
     - 35.94 % (ss_cold), not met
     - extracted core
   * - raw_stability
     - at most 0
     - 0
     - 0 (tt)
     - extracted core
   * - residual_active
     - at most 3 mV
     - 1.182 mV
     - 1.546 mV (ff_hot sample 28)
     - extracted comparator and DAC
   * - residual_start
     - at most 3 mV
     - 1.738 mV
     - 2.125 mV (ff_hot sample 23)
     - extracted comparator and DAC
   * - residual_start_circuit
     - at most 3 mV
     - 1.327 mV
     - 1.327 mV (tt)
     - extracted core
   * - trim_noise
     - reported (stretch)
     - 0.5875 mV
     - 1.003 mV (ss_hot sample 22)
     - extracted comparator and DAC
   * - trim_noise_shift
     - reported (stretch)
     - 1.083 mV
     - 1.083 mV (tt sample 27)
     - extracted comparator and DAC
   * - switch_resistance
     - at most 22 ohm
     - 12.17 ohm
     - 15.99 ohm (ss_hot circuit=0)
     - model and extracted core
   * - detector_rise
     - at least 1.58 V, at most 1.82 V
     - 1.695 V
     - 1.687 V (ff_hot)
     - schematic
   * - detector_fall
     - at least 1.5 V
     - 1.585 V
     - 1.585 V (tt)
     - schematic
   * - shift_up_delay
     - at most 50 ns
     - 14.94 ns
     - 23.91 ns (ss_cold)
     - schematic
   * - shift_down_delay
     - at most 50 ns
     - 9.994 ns
     - 22.59 ns (ss_cold)
     - schematic
   * - comparator_turn_off
     - at most 4 ns
     - 16.1 ns
     - 17.38 ns (ss_cold), not met
     - extracted comparator and DAC
   * - comparator_current
     - at most 30 uA
     - 19.59 uA
     - 27.73 uA (ff_hot)
     - extracted comparator and DAC
   * - comparator_big
     - at least 50 mV, at most 200 mV
     - 89.68 mV
     - 67.77 mV (ss_cold)
     - extracted comparator and DAC
   * - gate_drive_delay
     - at most 3 ns
     - 1.793 ns
     - 2.457 ns (ss_cold)
     - schematic
   * - logic_sequence
     - at least 1
     - 1
     - 1 (tt)
     - schematic and RTL
   * - brownout_passive
     - at most 1 us
     - 0.9673 us
     - 0.9673 us (tt)
     - extracted core
   * - brownout_reverse
     - at most 50 mA
     - 35.86 mA
     - 35.86 mA (tt)
     - extracted core
   * - powerup_early_act
     - at most 0
     - 0
     - 0 (tt)
     - extracted core
   * - powerup_active
     - at most 100 us
     - 36.5 us
     - 36.5 us (tt)
     - extracted core
