# lubra-tiles

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH := tclsh
PYTHON := $(or $(PYTHON_EXE),python3)

CASES := $(wildcard tests/cases/*.tcl)
CELLS := $(basename $(notdir $(CASES)))
SOURCES := $(wildcard tcl/*.tcl)
SCHEMATICS := $(wildcard cells/*.sch cells/*.sym)

# Charge pump block, from hand-drawn top and generated part schematics
BLOCK_PARTS := cells/pfd cells/pump
BLOCK_NETLIST := build/netlist/cp_pfd.spice

# Configurations that make test signs off; make characterise runs signoff/cp_pfd_pvt.toml
CONFIGS := signoff/primitives.toml signoff/cp_pfd.toml

# Cells drawn in device rows, each from NAME_layout.tcl and NAME.spice in its folder
ROW_CELLS := pfd rows_fingers rows_shallow
ROW_FOLDER_pfd := cells
ROW_FOLDER_rows_fingers := tests/cases/rows
ROW_FOLDER_rows_shallow := tests/cases/rows
ROW_LAYOUTS := $(ROW_CELLS:%=build/gds/%.gds)

LAYOUTS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(CELLS:%=views/lef/%.lef) $(ROW_CELLS:%=views/lef/%.lef)
SYMBOLS := $(CELLS:%=views/symbols/%.sym) $(ROW_CELLS:%=views/symbols/%.sym)

.PHONY: all cells views test unit check-layout configs characterise clean
.DELETE_ON_ERROR:

all: cells views

cells: $(LAYOUTS) $(NETLISTS) $(ROW_LAYOUTS) $(BLOCK_NETLIST) benches/transfer_edges.inc

# Copy the small views that are committed
views: $(LEFS) $(SYMBOLS)

views/lef/%.lef: build/gds/%.gds
	@mkdir -p $(@D)
	cp build/lef/$*.lef $@

views/symbols/%.sym: build/gds/%.gds
	@mkdir -p $(@D)
	cp build/symbols/$*.sym $@

# Draw one case: mag, GDS, LEF, symbol and RC netlist
build/gds/%.gds: tests/cases/%.tcl $(SOURCES) klayout/extblock.py
	@mkdir -p build/log
	@echo "layout  $*"
	@LUBRA_CASE=$< LUBRA_BUILD=build $(MAGIC) tcl/build_cell.tcl > build/log/$*.layout.log 2>&1 \
		|| { grep -h "^lubra:" build/log/$*.layout.log; echo "see build/log/$*.layout.log"; exit 1; }
	@$(PYTHON) klayout/extblock.py $@ >> build/log/$*.layout.log 2>&1 \
		|| { tail -n 1 build/log/$*.layout.log; echo "see build/log/$*.layout.log"; exit 1; }

# Draw one cell of device rows: mag, GDS, LEF and symbol
.SECONDEXPANSION:
$(ROW_LAYOUTS): build/gds/%.gds: $$(ROW_FOLDER_$$*)/$$*_layout.tcl $$(ROW_FOLDER_$$*)/$$*.spice $(SOURCES)
	@mkdir -p build/log
	@echo "layout  $*"
	@LUBRA_ROWS=$< LUBRA_BUILD=build $(MAGIC) tcl/build_rows.tcl > build/log/$*.layout.log 2>&1 \
		|| { grep -h "^lubra:" build/log/$*.layout.log; echo "see build/log/$*.layout.log"; exit 1; }

# Export the schematic of one case, once its layout is drawn, so that a refused layout leaves no netlist
build/netlist/%.spice: tests/cases/%.tcl build/gds/%.gds $(SOURCES) $(SCHEMATICS)
	@mkdir -p build/log
	@echo "netlist $*"
	@$(TCLSH) tcl/netlist_cell.tcl $< build > build/log/$*.netlist.log 2>&1 \
		|| { grep -h "^lubra:" build/log/$*.netlist.log; echo "see build/log/$*.netlist.log"; exit 1; }

# Draw part schematics from their SPICE source
cells/%.sch cells/%.sym: cells/%.spice tcl/make_schematic.tcl tcl/symbol.tcl
	$(TCLSH) tcl/make_schematic.tcl $<

$(BLOCK_NETLIST): cells/cp_pfd.sch $(BLOCK_PARTS:%=%.sch) $(BLOCK_PARTS:%=%.sym) tcl/schematic.tcl tcl/export_schematic.tcl
	@mkdir -p build/log
	@echo "netlist cp_pfd"
	@$(TCLSH) tcl/export_schematic.tcl cells/cp_pfd.sch $@ cp_pfd > build/log/cp_pfd.netlist.log 2>&1 \
		|| { grep -h "^lubra:" build/log/cp_pfd.netlist.log; echo "see build/log/cp_pfd.netlist.log"; exit 1; }

benches/transfer_edges.inc: benches/transfer_edges.tcl
	$(TCLSH) $<

unit:
	$(TCLSH) tests/all.tcl

# Layout checker on every case of tests/cases
check-layout: cells
	$(TCLSH) tcl/check_layout.tcl build $(CASES)

configs:
	@for config in $(CONFIGS); do echo "$$config"; done

test: cells
	$(TCLSH) tests/all.tcl
	$(TCLSH) tcl/check_layout.tcl build $(CASES)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Full-PVT run of the block, never part of make test; it needs the block netlist only
characterise: $(BLOCK_NETLIST) benches/transfer_edges.inc
	signoff run signoff/cp_pfd_pvt.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
