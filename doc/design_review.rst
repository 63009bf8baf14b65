Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the
specification and the plan alone. A second reading of the plan added two more cases. Each row
gives the failing case, its severity, the fix (or the reason for none) and the testbench or run
that covers it. Severity is one of: blocks the design, costs a row, costs margin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Forced mode with ``plain`` low shares its residue. Tester code 448 with the input at 0 V
       leaves -174 mV on the integrator, a later decision 1 LSB above the line answers 0, and a
       return to shaping starts from a wrong state.
     - costs a row
     - Forced mode never shares a residue and clears the integrator before its decision,
       whatever ``plain`` is. Every change of ``plain`` or ``force`` clears the integrator before
       the next first decision.
     - forced testbench (``plain`` low); controller test (shaping, forced, plain sequence)
   * - 2
     - The forced levels came from nominal codes. With 2% top-plate parasitic, code 448 sits at
       188.7 LSB and the testbench scores 4 of 6.
     - costs a row
     - The forced testbench converts -0.9 and 0.9 V first and forces the six levels of that
       line in a second run at the same corner and sample.
     - forced testbench, both runs through one corner header
   * - 3
     - A long-channel share switch carries 85 to 380 fC and leaves the integrator 26 to 110 mV
       above the top plates. On the shared tail g grows by e every 28 mV and the loop goes
       unstable.
     - blocks the design
     - Short-channel bootstrapped share and clear switches with half-size dummies. The common-mode
       difference is held to 5 mV and printed.
     - shaping testbench, project row ``integrator_common_mode``
   * - 4
     - Reset held the sampling switches on while the bootstrap capacitors charge only with them
       off, so the first conversion after power-up sampled a wrong value.
     - costs a row
     - Reset holds the switches off, the controller waits 2 more cycles, tracks with the
       integrator connected for 6, clears it, then converts. ``valid`` stays low until then.
     - start-up testbench; controller test (reset order)
   * - 5
     - The planned layout fault (integrator capacitor plates swapped) passes LVS and moves alpha
       by under 0.1%.
     - costs a planned fault
     - The layout fault wires one main-pair finger to the opposite top plate.
     - pending: the layout is not drawn yet
   * - 6
     - ``.noise`` has no valid bias point for a StrongARM and returns a density, not the rms of
       one decision.
     - costs a row
     - The comparator is held with its clock high and its latch nodes at the reset level by
       sources, and the input-referred density is integrated over 1/(2 T_int), with T_int from a
       transient in the same testbench. Zero or nan fails.
     - noise testbench; unit tests of its integration
   * - 7
     - Two input pairs on one tail give 16 times the noise power of one pair; 300 uV would cost
       23 uW.
     - costs margin
     - The comparator is budgeted at 500 uV and 9 uW.
     - noise testbench (comparator term); power testbench
   * - 8
     - At ff_hot the MIM area term falls by 10% while junction and wiring capacitance do not, so
       the +0.9 V code reaches 506 and the offset uses the rest of the range.
     - costs margin
     - Top-plate parasitics stay under 7% of Ctop, and the 0.9 V codes stay 3 codes inside the
       range at every corner and sample.
     - plain testbench codes at every corner and sample
   * - 9
     - About 28 whole-converter runs at 5 minutes each fill CI's 240 core-minutes.
     - costs margin
     - Every whole-converter testbench prints its run cost and is held to 3 CPU-minutes, now
       counted in transient iterations (row 13).
     - project rows ``*_iterations``; CI wall time. Not met: see the pending list
   * - 10
     - DAC mismatch of 0.88% a unit fails the 66 dB row about one time in eight at low tone
       frequencies.
     - costs margin
     - The model's tone sits at the coherent bin nearest 40 kHz and a failing draw is fixed in
       the design, never by another seed.
     - pending: the model is not built yet
   * - 11
     - In forced mode nothing restored the integrator's common mode. The bootstrapped clear took
       its gate charge from the integrator, about 1.4 mV a conversion in the plan's estimate,
       so after many forced conversions the aux pair would turn off and the decisions drift.
     - costs a row
     - In forced mode the integrator is connected to the tracking top plates in cycles 0 to 4 (0
       to 3 at first, see row 19) and cleared in cycles 5 to 7, before the decision in cycle 9, so its common mode is set again
       every conversion. The clear's own step measured 0.26 mV (integrator alone, tt).
     - forced testbench, whose second run starts one conversion with the integrator 100 mV low;
       project row ``forced_common_mode``
   * - 12
     - The model has no error that bends with the input (voltage-dependent top-plate parasitics,
       switch leakage in hold). A cubic of 0.5 LSB at 0.45 V gives 57 dB while the line and
       agreement rows still pass; 0.18 LSB of bow uses up the 66 dB.
     - costs a row
     - The model takes the input-to-balance error measured at nine inputs over +-0.9 V at each
       corner, with switch, DAC and comparator connected and the real hold time, in place of a
       constant pedestal. The sampling switch alone bows by 0.015 mV (scratch run, tt).
     - pending: the model is not built yet

