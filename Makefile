PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := mfab_inv_1 mfab_tap mfab_fill_1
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

.PHONY: all cdl gds lef extract lib verilog views test clean
.SECONDARY:
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: cdl gds lef extract lib verilog

cdl: $(CDL)
gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIBS)
verilog: $(VERILOG)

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
build/gds/%.gds: cells/$$*/layout.rb build/cdl/%.cdl template/template.rb layout/cdl.rb layout/draw.rb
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
build/char/%.lib: $(EXTRACTED) char/*.tcl
	@mkdir -p $(@D)
	tclsh char/char.tcl -jobs $(CHAR_JOBS) -corner $(word 1,$(subst /, ,$*)) -cell $(word 2,$(subst /, ,$*)) \
	  -netlist build/extracted/$(word 2,$(subst /, ,$*)).spice -out $@

build/lib/mfab_%.lib: $(foreach cell,$(CELLS),build/char/%/$(cell).lib) char/library.tcl
	@mkdir -p $(@D)
	tclsh char/library.tcl -corner $* -out $@ $(foreach cell,$(CELLS),build/char/$*/$(cell).lib)

# VERILOG
build/verilog/%.v: build/lib/mfab_tt.lib char/verilog.tcl
	@mkdir -p $(@D)
	tclsh char/verilog.tcl -liberty $< -cell $* -out $@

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
