# HEARS build and test

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/hears.toml
RTL := rtl/hears_control.sv rtl/hears_cosim.sv
COSIM := build/rtl/hears_cosim.vvp
MODEL_TB := rtl/hears_control.sv model/hears_core_model.sv model/hears_model_tb.sv
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := ss_cold_high,ff_hot_low,sf_low,fs_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES ?= comparator plain noise stress forced shaping

.PHONY: all deps rtl model-tb layout generated sim crossings flow test unit rtl-test clean

all: rtl

# tools and packages that every target needs
deps: build/.deps

build/.deps: scripts/deps.sh
	@mkdir -p build
	sh scripts/deps.sh
	@touch $@

# controller for d_cosim
rtl: $(COSIM)

$(COSIM): $(RTL) | deps
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# controller around the real-number model of the core
model-tb: build/model/hears_model_tb.vvp

build/model/hears_model_tb.vvp: $(MODEL_TB) | deps
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(MODEL_TB)

# drawn shaping loop
layout: build/layout/shaping_loop.gds

build/layout/shaping_loop.gds: layout/shaping_loop.tcl | deps
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shaping_loop.tcl

# layout picture for the documents
doc/shaping_loop.png: build/layout/shaping_loop.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/shaping_loop.gds $@ --width 1200

# generated netlists must match their generator
generated: deps
	@mkdir -p build/generated
	$(PYTHON) scripts/make_cdac.py --out build/generated/cdac.spice
	cmp build/generated/cdac.spice circuits/cdac.spice
	$(PYTHON) scripts/make_stress_deck.py --out build/generated/stress.sp
	cmp build/generated/stress.sp benches/stress.sp
	$(PYTHON) scripts/make_model_deck.py --out build/generated/model_blocks.sp
	cmp build/generated/model_blocks.sp benches/model_blocks.sp

# a few conversions at the typical corner, and the model's SNDR there
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) plain model --corner tt --samples 0 -j 2 --out build/sim
	@grep -h -E '^(code_|line_error_lsb|offset_mv|tran_iterations)' build/sim/spec/plain/tt/run.log build/sim/spec/plain/tt/post.log
	@grep -h -E '^(sndr_db|dnl_lsb|inl_lsb) =' build/sim/spec/model/tt/command.log

# block testbenches at the crossed corners, outside CI
# Clear the old runs first and write the report even when signoff sim fails, so that a run
# that crashed or never started shows as a failure rather than as an old figure. The commit is
# recorded after the runs, because signoff sim refuses a folder that holds files of others.
crossings: rtl layout
	rm -rf build/crossings
	-$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings
	@mkdir -p build/crossings
	git rev-parse --short HEAD > build/crossings/commit
	$(PYTHON) scripts/crossings_report.py --config $(CROSSING_CONFIG) --runs build/crossings $(CROSSING_BENCHES)

# datasheet plots from the model at one signoff run's parameters
MODEL_PARAMETERS ?= build/signoff/hears/spec/model/tt/model_parameters.txt
SIGNOFF_RUNS ?= build/signoff/hears
PLOT_JOBS ?= 1

.PHONY: plots

plots: model-tb deps
	$(PYTHON) doc/make_plots.py --parameters $(MODEL_PARAMETERS) --tb build/model/hears_model_tb.vvp \
		--runs $(SIGNOFF_RUNS) --jobs $(PLOT_JOBS)

# route the controller through the stock OpenROAD flow, outside CI
flow: deps
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow_bench.py

test: unit rtl-test generated

unit: deps
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

rtl-test: $(COSIM)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/control_test.vvp rtl/hears_control.sv tests/hears_control_test.sv
	vvp -n build/rtl/control_test.vvp

clean:
	rm -rf build
