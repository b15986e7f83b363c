# txpll_ctrl: lint, the logic bench around the real-number model, and the reset test
LOGIC_RTL := $(wildcard rtl/*.sv)
LOGIC_TOP := txpll_ctrl

.PHONY: logic logic-lint

logic: logic-lint
	$(PYTHON) benches/logic.py

logic-lint:
	verilator --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_RTL)
