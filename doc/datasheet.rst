HEARS datasheet
===============

HEARS is a 9-bit successive-approximation ADC with first-order noise shaping for the sensor
interface of a battery-powered SoC on IHP SG13G2. It converts at 2 MS/s from a 64 MHz clock and
a 1.2 V supply, and its 125 kHz band is oversampled 8 times. The input is sampled on the top
plates of a differential binary DAC of cap_cmim units. After nine decisions and a half-LSB step
the top plates hold the residue, which a passive integrator takes in after each conversion, and
a StrongARM comparator adds the integrator's voltage, three times weighted, to the next
conversion's residue. The quantization error is therefore shaped by 1 - 0.75 z^-1, and the
in-band SNDR of the real-number model reaches 73.4 dB at the typical corner without mismatch,
and at least 68.4 dB at every corner with the mismatch draw.

Every figure in this datasheet names its source. *Model* figures come from the real-number
model with parameters from block runs of the whole core at the same corner and mismatch draw.
*Extracted* figures come from transistor-level simulations in which the comparator and the
integrator (``shaping_loop``) are simulated from their extracted layout and the sampling
switches and the DAC from their schematics with estimated wire loads. Noise is an estimate from
``.noise`` and capacitances measured on the netlist, because ngspice's devices are silent in a
transient. Unless a row says otherwise, the figures are from ``signoff run
signoff/hears.toml`` in the continuous-integration run of commit 22bf676 on a clean clone,
2026-12-21. Later commits change only documents and the plots.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - Differential input, 0.6 V common mode. Full scale is ±1.0 V differential.
   * - vrefp, vrefn
     - in
     - 1.0 V reference and its ground. 1 LSB is 3.906 mV.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -40 to 85 C.
   * - clk
     - in
     - 64 MHz. A conversion takes 32 cycles.
   * - rst_n
     - in
     - Reset, active low.
   * - plain
     - in
     - High: plain Nyquist SAR. The integrator is held cleared and never shares.
   * - force, tcode[8:0]
     - in
     - Forced mode. The DAC takes tcode against the sampled input and the comparator decides
       once. The controller's port is ``force_mode``.
   * - code[8:0], valid
     - out
     - Offset-binary code, 0 for -1.0 V and 511 for +1.0 V, and its strobe in cycles 27 to 31.
   * - decision
     - out
     - Forced mode: 1 when the input lies above the centre of tcode's level.

Operation
---------

After you release ``rst_n``, the sampling switches stay off for at least 2 cycles while their
bootstrap capacitors charge, then track for 12 cycles with the integrator connected, which
sets the integrator's common mode. ``valid``
stays low until the first conversion is over. Each conversion then runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycles
     - Shaping mode (``plain`` and ``force`` low)
   * - 0 to 5
     - The sampling switches track. The DAC rests at mid reference.
   * - 6
     - The switches open (sampling instant).
   * - 7, 9, ... 23
     - Comparator clock high, decisions 1 to 9.
   * - 8, 10, ... 24
     - The decision is taken and the next DAC bit (or the half-LSB residue unit) is set.
   * - 25, 26
     - The integrator shares the residue.
   * - 27 to 31
     - ``code`` is valid.

The first conversion after reset or after a change of ``plain`` or ``force`` clears the
integrator in cycles 1 to 5, so you should discard it in shaping mode.

