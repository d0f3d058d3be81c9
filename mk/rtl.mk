IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SOURCES := rtl/fine_weight_pkg.sv rtl/sar_search.sv rtl/sequencer.sv

.PHONY: rtl seq-bench seq-reset seq-word seq-cosim-check fine-weight flow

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

# the figure must be printed, so a run that stops early fails here
seq-bench: build/seq/seq_bench.vvp
	$(VVP) -n $< | tee build/seq/seq_bench.log
	@grep -q '^failures = [0-9][0-9]*$$' build/seq/seq_bench.log

seq-reset: build/seq/seq_reset.vvp
	$(VVP) -n $< | tee build/seq/seq_reset.log
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' build/seq/seq_reset.log

seq-word: build/seq/seq_word.vvp
	$(VVP) -n $< | tee build/seq/seq_word.log
	@grep -q '^failures = 0$$' build/seq/seq_word.log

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
