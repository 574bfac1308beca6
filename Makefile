# swdraft build

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

include signoff/cells.mk
CELLS := $(SWDRAFT_CELLS)
RINGS := sw_ring17c sw_ring17l sw_ring17r
BUILD := build
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/swdraft.toml

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice) $(RINGS:%=$(BUILD)/xschem/%.spice)
CDL_NETLISTS := $(CELLS:%=$(BUILD)/cdl/%.cdl)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds) $(RINGS:%=$(BUILD)/gds/%.gds)
SCHEMATICS := $(RINGS:%=$(BUILD)/schematics/%.sch) $(RINGS:%=$(BUILD)/schematics/%.sym)
DRAW := magic/draw.tcl magic/build.tcl template/swdraft.tcl
CHARACTERISER := char/char.tcl char/deck.tcl char/measure.tcl char/liberty.tcl char/libread.tcl bench/ngspice.tcl

.PHONY: all netlists layout schematics lef cdl extracted extracted_rings liberty verilog lib block block_picture test check ring17 study charlie pending reports clean

all: netlists layout schematics

netlists: $(NETLISTS) $(CDL_NETLISTS)

layout: $(LAYOUTS)

# schematic netlists
# Make HOME/.xschem first: xschem may exit 1 with no netlist without it. Keep undo
# in memory so that runs started together do not clash. lvs_netlist makes the top
# cell a .subckt, but it also turns the kit's transistors into M cards, so each one
# in the schematics overrides lvs_format to keep the X card that ngspice needs.
# The rings find their stage symbols in xschem/ through the library path.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	    -o $(abspath $(BUILD)/xschem) -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1 \
	    || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

$(BUILD)/xschem/sw_ring17c.spice: xschem/sw_cstage.sch xschem/sw_cstage.sym
$(BUILD)/xschem/sw_ring17l.spice: xschem/sw_norl.sch xschem/sw_norl.sym
$(BUILD)/xschem/sw_ring17r.spice: xschem/sw_norr.sch xschem/sw_norr.sym

# cell CDL for block LVS, in the kit's form, from the schematic netlists
$(BUILD)/cdl/%.cdl: $(BUILD)/xschem/%.spice cdl/from_xschem.tcl
	@mkdir -p $(BUILD)/cdl
	@rm -f $@
	tclsh cdl/from_xschem.tcl $< $@

# committed CDL, taken from a fresh build; signoff's rebuilt check compares them
cdl: $(CDL_NETLISTS)
	cp $^ cdl/

# ring schematics, written afresh for signoff's rebuilt check against xschem/
schematics: $(SCHEMATICS)

$(SCHEMATICS) &: xschem/ring.tcl
	tclsh xschem/ring.tcl $(BUILD)/schematics

# layout, GDS and LEF from the Magic scripts
$(BUILD)/gds/%.gds: magic/%.tcl $(DRAW)
	@mkdir -p $(BUILD)
	CELL=$* BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) magic/build.tcl > $(BUILD)/$*.magic.log 2>&1 \
	    || { cat $(BUILD)/$*.magic.log; exit 1; }

$(BUILD)/gds/sw_norl.gds $(BUILD)/gds/sw_norr.gds: magic/nor_stage.tcl

# rings, tiled from the stage and end-cap GDS as built
$(RINGS:%=$(BUILD)/gds/%.gds): magic/tile.tcl $(BUILD)/gds/sw_tapcap.gds
$(BUILD)/gds/sw_ring17c.gds: $(BUILD)/gds/sw_cstage.gds
$(BUILD)/gds/sw_ring17l.gds: $(BUILD)/gds/sw_norl.gds
$(BUILD)/gds/sw_ring17r.gds: $(BUILD)/gds/sw_norr.gds

# committed LEF, taken from a fresh build; signoff's rebuilt check compares them
lef: layout
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(RINGS:%=$(BUILD)/lef/%.lef) lef/

# netlists with parasitics, the ones signoff's own checks simulate
extracted: $(BUILD)/extracted/stamp

$(BUILD)/extracted/stamp: $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(BUILD)/extracted
	signoff extract $(CONFIG) $(CELLS) > $(BUILD)/extract.log 2>&1 || { cat $(BUILD)/extract.log; exit 1; }
	@touch $@

# the rings and the kit inverter, for ring benches run outside signoff
extracted_rings: $(BUILD)/extracted/rings.stamp

$(BUILD)/extracted/rings.stamp: $(BUILD)/extracted/stamp $(RINGS:%=$(BUILD)/gds/%.gds) $(RINGS:%=$(BUILD)/xschem/%.spice)
	signoff extract $(CONFIG) $(RINGS) sg13g2_inv_1 > $(BUILD)/extract_rings.log 2>&1 \
	    || { cat $(BUILD)/extract_rings.log; exit 1; }
	@touch $@

# Liberty at every corner of the specification, from the extracted netlists;
# signoff's rebuilt check compares it with the committed lib/
liberty: $(BUILD)/lib/stamp

$(BUILD)/lib/stamp: $(BUILD)/extracted/stamp $(CHARACTERISER) $(CELLS:%=lef/%.lef) signoff/swdraft.limits.toml
	tclsh char/char.tcl $(BUILD)/lib $(CELLS)
	@touch $@

