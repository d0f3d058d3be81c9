BLOCKPARAMS_CONFIG := benches/blockparams.toml
SAMPLES ?= 0

.PHONY: blockparams

# the model's block parameters at one corner, with SAMPLES mismatch samples at tt; not part of CI
blockparams: setup
	signoff sim $(BLOCKPARAMS_CONFIG) blockparams --corner $(CORNER) --samples $(SAMPLES) --out build/blockparams/$(CORNER)
