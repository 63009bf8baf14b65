# HEARS

HEARS is a 9-bit successive-approximation ADC with first-order noise shaping, for the sensor
interface of a battery-powered SoC on IHP SG13G2. It converts at 2 MS/s from a 64 MHz clock
and a 1.2 V supply, oversamples its 125 kHz band 8 times, and aims at 66 dB SNDR. The input is
sampled on the top plates of a differential binary DAC of cap_cmim units. After nine decisions
and a half-LSB step the top plates hold the exact residue, which a passive integrator (3.3 pF a
side) takes in after each conversion. A StrongARM comparator adds the integrator's voltage,
three times weighted, to the residue of the next conversion, so the quantization error is shaped
by 1 - 0.75 z^-1.

```
 vinp -[bootstrap_switch]- top_p -[cdac, p side]- vrefp / vrefn
                            |    \
                            |     [integrator]- int_p, int_n -+
                            |    /                            |
 vinn -[bootstrap_switch]- top_n -[cdac, n side]    [comparator: main pair on top_p/top_n,
                                                      aux pair (3x) on int_p/int_n]- decision
 clk, rst_n, plain, force, tcode[8:0] -[hears_control (SystemVerilog)]- code[8:0], valid, decision
```

The comparator and the integrator form `shaping_loop`; `hears_core` holds every analog block and
its wire loads, and `hears` is `hears_core` with `hears_control`.

## Results

The datasheet (`doc/datasheet.rst`) gives every row at every corner with its plots. The
figures below are from `signoff run signoff/hears.toml` in the continuous-integration run of commit 22bf676 on a
clean clone, 2026-12-21 (later commits change only documents and the plots). *Extracted* figures
simulate the comparator and the integrator (`shaping_loop`, 128.5 um by 105.5 um, DRC-clean and
LVS-matched) from their extracted layout, with the sampling switches and the DAC as schematics
with estimated wire loads; *model* figures come from the real-number model with parameters from
block runs of the whole core at the same corner and mismatch draw. Corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C); samples are the fixed-seed mismatch draws 1
to 3.

| figure | tt | ss_cold | ff_hot | limit | from |
|---|---|---|---|---|---|
| model SNDR, -1 dBFS at 39.8 kHz, samples 1 to 3 | 69.15, 73.03, 68.96 dB | 69.45, 73.12, 69.89 dB | 68.55, 72.70, 69.31 dB | 66 dB | model |
| model against transistors, plain and shaping codes | 0, 0 LSB | 0, 0 LSB | 1, 1 LSB | 1 LSB | model, extracted |
| plain-mode line error, nominal and samples | 0.5 LSB | 0.5 LSB | 0 to 0.75 LSB | 2 LSB | extracted |
| forced-mode decisions | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | extracted |
| integrator at the forced decision | -0.8 uV | -8.4 uV | -0.6 uV | ±0.125 mV | extracted |
| shaping-mode mean error at 0.3 V, no mismatch | 0.083 LSB | 0 LSB | 0.167 LSB | 1 LSB | extracted |
| integrator minus top-plate common mode, shaping and forced | -2.98, +2.44 mV | -4.17, -1.97 mV | -2.66, +3.30 mV | ±5 mV | extracted |
| comparator delay at 1 mV | 2.28 ns | 4.11 ns | 1.63 ns | 5 ns | extracted |
| in-band noise at 85 C (estimate) | 64.1 uV | 61.3 uV | 66.9 uV | 150 uV | extracted |
| power at 2 MS/s | 13.0 uW | | | 40 uW | extracted |
| largest device stress | 1.354 V | 1.409 V | 1.404 V | 1.32 V (open) | extracted |
| controller bench, reset test | 0 failures, 0 unknown outputs | | | 0 | model |
| controller flow, slow and fast with 5% derate | 0 violations, setup 10.19 ns, hold 0.14 ns | | | 0, 0 ns, 0 ns | routed controller |

The row marked open and the transient iteration counts of the forced and shaping testbenches
are in `signoff/pending` with their reasons, and the design notes give the attempts so far. The
four planted faults (a DAC bit with the wrong unit count, the controller sharing the residue in
forced mode, a main-pair finger on the opposite top plate, and a mistyped integrator unit) are
caught by their rows. The continuous-integration run took 21.3 minutes on 8 cores and 130
CPU-minutes, which is about 70 minutes on a 2-core machine.

![shaping_loop layout](doc/shaping_loop.png)

## Using it

