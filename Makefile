# Comla build and checks

PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := comla_drv comla_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := sparam drive idle func bias_step interstage loadpull device
CORNER ?= tt
JOBS ?= 8
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
LAYOUTS := $(CELLS:%=build/layout/%.gds)
FINGERS := $(CELLS:%=build/fingers/%.spice)
export KLAYOUT_PATH

.PHONY: all setup netlists test results signoff device overdrive plots crossings mismatch clean layout gds layout-png layout-check \
	model-params model-sweep model-spectrum flow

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

# Draw both stage cells from the kit's PCells, and extract them
layout: netlists $(LAYOUTS) $(FINGERS)

$(LAYOUTS) &: layout/core.py
	klayout -zz -r layout/core.py

# The drawing alone, without the extraction that refuses a layout which does
# not match its schematic
gds: $(LAYOUTS)

# Extract with Magic, then merge each MOS's parallel fingers into one device
# with ng fingers, as the schematic has it. The MD diodes alone come out as
# 720 fingers, which made every transient about five times slower. Magic's
# netlist goes to build/magic, since the sign-off configurations point the
# benches at the merged one.
$(FINGERS) &: $(LAYOUTS) $(NETLISTS) scripts/fingers.py signoff/comla_core.toml
	@mkdir -p build/magic
	sed '/^extracted = /d' signoff/comla_core.toml > build/magic/magic.toml
	signoff extract build/magic/magic.toml --out build/magic/logs --to build/magic
	for cell in $(CELLS); do python3 scripts/fingers.py build/magic/$$cell.spice build/fingers/$$cell.spice || exit 1; done

# Picture each drawn cell for the documents
layout-png: layout
	klayout -zz -r layout/picture.py

# DRC, LVS and extraction of the drawn core, and the metal ground of every substrate tie
layout-check: layout
	signoff run signoff/comla_core.toml --only drc,lvs,pex
	klayout -zz -r layout/ground_check.py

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
	python3 scripts/crossings.py sparam idle bias_step drive func --zero func --jobs $(JOBS)

# Run 16 fixed-seed mismatch samples of drive and bias_step, outside CI
mismatch: setup layout
	python3 scripts/mismatch.py

# Drive from the compression drive to 6 dB above it, for the maximum ratings
overdrive: setup layout
	signoff sim signoff/comla.toml overdrive --corner tt
	signoff sim signoff/comla.toml overdrive --corner fast_cold

# Fit the model at every corner into model/params. Each corner runs three
# ngspice transients at once, so MODEL_JOBS corners take three times as many
# cores. MODEL_CODES=01 10 fits the back-off sets, and MODEL_CORNERS=tt fits
# one corner.
MODEL_JOBS ?= 3
MODEL_CODES ?= 00
MODEL_CORNERS ?= tt slow_cold slow_hot fast_cold fast_hot
model-params: setup layout
	python3 model/params.py --jobs $(MODEL_JOBS) --bo $(MODEL_CODES) --corners $(MODEL_CORNERS)

# AM-AM sweep and carrier spectrum on the model alone, from model/params
model-sweep: setup
	python3 model/records.py sweep

model-spectrum: setup
	python3 model/records.py spectrum

clean:
	rm -rf build

# Draw the datasheet's curves from the extracted layout and the model
PLOTS := build/plots
plots: setup layout
	signoff sim signoff/comla.toml sparam --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j $(JOBS) --out $(PLOTS)/sparam
	python3 scripts/plots.py sparam $(PLOTS)/sparam/spec/sparam doc/sparam_corners.png \
		--label "extracted layout, signoff sim sparam"
	signoff sim signoff/comla.toml sweep --corner tt,slow_hot,fast_cold -j $(JOBS) --out $(PLOTS)/sweep
	python3 scripts/plots.py curves $(PLOTS)/sweep/spec/sweep doc/drive_curves.png \
		--label "extracted layout, signoff sim sweep, and model/params"
	signoff sim signoff/comla.toml loadpull --corner tt --out $(PLOTS)/loadpull
	python3 scripts/plots.py loadpull $(PLOTS)/loadpull/spec/loadpull/tt doc/loadpull.png \
		--label "extracted comla_out, signoff sim loadpull, tt"
	signoff sim signoff/comla.toml backoff --corner tt --out $(PLOTS)/backoff
	python3 scripts/plots.py backoff $(PLOTS)/backoff/spec/backoff/tt doc/backoff_pae.png --corner tt \
		--label "extracted layout, signoff sim backoff, and model/params"
	klayout -zz -r layout/picture.py

# Place and route the back-off controller on the stock flow and time it
flow:
	flow/run.sh
