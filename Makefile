# Delta-sigma modulator
PYTHON ?= python3
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check packages test signoff layout extract layout-png tone long-tone crossings calibrate sweep datasheet clean

check: packages test signoff

# Python packages the scripts import
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -v tests

layout: build/layout/integrator1.gds

build/layout/integrator1.gds: layout/integrator1.tcl circuits/integrator1.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator1.tcl
	test -s $@ || { echo "layout/integrator1.tcl wrote no GDS"; exit 1; }

# Merge the extracted fingers, so the whole-modulator runs keep their device count
extract: build/extracted/integrator1_merged.spice

build/extracted/integrator1_merged.spice: build/layout/integrator1.gds sdm/merge_fingers.py
	rm -f $@ build/extracted/integrator1.spice
	signoff extract signoff/integrator1.toml integrator1
	$(PYTHON) -m sdm.merge_fingers build/extracted/integrator1.spice $@

layout-png: build/layout/integrator1.gds
	$(PYTHON_KLAYOUT) layout/plot.py build/layout/integrator1.gds doc/integrator1_layout.png

signoff: extract
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tone: packages extract
	rm -rf build/tone
	signoff sim signoff/modulator.toml tone --corner tt --out build/tone
	$(PYTHON) -m sdm.plot_tone build/tone doc/tone_spectrum.png

# Transistor tone on an 8192-cycle record at tt and ss_cold, about 90 CPU-minutes a corner
long-tone: packages extract
	rm -rf build/long_tone
	mkdir -p build
	signoff sim sweeps/long_tone.toml long_tone -j 2 --out build/long_tone 2>&1 | tee build/long_tone.log

# Each block's shortest testbench at the crossings the four corners miss; failures are recorded, not fatal
crossings: extract
	mkdir -p build
	-signoff run sweeps/crossings.toml 2>&1 | tee build/crossings.log

# Whole wake and trim search on transistors at tt, with the controller RTL in ngspice through d_cosim
calibrate: extract
	rm -rf build/calibrate
	mkdir -p build/calibrate
	printf '`timescale 1ns / 1ps\n' > build/calibrate/timescale.v
	iverilog -g2012 -o build/calibrate/sdm_ctrl.vvp build/calibrate/timescale.v rtl/sdm_ctrl.sv
	signoff sim sweeps/calibrate.toml calibrate --corner tt --out build/calibrate/run 2>&1 | tee build/calibrate/calibrate.log

# Model at every corner, then SNDR against amplitude at tt and at the corner with the lowest SNDR
sweep: packages extract
	rm -rf build/model build/sweep
	signoff sim signoff/modulator.toml model --out build/model
	$(PYTHON) -m sdm.model_sweep build/model build/sweep

# Curves of the datasheet, from the sweep's model runs and typical runs of the transistor testbenches
datasheet: sweep layout-png
	rm -rf build/datasheet
	signoff sim signoff/modulator.toml dc --corner tt --out build/datasheet/dc
	signoff sim signoff/modulator.toml int1_settle --corner tt --out build/datasheet/int1_settle
	signoff sim signoff/modulator.toml ota1_loop --corner tt --out build/datasheet/ota1_loop
	$(PYTHON) -m sdm.datasheet_plots build doc

clean:
	rm -rf build
