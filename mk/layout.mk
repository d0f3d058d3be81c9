KLAYOUT ?= klayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

.PHONY: layout layout-picture layout-signoff

# the script is quick, so it always runs and a patched copy never keeps an old GDS
layout:
	$(KLAYOUT_RUN) layout/sar_core.py

layout-picture: layout
	$(KLAYOUT_RUN) layout/sar_core_png.py

# the drawn core on its own: drc, lvs, extraction, its unit step at three corners and the planted fault
layout-signoff: layout
	signoff run signoff/sar_core.toml
