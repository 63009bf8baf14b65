Design notes
============

Each entry records a failure met while the converter was built, its cause and its fix. Runs
are named by testbench and corner; the dates are those of the runs.

Controller under d_cosim
------------------------

**Co-simulation stalled at the first state change.** The controller ran correctly in a plain
Icarus testbench, but under ngspice's d_cosim the transient hung at the first clock edge that
changed a register. Cause: Icarus, loaded through ivlng, never returned from the ``always_comb``
block that computes the next cycle. Fix: the block is written ``always @(*)``, which runs.

**Co-simulation stalled with 33 outputs.** With the wrapper's output vector at 33 bits the
transient hung at the first output change; with 32 bits or fewer it ran (a register test swept
from 2 to 33 outputs, 2026-12-19). Cause: a limit of d_cosim with Icarus. Fix: ``valid`` stays
inside the wrapper and the testbenches read the code in cycle 29 of each conversion, when
``valid`` is high.

**A second analysis of the same deck ran without its controller.** ``alterparam`` and ``reset``
in one deck gave "This VVP simulation has already run and can not be reused", and the second run
went on with every controller output at 0. Fix: the forced testbench is a command that runs its
deck twice through the same corner header.

**A controller that fails to load does not stop the run.** When the compiled controller could
not be opened, d_cosim only warned and the converter sat in reset, so every code read 0. Fix:
every whole-converter testbench checks that its codes follow its input and prints no figure
otherwise.

Simulation time
---------------

**Whole-converter runs were too slow.** A first plain run with simple stand-in blocks took 146 s
of CPU for 2.64 us at the typical corner, and the shaping run (12 conversions) would have taken
about 300 s against the 180 s allowed. Causes: ngspice cuts ``trtol`` to 1 whenever XSPICE
devices are present, and the PSP model costs about 15 us an evaluation. Fixes: ``set
xtrtol=7`` before each transient, which gave the same codes and moved the end-of-conversion
residue by 1.4 uV against ``trtol`` of 1; half of the DAC's reference inverters take their
control directly (50 transistors a side instead of 90).

**Trapezoidal integration stopped the power run.** With ``reltol=2e-4`` and the trapezoidal
rule, plain runs were 26% faster than with Gear at ``reltol=1e-4`` and gave the same codes, but
the power testbench stopped at 814 ns with "timestep too small" (tt, 2026-12-19). Fix: Gear with
``reltol=2e-4`` for every testbench.

**A mismatch run stopped in its last conversion.** The plain run at tt, sample 2, stopped with
"timestep too small" at 2.533 us, in the ninth decision of the 0.9 V conversion (CI run of
2026-12-19). A lower ``maxord`` and a looser ``abstol`` did not help; ``reltol=1e-4`` did, and
so did ``rshunt=1e12``, which gave exactly the codes of the failing run up to its stop. Cause:
nodes with no DC path (boost-capacitor plates, stacked devices that are all off) leave the matrix
badly conditioned. Fix: ``rshunt=1e12`` for every testbench. It draws 0.6 pA from a top plate
at 0.6 V, 0.2 uV over a 406 ns hold.

**Four whole-converter testbenches took more than 42,000 transient iterations.**
At tt on 2026-12-20 plain took 44,551, forced 46,670 for its two runs, shaping 102,742 and power
68,162; start-up took 27,806. The attempts that shortened the runs were ``xtrtol=7`` (1.45 times
faster), fewer DAC driver transistors, a 2 ns maximum step (7% faster) and a start-up testbench
shortened by 165 ns; the trapezoidal rule was faster but stopped the power run (see above). The
run is bound by about 250 PSP devices (100 in the two DACs, 56 in the sampling switches, 54 in
the integrator, 36 in the comparator) at a few thousand time points a microsecond. Idle cycles
still cost 30 time points each for the clock's two 100 ps edges, so the clock alone accounts for
an estimated 40% of the points. Shaping and power are long because their rows need 12 and 9
conversions.

**CPU seconds were no measure of run cost.** The rows held each testbench to 180 CPU seconds,
but the same run took 118 to 265 s from one CI run to another with the machine's load, so a
pending row could fail CI on a quiet machine and a met one on a busy machine. Fix: each
testbench prints ngspice's transient iteration count (``rusage traniter``), which is the same on
every machine for one deck, corner and sample, and the rows hold it to 42,000 iterations, 3
CPU-minutes at 4.2 ms an iteration, the slowest rate seen when the rows were set. At tt on
2026-12-20, plain took 44,551 iterations, forced 46,670 for both runs, shaping 102,742, power
68,162 and start-up 27,806.

**The operating point failed.** Every whole-converter deck reported failed gmin and source
stepping, because the top plates and integrator nodes float. Fix: the decks start from empty
capacitors (``uic``) with the supply, reference and common mode ramping in 10 ns while reset is
held.

**A run stopped 3 ns into the supply ramp.** The forced run at ss_cold stopped with "timestep too
small" at 3.17 ns, while its first run at the same corner, with another input level, went through.
Cause: the differential input was applied from 0 V on, so one input pin was driven about 0.2 V
below ground through 1 kohm while the common mode was still rising, and the switch junctions
conducted. Fix: the input rises with the common mode, so no pin goes below ground.

