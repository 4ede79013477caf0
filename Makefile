PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := mfab_inv_1 mfab_tap mfab_fill_1 mfab_mmff_1 mfab_cfglat_1 mfab_rmux4_1
CORNERS := tt ss
CONFIG := signoff/mfab.toml
CHAR_JOBS ?= $(shell nproc)

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM_VERSION := $(shell xschem --version 2>/dev/null | sed -n 's/^XSCHEM V//p')

CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/mfab_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

BLOCKS := mfab_chain mfab_reg
FLOW_HOME ?= /opt/orfs/flow
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_VIEWS := $(foreach block,$(BLOCKS),build/block/$(block)/$(block).gds build/block/$(block)/rows.rpt \
  $(CORNERS:%=build/block/$(block)/%.sta))

.PHONY: all cdl gds lef extract lib verilog block views comparison slice kit-block test clean
.SECONDARY:
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: cdl gds lef extract lib verilog block

cdl: $(CDL)
gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIBS)
verilog: $(VERILOG)
block: $(BLOCK_VIEWS)

# NETLISTS
# xschem refuses batch runs when HOME has no .xschem folder
build/cdl/%.cdl: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cdl -N $*.cdl.raw $<
	{ echo "* $* netlisted by xschem $(XSCHEM_VERSION) from cells/$*/$*.sch (make cdl)"; \
	  sed 1d build/cdl/$*.cdl.raw; } > $@
	rm -f build/cdl/$*.cdl.raw

# LAYOUT
build/gds/%.gds: cells/$$*/layout.rb build/cdl/%.cdl template/template.rb layout/cdl.rb layout/draw.rb layout/strips.rb
	@mkdir -p $(@D)
	klayout -zz -rd cell=$* -rd cdl=build/cdl/$*.cdl -rd out=$@ -r cells/$*/layout.rb

# LEF
build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl magic/lef.tcl
	@mkdir -p $(@D) build/magic/$*
	cd build/magic/$* && CELL=$* GDS=$(CURDIR)/$< LEF=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/lef.tcl < /dev/null

# EXTRACTION
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# CHARACTERISATION
CHAR_SOURCES := char/char.tcl char/cells.tcl char/corners.tcl char/measure.tcl char/liberty.tcl char/logic.tcl char/options.tcl

# The load search for max_capacitance runs at ss, and every other corner
# takes its figures from the cell's ss library.
SEARCH_CORNER := ss
TAKING := $(foreach corner,$(filter-out $(SEARCH_CORNER),$(CORNERS)),$(CELLS:%=build/char/$(corner)/%.lib))
$(TAKING): build/char/%.lib: build/char/$(SEARCH_CORNER)/$$(notdir $$*).lib
LIMITS = $(if $(filter $@,$(TAKING)),-max-capacitance build/char/$(SEARCH_CORNER)/$(notdir $@))

build/char/%.lib: build/extracted/$$(notdir $$*).spice $(CHAR_SOURCES)
	@mkdir -p $(@D)
	tclsh char/char.tcl -jobs $(CHAR_JOBS) -corner $(word 1,$(subst /, ,$*)) -cell $(word 2,$(subst /, ,$*)) \
	  -netlist build/extracted/$(word 2,$(subst /, ,$*)).spice -out $@ $(LIMITS)

# the flip-flop and the latch have characterisers of their own
build/char/%/mfab_mmff_1.lib: build/extracted/mfab_mmff_1.spice $(CHAR_SOURCES) char/sequential.tcl
	@mkdir -p $(@D)
	tclsh char/sequential.tcl -jobs $(CHAR_JOBS) -corner $* -cell mfab_mmff_1 \
	  -netlist build/extracted/mfab_mmff_1.spice -out $@ $(LIMITS)

