# Napel build and checks

VENV := $(CURDIR)/build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CORNER ?= tt
# make sine converts 8 periods; the sign-off's record is 64
CONVERSIONS ?= 8

# Put the project's venv first, so that the benches that signoff starts find its packages
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup tables logic layout edges test flow sine check crossings clean

all: logic layout

# Install missing Debian tools and the Python packages into build/venv
setup: $(VENV)/ready

$(VENV)/ready: scripts/setup.sh
	bash scripts/setup.sh

# Regenerate the gm/ID and delay tables from ngspice sweeps
tables: setup
	$(PYTHON) scripts/tables.py

# Compile the logic for Icarus inside ngspice (d_cosim), and the model with the logic
logic: setup build/napel_logic.vvp build/napel_model_run.vvp

build/napel_logic.vvp: rtl/napel_logic.sv | $(VENV)/ready
	mkdir -p build
	iverilog -g2012 -o $@ rtl/napel_logic.sv

build/napel_model_run.vvp: model/napel_model.sv model/napel_model_run.sv rtl/napel_logic.sv | $(VENV)/ready
	mkdir -p build
	iverilog -g2012 -o $@ model/napel_model.sv model/napel_model_run.sv rtl/napel_logic.sv

# Draw the front core pair from the kit's PCells (gdstk and KLayout)
layout: setup build/gds/core_front.gds

build/gds/core_front.gds: layout/core.py layout/pcell.py | $(VENV)/ready
	$(PYTHON) layout/core.py

# Record the phase edges that the gain bench replays, at every sign-off corner
edges: layout build/gain_edges.inc

build/gain_edges.inc: benches/gain_path.sp scripts/gain_edges.py $(wildcard circuits/*.spice) build/gds/core_front.gds | $(VENV)/ready
	@command -v $(SIGNOFF) >/dev/null || { echo "edges: the sign-off command $(SIGNOFF) is not on the PATH"; exit 1; }
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/gain_edges.py $@

# Run the logic bench around the model, the reset test and the measurement tests
test: logic
	$(PYTHON) benches/logic.py
	$(PYTHON) -m pytest -v tests

# Take the logic through the OpenROAD flow (needs FLOW_HOME and PDK_ROOT)
flow: setup
	$(PYTHON) flow/flow.py

# Convert a sine on transistors at one corner, with the drawn core extracted
sine: logic layout
	@command -v $(SIGNOFF) >/dev/null || { echo "sine: the sign-off command $(SIGNOFF) is not on the PATH"; exit 1; }
	bash scripts/sine.sh $(CORNER) $(CONVERSIONS) $(SIGNOFF)

# Run each block's shortest bench at the crossing corners (not part of CI)
crossings: logic layout
	bash scripts/crossings.sh

# Run the whole sign-off
check: logic layout edges
	$(SIGNOFF) run signoff/napel.toml
	$(SIGNOFF) run signoff/core.toml

clean:
	rm -rf build
