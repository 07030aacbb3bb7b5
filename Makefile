PDK ?= sky130A

# Kit set-up
ifeq ($(origin PDK_ROOT),undefined)
$(error PDK_ROOT is not set: set it to the folder that holds $(PDK), for example make PDK_ROOT=/opt/pdk)
endif
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is empty: set it to the folder that holds $(PDK), for example make PDK_ROOT=/opt/pdk)
endif
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_PLATFORM = $(FLOW_HOME)/platforms/sky130hd
HD_TRACKS = $(HD_PLATFORM)/make_tracks.tcl
HD_PDN = $(HD_PLATFORM)/pdn.tcl
HD_TECH_LEF = $(HD_PLATFORM)/lef/sky130_fd_sc_hd.tlef
HD_CELL_LEF = $(HD_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
HD_GDS = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# Every tool call gets a HOME of its own under build/, because xschem and
# Magic fail in odd ways with an empty or unset one.
export HOME := $(CURDIR)/build/home
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

# Cell lists
# Make reads them with the system Python, because .venv may not exist yet
# when this file is parsed.
TEMPLATES := sc8 sc16
$(foreach template,$(TEMPLATES),\
  $(eval CELLS_$(template) := $(shell python3 -m stiltra cells signoff/$(template).toml || echo FAILED)))
$(foreach template,$(TEMPLATES),\
  $(if $(filter FAILED,$(CELLS_$(template))),\
    $(error the cell list of signoff/$(template).toml can't be read; the line above says why)))

# Views of every listed cell
views_of = $(foreach template,$(TEMPLATES),$(CELLS_$(template):%=build/$(1)/$(template)/%.$(2)))
MAG := $(call views_of,mag,mag)
SCHEMATIC := $(call views_of,schematic,spice)
LEF := $(call views_of,lef,lef)
VERILOG := $(call views_of,verilog,v)

# Retargeter sources off the cell list
# They are drawn but have no schematic, LEF or model, and the sign-off does
# not judge them. The sc8 filler would equal the kit's fill_1 in every layer
# that 'original' compares, so sc8 rows take the kit's fillers (README, The
# sc8 filler).
SOURCES_sc8 := stiltra_sc8__fill_1
SOURCE_MAG := $(foreach template,$(TEMPLATES),$(SOURCES_$(template):%=build/mag/$(template)/%.mag))

MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC) </dev/null
# Every module, subpackages included, so that a fault patch to any of them
# remakes the cell it targets (design review R20)
STILTRA := $(sort $(shell find stiltra -name '*.py'))

# Python packages
# The copy of requirements.txt in .venv marks the install, because
# .venv/bin/python is a link that carries the system Python's time.
PYTHON := .venv/bin/python
VENV := .venv/requirements.txt

.PHONY: all cells views venv test pytest signoff clean block-sc8
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# sc16 site and tracks
SC16_PLATFORM := build/lef/sc16/stiltra16_site.lef build/flow/sc16/tracks.tcl

# sc8 block netlist, also a committed view
BLOCK_NETLIST_sc8 := build/verilog/blocks/stiltra_sc8_block.v

all: cells $(SOURCE_MAG) $(LEF) $(VERILOG) $(SC16_PLATFORM) block-sc8

cells: $(MAG) $(SCHEMATIC)

venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	cp requirements.txt $@

# Template numbers for the drawing scripts
build/template/%.tcl: templates/%.toml rules/sky130.toml $(STILTRA) | $(VENV)
	$(PYTHON) -m stiltra template-tcl $< -o $@

# Drawing of TEMPLATE/CELL
build/mag/%.mag: cells/%.tcl cells/draw.tcl cells/magic_draw.tcl build/template/$$(*D).tcl $(MAGICRC)
	@mkdir -p $(@D) $(HOME)
	rm -f $@
	TEMPLATE_TCL=build/template/$(*D).tcl CELL_TCL=$< OUT=$@ $(MAGIC) cells/magic_draw.tcl > build/mag/$*.draw.log 2>&1 \
		|| { tail -20 build/mag/$*.draw.log; exit 1; }
	@test -s $@ || { echo "draw: Magic wrote no $@"; exit 1; }

# Sources of the sc16 cells
# The cell list and [retarget.cells] of the template must name the same cells.
RETARGET_PAIRS := $(shell python3 -m stiltra retarget-sources signoff/sc16.toml --template templates/sc16.toml \
	|| echo FAILED)
ifneq ($(filter FAILED,$(RETARGET_PAIRS)),)
$(error the sc16 cells of signoff/sc16.toml can't be paired with their sources in templates/sc16.toml; the lines above say why)
endif
$(foreach pair,$(RETARGET_PAIRS),$(eval SOURCE_OF_$(word 1,$(subst :, ,$(pair))) := $(word 2,$(subst :, ,$(pair)))))
source_netlist = $(if $(filter $(SOURCE_OF_$(1)),$(SOURCES_sc8)),,build/schematic/sc8/$(SOURCE_OF_$(1)).spice)
RETARGETED := $(CELLS_sc16:%=build/mag/sc16/%.mag)

# Retargeting
# The rule reads exactly the source layout, both netlists, both templates and
# the rule table (design review R5). A source with no device has no netlist.
$(RETARGETED): build/mag/sc16/%.mag: build/mag/sc8/$$(SOURCE_OF_$$*).mag $$(call source_netlist,$$*) \
		build/schematic/sc16/%.spice templates/sc8.toml templates/sc16.toml rules/sky130.toml $(STILTRA) \
		$(MAGICRC) | $(VENV)
	@mkdir -p $(HOME)
	$(PYTHON) -m stiltra retarget $< --template templates/sc16.toml --out build/mag/sc16/ --json build/retarget/ \
		$(addprefix --source-schematic ,$(call source_netlist,$*)) --target-schematic build/schematic/sc16/$*.spice

.PHONY: retarget
retarget: $(RETARGETED)

# Netlist
build/schematic/%.spice: schematics/%.sch schematics/%.sym schematics/netlist.sh $(XSCHEMRC)
	schematics/netlist.sh $< $@

# Abstract, headed by its generator
build/lef/%.lef: build/mag/%.mag cells/magic_lef.tcl $(MAGICRC)
	@mkdir -p $(@D) $(HOME)
	MAG_FILE=$< OUT=$@.raw $(MAGIC) cells/magic_lef.tcl > $@.log 2>&1 || { tail -20 $@.log; exit 1; }
	{ echo "# Generated by Magic's lef write from $< (cells/magic_lef.tcl); do not edit"; cat $@.raw; } > $@
	rm -f $@.raw

# Functional model
build/verilog/%.v: cells/$$(*D)/functions.toml signoff/$$(*D).toml build/schematic/%.spice $(STILTRA) | $(VENV)
	$(PYTHON) -m stiltra verilog $(*F) --functions cells/$(*D)/functions.toml --library signoff/$(*D).toml \
		--netlist build/schematic/$*.spice -o $@

# Site, and tracks on sky130hd's pitches
build/lef/sc16/stiltra16_site.lef: templates/sc16.toml rules/sky130.toml $(STILTRA) | $(VENV)
	$(PYTHON) -m stiltra site-lef $< -o $@

build/flow/sc16/tracks.tcl: templates/sc16.toml rules/sky130.toml $(HD_TRACKS) $(STILTRA) | $(VENV)
	$(PYTHON) -m stiltra tracks $< --platform-tracks $(HD_TRACKS) -o $@

# Routed sc8 block
BLOCK_sc8 := build/blocks/sc8

# OpenROAD threads from make -jN, at most the cores
CORES := $(shell nproc)
JOBS := $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
THREADS := $(shell echo $$(( $(or $(JOBS),$(CORES)) < $(CORES) ? $(or $(JOBS),$(CORES)) : $(CORES) )))
block-sc8: $(BLOCK_sc8)/final.gds $(BLOCK_sc8)/figures.json

# Netlist and cell file from the cell list
$(BLOCK_NETLIST_sc8) $(BLOCK_sc8)/cells.tcl &: signoff/sc8.toml $(CELLS_sc8:%=build/lef/sc8/%.lef) $(STILTRA) | $(VENV)
	$(PYTHON) -m stiltra block signoff/sc8.toml -o $(BLOCK_NETLIST_sc8) --flow-tcl $(BLOCK_sc8)/cells.tcl

# Place and route
$(BLOCK_sc8)/final.def $(BLOCK_sc8)/final.odb $(BLOCK_sc8)/flow.log &: flow/sc8/block.tcl $(BLOCK_NETLIST_sc8) \
		$(BLOCK_sc8)/cells.tcl $(CELLS_sc8:%=build/lef/sc8/%.lef) $(HD_TECH_LEF) $(HD_CELL_LEF) $(HD_TRACKS) $(HD_PDN)
	@mkdir -p $(BLOCK_sc8)
	rm -f $(BLOCK_sc8)/final.def $(BLOCK_sc8)/final.odb
	TECH_LEF=$(HD_TECH_LEF) KIT_LEF=$(HD_CELL_LEF) TRACKS=$(HD_TRACKS) PDN=$(HD_PDN) \
	BLOCK_CELLS=$(BLOCK_sc8)/cells.tcl BLOCK_NETLIST=$(BLOCK_NETLIST_sc8) OUT=$(BLOCK_sc8) THREADS=$(THREADS) \
		openroad -exit -no_init flow/sc8/block.tcl > $(BLOCK_sc8)/flow.log 2>&1 \
		|| { tail -20 $(BLOCK_sc8)/flow.log; rm -f $(BLOCK_sc8)/final.def $(BLOCK_sc8)/final.odb; exit 1; }
	@test -s $(BLOCK_sc8)/final.def && test -s $(BLOCK_sc8)/final.odb \
		|| { echo "block-sc8: OpenROAD wrote no final.def or final.odb; see $(BLOCK_sc8)/flow.log"; exit 1; }

# Block GDS
$(BLOCK_sc8)/final.gds: flow/sc8/block_gds.tcl $(BLOCK_sc8)/final.def $(BLOCK_sc8)/cells.tcl \
		$(CELLS_sc8:%=build/mag/sc8/%.mag) $(HD_TECH_LEF) $(HD_GDS) $(MAGICRC)
	@mkdir -p $(HOME)
	rm -f $@
	BLOCK_CELLS=$(BLOCK_sc8)/cells.tcl TECH_LEF=$(HD_TECH_LEF) KIT_GDS=$(HD_GDS) DEF=$(BLOCK_sc8)/final.def OUT=$@ \
		$(MAGIC) flow/sc8/block_gds.tcl > $(BLOCK_sc8)/gds.log 2>&1 || { tail -20 $(BLOCK_sc8)/gds.log; exit 1; }
	@test -s $@ || { echo "block-sc8: Magic wrote no $@; see $(BLOCK_sc8)/gds.log"; exit 1; }

# Figures of doc/results/blocks.md
$(BLOCK_sc8)/figures.json: $(BLOCK_sc8)/final.def $(BLOCK_sc8)/flow.log $(HD_TECH_LEF) $(HD_CELL_LEF) \
		$(CELLS_sc8:%=build/lef/sc8/%.lef) $(STILTRA) | $(VENV)
	$(PYTHON) -m stiltra block-figures --def $(BLOCK_sc8)/final.def --log $(BLOCK_sc8)/flow.log \
		--lef $(HD_TECH_LEF) $(HD_CELL_LEF) $(CELLS_sc8:%=build/lef/sc8/%.lef) -o $@

# Files that no rule makes
# Each stops the build with the file it missed and what to do, instead of
# Make's bare "No rule to make target". A missing cell file names the nearest
# listed or present cell of its template too, for a typo in the list.
sentence = $(if $(1),. $(1))
typo_hint = $(call sentence,$(shell python3 -m stiltra typo-hint $(1) $(2) --kind "$(strip $(3))"))
schematic_hint = $(call typo_hint,$(*F),$(CELLS_$(*D)) $(basename $(notdir $(wildcard schematics/$(*D)/*.sch))),\
	listed cell or schematic)
drawing_hint = $(call typo_hint,$(*F),$(CELLS_$(*D)) $(basename $(notdir $(wildcard cells/$(*D)/*.tcl))),\
	listed or drawn cell)
$(MAGICRC) $(XSCHEMRC):
	@echo "make: the kit set-up file $@ is missing; PDK_ROOT ($(PDK_ROOT)) must hold $(PDK) with its libs.tech" >&2; exit 1
$(HD_TRACKS) $(HD_PDN) $(HD_TECH_LEF) $(HD_CELL_LEF):
	@echo "make: the platform file $@ is missing; FLOW_HOME ($(FLOW_HOME)) must be OpenROAD-flow-scripts' flow folder with platforms/sky130hd" >&2; exit 1
$(HD_GDS):
	@echo "make: the kit's cell layout $@ is missing; PDK_ROOT ($(PDK_ROOT)) must hold $(PDK) with sky130_fd_sc_hd in libs.ref" >&2; exit 1
schematics/%.sch schematics/%.sym:
	@echo "make: $@ is missing; every listed cell needs its xschem schematic and symbol (README, Adding a cell)$(schematic_hint)" >&2; exit 1
cells/%.tcl:
	@echo "make: $@ is missing; every listed cell of a drawn template needs its drawing script (README, Adding a cell)$(drawing_hint)" >&2; exit 1
cells/%/functions.toml:
	@echo "make: $@ is missing; it holds the output functions of the template's cells" >&2; exit 1

# Committed views
views: $(LEF) $(VERILOG) $(SC16_PLATFORM) $(BLOCK_NETLIST_sc8)
	@for file in $^; do \
		committed=$${file#build/}; mkdir -p $$(dirname $$committed); cp $$file $$committed; \
	done

# sc16 rail study
RAIL_MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
RAIL_RESISTORS := $(PDK_ROOT)/$(PDK)/libs.tech/combined/continuous/models_resistors.spice
RAIL_TECHLEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef
RAIL_PDN := $(HD_PDN)

.PHONY: rail-study
rail-study: doc/results/rail.md

doc/results/rail.md: bench/rail.py bench/rail.toml bench/rail_stage.sp templates/sc16.toml rules/sky130.toml $(STILTRA) \
		$(RAIL_MODELS) $(RAIL_RESISTORS) $(RAIL_TECHLEF) $(RAIL_PDN) | $(VENV)
	$(PYTHON) bench/rail.py --study bench/rail.toml --template templates/sc16.toml --rules rules/sky130.toml \
		--models $(RAIL_MODELS) --resistors $(RAIL_RESISTORS) --techlef $(RAIL_TECHLEF) --pdn $(RAIL_PDN) \
		--out build/rail --report $@

# Pin access of the committed LEF
COMMITTED_LEF = $(patsubst build/%,%,$(LEF))

.PHONY: pin-access
pin-access: doc/results/pin_access.md

doc/results/pin_access.md: $(COMMITTED_LEF) $(HD_TECH_LEF) $(HD_TRACKS) $(STILTRA)
	python3 -m stiltra pin-access $(COMMITTED_LEF) --techlef $(HD_TECH_LEF) --tracks $(HD_TRACKS) --report $@

pytest: | $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: all
	set -e; for template in $(TEMPLATES); do signoff run signoff/$$template.toml; done

test: pytest signoff

# Extracted netlists for our benches
template_of = $(word 2,$(subst _, ,$(1)))
build/extracted/%.spice: build/mag/$$(call template_of,$$*)/%.mag build/schematic/$$(call template_of,$$*)/%.spice \
		signoff/$$(call template_of,$$*).toml
	signoff extract signoff/$(call template_of,$*).toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# fatg_1 carry chain (second review case 1)
CHAIN_NETLIST := build/extracted/stiltra_sc8__fatg_1.spice
CHAIN_CELL := stiltra_sc8__fatg_1
CHAIN_MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

.PHONY: chain-fatg
chain-fatg: doc/results/chain.md

doc/results/chain.md: bench/carry_chain.py $(CHAIN_NETLIST) $(CHAIN_MODELS)
	python3 bench/carry_chain.py --netlist $(CHAIN_NETLIST) --cell $(CHAIN_CELL) \
		--models $(CHAIN_MODELS) --out build/chain --report $@

clean:
	rm -rf build

# Widths and retarget times
# widths.md reads build/retarget/CELL.json, which the retarget rule writes
# along with each sc16 .mag, so the rule depends on the .mag files.
RETARGET_TIMES := build/retarget/times.json

.PHONY: widths retarget-times
widths: doc/results/widths.md

doc/results/widths.md: signoff/sc16.toml templates/sc16.toml templates/sc8.toml $(CELLS_sc16:%=build/mag/sc16/%.mag) \
		$(HD_CELL_LEF) $(wildcard $(RETARGET_TIMES)) $(STILTRA)
	python3 -m stiltra widths signoff/sc16.toml --template templates/sc16.toml --retarget build/retarget \
		--kit-lef $(HD_CELL_LEF) $(if $(wildcard $(RETARGET_TIMES)),--times $(RETARGET_TIMES)) --report $@

retarget-times:
	python3 bench/retarget_times.py signoff/sc16.toml --out $(RETARGET_TIMES) --copies build/bench/retarget
