# figures for the documents, from bench runs outside signoff

.PHONY: plot-startup

# four start-up runs one after the other, two to three minutes of CPU each
plot-startup: build
	$(PYTHON) scripts/plot_startup.py --output doc/startup_biases.png