build/char/%/mfab_cfglat_1.lib: build/extracted/mfab_cfglat_1.spice $(CHAR_SOURCES) char/sequential.tcl char/latch.tcl
	@mkdir -p $(@D)
	tclsh char/latch.tcl -jobs $(CHAR_JOBS) -corner $* -cell mfab_cfglat_1 \
	  -netlist build/extracted/mfab_cfglat_1.spice -out $@ $(LIMITS)

build/lib/mfab_%.lib: $(foreach cell,$(CELLS),build/char/%/$(cell).lib) char/library.tcl
	@mkdir -p $(@D)
	tclsh char/library.tcl -corner $* -out $@ $(foreach cell,$(CELLS),build/char/$*/$(cell).lib)

# VERILOG
build/verilog/%.v: build/lib/mfab_tt.lib char/verilog.tcl
	@mkdir -p $(@D)
	tclsh char/verilog.tcl -liberty $< -cell $* -out $@

# BLOCKS
# A block is its floorplan file, block/NAME.tcl, which names its netlist and
# top module, so one netlist can run at several settings. Its views take
# the floorplan file's name.
block_setting = $(shell sed -n 's/^set block($(2)) *//p' block/$(1).tcl)

build/block/%.odb: $$(call block_setting,$$(notdir $$*),netlist) block/$$(notdir $$*).tcl block/flow.tcl \
  block/settings.tcl block/overflow.tcl $(LEF) build/lib/mfab_tt.lib \
  template/template.tcl template/make_tracks.tcl template/mfab_site.lef
	@mkdir -p $(@D)
	ROOT=$(CURDIR) FLOW_HOME=$(FLOW_HOME) BLOCK_CONFIG=block/$(notdir $*).tcl OUT=$(@D) \
	  CELL_LEFS="$(LEF)" LIBERTY=build/lib/mfab_tt.lib \
	  openroad -exit -no_init block/flow.tcl > $(@D)/flow.log 2>&1 || { tail -n 20 $(@D)/flow.log; exit 1; }
	@grep '^flow: .* core of ' $(@D)/flow.log
	@tclsh block/overflow.tcl $(@D)/flow.log || { rm -f $@; exit 1; }

# Magic reports a DEF it cannot read and goes on, so its log is searched.
build/block/%.gds: build/block/%.odb $(GDS) block/merge.tcl
	cd $(@D) && TECH_LEF=$(TECH_LEF) TOP=$(call block_setting,$(notdir $*),top) DEF=$(notdir $*).def GDS=$(notdir $*).gds \
	  CELL_GDS="$(GDS:%=$(CURDIR)/%)" magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/block/merge.tcl \
	  < /dev/null > merge.log 2>&1 || { tail -n 20 merge.log; exit 1; }
	@if grep -n 'Error' $(@D)/merge.log; then echo "merge: Magic could not read all of $*.def"; rm -f $@; exit 1; fi

build/block/%/rows.rpt: build/block/%/$$*.odb check/row_ends.tcl
	LEFS="$(TECH_LEF) template/mfab_site.lef $(LEF)" DEF=build/block/$*/$*.def TAP=mfab_tap \
	  openroad -exit -no_init check/row_ends.tcl > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	grep -E '^(ROW_|row_ends:)' $@.tmp > $@
	rm -f $@.tmp
	cat $@

# TIMING, one report a corner (build/block/BLOCK/CORNER.sta)
# mfab_reg is timed in each capturing mode, set on the mode latches' outputs.
# Its mux selects stay free, so every route through the mux is timed at once.
CLOCK_mfab_chain :=
CLOCK_mfab_reg := clk
MODES_mfab_reg := {00 {ma 0 mb 0}} {01 {ma 0 mb 1}} {10 {ma 1 mb 0}}

build/block/%.sta: build/block/$$(*D)/$$(*D).odb build/lib/mfab_$$(*F).lib block/sta.tcl
	NETLIST=build/block/$(*D)/$(*D).v TOP=$(call block_setting,$(*D),top) LIBERTY=build/lib/mfab_$(*F).lib \
	  SPEF=build/block/$(*D)/$(*D).spef \
	  CLOCK='$(CLOCK_$(*D))' MODES='$(MODES_$(*D))' REPORT=$@ sta -no_init -exit block/sta.tcl

