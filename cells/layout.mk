# Array layouts and their LVS schematics
#
# Draws build/layout/pulkey_array.gds with Magic from cells/pulkey_array.tcl,
# and writes build/spice/pulkey_array.spice, the schematic that LVS compares
# it with. The same script, with PULKEY_TERNARY=1, draws the ternary array
# build/layout/pulkey_ternary_array.gds, whose schematic is
# build/spice/pulkey_ternary_array.spice. Included by the Makefile; run from
# the project root:
#   make layout
#   make ternary_layout

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEVELS := spice/pulkey_word.spice spice/pulkey_replica.spice spice/pulkey_array.spice
TERNARY_LEVELS := spice/pulkey_ternary_word.spice spice/pulkey_ternary_replica.spice spice/pulkey_ternary_array.spice

# Build the layout and its schematic
.PHONY: layout
layout: build/layout/pulkey_array.gds build/spice/pulkey_array.spice

# Draw the array
# Magic exits 0 after a script error, so check that the GDS is there.
build/layout/pulkey_array.gds: cells/pulkey_array.tcl
	@mkdir -p build/layout
	@echo "draw $< -> $@"
	@rm -f $@
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/layout/pulkey_array.log 2>&1 \
	  || { cat build/layout/pulkey_array.log; exit 1; }
	@test -s $@ || { cat build/layout/pulkey_array.log; echo "error: no $@"; exit 1; }
	@grep '^pulkey_array:' build/layout/pulkey_array.log

# Join the cell and level netlists for LVS
build/spice/pulkey_array.spice: build/cells/pfcam_cell.spice build/cells/pfcam_replica.spice $(LEVELS)
	@mkdir -p build/spice
	@echo "join LVS schematic -> $@"
	@{ echo "* Pulkey array LVS schematic"; echo "* Written by cells/layout.mk from the cell and level netlists."; \
	  cat $^; } >$@

# Build the ternary layout and its schematic
.PHONY: ternary_layout
ternary_layout: build/layout/pulkey_ternary_array.gds build/spice/pulkey_ternary_array.spice

# Draw the ternary array
build/layout/pulkey_ternary_array.gds: cells/pulkey_array.tcl
	@mkdir -p build/layout
	@echo "draw $< (ternary) -> $@"
	@rm -f $@
	@PDK_ROOT=$(PDK_ROOT) PULKEY_TERNARY=1 $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null \
	  >build/layout/pulkey_ternary_array.log 2>&1 || { cat build/layout/pulkey_ternary_array.log; exit 1; }
	@test -s $@ || { cat build/layout/pulkey_ternary_array.log; echo "error: no $@"; exit 1; }
	@grep '^pulkey_ternary_array:' build/layout/pulkey_ternary_array.log

# Join the ternary cell and level netlists for LVS
build/spice/pulkey_ternary_array.spice: build/cells/pfcam_ternary_cell.spice build/cells/pfcam_ternary_replica.spice \
  $(TERNARY_LEVELS)
	@mkdir -p build/spice
	@echo "join LVS schematic -> $@"
	@{ echo "* Pulkey ternary array LVS schematic"; echo "* Written by cells/layout.mk from the cell and level netlists."; \
	  cat $^; } >$@
