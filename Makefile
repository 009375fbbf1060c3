# wavealign

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all typical trim-pd test rtl logic unit crossed pending clean

all: test

# whole macro at tt, channel 2 trimmed from mid-code against the -8 ps route
typical: rtl
	@mkdir -p $(BUILD)
	$(SIGNOFF) sim signoff/wavealign.toml trim --corner tt | tee $(BUILD)/typical.log
	@$(PYTHON) scripts/typical_summary.py $(BUILD)/typical.log

# channel 2 trimmed at ss_cold after 300 ns in power-down, recorded in runs/
trim-pd: rtl
	$(PYTHON) scripts/record_run.py trim_pd ss_cold

# engine: Icarus compile and a generic synthesis with no latch allowed
rtl:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/trim_engine.vvp rtl/trim_engine.sv benches/trim_engine_cosim.sv
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang rtl/trim_engine.sv; synth -top trim_engine; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"
	iverilog -g2012 -Wall -s trim_engine_b_cosim -o $(BUILD)/rtl/trim_engine_b.vvp \
		rtl/trim_engine.sv rtl/trim_engine_b.sv benches/trim_engine_b_cosim.sv
	yosys -q -l $(BUILD)/rtl/synth_b.log -p "read_slang rtl/trim_engine.sv rtl/trim_engine_b.sv --top trim_engine_b; synth -top trim_engine_b; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

logic:
	SIGNOFF_DIR=$(BUILD)/logic sh benches/logic.sh

unit:
	$(PYTHON) -m unittest discover -s tests -v

test: rtl unit
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# shortest bench of each block at the crossed corners, once and outside CI
CROSSED_BENCHES := clkdiv4 dcde hold settle offset
CROSSED_CORNERS := ff_hot_low,ss_hot_bcs,ff_cold_wcs
crossed:
	@mkdir -p $(BUILD)
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--samples 0 -j 2 --out $(BUILD)/crossed > $(BUILD)/crossed.log 2>&1; \
		status=$$?; cat $(BUILD)/crossed.log; exit $$status

clean:
	rm -rf $(BUILD)