**Where a shaping conversion's iterations go.** The time points of the shaping run at tt were
saved and counted by clock cycle (c6f00cf, 93,186 iterations, 23,462 accepted and 4,489 rejected
points). A conversion takes about 1,930 accepted points at 3.3 iterations a point. The 22 cycles
in which the controller switches (0, 6 to 25 and 27) take 1,630 of them, 66 to 88 each, and the
10 idle cycles take 27 to 30 each, where the 2 ns maximum step alone needs 8. The bench clock's
pulse puts a breakpoint at each corner of its two edges. After a breakpoint ngspice cuts the step
to a tenth of the shorter of the last step and the time to the next breakpoint (10 ps at the first
corner of an edge, 8 ps at the second) and then lets it at most double a step, so the clock
costs about 20 points in every cycle, a third of the run's points. The pulse also times the
controller unevenly, because the ``adc_bridge`` sees the clock cross vdd/2 only at the next
accepted point: 70 ps after the edge begins in most cycles, and 200 ps in about one cycle in seven
(after idle cycles, where the step from the first corner passed over the second).

**Attempt 1, a clock without pulse breakpoints: not kept.** The pulse in
``benches/hears_sources.spice`` was replaced by XSPICE's ``square`` oscillator with the same
100 ps edges and with its levels swapped (``out_low={vdd} out_high=0``), so that it rises at the
start of each period as the pulse did. Its corners are temporary breakpoints, which the step meets
without the tenfold cut, and the controller sees every edge 100 ps after it begins. A digital
clock (``d_osc``) straight into the controller saves more (scratch runs on c6f00cf at tt: shaping
93,186 to 74,025 and plain 37,713 to 29,739 iterations, same codes), but it needs the clock pin of
``hears`` to be digital, and the start-up testbench drives that pin with its own pulse. The
oscillator clock on 6fb9853 gave these counts, where peak, cm and alpha are
``integrator_peak_mv``, ``integrator_cm_offset_mv`` (``forced_cm_offset_mv`` for forced) and
``loop_alpha``. Figures not named are unchanged.

========  =======  ==========  ==========  ====================================================
bench     corner   before      after       figures that moved (before, after)
========  =======  ==========  ==========  ====================================================
shaping   tt       93,164      86,418      peak 1.53082, 1.53069 mV; cm -2.9803, -2.9626 mV;
                                           alpha 0.75678, 0.75692
shaping   ss_cold  100,056     91,710      peak 1.44226, 1.44212 mV; cm -4.1715, -4.164 mV;
                                           alpha 0.76817, 0.76434
shaping   ff_hot   91,512      83,651      line code at -0.9 V 16, 15; codes 4 to 11 reordered,
                                           mean code 335.5 in both; mean error 0.167, 0.5 LSB;
                                           peak 1.70084, 1.7007 mV; cm -2.65685, -2.66195 mV;
                                           alpha 0.75614, 0.75577
plain     tt       36,911      33,871      none
plain     ss_cold  39,982      36,316      none
plain     ff_hot   35,827      32,768      codes 16 136 255 376 495, 15 136 255 375 496 (line
                                           error 0.75 LSB and offset 0 mV in both)
forced    tt       44,008      38,348      cm 2.435, 2.439 mV
forced    ss_cold  46,609      40,528      cm -1.967, -2.006 mV
forced    ff_hot   43,270      37,574      line code at -0.9 V 16, 15; cm 3.299, 3.300 mV
========  =======  ==========  ==========  ====================================================

The forced testbench would meet its 42,000 iterations at every corner, with 6 of 6 decisions at
each as before. The change is not kept because figures move by more than their print rounding and
the move is no accuracy gain (next entry).

**The figures carry more numerical error than their print rounding.** Shaping at tt was run with
the digital clock at ``reltol=2e-5`` and ``5e-6`` (c6f00cf, 136,443 and 193,989 iterations). The
two agree within 3 uV on ``integrator_cm_offset_mv``, 0.14 uV on ``integrator_peak_mv`` and 1e-4
on ``loop_alpha``, and the testbench at ``reltol=2e-4`` is off them by +27 uV, +0.8 uV and -9e-4,
with codes 8 and 9 exchanged. At ss_cold (6fb9853, ``reltol=2e-5``) the reference reads -4.17965
mV, 1.45303 mV and 0.76645: the pulse clock is off by +8 uV, -11 uV and +0.0017, the oscillator
clock by +16 uV, -11 uV and -0.0021. Plain at ff_hot with ``reltol=5e-6`` gives the codes 15 135
255 376 496 on both commits, of which the pulse clock's run had 2 and the oscillator clock's 3. Two
breakpoints added in an idle cycle of shaping conversion 5, which change no waveform, moved
``integrator_cm_offset_mv`` by 0.1 uV, while every clock variant moved it by 2 to 23 uV. Any change
of time points therefore moves these figures by more than their print rounding, within an error of
the testbench that is larger still, so no such move can be shown to be an accuracy gain.

**Attempt 2, slower controller edges: not kept.** The routed controller drives its outputs from
sg13g2 cells. By the kit's fast Liberty (1.32 V, -40 C, 50 ps input slew), even the weakest
drivers (``sg13g2_buf_1``, or the Q of ``sg13g2_dfrbp_1``) give 76 ps rise and 62 ps fall from 20%
to 80% into 27 fF (a 25 fF line estimate and an input inverter), and 19 to 23 ps into the 5 fF or
less of a DAC control line, which has no line estimate. The bridges' 100 ps ramp has 60 ps from 20%
to 80%, so slower edges would be allowed only on ``sample``, ``comp_clk``, ``share`` and ``clear``,
up to about 125 ps, and the DAC lines' real edges are faster than the bridges'. Even 200 ps on
every line gave 30,126 iterations against 29,739 (plain at tt, digital clock, c6f00cf, same codes),
because the steps after a control edge follow the circuit's own transitions.