Review of the first cut
-----------------------

The landed first cut was read as at a design review: its netlists, testbenches, pending list, a
clean-clone CI run and the shaping testbench's waveforms at tt. The plan was then updated and
read again by one reviewer, whose cases continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Run cost was held in CPU seconds. On a quiet machine plain took 118 to 141 s and forced
       160 s, so their pending rows had nothing failing under them and CI ended SIGNOFF FAIL; on
       a busy machine the met start-up row could fail instead.
     - costs CI
     - Each whole-converter testbench prints ngspice's transient iteration count, held to
       42,000 (3 CPU-minutes at the slowest rate seen). CPU seconds are printed as information.
     - project rows ``plain_iterations``, ``forced_iterations``, ``shaping_iterations``,
       ``startup_iterations``, ``power_iterations``; tests of the count reading
   * - 14
     - Device stress was left open: 1.77 V on the share switch for 12 to 18 ns and 1.76 V on the
       clear switch at start-up, a like stress expected at every forced conversion.
     - costs reliability
     - The boost plate of each integrator switch follows the lower terminal and is grounded one
       gate after the link opens, and the comparator's output latch has no floating series node.
       A smaller boost capacitor met the rule at tt and ss_cold but broke forced mode at ss_cold,
       so it was not kept.
     - stress testbench and project row ``device_stress`` at every corner; open at every corner
       (1.37 to 1.43 V on the extracted core), see the pending list and the design notes
   * - 15
     - The noise testbench read capacitances from ``cap_cmim`` lines with typed per-area values,
       which miss the parasitics of an extracted core.
     - costs a row
     - The top-plate and integrator capacitances are measured by charge steps on the netlist
       under test at the run's corner.
     - noise testbench figures ``top_plate_pf`` and ``integrator_pf``; tests of the step
       calculation
   * - 16
     - Forced mode lands the whole tester code at once, so a code far from the input drives the
       top plates past the rails (1.41 V and -0.21 V for +0.9 V against code 64).
     - blocks the design under the stress rule
     - Forced mode is specified for tester codes whose level lies within 0.9 V of the input. The
       stress testbench runs the widest allowed pairs (+0.9 V and -0.9 V against code 256).
     - stress testbench
   * - 17
     - Once the integrator is simulated from its layout, a slip in ``circuits/integrator.spice``
       reaches no simulation, so it cannot move the model.
     - costs the faults check
     - The integrator's unit capacitor slip is a fault that LVS of the drawn core must refuse.
       The model fault is the DAC unit-count slip.
     - pending until ``shaping_loop`` is drawn and the model is built
   * - 18
     - The kit draws mismatch in instance order, so a deck holding one block draws other values
       than the converter at the same seed.
     - costs a row
     - Every block run of the model instantiates the whole core in the converter's order, and
       the model and plain testbenches print one DAC unit's capacitance.
     - pending: the model is not built yet
   * - 19
     - The forced common-mode row has 0.9 mV of margin at ss_cold, and about 2 fF of extracted
       wire on the share switch's gate could use it up.
     - costs a row
     - The forced testbench was rerun at ss_cold on the extracted cell and missed (-17.2 mV), so
       the forced share takes cycles 0 to 4. That gave -11.2 mV, still outside, and the extracted
       core also answers 4 of 6 forced decisions at ss_cold.
     - forced testbench on the extracted core; both rows pending, see the design notes
   * - 20
     - The model, agreement and fault runs still to come add about 60 CPU-minutes to CI, and a
       count calibrated at the quiet rate would have turned two missed rows into passes.
     - costs CI time
     - The count is calibrated at the slow rate, CI is budgeted as the sum of every run with
       fault reruns, and faults are aimed at short figures.
     - CI wall time and CPU minutes in each closing note
