HEARS datasheet
===============

HEARS is a 9-bit successive-approximation ADC with first-order noise shaping for the sensor
interface of a battery-powered SoC on IHP SG13G2. It converts at 2 MS/s from a 64 MHz clock and
a 1.2 V supply, and its 125 kHz band is oversampled 8 times. The input is sampled on the top
plates of a differential binary DAC of cap_cmim units. After nine decisions and a half-LSB step
the top plates hold the residue, which a passive integrator takes in after each conversion, and
a StrongARM comparator adds the integrator's voltage, three times weighted, to the next
conversion's residue. The quantization error is therefore shaped by 1 - 0.75 z^-1, and the
in-band SNDR of the real-number model reaches @SNDR_TT@ dB at the typical corner.

Every figure in this datasheet names its source. *Model* figures come from the real-number
model with parameters from block runs of the whole core at the same corner and mismatch draw.
*Extracted* figures come from transistor-level simulations in which the comparator and the
integrator (``shaping_loop``) are simulated from their extracted layout and the sampling
switches and the DAC from their schematics with estimated wire loads. Noise is an estimate from
``.noise`` and capacitances measured on the netlist, because ngspice's devices are silent in a
transient. Unless a row says otherwise, the figures are from ``signoff run
signoff/hears.toml`` of @RUN@.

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
bootstrap capacitors charge, then track for 6 cycles with the integrator connected. ``valid``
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

**Plain mode** (``plain`` high) holds the integrator cleared from cycle 1 to 31. Use it for
code-density tests of the DAC and comparator alone.

**Forced mode** (``force`` high, whatever ``plain`` is) is for the production tester. The
integrator is connected to the tracking top plates in cycles 0 to 4 and cleared in cycles 5 to
7, the DAC takes all of ``tcode`` in cycle 7, and the comparator decides once in cycle 9.
``decision`` holds the answer and ``code`` shows ``tcode``. Forced mode is specified for tester
codes whose level lies within 0.9 V of the input, which a code-transition test never leaves.
Because the whole code lands at once, each top plate moves by half of the input's distance from
that level, and a farther code would drive the plates past the rails.

Performance
-----------

@TABLE@

Noise and power
---------------

@NOISE_POWER@

Plots
-----

@PLOTS@

Open items
----------

@OPEN@
