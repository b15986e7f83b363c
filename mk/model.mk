# Real-number models around the real logic: a cold start at one corner's parameters and N
# (make model CORNER=ss MODEL_NDIV=3). An assertion that fails stops the run with an error.
MODEL_SOURCES := $(addprefix model/,txpll_params.sv txpll_pfd.sv txpll_pumps.sv txpll_lpf.sv txpll_ring.sv txpll_div.sv txpll_analog.sv)
MODEL_RTL := $(wildcard rtl/*.sv)
MODEL_BUILD := build/model
MODEL_PARAMS ?= tests/cases/model_$(CORNER).txt
MODEL_NDIV ?= 2
MODEL_BINARY := $(MODEL_BUILD)/cold_start_obj/cold_start

.PHONY: model

model: $(MODEL_BINARY)
	$(MODEL_BINARY) +params=$(MODEL_PARAMS) +ndiv=$(MODEL_NDIV) > $(MODEL_BUILD)/cold_start.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/cold_start.log; exit $$status
	! grep -q '%Error\|%Warning' $(MODEL_BUILD)/cold_start.log
	grep -q '^locked 1' $(MODEL_BUILD)/cold_start.log
	grep -q '^spe_ps ' $(MODEL_BUILD)/cold_start.log

$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_RTL) tests/model/cold_start.sv
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --assert --timescale 1ps/1fs --top cold_start \
		--Mdir $(MODEL_BUILD)/cold_start_obj -o cold_start $(MODEL_SOURCES) $(MODEL_RTL) tests/model/cold_start.sv > $(MODEL_BUILD)/build.log
