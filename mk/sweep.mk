SWEEP_OUT ?= build/sweep

.PHONY: sweep sweep-table

# DC frames on transistors over the whole range at tt and at two inputs at each other
# corner, with the setting, code, error and CPU of each; about 6 CPU-hours, not part of CI
sweep: setup rtl
	$(PYTHON) scripts/sweep.py run $(SWEEP_OUT)

sweep-table:
	$(PYTHON) scripts/sweep.py table $(SWEEP_OUT)