**Plain mode** (``plain`` high) holds the integrator cleared from one conversion to the next
(from cycle 1 in the first plain conversion). Use it for code-density tests of the DAC and
comparator alone. Plain mode keeps the comparator's whole offset. Shaping mode keeps about
1/(1 + g) of it, a quarter (g, about 3, is the integrator's weight at the comparator), so on a
part with offset the shaping-mode codes lie off the plain-mode line by about three quarters of
the plain-mode offset. A plain-mode line therefore does not correct shaping-mode codes for
offset.

**Forced mode** (``force`` high, whatever ``plain`` is) is for the production tester. The
sampling switches track until cycle 12, the integrator is connected to the tracking top plates in
cycles 0 to 8 and held cleared from cycle 10 to 30, the DAC takes all of ``tcode`` in cycle 14,
and the comparator decides once in cycle 18, with the integrator cleared as in plain mode.
``decision`` holds the answer and ``code`` shows ``tcode``. Forced mode is specified for tester
codes whose level lies within 0.9 V of the input, which a code-transition test never leaves.
Because the whole code lands at once, each top plate moves by half of the input's distance from
that level, and a farther code would drive the plates past the rails.

Performance
-----------

The table gives every row of the specification and the project's own rows. Samples are the
fixed-seed mismatch draws 1 to 3; a range lists the three samples. *Extracted* means the core
with ``shaping_loop`` from its extracted layout and the sampling switches and the DAC from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 14 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Model SNDR, -1 dBFS at 39.8 kHz, samples 1 to 3
     - 69.15, 73.03, 68.96 dB
     - 69.45, 73.12, 69.89 dB
     - 68.55, 72.70, 69.31 dB
     - 66 dB min (72 dB stretch)
     - model
   * - Model SNDR, no mismatch
     - 73.61 dB
     -
     -
     -
     - model
   * - Model against transistors, plain codes
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - 1 LSB max
     - model, extracted
   * - Model against transistors, four shaping codes
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - 1 LSB max (project)
     - model, extracted
   * - Model DNL, plain-mode code density
     - 0.286 LSB
     -
     -
     - 0.5 LSB max (project)
     - model
   * - Plain-mode line error (codes at -0.45, 0, 0.45 V)
     - 0.5 LSB
     - 0.5 LSB
     - 0.75 LSB
     - 2 LSB max
     - extracted
   * - Same, samples 1 to 3
     - 0.5, 0.5, 0.5 LSB
     - 0.5, 0.5, 0.5 LSB
     - 0, 0, 0 LSB
     - 2 LSB max
     - extracted
   * - Plain-mode offset, samples 1 to 3
     - 0, 15.0, 3.8 mV
     - 1.9, 13.2, 1.9 mV
     - 1.9, 13.1, 5.6 mV
     - 10 mV (stretch, missed)
     - extracted
   * - Forced-mode decisions
     - 6 of 6
     - 6 of 6
     - 6 of 6
     - 6 of 6
     - extracted
   * - Integrator at the forced decision
     - -0.8 uV
     - -8.4 uV
     - -0.6 uV
     - ±0.125 mV (project)
     - extracted
   * - Shaping-mode mean error at 0.3 V, no mismatch
     - 0.083 LSB
     - 0 LSB
     - 0.167 LSB
     - 1 LSB max
     - extracted
   * - Integrator peak, shaping
     - 1.53 mV
     - 1.44 mV
     - 1.70 mV
     - 50 mV max
     - extracted
   * - Integrator minus top-plate common mode
     - -2.98 mV
     - -4.17 mV
     - -2.66 mV
     - ±5 mV (project)
     - extracted
   * - Same, forced mode
     - +2.44 mV
     - -1.97 mV
     - +3.30 mV
     - ±5 mV (project)
     - extracted
   * - Code shift after power-up
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB max
     - extracted
   * - Comparator delay at 1 mV
     - 2.28 ns
     - 4.11 ns
     - 1.63 ns
     - 5 ns max
     - extracted
   * - In-band noise at 85 C (estimate)
     - 64.1 uV
     - 61.3 uV
     - 66.9 uV
     - 150 uV max
     - extracted
   * - Power, supply and reference, 2 MS/s
     - 13.0 uW
     -
     -
     - 40 uW max
     - extracted
   * - Largest device stress held 0.1 ns
     - 1.354 V
     - 1.409 V
     - 1.404 V
     - 1.32 V max (project, open)
     - extracted
   * - Controller bench failures, unknown outputs after reset
     - 0, 0
     -
     -
     - 0, 0
     - controller around the model
   * - Controller flow: violations, setup slack, hold slack
     - 0, 10.19 ns, 0.14 ns
     -
     -
     - 0, 0 ns min, 0 ns min
     - routed controller, slow and fast
   * - Transient iterations: plain, forced, shaping, start-up, power
     - 36,911, 44,008, 93,164, 23,529, 32,883
     - 39,982, 46,609, 100,056, 25,713
     - 35,827, 43,270, 91,512, 23,031
     - 42,000 max each (project)
     - extracted

With a mismatch sample, the shaping-mode mean misses the plain-mode line by about three quarters
of that sample's plain-mode offset, which fails the 1 LSB limit once that offset passes about
5 mV.

The model's parameters at tt are: alpha 0.7535, g 3.055, offset -0.10 mV, feedthrough from the top
plates into the open integrator 0.18 %, and a balance error under 0.36 mV over ±0.9 V at every
corner and sample. One DAC unit is 2.1318 fF at tt; the plain testbench and the model's block
runs draw the same value at every corner and sample, which shows that they share one mismatch
draw. The flow's slacks are the worst of the slow corner (1.08 V, 125 C: setup 10.19 ns, hold
0.40 ns) and the fast corner (1.32 V, -40 C: setup 11.43 ns, hold 0.14 ns) with a 5 % derate.

