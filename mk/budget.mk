# Noise budget: the model bench's record at tt and its phase-noise plot
BUDGET_RECORD := build/runs/tt/model/budget.json

.PHONY: budget

budget: netlist build/python-packages
	CORNER=tt $(PYTHON) benches/loop.py --model --record $(BUDGET_RECORD)
	$(PYTHON) scripts/budget_plot.py $(BUDGET_RECORD) doc/plots/phase_noise_tt.png