# ROUTING SLICE AGAINST THE KIT, outside CI
# Our slice runs through block/flow.tcl at three utilisations and signoff's
# routed check at 70%; the kit's runs through ORFS with its work folders
# under build/kit_block/.
SLICES := mfab_slice_60 mfab_slice_70 mfab_slice_74
KIT_SLICES := 60/0.7 65/0.75 68/0.78 70/0.8 71/0.81

block/mfab_slice.v block/kit_slice.v: block/write_slice.tcl
	tclsh block/write_slice.tcl

slice: $(foreach slice,$(SLICES),build/block/$(slice)/$(slice).gds build/block/$(slice)/rows.rpt)
	signoff run $(CONFIG) --only routed -D routed=mfab_slice_70

kit-block: block/kit_slice.v block/kit/config.mk block/kit/pdn.tcl block/kit/kit_slice.sdc
	@mkdir -p build/kit_block
	for setting in $(KIT_SLICES); do \
	  $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/kit/config.mk ROOT=$(CURDIR) \
	    WORK_HOME=$(CURDIR)/build/kit_block FLOW_VARIANT=u$${setting%/*} \
	    CORE_UTILIZATION=$${setting%/*} PLACE_DENSITY=$${setting#*/} > build/kit_block/u$${setting%/*}.log 2>&1 \
	    || { tail -n 20 build/kit_block/u$${setting%/*}.log; exit 1; }; \
	done
	tclsh block/compare_slice.tcl ours mfab_slice_60 60% ours mfab_slice_70 70% ours mfab_slice_74 74% \
	  kit u60 60% kit u65 65% kit u68 68% kit u70 70% kit u71 71%

# COMPARISON WITH THE KIT
KIT_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib
# The latch and the mux are compared in ngspice on both cells as signoff
# extracts them, the flip-flop in OpenSTA on both libraries.
comparison: lib extract
	CORNER='tt ss' OUR_LIBERTY='build/lib/mfab_tt.lib build/lib/mfab_ss.lib' \
	  KIT_LIBERTY='$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib' \
	  SLEW=0.06 LOAD=0.007 OUT=doc/cells/mfab_mmff_1.md sta -no_init -exit char/compare_kit.tcl
	signoff extract $(CONFIG) sg13g2_dlhq_1 sg13g2_mux4_1
	tclsh char/compare_cells.tcl -jobs $(CHAR_JOBS) -cell mfab_cfglat_1 -netlist build/extracted/mfab_cfglat_1.spice \
	  -kit_netlist build/extracted/sg13g2_dlhq_1.spice -slew 0.06 -load 0.007 \
	  -note doc/cells/notes/mfab_cfglat_1.md -out doc/cells/mfab_cfglat_1.md
	for corner in tt ss; do for cell in mfab_rmux4_1 sg13g2_mux4_1; do \
	  tclsh char/mux_chain.tcl -cell $$cell -netlist build/extracted/$$cell.spice -corner $$corner -slew 0.06 \
	    -work build/mux_chain/$$cell/$$corner || exit 1; done; done
	tclsh char/compare_cells.tcl -jobs $(CHAR_JOBS) -cell mfab_rmux4_1 -netlist build/extracted/mfab_rmux4_1.spice \
	  -kit_netlist build/extracted/sg13g2_mux4_1.spice -slew 0.06 -load 0.007 \
	  -note doc/cells/notes/mfab_rmux4_1.md -out doc/cells/mfab_rmux4_1.md

# COMMITTED VIEWS
views: all
	for cell in $(CELLS); do \
	  cp build/cdl/$$cell.cdl cells/$$cell/$$cell.cdl; \
	  cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	  cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	cp $(LIBS) lib/

# TESTS
test: all
	tclsh tests/all.tcl
	signoff run $(CONFIG)

clean:
	rm -rf build