**Attempt 3, the maximum step and other simulator options: not kept.** With the pulse clock an
8 ns maximum step saved 1% (plain at tt, 37,713 to 37,340, c6f00cf), because the clock's
breakpoints hold the step down anyway. With the digital clock it saved 4.4% on plain (28,440, same
codes) and 2.5% on shaping (72,205), but moved ``integrator_cm_offset_mv`` from -3.7531 to
-3.6671 mV and the common mode of conversion 4 by 0.38 mV, so the 2 ns limit is needed by that
figure. A 1 ns limit with the oscillator clock took shaping at tt from 86,183 to 89,664 iterations
(c6f00cf) and left the figures as far from the reference as before (-3.7398 mV, alpha 0.75675),
so a tighter limit buys nothing. ``maxord=3`` and ``newtrunc`` left plain at tt unchanged to the
iteration, so this ngspice build does not act on them. ``reltol=4e-4`` took shaping at tt to
71,463 iterations (oscillator clock, 6fb9853) but moved the codes (one 334, mean error 0.083 to
0.208 LSB), ``integrator_cm_offset_mv`` by 93 uV and ``loop_alpha`` by 0.003.

**Still open: the shaping testbench needs about 1.8 times its 42,000 iterations.** Without the
clock's breakpoints a shaping conversion still takes about 1,270 accepted points and 6,200
iterations (digital clock at tt, c6f00cf). 1,180 of these points lie in the 22 switching cycles,
half of them in the 0.5 ns after the controller's edges, where the steps follow the comparator's
regeneration, its clock buffers and the DAC drivers at ``reltol=2e-4``. The best count found is
74,025 iterations at tt with the digital clock, and 86,418 with the oscillator clock on 6fb9853;
the settings that go lower (attempt 3) move the figures. 42,000 iterations allow 3,500 a
conversion, so twelve conversions would need every switching cycle at about half its cost, which
no testbench or simulator setting found here gives at this accuracy. The row's figures need two
line conversions, two discarded ones and eight kept ones, while 42,000 iterations hold six
conversions at 6,200 each. The row is therefore out of reach for this testbench at its accuracy.
The lowest count found is 74,025 iterations at tt, with a clock that moves the figures within
their numerical error.

Sampling switch
---------------

Scratch runs of the switch alone, 2026-12-19, at tt, ss_cold and ff_hot.

**The cascoded gate pull-down overstressed its cascode and bowed the pedestal.** With the
cascode's inner node clamped to vin, the cascode still conducted whenever vin was below vdd minus
Vth (the gate drained from 1.2 V to 0.76 V in one track at vin 0.1 V), saw 1.65 V at hold entry,
and left the pass device on long enough to bow the pedestal by 1.4 mV. Fix: the gate is driven by
a small inverter that floats between the boost capacitor's plates, so no device spans more than
the boost voltage.

**The floating inverter did not turn off at high vin.** Its control node was tied to the bottom
plate and the bottom plate floated up, putting 1.5 to 1.7 V on devices. Fix: two kick capacitors
from the vdd side, the gate kick one inverter before the control kick. With the opposite order the
pass device shot through (bottom plate at 1.58 V), and without the gate kick the pedestal bowed by
12 to 19 mV.

**The control node lagged the bottom plate at track start** and put 1.66 V on the pass device.
Fix: the bottom plate charges from vin slowly on purpose, through a 0.15/1 um device.

**The hold droop was 0.15 mV at ff_hot with a 3 um switch.** A longer channel leaks more on this
kit. Fix: 1.6 um at minimum length, 0.07 mV in 406 ns.

**Still open.** At ff_hot, logic nodes overshoot the rails by up to 90 mV for about 20 ps on the
100 ps edges, which puts 1.41 V across one inverter for that time. In steady track and hold every
terminal pair stays within vdd.

Comparator
----------

Scratch runs of the comparator alone, 2026-12-19.

**The noise was 780 uV at ff_hot at first.** A wide tail gave an integration time of 151 ps and
strong inversion in the pairs. Fix: a saturated 0.5 um tail and capacitance on the integration
nodes.

**A MIM capacitor on the integration nodes set the corners against each other**, 10% larger at
the slow corner and 10% smaller at the fast one. Fix: an NMOS gate capacitor, whose threshold
moves the other way, which cut 0.25 ns from the ss_cold delay at equal noise.

**The offset is 12.4 mV (one sigma over 20 seeds), not the 3.3 mV aimed for.** The aux pair is
three times the main pair at the same length, so its own offset, multiplied by g, is always
about 1.7 times the main pair's. Meeting 3.3 mV would take about 200 fF on each input, against the
15 fF budget for the top plates. The offset is outside the loop's linearity rows (the line absorbs
it) and is divided by 4 in shaping mode; it does cost the plain-mode offset stretch row.

Integrator
----------

Scratch runs of the integrator alone, 2026-12-19.

**The boost capacitor bled charge into the integrator on every edge.** Fix: break-before-make
ordering by delay taps. On the rising edge the gate is precharged from vdd with the bottom plate
grounded and the plate is linked last; on the falling edge the link opens first, then the plate is
grounded, then the gate is pulled down. The integrator then supplies only the gate charge above
vdd, a 0.27 mV common-mode step a share.

**A clear referenced to one terminal left 0.4 mV of differential.** Fix: the boost capacitor's
bottom plate is linked symmetrically to both terminals.

**Delay inverters kicked their own outputs to 1.9 V.** Fix: starved inverters with minimum
switching devices.

**The share and clear switches were overstressed at start-up and in forced mode.** During the
start-up share, with the integrator and a top plate 1 V apart, the share switch saw up to 1.77 V
between gate and channel for 12 to 18 ns, and the clear switch 1.76 V. Cause: the boost
capacitor's bottom plate was linked to both terminals, so it settled near their midpoint and
lifted the gate a full boost above it, half the gap too high for the lower terminal. Fix, in
part: two cross-coupled NMOS paths (``xmxa2``, ``xmxb2``) tie the plate to whichever terminal
lies more than about 0.4 V below the other, and the plate is grounded one gate after the link
opens. The stress testbench's worst figure fell from about 1.7 V to 1.45 V at tt. The rest is
open; see the device-stress section.

