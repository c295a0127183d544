NUM_CORES ?= 2

.PHONY: flow flow-bench

# The flow places and routes the gate netlist that the logic bench tests.
flow flow-bench: build/logic/phase_gen_gates.v
	NUM_CORES=$(NUM_CORES) flow/run.sh
