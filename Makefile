SIGNOFF ?= signoff
CONFIG = signoff/slicer.toml
CORNER ?= tt
SAMPLES ?= 4
BENCHES = slice residual trim steps delay power drift kickback noise soa

# the plots need matplotlib, which Debian installs for its own python (python3-matplotlib),
# while python3 on the path may be another interpreter without it
PLOT_PYTHON ?= /usr/bin/python3
PLOT_TESTS = $(basename $(notdir $(wildcard tests/tools/test_plot_*.py)))
TOOL_TESTS = $(filter-out $(PLOT_TESTS),$(basename $(notdir $(wildcard tests/tools/test_*.py))))
COMMIT = $(shell git describe --always --dirty --exclude "*")

all: logic gds model

logic: build/logic/slicer_cal_cosim.so

# vlnggen names the library after its first source that ends in .v
build/logic/slicer_cal_cosim.so: rtl/slicer_cal_cosim.sv rtl/slicer_cal.sv
	rm -rf build/logic
	mkdir -p build/logic
	cp rtl/slicer_cal_cosim.sv build/logic/slicer_cal_cosim.v
	cd build/logic && ngspice vlnggen slicer_cal_cosim.v ../../rtl/slicer_cal.sv && test -f slicer_cal_cosim.so

model: build/model/slicer_model_run

build/model/slicer_model_run: model/slicer_model_run.sv model/slicer_model.sv rtl/slicer_cal.sv
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -Wno-fatal -Wno-lint -j 2 --Mdir build/model/obj -o slicer_model_run \
		--top-module slicer_model_run $^ > build/model/build.log
	cp build/model/obj/slicer_model_run $@

gds: build/gds/slicer_core.gds

build/gds/slicer_core.gds: layout/slicer_core.py
	mkdir -p build/gds
	python3 layout/slicer_core.py $@

# LU.b and the wide-metal spacing on the drawn core
layout-rules: gds
	python3 tools/layout_rules.py build/gds/slicer_core.gds

layout-picture: gds
	python3 tools/layout_picture.py build/gds/slicer_core.gds doc/slicer_core_layout.png

logic-test:
	mkdir -p build/logic-test
	iverilog -g2012 -o build/logic-test/slicer_cal_test tests/logic/slicer_cal_test.sv rtl/slicer_cal.sv
	vvp -N build/logic-test/slicer_cal_test

# verilator rebuilds only what changed, so the recipe always calls it
logic-bench:
	mkdir -p build/logic-bench
	verilator --binary --timing --no-sched-zero-delay -j 2 --top-module slicer_cal_bench -Mdir build/logic-bench/obj \
		tests/logic/slicer_cal_bench.sv rtl/slicer_cal.sv model/slicer_model.sv \
		> build/logic-bench/build.log 2>&1 || { tail -n 20 build/logic-bench/build.log; exit 1; }
	build/logic-bench/obj/Vslicer_cal_bench +verilator+quiet

logic-reset:
	mkdir -p build/logic-bench
	iverilog -g2012 -o build/logic-bench/slicer_cal_reset tests/logic/slicer_cal_reset.sv rtl/slicer_cal.sv model/slicer_model.sv
	vvp -N build/logic-bench/slicer_cal_reset

# stock OpenROAD flow of the calibration logic, products in build/flow
flow:
	python3 tools/flow.py

tool-test:
	cd tests/tools && python3 -m unittest $(TOOL_TESTS)
	cd tests/tools && $(PLOT_PYTHON) -m unittest $(PLOT_TESTS)

pattern:
	python3 tools/prbs7.py 400 benches/prbs7_pattern.spice

# one bench at one corner, e.g. make delay CORNER=ss_cold
$(BENCHES): logic gds model
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# 63-code sweep of the trim under mismatch, with its plot
sweep:
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(CORNER) --samples $(SAMPLES)
	$(PLOT_PYTHON) tools/plot_sweep.py doc/trim_sweep_$(CORNER).png \
		--title "Threshold against trim code, $(CORNER), $(SAMPLES) mismatch samples, extracted core, commit $(COMMIT)" \
		build/signoff/slicer.sim.sweep/spec/sweep/*/run.log

# a unit's charge spread from the sweeps under mismatch, which the yield run draws, e.g.
# make unit-spread SOURCE="make sweep at tt, 4 samples, commit 1234567"
unit-spread:
	python3 tools/unit_spread.py model/unit_spread.csv --source "$(SOURCE)" \
		build/signoff/slicer.sim.sweep/spec/sweep/*/run.log

# crossings of the ranges, outside the sign-off
crossings: logic gds
	$(SIGNOFF) sim signoff/crossings.toml trim steps delay soa --corner sf,fs,ff_low_hot,ss_high_cold,ss_passives_fast,ff_passives_slow --out build/crossings/trim_delay
	$(SIGNOFF) sim signoff/crossings.toml slice --corner ss_high_cold,ff_low_hot --samples 3 --out build/crossings/slice
	$(SIGNOFF) sim signoff/crossings.toml trim --corner tt_low_hot,tt_high_hot,ss_low_hot,ss_high_hot --out build/crossings/trim_hot

# calibration yield of the model at each corner, from the model bench's runs of the last sign-off
MODEL_RUNS ?= $(firstword $(wildcard build/signoff/slicer/spec/model build/signoff/slicer.sim.model/spec/model) build/signoff/slicer/spec/model)
DRAWS ?= 10000

model-parameters:
	python3 tools/model_parameters.py $(MODEL_RUNS) build/model/yield_parameters.csv

yield: model-parameters
	rm -f build/yield/residual_*.csv
	python3 tools/yield.py build/model/yield_parameters.csv --draws $(DRAWS)

# the plots name their run by SOURCE, e.g. make yield-plot SOURCE="clean-clone run of commit b39e78a"
SOURCE ?= last sign-off

yield-plot:
	$(PLOT_PYTHON) tools/plot_residual.py doc/yield_residual.png build/yield/residual_*.csv \
		--title "Residual offset after calibration, model ($(SOURCE))"

# threshold and clock-to-Q curves of the datasheet, from the model bench's runs of the last sign-off
datasheet-plots:
	$(PLOT_PYTHON) tools/plot_datasheet.py $(MODEL_RUNS) doc --source "$(SOURCE)"

# search with the common mode split beyond the trim range, on the leaves' schematics
out-of-range: logic
	$(SIGNOFF) sim $(CONFIG) out_of_range --corner $(CORNER)

trim-corners:
	$(SIGNOFF) sim $(CONFIG) trim --corner ss_cold,ff_hot

# the core's configuration, then the trim's at the cold crossings, run beside the slicer's,
# which takes far longer; their logs are printed once all have ended, and any failing
# fails the target
test: logic gds model
	mkdir -p build
	{ $(SIGNOFF) run signoff/slicer_core.toml > build/slicer_core.signoff.log 2>&1; core=$$?; \
	  $(SIGNOFF) run signoff/trim_cold.toml > build/trim_cold.signoff.log 2>&1; cold=$$?; \
	  test $$core -eq 0 && test $$cold -eq 0; } & others=$$!; \
	$(SIGNOFF) run $(CONFIG); slicer=$$?; \
	wait $$others; others_status=$$?; \
	cat build/slicer_core.signoff.log build/trim_cold.signoff.log; \
	test $$slicer -eq 0 && test $$others_status -eq 0

clean:
	rm -rf build

.PHONY: all logic model gds layout-rules layout-picture unit-spread crossings out-of-range model-parameters yield yield-plot datasheet-plots logic-test logic-bench logic-reset flow tool-test pattern $(BENCHES) sweep trim-corners test clean
