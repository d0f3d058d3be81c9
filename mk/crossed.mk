CROSSED_CONFIG  := corners/crossed.toml
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
CROSSED_BLOCKS  := ota1_ac ota2_ac cm_start loop_comparator
# the crossing where the blocks came out worst; the ramp and the frame run there only
CROSSED_WORST   ?= ff_hot_low

.PHONY: crossed

# each block's shortest bench at every crossing, then the ramp (signoff takes two samples at the least) and one frame
crossed: setup rtl
	signoff sim $(CROSSED_CONFIG) $(CROSSED_BLOCKS) --corner $(CROSSED_CORNERS) --out build/crossed/blocks
	signoff sim $(CROSSED_CONFIG) sar_ramp --corner $(CROSSED_WORST) --samples 2 --out build/crossed/ramp
	signoff sim $(CROSSED_CONFIG) convert_edge --corner $(CROSSED_WORST) --out build/crossed/frame
	@cat build/crossed/blocks/spec/table.md build/crossed/ramp/spec/table.md build/crossed/frame/spec/table.md
