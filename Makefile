PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= ihp-sg13g2
export PDK

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON_EXE ?= python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_CELLS := sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_inv_1 sg13g2_tiehi
TECH_LEF := $(KIT)/lef/sg13g2_tech.lef
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := $(CURDIR)/build

CELLS := $(or $(shell tclsh char/liberty.tcl -cells),$(error the cells of signoff/sicle.toml [library] could not be read))
GENERATOR := generator/template.tcl generator/topology.tcl generator/gates.tcl generator/place.tcl generator/route.tcl generator/draw.tcl

# every blocks/NAME.tcl is a block
BLOCKS := $(patsubst blocks/%.tcl,%,$(wildcard blocks/*.tcl))

# cells with an output are timed; the others are physical only
TIMED := $(or $(shell tclsh char/liberty.tcl -timed),$(error the timed cells of signoff/sicle.toml [library] could not be read))
# the corners of signoff/sicle.limits.toml and their Liberty libraries, in the same order
CORNERS := $(or $(shell tclsh generator/corners.tcl -names),$(error the corners of signoff/sicle.limits.toml could not be read))
LIBRARY_NAMES := $(or $(shell tclsh generator/corners.tcl -libraries),$(error the Liberty names of the corners could not be read))
CHAR := char/ngspice.tcl char/files.tcl char/index.tcl generator/template.tcl generator/limits.tcl generator/corners.tcl signoff/sicle.limits.toml

TABLES := $(CELLS:%=build/char/%.table)
UDPS := $(CELLS:%=build/verilog/udp/%.v)
EXTRACTED := $(TIMED:%=build/extracted/%.spice)
LIBS := $(LIBRARY_NAMES:%=build/lib/%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/SicleSite.lef

.PHONY: all cdl layout tables extracted arcs liberty models study blocks views decks mutex_compare check test signoff pending variants clean

all: cdl layout tables liberty models study blocks

cdl: $(CDL) build/cdl/ring5.cdl build/cdl/ring5_kit.cdl

layout: $(GDS) build/lef/SicleSite.lef

build/cdl/%.cdl: cells/%.tcl generator/cdl.tcl $(GENERATOR)
	tclsh generator/cdl.tcl build/cdl $<

# blocks signed off as cells of their own
build/cdl/ring5.cdl: blocks/ring5.v generator/cdl.tcl flow/netlist.tcl $(GENERATOR) $(CELLS:%=cells/%.tcl)
	tclsh generator/cdl.tcl -block build/cdl $<

build/cdl/ring5_kit.cdl: blocks/ring5_kit.v generator/cdl.tcl flow/netlist.tcl
	tclsh generator/cdl.tcl -block build/cdl $< -library $(KIT)/cdl/sg13g2_stdcell.cdl

# one Magic run and run folder per cell, so that make -j keeps them apart
build/gds/%.gds: cells/%.tcl generator/layout.tcl $(GENERATOR)
	mkdir -p build/run/$*
	cd build/run/$* && SICLE_CELLS=$(CURDIR)/$< SICLE_BUILD=$(BUILD) $(MAGIC) $(CURDIR)/generator/layout.tcl > layout.log 2>&1 \
		|| { cat layout.log; exit 1; }
	@test -f build/lef/$*.lef && test -f build/ext/$*.spice

build/lef/SicleSite.lef: $(GDS)
$(CELLS:%=build/lef/%.lef): build/lef/%.lef: build/gds/%.gds

# function tables and UDPs come from the generator's own extraction, so a layout that
# fails LVS still reaches the Verilog model; they never call signoff extract
tables: $(TABLES) $(UDPS)

build/char/%.table: build/gds/%.gds cells/%.tcl char/function.tcl $(CHAR)
	tclsh char/function.tcl $*

build/verilog/udp/%.v: build/char/%.table char/verilog.tcl char/files.tcl char/index.tcl
	tclsh char/verilog.tcl udp $*

# timing and power are characterised on the netlists that signoff re-simulates
extracted: $(EXTRACTED)

$(EXTRACTED) &: $(TIMED:%=build/gds/%.gds) $(TIMED:%=build/cdl/%.cdl) signoff/sicle.toml
	signoff extract signoff/sicle.toml $(TIMED)

# one run folder per cell and corner, so that make -j runs them side by side
define CORNER_RULES
build/char/$(1)/%.arcs: build/extracted/%.spice build/char/%.table char/arcs.tcl $$(CHAR)
	tclsh char/arcs.tcl $$* $(1)

build/lib/$(2).lib: $$(TIMED:%=build/char/$(1)/%.arcs) $$(TABLES) $$(LEF) char/liberty.tcl char/liberty_cell.tcl char/logic.tcl generator/lef.tcl $$(CHAR) signoff/sicle.toml
	tclsh char/liberty.tcl $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call CORNER_RULES,$(corner),$(filter sicle_$(corner)_%,$(LIBRARY_NAMES)))))

# the keeper-off study: C2X1 drawn without its keeper, characterised at tt and ss beside C2X1
STUDY_BUILD := $(CURDIR)/build/study
STUDY_CORNERS := tt ss

build/study/gds/C2X1NK.gds: cells/study/C2X1NK.tcl generator/layout.tcl $(GENERATOR)
	mkdir -p build/study/run/C2X1NK
	cd build/study/run/C2X1NK && SICLE_CELLS=$(CURDIR)/$< SICLE_BUILD=$(STUDY_BUILD) $(MAGIC) $(CURDIR)/generator/layout.tcl > layout.log 2>&1 \
		|| { cat layout.log; exit 1; }

build/study/cdl/C2X1NK.cdl: cells/study/C2X1NK.tcl generator/cdl.tcl $(GENERATOR)
	tclsh generator/cdl.tcl build/study/cdl $<

build/extracted/C2X1NK.spice: build/study/gds/C2X1NK.gds build/study/cdl/C2X1NK.cdl signoff/keeper_off.toml
	signoff extract signoff/keeper_off.toml C2X1NK

build/study/char/C2X1NK.table: build/study/gds/C2X1NK.gds char/function.tcl $(CHAR)
	tclsh char/function.tcl C2X1NK tt -netlist build/study/ext/C2X1NK.spice -description cells/study/C2X1NK.tcl \
		-out $@ -run build/study/char/run/function

build/study/char/%/C2X1NK.arcs: build/extracted/C2X1NK.spice build/study/char/C2X1NK.table char/arcs.tcl $(CHAR)
	tclsh char/arcs.tcl C2X1NK $* -table build/study/char/C2X1NK.table -out $@ -run build/study/char/run/$* -dynamic 1

build/study/keeper_off.txt: $(STUDY_CORNERS:%=build/study/char/%/C2X1NK.arcs) $(STUDY_CORNERS:%=build/char/%/C2X1.arcs) char/keeper_off.tcl
	tclsh char/keeper_off.tcl $(STUDY_CORNERS) > $@.part && mv $@.part $@
	@cat $@

study: build/study/keeper_off.txt

arcs: $(foreach corner,$(CORNERS),$(TIMED:%=build/char/$(corner)/%.arcs))

liberty: $(LIBS)

# specify delays come from the arcs of the three corners, for the cells that have arcs
models: $(MODELS)

build/verilog/%.v: build/verilog/udp/%.v build/char/%.table char/verilog.tcl char/files.tcl char/index.tcl char/tables.tcl generator/corners.tcl
	tclsh char/verilog.tcl model $*

$(TIMED:%=build/verilog/%.v): build/verilog/%.v: $(CORNERS:%=build/char/%/%.arcs)

# place, route and merge each block in a scratch folder BLOCK_OUT/NAME.part, which replaces
# BLOCK_OUT/NAME only once pnr and merge have both succeeded, so that a failed run keeps the last
# good block; a block of library kit (ring5_kit) is merged from the kit's LEF and GDS, the others
# from SICLE's
BLOCK_OUT ?= build/blocks
BLOCK_RUNS := $(or $(BLOCK_OUT),build/blocks)
MERGE_sicle := --lef $(TECH_LEF) $(LEF:%=--lef %) $(GDS:%=--gds %)
MERGE_kit := --lef $(TECH_LEF) --lef $(KIT)/lef/sg13g2_stdcell.lef --gds $(KIT)/gds/sg13g2_stdcell.gds
BLOCK_NEEDS_sicle := $(LEF) $(GDS) $(filter build/lib/sicle_tt_%,$(LIBS)) generator/corners.tcl

# $(1) the block's name, $(2) its block file, $(3) its library
define BLOCK_RULES
$(BLOCK_RUNS)/$(1)/$(1).def $(BLOCK_RUNS)/$(1)/$(1).gds $(BLOCK_RUNS)/$(1)/$(1).sdf &: $(2) $$(wildcard $$(shell tclsh flow/settings.tcl $(2) verilog)) \
		flow/pnr.tcl flow/netlist.tcl flow/settings.tcl flow/sdf.tcl flow/merge.py $(BLOCK_NEEDS_$(3))
	rm -rf $(BLOCK_RUNS)/$(1).part
	mkdir -p $(BLOCK_RUNS)/$(1).part
	BLOCK=$(2) OUT=$(BLOCK_RUNS)/$(1).part openroad -exit -no_init flow/pnr.tcl > $(BLOCK_RUNS)/$(1).part/pnr.log 2>&1 \
		|| { tail -n 30 $(BLOCK_RUNS)/$(1).part/pnr.log; echo "make: pnr failed, $(BLOCK_RUNS)/$(1) kept"; exit 1; }
	@test -f $(BLOCK_RUNS)/$(1).part/$(1).def \
		|| { echo "make: $(2) must name top $(1), as its file is named; $(BLOCK_RUNS)/$(1) kept"; exit 1; }
	@test -s $(BLOCK_RUNS)/$(1).part/$(1).sdf || { echo "make: pnr wrote no $(1).sdf, $(BLOCK_RUNS)/$(1) kept"; exit 1; }
	$(PYTHON_EXE) flow/merge.py --def $(BLOCK_RUNS)/$(1).part/$(1).def $(MERGE_$(3)) --out $(BLOCK_RUNS)/$(1).part/$(1).gds \
		|| { echo "make: merge failed, $(BLOCK_RUNS)/$(1) kept"; exit 1; }
	rm -rf $(BLOCK_RUNS)/$(1).old
	if test -d $(BLOCK_RUNS)/$(1); then mv $(BLOCK_RUNS)/$(1) $(BLOCK_RUNS)/$(1).old; fi
	mv $(BLOCK_RUNS)/$(1).part $(BLOCK_RUNS)/$(1)
	rm -rf $(BLOCK_RUNS)/$(1).old
	@grep '^pnr: die' $(BLOCK_RUNS)/$(1)/pnr.log
endef
block_library = $(if $(filter kit,$(shell tclsh flow/settings.tcl $(1) library)),kit,sicle)
$(foreach block,$(BLOCKS),$(eval $(call BLOCK_RULES,$(block),blocks/$(block).tcl,$(call block_library,blocks/$(block).tcl))))

# make block BLOCK=blocks/NAME.tcl builds one block; a block file elsewhere builds into BLOCK_OUT/NAME as well,
# unless blocks/ has a block of that name
.PHONY: block
ifneq ($(filter block,$(MAKECMDGOALS)),)
BLOCK_NAME := $(basename $(notdir $(BLOCK)))
ifeq ($(and $(filter .tcl,$(suffix $(BLOCK))),$(wildcard $(BLOCK))),)
$(error make block needs BLOCK=blocks/NAME.tcl naming a block file, not "$(BLOCK)")
endif
ifneq ($(abspath $(BLOCK)),$(abspath blocks/$(BLOCK_NAME).tcl))
ifneq ($(filter $(BLOCK_NAME),$(BLOCKS)),)
$(error BLOCK=$(BLOCK) has the name of blocks/$(BLOCK_NAME).tcl)
endif
$(eval $(call BLOCK_RULES,$(BLOCK_NAME),$(BLOCK),$(call block_library,$(BLOCK))))
endif
endif
block: $(BLOCK_RUNS)/$(BLOCK_NAME)/$(BLOCK_NAME).gds

# the kit cells of ring5_kit, extracted as SICLE's own cells are for the ring's second run
$(KIT_CELLS:%=build/extracted/%.spice) &: signoff/sicle.toml
	signoff extract signoff/sicle.toml $(KIT_CELLS)

blocks: $(foreach block,$(BLOCKS),$(BLOCK_RUNS)/$(block)/$(block).gds) $(KIT_CELLS:%=build/extracted/%.spice) $(EXTRACTED)

# MUTEX2X1's node-growth tau beside the kit's arbiter and the fastest inverter pair at every corner;
# 36 ngspice runs per corner, about 90 s on one core, so it stays out of all
mutex_compare: build/mutex/comparison.txt

build/mutex/comparison.txt: benches/mutex_calc.tcl benches/mutex_growth.tcl build/cdl/MUTEX2X1.cdl \
		$(sort $(filter build/extracted/MUTEX2X1.spice,$(EXTRACTED)) $(wildcard build/extracted/MUTEX2X1.spice)) \
		build/extracted/sg13g2_nand2_1.spice build/extracted/sg13g2_inv_1.spice $(CHAR)
	tclsh benches/mutex_calc.tcl -compare -out $@

# the hold, mutex and handover benches' decks, written again from the cell descriptions; tests/hold.test,
# tests/mutex.test and tests/handover.test compare them with the committed decks
decks:
	tclsh benches/hold.tcl
	tclsh benches/mutex.tcl
	tclsh benches/handover.tcl

# the committed views, refreshed from a build
views: all
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# the keeper fight test simulates the extracted C2X1, the function table test reads the tables, the ring tests
# run the routed ring in Icarus on the models and in ngspice on the routed parasitics,
# the keeper-off test compares the study's arcs with a second simulation, and OpenSTA times the block
test: layout tables study liberty models blocks
	tclsh tests/all.tcl

variants:
	$(MAKE) -f tests/variants.mk

signoff: all
	signoff run signoff/sicle.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every cell is drawn again from source before the tests and the sign-off; each step's time is printed,
# and each step runs JOBS make jobs side by side for the two cores of CI
JOBS ?= 2
STEP = start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) $(1); status=$$?; \
	echo "check: make $(1) took $$(( $$(date +%s) - start )) s"; test $$status -eq 0

check:
	rm -rf build/cdl build/gds build/lef build/ext build/run build/blocks build/char build/extracted build/lib build/verilog build/study
	@$(call STEP,all)
	@$(call STEP,test)
	@$(call STEP,variants)
	@$(call STEP,signoff); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
