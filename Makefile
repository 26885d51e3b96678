# Delta-sigma modulator
PYTHON ?= python3
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff layout extract layout-png tone crossings clean

check: test signoff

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

tone: extract
	rm -rf build/tone
	signoff sim signoff/modulator.toml tone --corner tt --out build/tone
	$(PYTHON) -m sdm.plot_tone build/tone doc/tone_spectrum.png

# Each block's shortest testbench at the crossings the four corners miss; failures are recorded, not fatal
crossings: extract
	mkdir -p build
	-signoff run sweeps/crossings.toml 2>&1 | tee build/crossings.log

clean:
	rm -rf build
