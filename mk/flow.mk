NUM_CORES ?= 2

.PHONY: flow flow-bench routed-spice

# The flow places and routes the gate netlist that the logic bench tests.
flow flow-bench: build/logic/phase_gen_gates.v
	NUM_CORES=$(NUM_CORES) flow/run.sh

build/flow/phase_gen_routed.json: build/logic/phase_gen_gates.v $(wildcard flow/*)
	NUM_CORES=$(NUM_CORES) flow/run.sh

routed-spice: build/flow/phase_gen_routed.spice

# the routed nets carry the wire capacitance that the flow's extraction writes
ROUTED_SPEF := build/flow/results/ihp-sg13g2/phase_gen/base/6_final.spef

$(ROUTED_SPEF): build/flow/phase_gen_routed.json

build/flow/phase_gen_routed.spice: build/flow/phase_gen_routed.json build/logic/phase_gen_gates.json $(ROUTED_SPEF) scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ build/logic/phase_gen_gates.json $(ROUTED_SPEF)
