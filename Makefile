# Comla build and checks

PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := comla_drv comla_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := sparam drive idle func bias_step interstage loadpull device
CORNER ?= tt
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
LAYOUTS := $(CELLS:%=build/layout/%.gds)
export KLAYOUT_PATH

.PHONY: all setup netlists test results signoff device overdrive plots crossings mismatch clean layout layout-png layout-check

all: netlists

# Install the Python packages that the scripts and tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Netlist the leaf cells with the kit's xschemrc
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# Draw both stage cells from the kit's PCells
layout: netlists $(LAYOUTS)

$(LAYOUTS) &: layout/core.py
	klayout -zz -r layout/core.py

# Picture each drawn cell for the documents
layout-png: layout
	klayout -zz -r layout/picture.py

# DRC, LVS and extraction of the drawn core
layout-check: layout
	signoff run signoff/comla_core.toml --only drc,lvs,pex

test: setup
	python3 -m pytest -q tests

# Run every bench at one corner and print the results table
results: setup layout
	python3 scripts/results.py --corner $(CORNER) $(BENCHES)

signoff: setup layout
	signoff run signoff/comla.toml
	signoff run signoff/comla_core.toml

# Size the output emitter from one npn13G2 emitter
device:
	signoff sim signoff/comla.toml device --corner tt
	signoff sim signoff/comla.toml device --corner slow_cold

# Run the short benches at the crossings of the ranges, outside CI
crossings: setup layout
	python3 scripts/crossings.py sparam idle bias_step drive func --zero func

# Run 16 fixed-seed mismatch samples of drive and bias_step, outside CI
mismatch: setup layout
	python3 scripts/mismatch.py

# Drive from the compression drive to 6 dB above it, for the maximum ratings
overdrive: setup layout
	signoff sim signoff/comla.toml overdrive --corner tt
	signoff sim signoff/comla.toml overdrive --corner fast_cold

clean:
	rm -rf build

# Plot the tt S-parameters for the README
plots: setup layout
	signoff sim signoff/comla.toml sparam --corner tt
	python3 scripts/plots.py build/signoff/comla.sim.sparam/spec/sparam/tt doc/sparam_tt.png \
		--label "schematic, signoff sim sparam at tt"