**Its own switch subcircuit clashed with the sampling switch's name.** Both files defined
``bootstrap_switch`` with different ports. Fix: the integrator's cell is ``boosted_switch``.

Device stress
-------------

The stress testbench runs the core without its controller from power-up through shaping and
forced conversions and reports the highest voltage that any device holds for 0.1 ns (runs of
2026-12-20 on the schematics). The scratch runs drove the integrator alone from 1.1 V and 0.1 V
through 1.7 kohm, which reproduces the start-up and forced-mode cases in 30 s.

**Attempt 1: the boost plate follows the lower terminal, with a smaller boost capacitor.** The
cross-coupled paths alone left a window of about 0.4 V in which the plate still sat at the
midpoint, so the boost capacitor was cut from 48 fF to 6.3 fF to make the gate gain only part
of the plate's rise. The integrator alone fell from 1.68, 1.75 and 1.75 V to 1.29, 1.30 and
1.40 V at tt, ss_cold and ff_hot. The ff_hot figure came from the next fault.

**Attempt 2: the plate grounded one gate after the link opens.** With the small capacitor the
channel charge of the NMOS links pulled the floating plate 0.2 V below ground for 0.4 ns, which
put 1.40 V on the PMOS links. Grounding the plate from ``on`` instead of the first delay tap
removed it: 1.28, 1.29 and 1.36 V.

**Attempt 3: the comparator's output latch without stacked devices.** On the whole core the
NOR latch's series node floated after each reset and was kicked 0.2 V above vdd until the next
decision (1.41 V at tt). The latch is now ratioed, with reset and set pull-downs that are five
times the strength of its pull-ups. With attempts 1 to 3 the core met 1.32 V at tt (1.305 V)
and ss_cold (1.244 V).

**The small boost capacitor broke forced mode at ss_cold.** With 6.3 fF the switches' gates
rose 0.875 V above the plate at ss_cold instead of 1.05 V. The forced-mode clear then left
3.8 mV across the integrator after its three cycles, and the common mode of the conversion that
starts 100 mV low recovered only to -18 mV. The converter answered 4 of 6 forced decisions at
ss_cold and its shaping common mode read -7.0 mV. Fix: the 48 fF capacitor is back, with the
cross-coupled paths and the early grounding kept, which gives 6 of 6 and -4.47 mV at ss_cold.

**Left open after attempt 3.** With the 48 fF capacitor the core read 1.455, 1.451 and 1.566 V at tt,
ss_cold and ff_hot. The worst terms are the gate-to-well voltage of ``xmzp`` while it is off,
whose well is the boosted plate and whose source follows a terminal below 0.3 V at start-up,
and the gate-to-source voltage of the switches in the 0.4 V window. At ff_hot the comparator's
latch nodes also sit 0.1 V above vdd for about 1 ns after each clock edge, the DAC's low-bit
bottom plates dip 0.09 V below ground when the input steps, and most logic nodes of the
integrator overshoot the rails by 5 to 15 mV for more than 0.1 ns, so at 1.32 V supply almost
every gate sees slightly more than 1.32 V. The next step is to keep the small capacitor and
give the switches more time instead: a longer forced-mode share and clear, and a third share
cycle in shaping mode, which is a controller change.

**The extracted core by schematic name.** The stress testbench was run at tt, ss_cold and ff_hot
on the extracted ``shaping_loop`` (2026-12-21) and reads 1.390, 1.415 and 1.428 V. Its report now
traces every extracted device to the schematic device with the same nets, type, length and finger
width. It gives the schematic name beside the extracted one on the worst line and in the list of
the ten worst devices, and gives each term as the schematic names drain and source, so an
extracted gs can read gd. Fingers of one device are listed once. 239 of the 241 extracted devices trace to one schematic device and none is
ambiguous. The other two are dummies of the main pair with every terminal on vss. The table gives
the ten worst devices at each corner, named below ``xcore``. Start-up is power-up and the start-up
track, shaping is the two shaping conversions, and forced is the two forced conversions.

=======  ====================================  ======  ===========  ========
corner   device                                term    voltage (V)  stimulus
=======  ====================================  ======  ===========  ========
tt       ``xloop.xintegrator.xclear.xmsw``     gd      1.390        forced
tt       ``xloop.xintegrator.xshare_p.xmzp``   gb_off  1.332        start-up
tt       ``xloop.xintegrator.xshare_n.xmzp``   gb_off  1.324        forced
tt       ``xloop.xintegrator.xshare_p.xmd4n``  gs      1.291        forced
tt       ``xloop.xintegrator.xshare_p.xmd4p``  gd      1.291        forced
tt       ``xloop.xintegrator.xshare_n.xmd4p``  gd      1.291        start-up
tt       ``xloop.xintegrator.xshare_n.xmd4n``  gd      1.291        start-up
tt       ``xloop.xintegrator.xclear.xmd4n``    gs      1.289        forced
tt       ``xloop.xintegrator.xclear.xmd4p``    gd      1.288        forced
tt       ``xdac_n.xml4rn``                     gd      1.286        shaping
ss_cold  ``xloop.xintegrator.xclear.xmsw``     gd      1.415        forced
ss_cold  ``xloop.xintegrator.xshare_p.xmsw``   gs      1.246        start-up
ss_cold  ``xloop.xintegrator.xshare_p.xmzp``   gb_off  1.225        forced
ss_cold  ``xloop.xintegrator.xshare_n.xmzp``   gb_off  1.222        forced
ss_cold  ``xloop.xintegrator.xclear.xmgr2``    gs      1.181        forced
ss_cold  ``xloop.xintegrator.xclear.xmiin``    ds      1.181        forced
ss_cold  ``xloop.xintegrator.xclear.xmgrp2``   gd      1.180        forced
ss_cold  ``xloop.xintegrator.xshare_p.xmd4n``  gs      1.179        start-up
ss_cold  ``xloop.xintegrator.xshare_p.xmd4p``  gd      1.179        start-up
ss_cold  ``xloop.xintegrator.xshare_n.xmd4n``  gs      1.178        start-up
ff_hot   ``xloop.xintegrator.xclear.xmzp``     gb_off  1.428        forced
ff_hot   ``xloop.xintegrator.xshare_p.xmzp``   gb_off  1.428        forced
ff_hot   ``xloop.xintegrator.xshare_n.xmzp``   gb_off  1.422        shaping
ff_hot   ``xloop.xintegrator.xclear.xmsw``     gd      1.414        forced
ff_hot   ``xdac_p.xml7rn``                     gd      1.404        shaping
ff_hot   ``xdac_p.xml7rp``                     gd      1.404        shaping
ff_hot   ``xdac_n.xml7rn``                     gd      1.404        shaping
ff_hot   ``xdac_n.xml7rp``                     gd      1.404        shaping
ff_hot   ``xdac_p.xml8rn``                     gd      1.402        shaping
ff_hot   ``xdac_p.xml8rp``                     gd      1.402        shaping
=======  ====================================  ======  ===========  ========