Noise and power
---------------

The in-band noise at 85 C is an estimate from the top-plate and integrator capacitances that
charge steps measure on the netlist (1.134 pF and 3.433 pF at tt) and the comparator's
held-bias ``.noise`` density: 33.0 uV from sampling, 28.4 uV from the integrator's shares (times
g) and 47.1 uV from the comparator after shaping, 64.1 uV in all. The comparator's noise is
419 uV rms a decision at the input, which the loop shapes by 1 - 0.75 z^-1.

Power at tt and 2 MS/s is 11.0 uW from vdd and 2.0 uW from the reference, 13.0 uW in all,
averaged over three shaping conversions of a 0.8 V, 31.25 kHz sine. The controller is not
included.

Plots
-----

The plots are made by ``make plots`` (``doc/make_plots.py``) from the model parameter file that
the model testbench wrote at tt without mismatch, and from the noise and power runs, of the
continuous-integration run named above. The model runs take noise seed 1.

.. image:: model_spectrum.png

The spectrum of 8192 conversions of a -1 dBFS sine at 39.8 kHz shows the first-order shaped
noise rising above the band. SNDR is 73.57 dB in this run, against 73.61 dB in the model
testbench, whose amplitude is rounded to 0.8913 V. A change that small moves the quantization
pattern, and with it the result, by a few tenths of a dB.

.. image:: model_sndr_frequency.png

SNDR stays between 73.1 and 73.8 dB for tones from 5 to 120 kHz.

.. image:: model_sndr_amplitude.png

SNDR rises about 6 dB for each 6 dB of input, from 17.0 dB at -60 dBFS to 68.6 dB at -6 dBFS,
71.7 dB at -3 dBFS and 73.6 dB at -1 dBFS. At 0 dBFS (1.0 V peak) it falls to 41.5 dB: the DAC's
top-plate parasitics leave a code range of about ±0.96 V, so a full-scale sine clips. Keep the
input at -1 dBFS or below.

.. image:: model_code_density.png

A plain-mode ramp of ±1.02 V over 32768 conversions gives at most 0.16 LSB of DNL and 0.11 LSB of
INL.

.. image:: noise_breakdown.png

.. image:: power_breakdown.png

.. image:: shaping_loop.png

The comparator and the integrator (``shaping_loop``, 128.5 um by 105.5 um, 13,555 um2) are drawn by
``layout/shaping_loop.tcl`` from the kit's device generators. The picture is made by
``scripts/layout_png.py``.

Open items
----------

These rows are not met yet and stand in ``signoff/pending`` with their reasons:

- Device stress reaches 1.354, 1.409 and 1.404 V at tt, ss_cold and ff_hot against 1.32 V. At tt
  and ss_cold the worst device is the integrator's clear switch as it closes on the input's
  differential, and at ff_hot the DAC's reference inverters and the integrator switches' delay
  taps.
- The forced and shaping testbenches take more than 42,000 transient iterations.

The DAC and the sampling switches are not drawn, so their wiring is estimated. The flow's
unrouted-net count finds nets with no wire at all, and a net routed only in part would not be
counted. The flow's timing uses the routed design's single typical extraction at both corners.
Crossed corners of process, supply, temperature and passives were run on this design outside
CI (``doc/crossings.rst``): every row run there that the sign-off corners meet was met there too.
