CONFIG  ?= signoff/rakezoom.toml
BENCH   ?= ota1_ac
CORNER  ?= tt
VIN_MV  ?= 21.3
LEVEL   ?= model
PYTHON  ?= python3
export TMPDIR := /tmp

include mk/rtl.mk
include mk/layout.mk
include mk/crossed.mk
include mk/model.mk
include mk/blockparams.mk
include mk/sweep.mk

.PHONY: all setup tools convert sim test unit signoff pending datasheet clean

all: rtl

# tools the machine must have; pytest comes from PyPI
tools:
	@for tool in ngspice iverilog vvp verilator yosys klayout signoff openroad; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.vpi || { echo "missing ngspice's ivlng.vpi" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/platforms/ihp-sg13g2/config.mk" || { echo "missing FLOW_HOME with ihp-sg13g2" >&2; exit 1; }

setup: tools
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# one conversion of a DC input at typical, printing the code: on the model with
# nominal figures, or on transistors (LEVEL=transistor), printing the frame clock
convert: setup rtl
ifeq ($(LEVEL),transistor)
	$(PYTHON) scripts/watch_convert.py $(CONFIG) $(VIN_MV)
else ifeq ($(LEVEL),model)
	$(PYTHON) benches/model.py convert $(VIN_MV)
else
	@echo "LEVEL must be model or transistor" >&2; exit 1
endif

# one bench at one corner
sim: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: setup rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s seq-lint seq-word seq-cosim-check model-lint

signoff: setup rtl
	signoff run $(CONFIG)

# datasheet table and plots from a finished run: make datasheet RUN="CI run at commit ..."
SPEC ?= build/signoff/rakezoom/spec
datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet.py $(SPEC) --run "$(RUN)"
	$(PYTHON) scripts/datasheet_plots.py $(SPEC)

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

test: unit layout-signoff signoff pending

clean:
	rm -rf build
