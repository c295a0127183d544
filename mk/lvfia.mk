PYTHON ?= python3
SIGNOFF ?= signoff
LVFIA_CORNERS := tt ss_cold ff_hot

.PHONY: sweep-gmid lvfia-corners

sweep-gmid:
	$(PYTHON) scripts/gmid_sweep.py

# gain and energy benches at every corner, one run after the other
lvfia-corners:
	for corner in $(LVFIA_CORNERS); do \
		$(SIGNOFF) sim signoff/modulator.toml gain --corner $$corner || exit 1; \
		$(SIGNOFF) sim signoff/modulator.toml energy --corner $$corner || exit 1; \
	done