# Verilog models with delays from the committed typical Liberty
verilog: $(CELLS:%=$(BUILD)/verilog/%.v)

$(BUILD)/verilog/%.v: lib/tt/swdraft_tt.lib char/verilog.tcl char/libread.tcl
	tclsh char/verilog.tcl lib/tt/swdraft_tt.lib $(BUILD)/verilog $*

# committed Liberty, Verilog and datasheet timing, from a fresh characterisation
lib: liberty
	for folder in $(BUILD)/lib/*/; do \
	    corner=$$(basename $$folder); mkdir -p lib/$$corner; cp $$folder/swdraft_$$corner.lib lib/$$corner/; \
	done
	$(MAKE) --no-print-directory verilog
	cp $(CELLS:%=$(BUILD)/verilog/%.v) verilog/
	tclsh char/datasheet.tcl

# routed block through the OpenROAD flow, from the committed LEF and typical
# Liberty and the GDS built here; signoff's [routed] section reads the two
# copies.
# The flow keeps no track of its hook scripts, so each run starts afresh.
FLOW_RUN := $(BUILD)/block/results/ihp-sg13g2/sw_block/base
BLOCK_SOURCES := $(wildcard block/*.v block/*.mk block/*.sdc block/*.tcl) lib/swdraft_openroad.tcl signoff/cells.mk

block: $(BUILD)/block/6_final.gds

$(BUILD)/block/6_final.gds: $(BLOCK_SOURCES) $(LAYOUTS) $(CELLS:%=lef/%.lef) lib/tt/swdraft_tt.lib
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD flow's folder"; exit 1; }
	rm -rf $(addprefix $(BUILD)/block/,logs objects reports results 6_final.odb 6_final.gds)
	@mkdir -p $(BUILD)/block
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk) \
	    WORK_HOME=$(abspath $(BUILD)/block) > $(BUILD)/block/flow.log 2>&1 \
	    || { tail -40 $(BUILD)/block/flow.log; exit 1; }
	cp $(FLOW_RUN)/6_final.odb $(FLOW_RUN)/6_final.gds $(BUILD)/block/

# picture of the routed block for doc/block.rst, committed
block_picture: $(BUILD)/block/6_final.gds block/picture.py
	klayout -b -r block/picture.py -rd gds=$< -rd picture=doc/block.png \
	    -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# layout pictures of the cells for their datasheets, committed
.PHONY: pictures
pictures: $(CELLS:%=doc/cells/pictures/%.png)

doc/cells/pictures/%.png: $(BUILD)/gds/%.gds tools/cell_picture.py
	@mkdir -p doc/cells/pictures
	klayout -b -r tools/cell_picture.py -rd gds=$< -rd picture=$@ \
	    -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# generated report pages, committed
reports: netlists
	tclsh bench/channel_length.tcl
	tclsh bench/nor_stage.tcl

test:
	tclsh tests/all.tcl

# unit tests first, then signoff whole; each prints its wall time for the CI log
check: all liberty verilog block
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	    echo "=== unit tests: $$(( $$(date +%s) - start )) s wall"; exit $$status
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	    echo "=== signoff run: $$(( $$(date +%s) - start )) s wall"; exit $$status

# the rings at tt for ten laps, their intervals side by side, and what is
# not built yet
ring17: all extracted_rings
	@status=0; tclsh bench/study.tcl -laps 10 -corners tt || status=$$?; \
	    $(MAKE) --no-print-directory pending; exit $$status

# the long study, outside CI: 400 laps of each ring at every corner, and the
# page doc/reports/rings.rst with its plots
study: extracted_rings
	tclsh bench/study.tcl -report

# the Charlie diagram of sw_cstage at every corner, and the page
# doc/reports/charlie.rst with its plot
charlie: extracted_rings
	tclsh bench/charlie.tcl -report

# the kit reference stage at every corner, on the kit cells as signoff
# extracts them, and the page doc/reports/kit_stage.rst
.PHONY: kit_stage
KIT_STAGE_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_mux2_1

kit_stage:
	@mkdir -p $(BUILD)
	signoff extract $(CONFIG) $(KIT_STAGE_CELLS) > $(BUILD)/extract_kit_stage.log 2>&1 \
	    || { cat $(BUILD)/extract_kit_stage.log; exit 1; }
	tclsh bench/kit_stage.tcl -report

# sw_rstage's reset, nor and held-K benches at every corner, on the cells as
# signoff extracts them, and the page doc/reports/rstage.rst
.PHONY: rstage
RSTAGE_CELLS := sw_norl sw_norr sw_rstage

rstage: $(RSTAGE_CELLS:%=$(BUILD)/gds/%.gds) $(RSTAGE_CELLS:%=$(BUILD)/xschem/%.spice)
	signoff extract $(CONFIG) $(RSTAGE_CELLS) sg13g2_inv_1 > $(BUILD)/extract_rstage.log 2>&1 \
	    || { cat $(BUILD)/extract_rstage.log; exit 1; }
	tclsh bench/rstage.tcl -report

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf $(BUILD)