At tt and ss_cold the worst term is the clear switch's gate-to-drain voltage at the start of the
forced clear (cycle 5) of the -0.9 V forced conversion. At ff_hot the worst term is the gate-to-well
voltage of the same switch's ``xmzp`` at the same moment. The share switches' ``xmzp``, the clear
switch itself and the DAC's bit-7 and bit-8 drivers at the first DAC step follow at 1.402 to
1.428 V.

With the new forced-mode timing and the 12-cycle start-up track (stress testbench, extracted core,
2026-12-21) the core read 1.395, 1.465 and 1.428 V. The worst at ss_cold moved to the clear of the
first conversion after start-up, which closes on the input's differential that the start-up track
left on the integrator. Printed at that moment, the clear's boost plate rose to 0.77 V while its
lower terminal sat at 0.15 V and its higher one at 1.05 V: the PMOS link to the higher terminal
(``xmbbp``) outpulls the minimum cross path to the lower one, so the gate rose a whole boost above
a point 0.6 V over the lower terminal.

**Attempt 4: a stronger path to the lower terminal.** On the schematic, the cross paths' link
devices (``xmxa1``, ``xmxb1``) four times wider and the PMOS links halved took ss_cold from 1.587
to 1.533 V and the clear at ff_hot from 1.565 to 1.517 V, but left ``xmzp`` at 1.566 V at ff_hot,
and the tt run stopped with timestep too small. The schematic reads higher than the extracted core
throughout, so the change was not carried into the layout. Not kept.

**Attempt 5: a 32 fF boost capacitor.** The boost on the extracted gate falls to 0.78 of vdd
(0.94, 0.84 and 1.03 V at tt, ss_cold and ff_hot during a shaping share, stress testbench of the
clean-clone CI of 22bf676), and the clear's time constant at ss_cold rises from about 8.3 ns to
about 11 ns. The core read 1.354, 1.409 and 1.404 V at tt, ss_cold and ff_hot, with the DAC's
drivers now the worst at ff_hot and the gate-to-well term of ``xmzp`` out of the ten worst there.
At ss_cold, where the switches are weakest, forced mode still answered 6 of 6 with a common-mode
offset of -2.0 mV and 8 uV on the integrator, and the shaping common mode read -4.2 mV with
alpha 0.768 instead of 0.761. Kept. A 25 fF capacitor gave 1.321, 1.356 and 1.404 V but missed at
ss_cold, where the forced common mode read -7.4 mV, the forced residue -0.24 mV and the shaping
common mode -5.4 mV.

**Attempt 6: the clear closed whenever the integrator is joined to the tracking plates.** With
the clear closed through the start-up track and the forced share, the clear never closes on a
large differential, and with the 32 fF capacitor the core read 1.291, 1.211 and 1.404 V, meeting
1.32 V at tt and ss_cold. Forced mode at ss_cold then read a common-mode offset of +7.0 mV,
because the integrator settles to a point between the top plates set by the two share switches'
conductances, which differ with the input's level. Not kept.

**Attempt 7: the DAC's reference gates from vrefp.** Printed at the first DAC step at ff_hot
(scratch run of the stress testbench, 2026-12-21), ``down8`` moved ``top_p`` from 1.04 V toward
0.81 V, which kicked the bottom plates of bits 7 and 8 that rest at vrefn to -0.098 V for about
0.9 ns while their reference inverters' gates sat at vdd, 1.32 V. Every reference gate at vdd
over a plate at vrefn starts at the limit at ff_hot. With each reference inverter's gate driven
from buffers that run from vrefp (the vrefn halves' existing buffer moved to vrefp, two more
inverters for each vrefp half and the residue unit, and wider first NMOS), the worst DAC device
read 1.200, 1.121 and 1.320 V at tt, ss_cold and ff_hot instead of 1.286, 1.154 and 1.404 V, the
plain codes at tt stayed 16, 136, 255, 375 and 495, power rose from 13.00 to 13.10 uW and the
slowest DAC step settled in 2.71 ns at ss_cold. Not kept: it adds 72 devices to the core (86 a
side instead of 50), which raises the cost of every iteration of every whole-converter
testbench, and leaves the DAC exactly at the limit at ff_hot while the integrator keeps the row
missed. The DAC's drivers are rewritten for data-weighted averaging, and their gate level is
settled there.

