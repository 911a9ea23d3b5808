# ENABIS build and verification

PYTHON   ?= python3
YOSYS    ?= yosys
SIGNOFF  ?= signoff
CONFIG   := signoff/enabis.toml
COLUMN_CONFIG := signoff/enabis_column.toml
# A macro run holds about 3 GB, and five at once leave room on the 24 GB machine for the smaller
# benches beside them
JOBS     ?= 5

RNG      ?= N
CORNER   ?= tt
TEMP     ?=
rng_value := $(if $(filter L l 1,$(RNG)),1,0)
temp_at   := $(if $(TEMP),--at temp=$(TEMP))
margin_at := $(if $(filter 1,$(rng_value)),--at vdd=1.30 --at rng=1,--at vdd=1.62 --at rng=0)

MACRO    := build/macro/enabis_macro.spice
METERED  := build/macro/enabis_macro_metered.spice
SEQUENCER_V     := build/macro/enabis_sequencer.v
SEQUENCER_SPICE := build/macro/enabis_sequencer.spice
GDS      := build/gds/enabis_column.gds

.PHONY: all tables sizes macro layout gdstk sim margins model check test clean

all: macro

# Device tables and the sizes drawn from them
tables:
	$(PYTHON) scripts/tables.py --out build/tables

sizes: tables
	$(PYTHON) scripts/sizes.py build/tables

# Sequencer synthesis and the macro netlist
$(SEQUENCER_V): rtl/enabis_sequencer.sv scripts/synth_sequencer.ys
	mkdir -p build/macro
	TMPDIR=/tmp $(YOSYS) -q -s scripts/synth_sequencer.ys

# every kit cell of the sequencer must be one that signoff simulates as extracted
$(SEQUENCER_SPICE): $(SEQUENCER_V) scripts/netlist_to_spice.py $(CONFIG)
	$(PYTHON) scripts/netlist_to_spice.py $(SEQUENCER_V) $@ --extracted $(CONFIG)

$(MACRO): $(SEQUENCER_SPICE) scripts/make_macro.py $(wildcard cells/*.spice)
	$(PYTHON) scripts/make_macro.py $@

# the energy bench's copy, with the sequencer's supply on its own meter
$(METERED): $(SEQUENCER_SPICE) scripts/make_macro.py $(wildcard cells/*.spice)
	$(PYTHON) scripts/make_macro.py --sequencer-meter $@

macro: $(MACRO) $(METERED)

# Drawn column and its own sign-off
# gdstk comes from PyPI, into the Python that make runs. The variable lets pip install into a
# distribution's own Python too, which refuses it otherwise.
gdstk:
	@$(PYTHON) -c "import gdstk" 2>/dev/null || \
	    PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install --quiet gdstk

$(GDS): $(wildcard layout/*.py) | gdstk
	mkdir -p build/gds
	$(PYTHON) layout/enabis_column.py $@

layout: $(GDS)
	$(SIGNOFF) run $(COLUMN_CONFIG)

# Pattern on the whole macro at one corner
sim: macro
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER) --at rng=$(rng_value) $(temp_at)

# Cell and sense amplifier margins with fixed-seed mismatch
margins:
	$(SIGNOFF) sim $(CONFIG) snm --corner $(CORNER) --at vdd=1.30 $(temp_at) --samples 30
	$(SIGNOFF) sim $(CONFIG) write_margin --corner $(CORNER) $(margin_at) --at temp=$(or $(TEMP),0) --samples 30
	$(SIGNOFF) sim $(CONFIG) sense_offset --corner $(CORNER) --at rng=$(rng_value) --samples 30

# Model fitted from this corner's block runs and read against the transistors; the fit, the
# model's run and the block decks stay in build/model/
model: macro $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --at rng=$(rng_value) $(temp_at) -j 1 \
	    --out build/model/$(CORNER)_$(RNG)$(if $(TEMP),_$(TEMP)C)

# Sequencer's logic bench around the model and its reset test, in Icarus
.PHONY: logic
logic:
	$(PYTHON) scripts/logic_bench.py --out build/logic

# Sequencer through the stock OpenROAD flow, routed and timed at both ranges' corners
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow

# Write energy split into the macro's parts, on the extracted column at tt in N. The energy row may
# miss, so signoff's exit status is reported and the split runs on whatever run it left.
ENERGY_RUN := build/signoff/enabis.sim.energy/spec/energy/tt_rng_0.0
.PHONY: energy-split
energy-split: macro $(GDS)
	rm -rf build/signoff/enabis.sim.energy
	$(SIGNOFF) sim $(CONFIG) energy --corner tt --at rng=0 || echo "energy-split: signoff reports the energy row as missed"
	$(PYTHON) scripts/energy_split.py $(ENERGY_RUN) --out build/energy

# Shortest bench of each block once at the crossing corners, outside CI
crossings: macro
	$(PYTHON) scripts/crossings.py

# Datasheet and its plots from a whole sign-off run, e.g. RUN_NAME="CI run of commit abc1234".
# matplotlib and rst2pdf come from PyPI, the way gdstk does.
RUN      ?= build/signoff
RUN_NAME ?=
.PHONY: datasheet
datasheet: $(SEQUENCER_V)
	@test -n "$(RUN_NAME)" || { echo "datasheet: RUN_NAME is empty; name the run, e.g. RUN_NAME=\"CI run of commit abc1234\""; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install --quiet matplotlib
	@$(PYTHON) -c "import rst2pdf" 2>/dev/null || \
	    PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install --quiet rst2pdf
	$(PYTHON) scripts/datasheet.py --run $(RUN)/enabis --column-run $(RUN)/enabis_column --name "$(RUN_NAME)"
	mkdir -p build/datasheet
	$(PYTHON) -m rst2pdf.createpdf doc/datasheet.rst -o build/datasheet/datasheet.pdf

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# Both configurations run even when the first fails, so CI shows every open item.
check: macro test $(GDS)
	status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	$(SIGNOFF) run $(COLUMN_CONFIG) -j $(JOBS) || status=1; \
	exit $$status

clean:
	rm -rf build
