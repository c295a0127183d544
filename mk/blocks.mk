# delay, on-resistance and decision-time tables of the switch drivers, tgates and comparator

DELAY_WORK ?= build/delay_sweep

.PHONY: sweep-delay

sweep-delay:
	python3 scripts/delay_sweep.py --work $(DELAY_WORK)
