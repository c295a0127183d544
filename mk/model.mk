# SNDR of the real-number model against input level and tone frequency
# (make sndr-sweep PARAMS=model/ideal.params OUT=build/sndr_sweep.csv)

.PHONY: sndr-sweep

sndr-sweep:
	@test -n "$(PARAMS)" -a -n "$(OUT)" || { echo "sndr-sweep: give PARAMS=file and OUT=file" >&2; exit 1; }
	$(PYTHON) -m texel_gauge.sndr_sweep --params $(PARAMS) --output $(OUT)
