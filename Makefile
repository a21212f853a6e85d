# ----------------------------------------------------------------------------
# Makefile: Pexdiv library build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON    := build/venv/bin/python
CELLS     := $(basename $(notdir $(wildcard layout/*.toml)))
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
TIMED     := scripts/timed
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT

.PHONY: all library gds lef check extracted width crosscheck prelayout hold-probe rules signoff test unit clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: library width
	$(TIMED) signoff signoff run signoff/pexdiv.toml
	$(TIMED) crosscheck $(PYTHON) -m pexdiv.handcalc

library: gds lef

test: unit
	$(MAKE) all

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(PYTHON): requirements.txt
	rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: layout/%.toml schematic/%.spice tech/sg13g2_rules.toml pexdiv/layout.py | $(PYTHON)
	$(TIMED) gds $(PYTHON) -m pexdiv.layout $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds pexdiv/lef.py | $(PYTHON)
	$(TIMED) lef $(PYTHON) -m pexdiv.lef $*

# Committed views against the ones built from source
check: library
	for cell in $(CELLS); do \
	  $(PYTHON) -m pexdiv.lef $$cell --compare lef/$$cell.lef || exit 1; \
	done

# The rule table is committed; this regenerates it from the kit
rules: | $(PYTHON)
	$(PYTHON) tech/measure_kit.py --pdk-root $(PDK_ROOT) --out tech/sg13g2_rules.toml

# Netlists with parasitics, as signoff simulates them
extracted: library
	signoff extract signoff/pexdiv.toml $(CELLS)

# The ring's period at typ and code 31 fixes the counter width before any
# block is built; the ring's CLK is loaded by the first cell
width: extracted | $(PYTHON)
	$(TIMED) width $(PYTHON) -m pexdiv.width --measure

# Bench figures of the last sign-off run against hand calculations
crosscheck: | $(PYTHON)
	$(PYTHON) -m pexdiv.handcalc

# Retention of each stored state at every corner and load, before and after layout
hold-probe: extracted
	for cell in $(CELLS); do \
	  $(PYTHON) -m pexdiv.prelayout $$cell --hold || exit 1; \
	  $(PYTHON) -m pexdiv.prelayout $$cell --hold --netlist $(CURDIR)/build/extracted/$$cell.spice || exit 1; \
	done

prelayout: | $(PYTHON)
	for cell in $(CELLS); do $(TIMED) prelayout $(PYTHON) -m pexdiv.prelayout $$cell || exit 1; done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: | $(PYTHON)
	$(TIMED) unit $(PYTHON) -m pytest tests -q -p no:cacheprovider

signoff: library
	$(TIMED) signoff signoff run signoff/pexdiv.toml

clean:
	rm -rf build/gds build/lef build/signoff build/prelayout build/extracted build/drc build/bench \
	       build/ring build/handcalc
