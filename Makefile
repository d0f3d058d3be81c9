CONFIG  ?= signoff/rakezoom.toml
BENCH   ?= ota1_ac
CORNER  ?= tt
VIN_MV  ?= 21.3
PYTHON  ?= python3
export TMPDIR := /tmp

include mk/rtl.mk
include mk/layout.mk
include mk/crossed.mk
include mk/blockparams.mk

.PHONY: all setup tools convert sim test unit signoff pending clean

all: rtl

# tools the machine must have; pytest comes from PyPI
tools:
	@for tool in ngspice iverilog vvp yosys klayout signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.vpi || { echo "missing ngspice's ivlng.vpi" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing PDK_ROOT/ihp-sg13g2" >&2; exit 1; }

setup: tools
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# one conversion of a DC input at typical, printing the code
convert: setup rtl
	signoff sim $(CONFIG) convert --corner tt --at vin_mv=$(VIN_MV)

# one bench at one corner
sim: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: setup rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s seq-word seq-cosim-check

signoff: setup rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

test: unit layout-signoff signoff pending

clean:
	rm -rf build
