VERILATOR ?= verilator

.PHONY: model-lint

# the model alone, then with the sequencer in its testbench
model-lint:
	$(VERILATOR) --lint-only -Wall --top-module rakezoom_model rtl/model/rakezoom_model.sv
	$(VERILATOR) --lint-only -Wall --timing --timescale 1ns/1ps --top-module model_bench \
	    rtl/fine_weight_pkg.sv rtl/sar_search.sv rtl/sequencer.sv rtl/model/rakezoom_model.sv rtl/model/model_bench.sv
