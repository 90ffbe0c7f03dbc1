SIGNOFF ?= signoff
CONFIG = signoff/slicer.toml
CORNER ?= tt
SAMPLES ?= 4
BENCHES = slice residual trim delay power drift kickback noise

all: logic gds

logic: build/logic/slicer_cal_cosim.so

# vlnggen names the library after its first source that ends in .v
build/logic/slicer_cal_cosim.so: rtl/slicer_cal_cosim.sv rtl/slicer_cal.sv
	rm -rf build/logic
	mkdir -p build/logic
	cp rtl/slicer_cal_cosim.sv build/logic/slicer_cal_cosim.v
	cd build/logic && ngspice vlnggen slicer_cal_cosim.v ../../rtl/slicer_cal.sv && test -f slicer_cal_cosim.so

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

tool-test:
	python3 -m unittest discover -s tests/tools

pattern:
	python3 tools/prbs7.py 400 benches/prbs7_pattern.spice

# one bench at one corner, e.g. make delay CORNER=ss_cold
$(BENCHES): logic gds
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# 63-code sweep of the trim under mismatch, with its plot
sweep:
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(CORNER) --samples $(SAMPLES)
	mkdir -p build/sweep
	python3 tools/plot_sweep.py build/sweep/trim_sweep_$(CORNER).mvg \
		--title "Threshold against trim code, $(CORNER), $(SAMPLES) mismatch samples, extracted core" \
		build/signoff/slicer.sim.sweep/spec/sweep/*/run.log
	magick -font DejaVu-Sans mvg:build/sweep/trim_sweep_$(CORNER).mvg doc/trim_sweep_$(CORNER).png

# crossings of the ranges, outside the sign-off
crossings: logic gds
	$(SIGNOFF) sim signoff/crossings.toml trim delay --corner sf,fs,ff_low_hot,ss_high_cold,ss_passives_fast,ff_passives_slow --out build/crossings/trim_delay
	$(SIGNOFF) sim signoff/crossings.toml slice --corner ss_high_cold,ff_low_hot --samples 3 --out build/crossings/slice

trim-corners:
	$(SIGNOFF) sim $(CONFIG) trim --corner ss_cold,ff_hot

test: logic gds
	$(SIGNOFF) run signoff/slicer_core.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

.PHONY: all logic gds layout-rules layout-picture crossings logic-test tool-test pattern $(BENCHES) sweep trim-corners test clean
