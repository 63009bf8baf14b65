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

Review of the drawn core, the model and the controller
------------------------------------------------------

The design was read again as at a design review once the shaping loop was drawn and extracted
and the model and the controller had landed. The reading took in a clean-clone CI run of d44e267
(SIGNOFF OPEN for ``hears``, PASS for ``shaping_loop``, 116 CPU-minutes), the netlists changed
since the first cut, the pending list, the forced testbench at ss_cold with the integrator's
differential printed, and model runs with parameter sets exchanged between mismatch samples.
Cases 21 to 25 and 31 come from that reading. Cases 26 to 30 come from one reviewer who had no
part in the design and worked from the specification, the updated plan and the design by hand,
and two of them were confirmed by small runs. Case 32 comes from a later transistor simulation
of the whole converter with the kit's fixed-seed mismatch draw. Where the fix is still to be
built, the last column names the part of the work that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The forced clear leaves part of the tracked input on the integrator. At ss_cold the six
       forced decisions (inputs -726 to +730 mV) see -2.20, -1.98, -0.30, -0.18, +1.65 and
       +1.66 mV, and up to 2.5 mV is left as the clear opens after its three cycles. With g = 3.04
       the decision 1 LSB above code 64 sees -6.7 mV against +3.65 mV on the top plates, and the
       one 1 LSB below code 448 sees +5.0 mV against -3.43 mV, which is the whole miss. At
       ff_hot the clear settles, but its release leaves -0.2 mV (0.6 mV after g) and the forced
       threshold lies 0.45 LSB from the line's level at all three codes. Because the line's ends
       are whole codes, an ideal converter has only 0.5 LSB of margin there in the worst case.
     - costs a binding row
     - Forced mode joins the integrator in cycles 0 to 8, leaves cycle 9 empty and holds it
       cleared from cycle 10 to 30, so its differential collapses while the top plates still
       track and the decision in cycle 18 is taken with the clear closed, as in plain mode. The
       residue is printed and held to 0.125 mV at every corner.
     - forced testbench figure ``forced_residue_mv`` (the integrator's differential at each
       forced decision), held by a project row at every corner, and ``correct_decisions``
       (row ``forced_decisions``) at every corner
   * - 22
     - At ss_cold the forced common mode follows the sign of the input. Conversions with no
       disturbance give -1.2 mV at -0.72 V and -8.2 mV at +0.72 V, and the disturbed one gives
       -10.9 mV. The circuit is mirrored and should give one value, so the boosted switches
       inject unequally depending on which terminal is higher.
     - costs a row
     - Printed at every edge, the loss did not follow the sign: every conversion that took a
       0.72 V step from a cleared integrator lost 5 to 6 mV where the share opened and the clear
       closed at one edge, because the share switch's gate stays near vdd for 1.5 ns after its
       control falls. The -1.2 mV case was the first conversion after start-up. Forced mode now
       leaves a cycle between the two, the start-up track lasts 12 cycles, and plain mode keeps
       the clear closed, so the integrator's common mode is set before shaping starts.
     - forced and shaping testbenches, project rows ``forced_common_mode`` (inputs of both
       signs) and ``integrator_common_mode`` at every corner; a shaping run at -0.3 V, outside
       CI, in the design notes
   * - 23
     - DAC mismatch sets the model's SNDR. Nominal DAC weights in place of a sample's own take
       tt sample 1 from 68.66 to 74.05 dB and ff_hot sample 1 from 68.41 to 73.01 dB. Nominal
       weights on bits 8 to 5 alone give 72.9 to 73.8 dB over six samples. Exchanging the
       balance, loop, offset or noise terms moves SNDR by 0.4 dB at most.
     - costs the stretch row (72 dB)
     - Data-weighted averaging on bits 8 to 5, as 15 elements.
     - model testbench, stretch row ``model_sndr_stretch`` at every corner and sample, planned
       with data-weighted averaging on the DAC
   * - 24
     - The plain-mode offset reaches 22.45 mV in one sample, and 3 of the 9 samples are over
       10 mV. The aux pair's offset reaches the input weighted by g, about three times.
     - costs the stretch row (10 mV)
     - A larger aux pair at the same g, within the comparator delay row.
     - plain testbench, stretch row ``plain_offset_stretch`` at every corner and sample,
       planned with the open rows ahead of data-weighted averaging
   * - 25
     - The shaping testbench needs 91,190 to 99,672 transient iterations for its 12
       conversions against 42,000, and the forced testbench needs 41,421 to 44,417. KLU gave
       the same codes in about 2.4 times the iterations and the time.
     - costs CI margin
     - Fewer iterations a conversion, with every attempt recorded. Otherwise the row stays
       pending with its analysis.
     - project rows ``shaping_iterations`` and ``forced_iterations``, with the attempts
       recorded in the design notes (Simulation time)
   * - 26
     - Data-weighted averaging needs about 54 controller outputs. d_cosim under Icarus hangs
       above 32 output bits (a 40-bit counter hung at the review) and refuses a second Icarus
       instance in one run, so every whole-converter testbench would stop.
     - blocks the design
     - The transistor testbenches co-simulate the controller through Verilator, which carried
       a 40-bit output vector at the review. The model and logic testbenches stay in Icarus.
     - every whole-converter testbench, planned with data-weighted averaging on the DAC
   * - 27
     - The ``dac_unit_count`` fault types bit 6 with 23 units a half. Data-weighted averaging
       removes bit 6, and once the CDAC is drawn a schematic slip reaches no simulation, so
       the model fault would no longer be caught.
     - costs the faults check
     - One unit table writes both the CDAC netlist and the drawn array. The fault types one
       element half as 12 units in that table, so LVS still matches and the model's DNL moves
       by about 2 LSB.
     - ``dac_unit_count`` fault on row ``model_dnl``, planned with data-weighted averaging on
       the DAC and the drawn core
   * - 28
     - Drawing the core as one flat leaf would break the testbenches that hold
       ``shaping_loop`` alone (the noise decks), the probes of named DAC units that show the
       shared mismatch draw, and the two-level net renaming of the command testbenches.
     - costs rows (noise, model, agreement)
     - Leaves stay leaves in ``signoff/hears.toml``, and the assembled core is judged in its
       own configuration. The shared draw is shown by a measured top-plate step.
     - noise, model and agreement testbenches, planned with the drawn core
   * - 29
     - The drivers for data-weighted averaging raise the core's device count by about half,
       and the time of each iteration with it. The 116 CPU-minutes of CI become about 160, and
       CI nears 90 minutes on 2 cores before the core is extracted whole.
     - costs CI time
     - Run cost is counted as iterations times devices before each step. The drivers are kept
       to one a half, with inverted lines from the controller, and CI stays under 90 minutes on
       2 cores.
     - CI CPU-minutes counted before each step, planned with data-weighted averaging on the DAC
       and the drawn core
   * - 30
     - If every estimated load were dropped once the core is drawn, the comparator outputs'
       route to the controller and the controller's input gate would go too, although they lie
       outside the core. The comparator delay would then be judged without its next stage.
     - costs margin
     - Loads for what lies outside the drawn core stay as estimates. The comparator outputs'
       route and input-gate load stay at 30 fF a side in ``circuits/hears_core.spice``.
     - comparator testbench (row ``comparator_delay``), which holds the core with these loads,
       planned with the drawn core
   * - 31
     - At ff_hot a transistor sine of 256 conversions has a third harmonic 18 times the
       model's (about -75 against -88 dBc), and 71.0 against 74.5 dB in band over the same
       conversions, below anything the model gives over small offsets. At tt the two agree
       (72.4 against 73.7 dB). The model's input-to-balance curve comes from DC inputs.
     - weakens a row (the worst sample of ``model_sndr`` is at ff_hot)
     - The dynamic term is found and given to the model from a block run. A transistor sine
       at tt and ff_hot, outside CI, is compared with the model.
     - a transistor sine target at tt and ff_hot, planned with data-weighted averaging on the
       DAC
   * - 32
     - With comparator offset, shaping codes lie off the plain-mode line by about three quarters
       of the plain-mode offset.
     - costs margin
     - Documented: a plain-mode line does not correct shaping codes.
     - none; the shaping testbench has no mismatch samples
