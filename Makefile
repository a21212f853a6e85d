# ----------------------------------------------------------------------------
# Makefile: Pexdiv library build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON    := build/venv/bin/python
CELLS     := $(basename $(notdir $(wildcard layout/*.toml)))
SYNTH     := $(wildcard pexdiv/synth/*.py)
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
TIMED     := scripts/timed
CORNERS   := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C fast_1p32V_125C
LIBS      := $(CORNERS:%=build/lib/pexdiv_%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
CHARACTER := $(wildcard pexdiv/char/*.py) pexdiv/ngspice.py pexdiv/waves.py
STUDIED   := $(CELLS) sg13g2_dfrbp_1
RING      := $(CORNERS:%=build/ring/%.toml)
JOBS      ?= $(shell nproc)
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
TILE      := $(CURDIR)/build/block/tile
export PDK_ROOT

# Cell and corner jobs run side by side, each ngspice run on one thread
MAKEFLAGS += --jobs=$(JOBS)

.PHONY: all library gds lef check extracted width crosscheck prelayout hold-probe rules signoff test unit clean \
        characterisation liberty verilog views study synth route tile tile-timing ring-tops fmin

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: library synth ring-tops width liberty verilog tile tile-timing build/extracted/sg13g2_dfrbp_1.spice
	$(TIMED) signoff signoff run signoff/pexdiv.toml
	$(TIMED) bench-cost $(PYTHON) -m pexdiv.benchcost
	$(TIMED) crosscheck $(PYTHON) -m pexdiv.handcalc
	$(TIMED) limits-check $(PYTHON) -m pexdiv.char.crosscheck $(CELLS)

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

build/gds/%.gds: build/synth/%/layout.toml schematic/%.spice tech/sg13g2_rules.toml pexdiv/layout.py | $(PYTHON)
	$(TIMED) gds $(PYTHON) -m pexdiv.layout $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds pexdiv/lef.py | $(PYTHON)
	$(TIMED) lef $(PYTHON) -m pexdiv.lef $*

# ----------------------------------------------------------------------------
# Characterisation and timing views
# ----------------------------------------------------------------------------
# The largest working clock slew of every corner comes first, because the
# slew index of every corner ends at the worst of them less a margin.

define CELL_CORNER
build/char/$(1)/$(2)/limits.json: build/extracted/$(1).spice $(CHARACTER) | $(PYTHON)
	$$(TIMED) limits $$(PYTHON) -m pexdiv.char limits $(1) $(2)

build/char/$(1)/$(2)/tables.json: $(CORNERS:%=build/char/$(1)/%/limits.json)
	$$(TIMED) tables $$(PYTHON) -m pexdiv.char tables $(1) $(2)

build/char/$(1)/$(2)/toggle.json: build/extracted/$(1).spice $(CHARACTER) bench/ring_source.spice | $(PYTHON)
	$$(TIMED) toggle $$(PYTHON) -m pexdiv.char.toggle $(1) $(2)
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call CELL_CORNER,$(cell),$(corner)))))

characterisation: $(foreach cell,$(CELLS),$(CORNERS:%=build/char/$(cell)/%/tables.json))

liberty: $(LIBS)

build/lib/pexdiv_%.lib: $(foreach cell,$(CELLS),build/char/$(cell)/%/tables.json) pexdiv/liberty.py $(CELLS:%=lef/%.lef)
	$(PYTHON) -m pexdiv.liberty $* $(CELLS)

verilog: $(VERILOG)

build/verilog/%.v: verilog/%.v build/lib/pexdiv_typ_1p20V_25C.lib pexdiv/verilog.py | $(PYTHON)
	$(PYTHON) -m pexdiv.verilog $* --liberty build/lib/pexdiv_typ_1p20V_25C.lib

# Freshly built LEF, Liberty and Verilog over the committed views
views: library liberty verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Maximum toggle rate of each cell and of the kit's flip-flop wired as a
# toggle, for the study table; not part of the main job
build/extracted/sg13g2_dfrbp_1.spice:
	signoff extract signoff/pexdiv.toml sg13g2_dfrbp_1

build/char/sg13g2_dfrbp_1/%/toggle.json: build/extracted/sg13g2_dfrbp_1.spice $(CHARACTER) bench/ring_source.spice | $(PYTHON)
	$(TIMED) toggle $(PYTHON) -m pexdiv.char.toggle sg13g2_dfrbp_1 $*

study: $(foreach cell,$(STUDIED),$(CORNERS:%=build/char/$(cell)/%/toggle.json))
	$(PYTHON) -m pexdiv.char.toggle --table $(STUDIED) --run "\`make study\` at commit $$(git rev-parse --short HEAD)"

# Committed views against the ones built from source, and each placement
# against the rules without a solver
check: library synth route
	for cell in $(CELLS); do \
	  $(PYTHON) -m pexdiv.lef $$cell --compare lef/$$cell.lef || exit 1; \
	done
	$(PYTHON) -m pexdiv.placement_check $(CELLS:%=build/synth/%/layout.toml)
	$(PYTHON) -m pexdiv.placement_check --exact $(CELLS:%=build/synth/%/euler.toml) $(CELLS:%=build/synth/%/cpsat.toml)

# Folded fingers placed by the Euler baseline and by CP-SAT, with their widths
synth: $(CELLS:%=build/synth/%/report.json)

build/synth/%/report.json: schematic/%.spice tech/sg13g2_rules.toml $(SYNTH) | $(PYTHON)
	$(TIMED) synth $(PYTHON) -m pexdiv.synth $*

# Each cell's layout description: the routable CP-SAT placement, routed by
# z3 with the designer's hints in layout/
route: $(CELLS:%=build/synth/%/layout.toml)

build/synth/%/layout.toml: layout/%.toml schematic/%.spice tech/sg13g2_rules.toml $(SYNTH) | $(PYTHON)
	$(TIMED) route $(PYTHON) -m pexdiv.synth $* --route

# ----------------------------------------------------------------------------
# Routed tile
# ----------------------------------------------------------------------------
# ORFS places and routes block/tile with the committed LEF and Liberty and
# the GDS of this build. Its work folders lie under build/block/tile/flow.
# MAKEFLAGS is cleared so that the flow's make runs its steps one by one.

block/tile/tile.v: signoff/pexdiv.toml pexdiv/tile.py | $(PYTHON)
	$(PYTHON) -m pexdiv.tile

tile: $(TILE)/6_final.gds

$(TILE)/6_final.gds: block/tile/tile.v block/tile/config.mk block/tile/constraint.sdc block/tile/keep.tcl block/tile/supplies.tcl \
                     $(GDS) $(wildcard lef/*.lef) $(wildcard lib/*.lib) | width
	$(PYTHON) -m pexdiv.tile --check
	rm -rf $(TILE)/flow
	mkdir -p $(TILE)/flow
	MAKEFLAGS= $(TIMED) tile $(MAKE) -C $(TILE)/flow -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/tile/config.mk WORK_HOME=$(TILE)/flow NUM_CORES=$(JOBS) \
	  > $(TILE)/flow.log 2>&1 || { tail -40 $(TILE)/flow.log; exit 1; }
	cp $(TILE)/flow/results/ihp-sg13g2/tile/base/6_final.odb $(TILE)/flow/results/ihp-sg13g2/tile/base/6_final.gds $(TILE)/

# OpenSTA's figures at typ and slow, written to block/tile/timing.rst
tile-timing: tile | $(PYTHON)
	$(TIMED) tile-timing $(PYTHON) -m pexdiv.tile_timing --run "\`make tile-timing\` at commit $$(git rev-parse --short HEAD)"

# The rule table is committed; this regenerates it from the kit
rules: | $(PYTHON)
	$(PYTHON) tech/measure_kit.py --pdk-root $(PDK_ROOT) --out tech/sg13g2_rules.toml

# Netlists with parasitics, as signoff simulates them
extracted: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds schematic/%.spice
	signoff extract signoff/pexdiv.toml $*

# The ring's rates at each corner, which every toggle bench reads, and its
# period at typ and code 31, which fixes the counter width before any block
# is built
ring-tops: $(RING)

build/ring/%.toml: bench/ring_source.spice pexdiv/ring.py pexdiv/tops.py | $(PYTHON)
	$(TIMED) ring-tops $(PYTHON) -m pexdiv.tops $*

width: build/ring/typ_1p20V_25C.toml | $(PYTHON)
	$(TIMED) width $(PYTHON) -m pexdiv.width --measure

# Minimum rate of each dynamic cell at the rows' corners and loads, searched
# outside the main job; the fmin bench of sign-off confirms what it writes
fmin: extracted ring-tops | $(PYTHON)
	$(TIMED) fmin $(PYTHON) -m pexdiv.fminrecord $(CELLS) --jobs $(JOBS) \
	  --run "\`make fmin\` at commit $$(git rev-parse --short HEAD)"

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
	       build/char build/lib build/verilog build/synth \
	       build/ring build/handcalc
