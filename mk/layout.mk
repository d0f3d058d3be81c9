KLAYOUT ?= klayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

.PHONY: layout layout-picture

# the script is quick, so it always runs and a patched copy never keeps an old GDS
layout:
	$(KLAYOUT_RUN) layout/sar_core.py

layout-picture: layout
	$(KLAYOUT_RUN) layout/sar_core_png.py
