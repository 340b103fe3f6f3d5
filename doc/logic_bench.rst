Logic bench
===========

We check cal_ctrl in Icarus Verilog 13 with two testbenches under benches/logic, run by
``tools/logic_bench.py``. The runner compiles both, runs them with vvp in ``$SIGNOFF_DIR`` (or
build/logic when that is unset) and prints the two figures below. It exits non-zero when a
compile or a run fails or a bench does not end on its figure line.

========================= ================================================= =========
figure                    bench                                             limit
========================= ================================================= =========
``logic.failures``        benches/logic/cal_ctrl_tb.sv, failed checks       0
``logic.unknown_outputs`` benches/logic/cal_ctrl_reset_tb.sv, x or z bits   0
========================= ================================================= =========

The rig
-------

The controller drives two instances of ``comparator_model``, biased by ``en_b``. The ``cal``
outputs reach the comparators through a stand-in for ls_up (35 ns rising, 45 ns falling), and
each raw decision comes back through a stand-in for ls_dn (30 to 45 ns). Each comparator's own
delays are drawn anew for every search, 2 to 20 ns turning on and 5 to 20 ns turning off. Outside
calibration the pins swing 800 mV around the rail at 1 MHz, so raw toggles the way it does in
passive mode and the controller has to ignore it. The clock is 4 MHz and can stop at either level.
While the clock runs, inputs change 37 ns after a falling edge.

Expected sequence
-----------------

=================================== ===========================================================
event                               expected
=================================== ===========================================================
``en_b`` rises                      on the 2nd or 3rd clock edge after por_n, en and bias_ok are
                                    all high (the design takes the 3rd)
``cal_a``, ``cal_b`` rise           20 clocks (5 us) after ``en_b``, with both codes at 10000
each bit                            decided on the 4th clock of its 1 us slot, no code change on
                                    the 1st to 3rd
``cal`` falls                       20 clocks after it rose
``act``, ``active`` rise            4 clocks (1 us) after ``cal`` falls
reset by ``por_n`` or ``en``        ``act`` and ``cal`` low within 1 ns, ``en_b`` low 1.0 to
                                    1.25 us later (5th edge), codes kept
reset by ``bias_ok``                ``act``, ``cal`` and ``en_b`` low within 1 ns, codes 10000
=================================== ===========================================================

A bit is kept while the comparator, at the trial code, calls its trip point below zero. The
final code must therefore be the largest code whose trip point lies below zero, and it must
leave ``|offset + step * (code - 16)|`` within half a step. At codes 0 and 31 the residual may be
larger only on the side beyond the trim's reach. For example, an offset of 10.0 mV with a
1.5 mV step ends at code 9 (residual -0.5 mV), and one of 30.0 mV ends at code 0.

What the testbench checks
-------------------------

The sequence above is checked exactly at power-up and again after a power-up with no clock.
Monitors run through the whole simulation and check, at every clock edge and every reset:

- no output is unknown, ``cal_a`` equals ``cal_b`` and ``act`` equals ``active``;
- ``act`` and ``cal`` are low during any reset, and never high together;
- ``en_b`` and the codes are cleared whenever ``bias_ok`` is low;
- ``en_b`` rises only on a clock edge, at least two edges after the release, and falls only with
  ``bias_ok`` or 1 us to 5 clocks after a reset;
- a code changes only during the search, at the end of a bit's slot, to the value that the
  comparator's answer gives;
- ``act`` rises only after a whole 20-clock search since the last reset, with ``en_b`` high for
  5 us ahead of it and ``act`` 4 clocks after ``cal`` fell.

The directed runs are:

- 45 searches at fixed offsets of -20, -15.51, -15.49, -14.51, -14.49, -0.51, -0.49, 0, 0.49,
  0.51, 15.49, 15.51, 16.49, 16.51 and 20 steps, with steps of 1.1, 1.45 and 1.8 mV;
- 160 searches at random offsets from 18.5 steps below zero to 19.5 steps above, with steps of
  1.1 to 1.8 mV (``$random`` seeded with 7), restarted in turn by ``en``, ``por_n`` and
  ``bias_ok``, and checking that ``por_n`` and ``en`` keep the old codes while ``bias_ok`` clears them;
- ``en``, ``por_n`` and ``bias_ok`` each lost in IDLE, BIAS, SEARCH, SETTLE and ACTIVE, held
  3 us, and released;
- 300 ns pulses of ``en`` and ``por_n`` in active mode, which keep ``en_b`` high but rerun the search;
- the clock stopped for 20 us in each state with no reset, where no output may move;
- each reset source asserted and released while the clock is stopped, where the design must stay
  in reset until the clock returns and then run a whole search;
- a reset held while the clock returns, where ``en_b`` falls on the 5th edge;
- the unused states 5, 6 and 7 and a search count of 25, placed with ``$deposit``, which must
  go to IDLE on the next edge;
- every state of the sequence reached at least once.

Reset test
----------

Icarus starts every flip-flop at x, and the inputs stay x for the first nanosecond. The reset test
runs one instance of the design per case and counts the output bits that are x or z after each
reset. The figure covers the real power-up (``por_n`` and ``bias_ok`` low, ``en`` high or low,
the clock running or held at either level), ``bias_ok`` alone from x, and then, once each case
has run its first search, each source alone with the clock running and stopped.

A reset by ``por_n`` or ``en`` alone from x leaves 11 bits unknown (``en_b`` and both codes),
because only ``bias_ok`` clears them, and the bench prints that count beside the figure. It can't
happen at a power-up, where ``bias_ok`` stays low until the bias settles. In silicon ``en_b``
would also fall within five clocks once the clock runs, but in simulation it stays x, because
``if (en_b)`` with ``en_b`` unknown takes neither branch.
