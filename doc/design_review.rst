Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with short estimates from the kit's model cards, and
reported only faults they could show. The plan was fixed for each one. A second reading of the
plan and the specification later added two cases (S1 and S2). A review of the first whole
circuit, with its corner figures, added T1 to T9, and reviews of the start-up search and of
the documents added U1 and U2. The table gives each failing case, its
severity, the fix or the reason for none, and the row or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 32 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Offset-binary trim reaches 15 steps on its short side. At a 1.0 mV cold step that is 15 mV,
       against 18 mV for 3 sigma of a 6 mV offset, and a gm-tracking step grows 1.7 times from
       -40 to 125 C.
     - Untrimmed sigma at most 4 mV (input devices of at least 32 um2, sinks of at least 20 um2),
       step 1.1 to 1.8 mV with the unit current following the input pair's gm, unit devices of at
       least 20 um2.
     - trim_reach, trim_step, residual_offset at every corner (trim bench, 30 samples)
   * - R2
     - serious
     - VCCD sags in active mode at 3.3 V and 1 mA. The gated bias vanishes while ``act`` is still
       high, the comparator floats, the PMOS switch stays on as the opposite NMOS turns on, and VR
       shorts to VSS every half cycle.
     - ``act_ok`` = act AND bias_present in the rail domain. An unbiased comparator never calls
       for conduction. On reset ``act`` falls first and ``en_b`` 1 us later.
     - brownout bench (own rows brownout_passive and brownout_reverse at tt)
   * - R3
     - serious
     - The search reads the comparator through its one-shot. With ``cal`` holding the pin side at
       VR the one-shot never re-arms and the code runs to one end.
     - The search reads the raw first-stage decision through ls_dn. The gate drive holds its
       lockout armed while ``cal``. Each bit is decided on its last clock.
     - residual_offset row
   * - R4
     - serious
     - The pin-side series switch carries the branch current with no match on the VR side, which
       gives an offset that the shorting switch does not reproduce.
     - Equal switches in both inputs, the VR side an always-on dummy.
     - residual_offset row (trip point measured through the real input path)
   * - R5
     - serious
     - Re-arm at "pin below VR/2" is fooled by ringing after turn-off, so a late turn-off fires a
       second turn-on against a falling source.
     - Re-arm when the opposite pin rises above VR/2. The bridge's NMOS holds that pin low
       through the ring.
     - switch_stability row; extra edges printed by the active bench too
   * - R6
     - serious
     - Start-up deadlock: the detector's bias was gated by ``en_b``, which is raised only after
       ``por`` releases.
     - An always-on bias leg for the detector. ``en_b`` gates only the comparator and DAC legs.
     - startup_time row
   * - R7
     - serious
     - VCCD present but no clock, or VR already up when VCCD arrives: flops start at random,
       ``act`` can be 1 with code 00000, and the search can start before the bias settles.
     - Reset asserted asynchronously by ``por``, EN or ``bias_ok`` low, released synchronously.
       Unused states reset. The search waits 5 us after release.
     - power-up-order bench (own row powerup_early_act at tt)
   * - R8
     - serious
     - Turning on a whole switch at 5.0 V and 100 uA draws about 9.9 pC of gate and inversion
       charge from the rail, 20 % of the forward charge. At 20 uA the i*R signal is below the
       offsets.
     - Each PMOS is split into a lead segment (1/8) that the comparator drives and a main
       segment that joins only when the lead's drop exceeds about 100 mV.
     - reverse_charge and switch_stability rows; efficiency
   * - R9
     - serious
     - Displacement charge at 5.0 V is 4.9 % of forward charge, above its 3 % share, and the
       8 ohm switch budget was twice as tight as the conduction loss needs.
     - PMOS at most 16 ohm at tt and 22 ohm at ss_hot.
     - conversion_ratio, efficiency, reverse_charge rows
   * - R10
     - serious
     - At ss_hot, 5.0 V, 100 uA the comparator sees only 0.3 mV/ns across the whole switch, so
       a 10 ns delay and a 2 mV residual exceed the reverse-charge share.
     - Turn-off is decided across the lead segment (about 4.5 mV/ns). Delay to the lead gate at
       most 6 ns at ss_hot.
     - reverse_charge row; comparator bench (own row comparator_turn_off, not met yet: 10.5 to 11.8 ns for the comparator alone)
   * - R11
     - serious
     - A successive-approximation search leaves up to a whole step on one side.
     - 16.5 fixed units in the opposite branch, so the residual lies within half a step.
     - residual_offset row
   * - R12
     - minor
     - Three whole-circuit benches at four corners with up to three amplitude runs each take
       about 120 CPU-minutes.
     - One whole-circuit run per bench and corner, with an amplitude servo outside the IP that
       holds while the logic is in reset and during calibration.
     - CI wall time, printed by .ci/run
   * - R13
     - minor
     - At 20 uA and 100 uA the end of conduction followed the blanking time, because i*R stayed
       below the offsets.
     - Resolved by R8, the lead segment's larger i*R.
     - reverse_charge row; startup bench at 20 uA
   * - S1
     - serious
     - 3.3 V, 1 mA, ss_hot: a late turn-off leaves about 1 mA in the coil, which rings with the
       pin capacitance (50 MHz, undamped within a half cycle) and can reach the body diode. The
       ring can also fire the only turn-on of the next half cycle early.
     - A series snubber of kit devices across the pins (10 pF MIM, 1 kohm res_high_po) in the
       bridge. The active bench is also run at 2.5 V and 5.0 V peak.
     - own rows ratio_2v5 and ratio_5v0; pin_over_vr row
   * - S2
     - serious
     - The turn-on lockout makes the switch_stability row pass whatever the comparator does: a
       chattering comparator still gives two gate edges a cycle, and the body diode carries the
       rest of the pulse.
     - The benches also count edges at the raw comparator output and report how far a pin
       stands above VR for 5 ns while its lead gate is off.
     - own rows raw_stability and pin_over_vr
   * - T1
     - serious
     - Reverse share 9.3 % at ss_cold against 10 %, and the comparator turns off 10.5 to 11.8 ns
       after the zero crossing against its 4 ns share (reverse and comparator benches,
       schematic). Once the bridge was drawn the share rose to 11.15 % at ss_cold (extracted
       bridge and DACs).
     - Not fixed yet. Three attempts are recorded in the design notes: the first decision stage,
       a turn-off offset switched in by the lead gate (rejected, it cut light-load pulses
       short), and an offset from the clamp's Vgs across a poly resistor, armed within each
       conduction and dropped once the main segment joins, which met 2.8 ns at tt and ss_cold
       but not the hot corners (4.52 and 7.95 ns) on the schematic. The reverse bench now also
       prints the share at 20 uA and takes it against a settled rail.
     - comparator_turn_off and reverse_charge, both pending with their figures;
       reverse_charge_light (printed)
   * - T2
     - serious
     - The trip moves about 5 mV per volt of rail, and calibration runs at the passive rail while
       active mode runs 0.26 V (3.3 V peak) to 0.40 V (5.0 V peak) higher.
     - The trim bench reads each sample's residual at the active rail. A PMOS cascode on the
       pin device, with its gate from a quarter-size copy of the reference diode and cascode,
       and an NMOS cascode under the reference sink hold the trip within 0.2 mV over both steps
       at every corner (comparator_drift bench, extracted). Below about 2.4 V of rail the
       cascode is a closed switch, and the comparator works as before down to 1.5 V.
     - own rows residual_active (trim bench, 30 samples a corner) and trip_drift
       (signoff/comparator.toml)
   * - T3
     - serious
     - trim_reach -1.24 at ss_cold, and the step spreads about twice over corners because the
       DAC unit follows the bias block's PTAT current, not the pair's gm.
     - The trim was run again on the drawn comparator and DAC (fourth attempt). A unit current
       that does not follow temperature (a reference voltage across a resistor) is the next
       step; it needs a new bias leg. With the cell of U1 the row holds (-0.89 to 0.90 at
       ss_cold, clean-clone run of 3bd77f2), and the step still spreads about twice.
     - trim_reach, trim_step (trim bench)
   * - T4
     - serious
     - The trim search ran without noise.
     - The trim bench sizes each sample's input-referred noise by .noise at the trip point, with
       the DAC at code 0 so that no fully-on switch is in the path, and runs the search with
       seeded trrandom sources of that size at both comparator inputs. It prints the noise and
       how far the noisy search's code moved the residual, both marked as estimates from .noise.
     - own rows trim_noise and trim_noise_shift (printed)
   * - T5
     - minor
     - The comparator bench took its bias from a stand-in, and benches/trim.sp was no longer
       used.
     - The comparator bench is biased by the bias block; trim.sp is removed.
     - comparator bench
   * - T6
     - serious
     - With the distribution's python3 first on PATH, pip refuses to install, so make test and
       CI failed on a fresh machine.
     - A virtual environment under build/venv holds numpy, pytest and matplotlib, and the
       Makefile, the post scripts and the trim bench use it.
     - .ci/run with an empty HOME and the distribution's python3 first on PATH
   * - T7
     - minor
     - Junction perimeters of the bridge's large devices disagreed with their areas.
     - Areas and perimeters are now the sums over the drawn fingers, and the drawn bridge is
       simulated from its extraction.
     - LVS and extraction of the bridge (signoff/bridge.toml)
   * - T8
     - serious
     - Nothing had run at the crossings of the ranges.
     - make crossings runs each block's shortest bench at eight crossings and writes
       doc/crossings.rst. It found the detector releasing at 1.0 to 1.3 V at sf, which is
       mended and kept as rows at sf_cold and sf_hot.
     - doc/crossings.rst; signoff/detector.toml
   * - T9
     - serious
     - CI took 59 minutes on 8 cores. A whole-circuit transient (active bench, tt) took 655 s:
       79,931 accepted and 17,758 rejected time points, 3.4 iterations a point, two thirds of
       the time in device evaluation, and about 1 s in the co-simulated logic's thread.
     - Whole-circuit runs at reltol 2e-3 (a quarter faster, figures within 0.004 points), the
       trim search at reltol 3e-3, the trim code sweep on the comparators, DACs and bias alone
       (12 s instead of about 50 s a sample). Starting the reverse bench from a charged rail and
       moving the brown-out sag earlier were tried and dropped (design notes). With the drawn
       cells a clean-clone run took 3986 s. The bridge is now drawn with 37.5 and 40 um fingers
       (107 extracted devices instead of 247), and the reverse bench steps its load to 20 uA
       after the 100 uA cycles, which replaces three light-load runs. With the model bench (eight
       runs), the logic and flow benches and two more faults added, the clean-clone run of
       888337f took 3452 s (368 run-minutes: trim 154, active 58, model 52, reverse 51). Merging
       the trim sweeps was tried and dropped (design notes). The trim decks were then found
       to solve every DC point from scratch under the kit's HSPICE-compatible behaviour; they
       now go to gmin stepping at once, sweep both comparators in one window, hold the search's
       noise only while cal is high, stop the ramps once both comparators have tripped and
       take a smooth clock (design notes), and the active bench stops at 36 us. The four short
       configurations run beside crossrect. With the bias kick and the comparator's cascodes
       added in the same change, whose operating points converge worse, the clean-clone run
       of e50ffe5 took 3549 s (trim 180 run-minutes, reverse 54, active 53, model 47). Not met:
       about twice the 30 minute aim. After that run the trim decks and the comparator_drift
       bench got an idle event-driven instance, which makes ngspice start each DC point from
       the one before (design notes), and the clean-clone run of cefd8cb took 3193 s (341
       run-minutes in crossrect: trim 110, reverse 61, active 58, model 49, start-up 27). Not
       met: about 1.8 times the 30 minute aim. The whole-circuit runs at their 1 ns step bound
       now take most of the time; fewer of them, or a latch that does not need the bound, is
       the next step. With the trim bench's start deck (about 70 s a sample) and the search's
       vote added, the clean-clone run of 3bd77f2 took 5756 s (684 run-minutes; the reverse
       runs 17 to 20 minutes each). Not met: about 3.2 times the aim.
     - CI's printed wall time and slowest runs
   * - U1
     - serious
     - At 2.5 V peak and 20 uA the search left -3.23 mV at the active rail.
     - Cascodes on both pair sides, DAC units under an NMOS cascode, matched pull switch,
       four-reading bit votes.
     - residual_start, residual_start_circuit, trip_drift
   * - U2
     - minor
     - The documents omitted the pin_over_vr rows' condition, the residual rows' rails and the
       held code's temperature.
     - Sentences beside the results and in the calibration sequence.
     - README, datasheet
   * - U3
     - serious
     - Drawn, raw relaxed back and forth near the trip point (2 to 7 edges on a slow ramp): x2's
       track coupled 2.4 fF into kb2.
     - kb2 routed outermost, 250 fF from kb2 to vss.
     - comparator_ramp, residual_start_5v0, residual_start_circuit_5v0

