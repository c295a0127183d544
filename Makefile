PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/modulator.toml
CORNER ?= tt
BENCHES := gain energy offset stability startup power dc

.PHONY: all build test check run pilot signoff pending $(addprefix bench-,$(BENCHES))

all: build

-include mk/*.mk

build: synth cosim layout routed-spice

test:
	$(PYTHON) -m pytest -q tests

run: build
	$(PYTHON) -m texel_gauge.dc_bench --corner tt --fs 2e6 --dcin 0.3

pilot: build
	$(PYTHON) -m texel_gauge.dc_bench --corner ss_cold --fs 2e6 --dcin 0.3 --samples 16

$(addprefix bench-,$(BENCHES)): bench-%: build
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

signoff: build
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

check: build signoff test pending
