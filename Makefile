CELLS := lsup_x1 lsdn_x1 lsup_en_x1
CONFIG := signoff/crossing.toml

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
LAYOUT_SOURCES := layout/template.tcl layout/devices.tcl layout/lsup_core.tcl layout/lsdn_core.tcl

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := build/extracted/sg13g2_LevelUp.spice
CHAR_SOURCES := char/characterise.tcl char/char.tcl char/cells.tcl char/liberty.tcl char/runs.tcl
TYPICAL := build/lib/irid_crossing_typ_1p20V_3p30V_25C.lib
SLOW := build/lib/irid_crossing_slow_1p08V_3p00V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all netlists layouts extracted liberty verilog views rail_pads check unit signoff clean
.DELETE_ON_ERROR:

all: netlists layouts extracted liberty verilog

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
extracted: $(EXTRACTED) $(KIT_EXTRACTED)
liberty: $(TYPICAL) $(SLOW)
verilog: $(VERILOG)

# SCHEMATICS
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	$(XSCHEM) -o build/netlist xschem/$*.sch
	test -s $@

# LAYOUTS
# Magic exits 0 after a script error, so the outputs are removed first and
# their absence afterwards is the failure. The abstract comes from Magic's
# `lef write -pinonly` (in template::finish), which makes only each label's box
# a pin and writes the rest of that net as OBS, so a router lands on the pin
# shapes alone and never on internal Metal2 or poly.
build/gds/%.gds build/lef/%.lef: layout/%.tcl $(LAYOUT_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds build/lef build/logs
	rm -f build/gds/$*.gds build/lef/$*.lef
	LAYOUT_OUT=build $(MAGIC) layout/$*.tcl < /dev/null > build/logs/$*.magic.txt 2>&1 || true
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || { tail -20 build/logs/$*.magic.txt >&2; echo "layout of $* failed" >&2; exit 1; }

# EXTRACTION
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract $(CONFIG) $*

# The kit's level shifter, for the kit comparison bench
$(KIT_EXTRACTED): signoff/kit_reference.toml
	signoff extract signoff/kit_reference.toml sg13g2_LevelUp

# CHARACTERISATION
$(TYPICAL): $(EXTRACTED) $(CELLS:%=build/lef/%.lef) $(CHAR_SOURCES)
	tclsh char/characterise.tcl -corner tt

$(SLOW): $(EXTRACTED) $(CELLS:%=build/lef/%.lef) $(CHAR_SOURCES)
	tclsh char/characterise.tcl -corner ss

$(VERILOG): $(TYPICAL) char/verilog.tcl char/liberty_read.tcl char/runs.tcl
	tclsh char/verilog.tcl $(TYPICAL) build/verilog

# Committed views are copied from the built ones on purpose, never by `make`
views: $(CELLS:%=build/lef/%.lef) $(TYPICAL) $(SLOW) $(VERILOG)
	cp $(CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib verilog
	cp $(TYPICAL) $(SLOW) lib/
	cp $(VERILOG) verilog/

# RAIL PADS
rail_pads:
	openroad -no_init -no_splash -threads 1 -exit layout/rail_pads.tcl

# CHECKS
check: all
	bash tests/check.sh $(CONFIG)

unit:
	tclsh tests/run.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
