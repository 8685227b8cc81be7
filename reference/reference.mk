# Reference cell netlist
#
# Netlists reference/nor_cell.sch into build/reference/nor_cell.spice, as
# cells/cells.mk does for the macro's cells. Run from the project root.

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: reference
reference: build/reference/nor_cell.spice

# Netlist the cell and check that xschem wrote it
build/reference/nor_cell.spice: reference/nor_cell.sch
	@mkdir -p $$HOME/.xschem build/reference
	@echo "netlist $< -> $@"
	@rm -f $@
	@PDK_ROOT=$(PDK_ROOT) $(XSCHEM) --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/reference -N nor_cell.spice $< >$@.log 2>&1 \
	  || { cat $@.log; exit 1; }
	@grep -q '^\.subckt nor_cell ' $@ && grep -q '^\.ends' $@ \
	  || { cat $@.log; echo "error: no .subckt nor_cell in $@"; rm -f $@; exit 1; }
