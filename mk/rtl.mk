IVERILOG ?= iverilog
VVP      ?= vvp

VERILATOR ?= verilator

RTL_SOURCES := rtl/fine_weight_pkg.sv rtl/sar_search.sv rtl/sequencer.sv
STANDIN     := tests/seq/analog_standin.sv
MODEL       := rtl/model/rakezoom_model.sv
# ideal blocks and no noise, so that the model's loop is the one the sequencer decodes
MODEL_ARGS  := +model_params=tests/cases/model_params_ideal.txt +model_seed=1 +model_noise=0

.PHONY: rtl seq-bench seq-reset seq-word seq-cosim-check seq-lint seq-cells fine-weight flow

rtl: build/rtl/seq_cosim.vvp build/rtl/sar_ramp_top.vvp

build/rtl/seq_cosim.vvp: $(RTL_SOURCES) benches/cosim/seq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/rtl/sar_ramp_top.vvp: rtl/sar_search.sv benches/cosim/sar_ramp_top.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/seq/%.vvp: $(RTL_SOURCES) tests/seq/%.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/seq/seq_reset.vvp: $(RTL_SOURCES) $(STANDIN) tests/seq/seq_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/seq/seq_bench.vvp: $(RTL_SOURCES) $(MODEL) tests/seq/seq_bench.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the figure must be printed, so a run that stops early fails here
seq-bench: build/seq/seq_bench.vvp
	$(VVP) -n $< $(MODEL_ARGS) | tee build/seq/seq_bench.log
	@grep -q '^failures = [0-9][0-9]*$$' build/seq/seq_bench.log

# unknown outputs are the row's figure; a wrong result after a reset fails here
seq-reset: build/seq/seq_reset.vvp
	$(VVP) -n $< | tee build/seq/seq_reset.log
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' build/seq/seq_reset.log
	@grep -q '^wrong_results = 0$$' build/seq/seq_reset.log

seq-word: build/seq/seq_word.vvp
	$(VVP) -n $< | tee build/seq/seq_word.log
	@grep -q '^failures = 0$$' build/seq/seq_word.log

seq-lint:
	$(VERILATOR) --lint-only -Wall --top-module sequencer $(RTL_SOURCES)

# cell count on the stock library, typical corner; abc hangs where TMPDIR is long
STDCELL_LIB ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

seq-cells:
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL_SOURCES); synth -top sequencer; \
	    dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; \
	    tee -q -o build/seq/cells.txt stat -liberty $(STDCELL_LIB)"
	@awk '/ cells$$/ { print "cells = " $$1; found = 1 } /sg13g2_dfrbpq/ { print "flip_flops = " $$1 } \
	     /Chip area/ { print "area_um2 = " $$NF } END { exit !found }' build/seq/cells.txt

fine-weight:
	python3 scripts/fine_weight.py

# d_cosim bridge of the sequencer in ngspice; the deck's own figure and the two
# codes it must log (k = 3, cascade 56)
seq-cosim-check: build/rtl/seq_cosim.vvp
	@mkdir -p build/seq/cosim
	@cp benches/spiceinit build/seq/cosim/.spiceinit
	@rm -f build/seq/cosim/codes.txt
	cd build/seq/cosim && ngspice -b ../../../benches/cosim/seq_cosim_check.cir > ngspice.log 2>&1
	@grep '^cosim_errors = ' build/seq/cosim/ngspice.log
	@grep -q '^cosim_errors = 0$$' build/seq/cosim/ngspice.log
	@awk '$$2 == 3 && $$3 == 56 && $$4 == 12363 && $$5 == 0 { good++ } \
	     END { print "cosim_codes = " good + 0; exit good != 2 }' build/seq/cosim/codes.txt

# sequencer through the stock OpenROAD flow, outside signoff
flow:
	python3 benches/seq_flow.py
