# Delta-sigma modulator
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff tone clean

check: test signoff

test:
	$(PYTHON) -m pytest -v tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tone:
	rm -rf build/tone
	signoff sim signoff/modulator.toml tone --corner tt --out build/tone
	$(PYTHON) -m sdm.plot_tone build/tone doc/tone_spectrum.png

clean:
	rm -rf build
