# figures for the documents, from bench runs outside signoff

.PHONY: plot-startup

# four start-up runs one after the other, two to three minutes of CPU each
plot-startup: build
	$(PYTHON) scripts/plot_startup.py --output doc/startup_biases.png

.PHONY: record datasheet-sweep plot-datasheet

# figures of a whole signoff run into doc/results (make record LABEL="CI run of ...")
record:
	@test -n "$(LABEL)" || { echo "record: give LABEL=the run's name" >&2; exit 1; }
	$(PYTHON) scripts/record_results.py --run build/signoff --label "$(LABEL)"

# SNDR against level and tone frequency at the recorded worst corner
datasheet-sweep:
	$(PYTHON) -m texel_gauge.sndr_sweep --params doc/results/worst.params --output doc/results/sndr_sweep.csv

plot-datasheet:
	$(PYTHON) scripts/plot_datasheet.py