**Still open.** At ff_hot the DAC's bit-7 and bit-8 reference inverters (1.404 V, gate to drain at
the first DAC step) and the delay-tap inverter ``xmd4n``/``xmd4p`` of each integrator switch
(1.40 V, its input node ``on_d2n`` held only by a starved device and kicked above vdd as the
switch's gate boosts) are the worst terms, followed by the comparator's latch devices (``xlpn``,
``xlnn``, ``xsetn``, ``xrstn``, 1.389 V), whose nodes sit above vdd after each clock edge, and the
delay taps' starved devices (1.38 V). At vdd = 1.32 V every node that leaves the rails for 0.1 ns
counts. At tt and ss_cold the clear's start on a large
differential remains the worst. A fix needs the boost plate tied to the lower terminal alone
whenever the terminals lie far apart, or the boost delayed until they have come together, and
the delay taps' slow nodes shielded from the boosted gate.

Drawn core
----------

``shaping_loop`` is drawn by ``layout/shaping_loop.tcl`` from the kit's device generators, and
every testbench that uses the comparator or the integrator simulates its extracted netlist.

**Generated devices failed the kit's rules as they came.** With one gate contact on a narrow
device, the contact sat too close to the source and drain vias (M1.b, M2.b, V1.b), the source and
drain Metal1 pads were under the minimum area (M1.d), and the generator's gate vias broke M2.b on
narrow comparator devices. Fix: the script passes ``gate_to_polycont 0.36``, adds Metal1 to each
pad, and straps gates on Metal1 with no generator gate via.

**A 1.14 um by 1.14 um MIM capacitor is under the minimum area.** It is 1.2996 um2 against the
1.30 um2 of rule MIM.f, and Magic's generator places no Vmim below about 1.54 um. Fix: the delay
tap's capacitor ``xcd1`` is 1.14 um by 1.15 um. The DAC units are still 1.14 um square; the DAC
is not drawn yet, and when it is, its unit must grow the same way.

**The first clean comparator had a 2.1 mV systematic offset.** The latch nodes crossed the axis
on tracks at different distances from the clock, the clock buffer sat on one side, and the xn
drain track coupled 0.6 fF more to the aux track than xp. A latch-node to clock mismatch costs
about 30 mV a femtofarad. Fix: the crossing sits between two vss shields, the clock buffer is
mirror-symmetric, and the drain tracks lie between two equal tail tracks. The offset fell under
0.1 mV at the three corners, and the ±1 mV comparator testbench of the cell alone decides
correctly at every corner.

**The joined core had a 0.5 mV comparator offset again.** The aux track next to the device row
coupled 0.92 fF to the tail against 0.26 fF for the other one, and the tail's fall at each
decision moved it. Fix: vss shield tracks on both sides of the input tracks. A slow ramp of
25 uV steps on the extracted cell then flipped the decision at +75 to +100 uV at tt and
ss_cold.

**The top-plate routes coupled 12 fF into the integrator nodes.** They ran 0.6 to 0.8 um from
the integrator's tracks. Fix: 2 um of space, which leaves 6.2 fF and 5.9 fF on the two sides.

**Still open: the clear leaves -150 uV on the extracted integrator.** The schematic leaves
-1 uV. The clear switch's two terminals couple unequally to its own bottom plate and control
nodes (2.9 fF against 1.0 fF for the bottom plate), so its edges push unequal charge into
int_p and int_n. In plain and forced mode, which cleared every conversion before their decisions,
this acted as a static offset of about 0.3 mV at tt. Both modes now decide with the clear closed
(see the forced-mode entries below), so the release reaches only the decisions of the first
conversion after a change into shaping mode, about 0.6 mV after g in a conversion that the loop
then corrects. Symmetric tracks inside ``boosted_switch`` are still the fix and are not drawn yet:
the cell's rows are placed left to right from one device list and its nets take tracks by index,
so a mirror-symmetric cell is a new drawing rather than a change of tracks. The extracted cell with
the 32 fF capacitor (2026-12-21) couples int_p (terminal b) and int_n (terminal a) to the clear's
own nodes by 2.73 and 0.98 fF (``bottom``), 0.98 and 0.14 fF (``inner``), 0.03 and 0.99 fF
(``outer``), 0.26 and 0.48 fF (``gate_hold``) and 0.02 and 0.23 fF (``inner_b``), which that
drawing must make equal.

**The extracted core's plain codes lay off the line.** In the full run of 2026-12-20 the codes for
-0.9, -0.45, 0, 0.45 and 0.9 V at tt were 17, 136, 255, 375 and 495, where the model with the
block runs' weights gave 15, 135, 255, 375 and 496. Forced mode answered 4, 5 and 4 of 6 at tt,
ss_cold and ff_hot, and the shaping mean reached 1.375 LSB at ff_hot, because both rows take
their levels from the line through the -0.9 and 0.9 V codes. Cause: the open integrator follows
the top plates by 0.20 % (the route coupling of 6.2 fF and the off share switch), and the aux pair
weights that by g = 3. A conversion whose integrator was cleared while its top plates tracked the
input, as the first one after reset is, therefore saw 0.6 % more DAC gain, 2 LSB at -0.9 V, and
the other conversions did not. A transient of the first conversion showed the integrator
climbing from -0.2 to 1.8 mV as the DAC brought the top plates back from -0.9 V. Fix: in plain
mode the controller never shares and holds the integrator cleared from cycle 1 on, and the model
takes the feedthrough from its weight steps. At tt the plain codes became 15, 136, 255, 375 and
496, forced mode answered 6 of 6 at tt and ff_hot, and the plain testbench took 37,813
iterations instead of 41,079, because the share switches no longer toggle in plain mode.

**The power testbench stopped on the extracted core.** At tt it stopped with timestep too small
at 3.31 us of 4.18 us, and at 103,454 iterations it was far over its 42,000 in any case. Fix: the
testbench converts four times and averages the three conversions after the first, which clears
the integrator (13.05 uW at tt in 32,977 iterations, 2026-12-20).

**Forced mode missed on the extracted core at ss_cold.** The forced testbench answered 4 of
6 decisions and its common mode reached -17.2 mV in the conversion that starts 100 mV low
(2026-12-20). The extracted wiring adds about 84 fF to each integrator node and 4 fF to each
switch's boosted gate, which lowers the boost by about 0.07 V where the switch is weakest. A
fifth share cycle (cycles 0 to 4) brought the common mode to -11.2 mV, still outside 5 mV. With
the integrator held cleared in plain mode and the smaller plate-select devices, the signoff run
of 2026-12-20 gave 6, 4 and 5 of 6 at tt, ss_cold and ff_hot and -10.9 mV at ss_cold. The wrong
answers are the decisions one LSB above code 64 and one LSB below code 448, so at ss_cold forced
mode's threshold at ±0.72 V lies about 1 LSB closer to mid-scale than the plain-mode line, a
gain difference of about 0.5 %. The causes and the fix follow.

**The forced clear left part of the input on the integrator.** The forced testbench, rerun with
both differentials printed at each decision (ss_cold, 2026-12-21), read -2.20, -1.98, -0.30,
-0.18, +1.65 and +1.66 mV on the integrator for inputs of -726 to +730 mV. The integrator takes
the input's differential while it is joined to the tracking top plates, and the three-cycle clear
settles with a time constant of about 8.3 ns at ss_cold, so 0.3 % of the input stayed. Times
g = 3.04 that is 1.7 LSB toward mid-scale, which is the whole miss. An eight-cycle clear
(decision in cycle 14) gave 6 of 6 at ss_cold, but the integrator still read -0.24 mV at ss_cold
and -0.20 mV at ff_hot at every decision, whatever the input, which is the clear's own release.
At ff_hot the decision 1 LSB above code 64 still failed with +1.87 mV on the top plates.

**The share and the clear overlapped.** The forced common mode read -1.2 mV at -0.72 V and
-8.2 mV at +0.72 V at ss_cold, which looked like injection by the sign of the input. The
integrator's common mode, printed at each edge of the forced conversions (ss_cold and ff_hot,
2026-12-21), showed otherwise. The -0.72 V conversion was the first after start-up, whose
integrator already held the input, and every conversion that took a 0.72 V step from a cleared
integrator lost the same 5 to 6 mV at the edge of cycle 5, whichever its sign, while a 0 V
conversion lost 0.3 mV there. At that edge the share opens and the clear closes. The clear's gate
reached 1.43 V within 0.8 ns, while each share switch kept its gate near vdd for 1.5 ns more,
because the switch grounds its boost plate before it pulls its gate down. In that window the clear
drove current from the higher integrator node through the lower one and the share switch still on
at the low side into its top plate, whose common mode rose 8 mV at ff_hot while the integrator's
fell 5.4 mV, and the tracking input then restored only the top plates. At ss_cold the five-cycle
share had not settled either: from a cleared integrator the 0.72 V step was 680 mV of 708 mV
done at the end of cycle 4 (a time constant of about 24 ns, with one switch at 0.96 V and its
threshold raised by the body effect), and its common mode was 6.3 mV low.

