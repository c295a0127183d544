# drawn core of the first lvfia

.PHONY: layout plot-layout

layout: build/gds/lvfia1.gds

build/gds/lvfia1.gds: layout/lvfia1.py
	$(PYTHON) layout/lvfia1.py --out $@

plot-layout: build/gds/lvfia1.gds
	$(PYTHON) scripts/plot_layout.py build/gds/lvfia1.gds --output doc/lvfia1_layout.png