You need the tools of this machine kind: ngspice with its Icarus bridge for d_cosim, Icarus
Verilog, Magic with the kit's rc file, KLayout's Python module for the layout picture, the
OpenROAD flow scripts with Yosys, OpenROAD and KLayout (`FLOW_HOME`), Python 3 with NumPy and
Matplotlib, and `signoff`, the sign-off command that is installed with the machine. The project needs `signoff`; only a run whose last line is SIGNOFF PASS is signed off.

    make sim        # converts -0.9, -0.45, 0, 0.45 and 0.9 V at the typical corner and prints the codes
                    # and the real-number model's SNDR at the typical corner
    make test       # unit tests of the measurements, the controller test and the generated netlists
    make layout     # draws shaping_loop in Magic into build/layout/shaping_loop.gds
    make flow       # routes the controller through the stock OpenROAD flow into build/flow
    make plots      # the datasheet's plots from the model, after a signoff run (doc/*.png)
    make crossings  # block, forced and shaping testbenches at six crossed corners, outside CI, into doc/crossings.rst

Each command first runs `scripts/deps.sh`, which checks the tools and installs what is missing.
`.ci/run` runs `make test` and `make layout`, then `signoff run` on every configuration in `signoff/`; it
prints the open items of `signoff/pending` at the end.

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | in | input, 0.6 V common mode, up to 0.5 V either way on each side |
| vrefp, vrefn | in | 1.0 V reference and its ground; full scale is 2.0 V differential and 1 LSB 3.906 mV |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| clk | in | 64 MHz, 32 cycles a conversion |
| rst_n | in | reset, active low |
| plain | in | high: the integrator is held cleared and never shares, so the core is a plain Nyquist SAR for code-density tests |
| force, tcode[8:0] | in | force high: the DAC takes tcode against the sampled input and the comparator decides once |
| code[8:0], valid | out | offset-binary code (0 for -1.0 V, 511 for +1.0 V), and its strobe in cycles 27 to 31 |
| decision | out | forced mode: 1 when the input lies above the centre of tcode's level |

In the controller the force pin is the port `force_mode`, because `force` is a Verilog keyword.

## Timing

| cycles | what happens |
|---|---|
| 0 to 5 | the sampling switches track; the DAC rests at mid reference |
| 6 | the switches open (sampling instant) |
| 7, 9, ... 23 | comparator clock high, decisions 1 to 9 |
| 8, 10, ... 24 | decision taken, DAC bit (or the half-LSB residue unit) set |
| 25, 26 | the integrator shares the residue (shaping mode) |
| 27 to 31 | code valid |

Forced mode is specified for tester codes whose level lies within 0.9 V of the input, which a
code-transition test never leaves. The whole of tcode lands at once, so each top plate moves by
half of the input's distance from that level, and a farther code would drive the plates past the
rails. Forced mode tracks until cycle 12, connects the integrator to the tracking top plates in
cycles 0 to 8, so that its common mode is set again every conversion, holds it cleared from cycle
10 to 30, sets the whole DAC from tcode in cycle 14 and decides once in cycle 18, with the
integrator cleared as in a plain-mode decision. Plain mode holds the integrator cleared from one
conversion to the next, because an open integrator follows the top plates by 0.2 % and the aux
pair would add three times that to every decision.
A conversion that follows reset or a change of plain or force clears the integrator in cycles 1 to 5. After reset the sampling switches stay off for at
least 2 cycles while the bootstrap capacitors charge, then track with the integrator connected for
12 cycles before the first conversion, which sets the integrator's common mode.

## Files

| path | contents |
|---|---|
| `circuits/` | the four blocks (`bootstrap_switch`, `cdac`, `comparator`, `integrator`) and the levels `shaping_loop` and `hears_core`; `cdac.spice` is written by `scripts/make_cdac.py` |
| `layout/` | `shaping_loop.tcl`, the Magic script that draws the comparator and the integrator from the kit's generators (`make layout`) |
| `rtl/` | `hears_control.sv`, the controller, and `hears_cosim.sv`, its wrapper for d_cosim |
| `model/` | `hears_core_model.sv`, the real-number model of `hears_core`, and `hears_model_tb.sv`, its testbench with the controller |
| `flow/` | the controller's `config.mk` and SDC for the stock OpenROAD flow on sg13g2_stdcell |
| `benches/` | ngspice testbenches, the command testbenches (forced, noise, model, agreement, logic, flow) with their measurements, the run-cost reading, the controller harness and the common sources |
| `scripts/` | generators and set-up |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | unit tests, the controller test and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet and its plots (`make_plots.py`), the design review, the design notes, the crossed-corner report and the layout picture |