Fix, in the controller: forced mode joins the integrator to the tracking top plates in cycles 0
to 8, leaves cycle 9 empty, and holds it cleared from cycle 10 to 30 as plain mode does, so the
integrator's differential collapses while the top plates still track, the sampling instant
moves to cycle 13, the tcode lands in cycle 14 and the comparator decides in cycle 18 with the
clear closed, exactly as in a plain-mode decision. The clear's release no longer comes before a
forced decision. The forced testbench then gave 6 of 6 decisions at every corner with the
integrator within 4 uV, and common-mode offsets of +0.4 to +1.7 mV at ss_cold, +2.2 to +2.3 mV
at tt and +3.0 to +3.2 mV at ff_hot, for inputs of both signs and for the conversion that starts
100 mV low (extracted core, 2026-12-21). The testbench's disturbance moved to cycle 24, after
the first forced decision, because it fell on the new decision. Nothing showed that it still
landed, and a node that a ``meas`` did not find would have kept an earlier value, so the
testbench now starts every node reading at -1 and refuses a run with one unread, prints the
common-mode offset as conversion 1 begins (-86.8 mV at tt and -94.7 mV at ss_cold) and refuses a
run where it is not at least 50 mV low. A copy with the disturbance set to zero was refused
(+1.6 mV).

At ff_hot the top plates read -5.82 and +1.68 mV at the decisions around code 64, -5.63 and
+1.88 mV around code 256 and -5.44 and +2.07 mV around code 448, so the forced threshold sits
about 1.9 mV above the line's level at every code. That offset is the line's own: the plain
conversions of -0.9 and +0.9 V end with residues of -2.17 and -1.67 mV on the top plates, both
near half an LSB below their codes' centres, and the line through those two codes lies that far
below the DAC levels that the tester codes select. The forced threshold must therefore follow the
plain-mode transfer closely, and the integrator's residue is held by a project row to a tenth of
an LSB after the aux pair's gain, 0.125 mV.

