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

The comparator and the integrator are drawn (`shaping_loop`, 130.7 um by 105.5 um, DRC-clean and
LVS-matched), and every figure marked extracted comes from its extracted netlist in the converter,
with the sampling switches and the DAC as schematics with estimated wire loads. The figures are
from `signoff run signoff/hears.toml` of 2026-12-20 on commit 02100d1 (later commits change only
documents and the pending list). Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot
(1.32 V, 85 C); samples are the fixed-seed mismatch draws 1 to 3.

| figure | tt | ss_cold | ff_hot | limit | testbench | from |
|---|---|---|---|---|---|---|
| plain-mode line error, nominal | 1.0 LSB | 1.0 LSB | 0.75 LSB | 2 LSB | plain | extracted |
| plain-mode line error, samples 1 to 3 | 1.0, 1.5, 0.75 LSB | 0.5, 1.0, 0.5 LSB | 1.75, 1.0, 1.0 LSB | 2 LSB | plain | extracted |
| codes for -0.9 and 0.9 V, nominal | 17, 495 | 17, 495 | 17, 496 | 3 codes inside the range | plain | extracted |
| plain-mode offset, samples 1 to 3 | 13.2, 16.9, 0 mV | 11.3, 13.2, 1.9 mV | 15.0, 16.9, 1.9 mV | 10 mV (stretch, missed) | plain | extracted |
| forced-mode decisions | 4 of 6 | 5 of 6 | 4 of 6 | 6 of 6 (open) | forced | extracted |
| shaping-mode mean error at 0.3 V | 0.833 LSB | 0.417 LSB | 1.375 LSB | 1 LSB (open) | shaping | extracted |
| integrator peak | 1.97 mV | 1.60 mV | 2.35 mV | 50 mV | shaping | extracted |
| loop alpha from the residues | 0.7537 | 0.7553 | 0.7531 | | shaping | extracted |
| integrator minus top-plate common mode | -4.74 mV | -10.79 mV | -3.91 mV | within 5 mV (open) | shaping | extracted |
| same, forced mode, one conversion starting 100 mV low | -3.02 mV | -11.17 mV | -3.32 mV | within 5 mV (open) | forced | extracted |
| code shift after power-up | 0 LSB | 0 LSB | 0 LSB | 1 LSB | startup | extracted |
| comparator delay at 1 mV, in the converter | 2.20 ns | 4.10 ns | 1.66 ns | 5 ns | comparator | extracted |
| comparator delay at 1 mV, shaping_loop alone | 2.16 ns | 4.02 ns | 1.61 ns | 5 ns | comparator (shaping_loop configuration) | extracted |
| in-band noise at 85 C (estimate) | 64.1 uV | 61.3 uV | 66.8 uV | 150 uV | noise | extracted |
| largest device stress held for 0.1 ns | 1.370 V | 1.381 V | 1.426 V | 1.32 V (open) | stress | extracted |
| transient iterations, plain | 41,079 | 44,139 | 40,086 | 42,000 (open) | plain | extracted |

The power testbench stopped with timestep too small at 3.31 us on the extracted core, so power has
no figure from this run (10.7 uW on the schematic, 2026-12-19); the average up to the stop was
12.9 uW. The noise estimate is kT/C of node capacitances that charge steps measure on the netlist
under test (1.137 pF on a top plate and 3.438 pF on an integrator node at tt, 85 C), 33.0 uV from
sampling and 28.4 uV from the integrator, with the comparator's held-bias `.noise` density shaped
by the loop to 47.1 uV in band.

The rows marked open are in `signoff/pending` with their reasons. On the schematic the core met
forced mode, the shaping mean and both common-mode rows at every corner; the extracted core misses
them because its codes for -0.9 to 0.9 V bow by up to 1 LSB at mid-scale and its share switches
are weaker at ss_cold. The design notes give the attempts so far. The real-number model, the
controller's model-based testbench, its flow and the datasheet are not built yet. The crossed
corners (`doc/crossings.rst`) show no block that stops working outside the locked corners.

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
    make crossings  # block testbenches at six crossed corners, outside CI, into doc/crossings.rst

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
rails. Forced mode sets the whole DAC from tcode in cycle 7, connects the integrator to the tracking top
plates in cycles 0 to 4 and clears it in cycles 5 to 7, so that its common mode is set again every
conversion, and decides once in cycle 9. Plain mode holds the integrator cleared from cycle 1 to 31, because an open integrator
follows the top plates by 0.2 % and the aux pair would add three times that to every decision.
A conversion that follows reset or a change of plain or force clears the integrator in cycles 1 to 5. After reset the sampling switches stay off for at
least 2 cycles while the bootstrap capacitors charge, then track with the integrator connected for
6 cycles before the first conversion.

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
