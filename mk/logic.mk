LOGIC_BUILD := build/logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_MODELS := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
LOGIC_TESTS := phase_gen_tb phase_gen_reset_tb phase_decode_hazard_tb
LOGIC_VIEWS := rtl gates
LOGIC_VVP := $(foreach view,$(LOGIC_VIEWS),$(foreach test,$(LOGIC_TESTS),$(LOGIC_BUILD)/$(test)_$(view).vvp))

# Icarus reports every ifnone path of the kit's cell models as unsupported
# and ignores it. Drop those lines and keep any other message.
define logic_compile
	mkdir -p $(dir $@)
	iverilog -g2012 $(1) -o $@ $(2) 2> $@.log || { cat $@.log >&2; rm -f $@; exit 1; }
	grep -v 'sorry: ifnone' $@.log >&2 || true
endef

.PHONY: synth logic-bench cosim

synth: $(LOGIC_BUILD)/phase_gen_gates.v $(LOGIC_BUILD)/phase_gen.spice

$(LOGIC_BUILD)/phase_gen_gates.v $(LOGIC_BUILD)/phase_gen_gates.json &: rtl/phase_gen.sv scripts/synth_phase_gen.tcl
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_phase_gen.tcl

$(LOGIC_BUILD)/phase_gen.spice: $(LOGIC_BUILD)/phase_gen_gates.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(LOGIC_BUILD)/%_rtl.vvp: tests/logic/%.sv rtl/phase_gen.sv
	$(call logic_compile,,$^)

$(LOGIC_BUILD)/%_gates.vvp: tests/logic/%.sv $(LOGIC_BUILD)/phase_gen_gates.v
	$(call logic_compile,,$^ $(STDCELL_MODELS))

# Every run must print its summary line, so a crashed or truncated run fails
# the target instead of reading as zero failures.
logic-bench: $(LOGIC_VVP)
	@set -e; \
	log=$(LOGIC_BUILD)/logic_bench.log; : > $$log; \
	for view in $(LOGIC_VIEWS); do \
		vvp -n $(LOGIC_BUILD)/phase_gen_tb_$$view.vvp +view=$$view >> $$log; \
		vvp -n $(LOGIC_BUILD)/phase_decode_hazard_tb_$$view.vvp +view=$$view >> $$log; \
		vvp -n $(LOGIC_BUILD)/phase_gen_reset_tb_$$view.vvp +view=$$view >> $$log; \
		vvp -n $(LOGIC_BUILD)/phase_gen_reset_tb_$$view.vvp +view=$$view +running >> $$log; \
	done; \
	awk -F' = ' ' \
		/^(FAIL|HAZARD|UNKNOWN)/ { if (shown++ < 10) print > "/dev/stderr" } \
		/^(rtl|gates)_[a-z_]*(bench_failures|hazards|unknown_outputs) = / { print; runs++ } \
		/_bench_failures = |_hazards = / { failures += $$2 } \
		/_unknown_outputs = / { unknown += $$2 } \
		END { \
			if (runs != 8) { print "logic-bench: " runs " of 8 runs reported" > "/dev/stderr"; exit 1 } \
			print "failures = " failures; print "unknown_outputs = " unknown \
		}' $$log

cosim: $(LOGIC_BUILD)/phase_gen.vvp

$(LOGIC_BUILD)/phase_gen.vvp: tests/logic/phase_gen_cosim.sv $(LOGIC_BUILD)/phase_gen_gates.v
	$(call logic_compile,-s phase_gen_cosim,$^ $(STDCELL_MODELS))