**The shaping common mode started 20 mV low at ss_cold.** The shaping testbench's common-mode
offset read -12.8 mV at ss_cold on the extracted core. Printed at each edge (shaping testbench,
ss_cold, 2026-12-21), the integrator's common mode was already 19.8 mV below the input's when the
first conversion began, and it fell by 1.0 mV more in each plain conversion. Two causes added up.
The start-up track of six cycles charges the integrator from 0 V through the share switches, whose
time constant from an empty integrator is about 28 ns at ss_cold, so 3 % was still missing. And in
plain mode the clear opened in cycle 0 of every conversion and closed again in cycle 1, and each
time it closes its boost plate, grounded while the switch is off, takes about 30 fC from the
integrator, which nothing in plain mode gives back. The shares of the shaping conversions then
moved the integrator only a quarter of the way back each time, so the kept conversions began
13 mV off. Fix, in the controller: the start-up track lasts 12 cycles, and plain mode keeps the
clear closed from one conversion to the next, opening it only around a share. Every testbench's
first conversion now starts 93.75 ns later. The integrator then started shaping 2.3 mV low and
settled toward 6 mV low, because each share still takes about 1 mV from it, and the offset at the
first decision read -3.2 to -4.5 mV over the kept conversions at ss_cold and -3.6 mV at tt.
The plain codes at tt became 16, 136, 255, 375 and 495, one code nearer the centre at both ends,
in 36,819 iterations instead of 37,813.

With the 32 fF boost capacitor of the device-stress attempts, the shaping testbench at ss_cold read
-4.17 mV for its 0.3 V input, and a copy of it with -0.3 V (run by hand, 2026-12-21) read
-4.22 mV, so the common mode does not depend on the input's sign.

Real-number model
-----------------

The model testbench takes every parameter from block runs of the whole core at the run's corner
and sample, and converts 8192 times in Icarus.

**The model's offset moved a code at ss_cold.** Once the start-up track restored the integrator's
common mode, the agreement testbench at ss_cold read transistor codes 17, 136, 255, 375 and 494
against the model's 15, 135, 254, 374 and 493 (CI run of 2026-12-21). The comparator threshold
search had measured g = 2.46 and an offset of -4.47 mV there, against 3.05 and -0.10 mV at tt.
Cause: the search loaded the integrator from empty through 12 ticks (94 ns) of share with the
tracking top plates, which leaves its common mode about 20 mV low at ss_cold, as the converter's
old six-cycle start-up track did, and g and the offset follow that difference. Fix: the search
first joins the integrator to the tracking plates for 32 ticks (250 ns). At ss_cold it then
measured g = 3.05 and -0.14 mV, and the agreement read 0 LSB at ss_cold and tt and 1 LSB at
ff_hot.

**The model missed 66 dB in four of the nine mismatch draws.** The first run of every corner and
sample (2026-12-20) gave 64.2, 68.3 and 64.6 dB at tt, 66.7, 70.3 and 66.9 dB at ss_cold and
63.2, 66.6 and 63.4 dB at ff_hot, and 66.9 dB at ff_hot without mismatch. The third harmonic of
the 40 kHz tone, which falls in the band at 120 kHz, made up 80 to 90 % of the error power. Two
causes added up. The DAC's mismatch bends the transfer curve by about 0.5 mV in the worst draws,
and the input-to-balance error bent it by -0.85 and +0.68 mV at -0.9 and +0.9 V at tt and by
-1.37 and +1.21 mV at ff_hot. Model runs with the same parameters showed that the second cause
alone decided the row: without the balance error every draw gave 69 dB or more, while DAC units
of four times the area with the balance error still missed at ff_hot. Block runs at ff_hot then
located the bend. It stayed with the hold shortened to six ticks, so it is no leakage; it
stayed with the comparator's main-pair gates tied to 0.6 V; it went when the shaping loop's
top-plate pins were tied to 0.6 V, and when the four plate-select devices of the share switches
(``xmxa2`` and ``xmxb2``, 1 um by 0.5 um) were removed. Their gates sit on a top plate or an
integrator node, and a channel forms whenever a top plate sits a threshold or more above the
integrator, as it does while it holds an input near full scale. That is a nonlinear capacitance
of about 4 fF on each plate.
Fix: 0.3 um by 0.13 um devices, with a similar pull and 13 times less gate area. The balance error
fell to 0.36 mV or less and became nearly linear, and the model gave 68.4 to 73.4 dB at every
corner and sample (worst at ff_hot sample 1, 2026-12-20).

Crossed corners
---------------

``make crossings`` ran the comparator, plain, noise and stress testbenches on the extracted core
at six crossings of process, supply, temperature and passives (runs of 2026-12-20, listed in the
crossed-corner report). Every run converted and gave its figures. The comparator was slowest at
ss_cold_bcs (4.07 ns against 5 ns), the plain line error stayed at 0.5 to 1 LSB, and the noise
estimate at 61.9 to 66.6 uV. The one row missed there is device stress, at 1.34 to 1.45 V, which
is open at the locked corners too. No crossing needed a row of its own.

After the forced-mode, start-up and boost changes, ``make crossings`` ran the same testbenches and
also the forced and shaping testbenches at the six crossings (runs of 2026-12-21 at f38b779, in
the crossed-corner report). All 36 runs gave their figures. Forced mode answered 6 of 6 at every
crossing with its common mode within +1.95 to +2.90 mV and its residue within 11 uV, the
shaping common mode read -2.5 to -4.6 mV (ss_cold_bcs) and the shaping mean 0 to 0.46 LSB, the
plain line error 0.5 to 1 LSB, the comparator 4.09 ns at ss_cold_bcs and the noise estimate 61.9
to 66.6 uV. Device stress read 1.31 to 1.44 V. At the high supply with slow or worst-case
passives (ss_cold_high, ff_hot_wcs) the worst device is the DAC's bit-4 reference inverter
``xml4rn`` at 1.44 and 1.42 V, which attempt 7 addresses, and elsewhere it is the clear switch as
at the locked corners. No crossing failed a row that the locked corners meet, so none needed a row
of its own.

Controller test
---------------

**Icarus reported unknown outputs that were known.** ``$isunknown`` on a concatenation returned
1 although every bit was 0 or 1. Fix: the test reduces the bits with ``^`` and compares with x.
