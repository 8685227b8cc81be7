# Leaf cell netlists
#
# Netlists each cells/<name>.sch into build/cells/<name>.spice as a
# .subckt <name> ... .ends block. Run from the project root:
#   make -f cells/cells.mk cells

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS_SCH := $(wildcard cells/*.sch)
CELLS_SPICE := $(patsubst cells/%.sch,build/cells/%.spice,$(CELLS_SCH))

# Build all cells
.PHONY: cells
cells: $(CELLS_SPICE)

# Netlist one cell
# xschem fails without $HOME/.xschem. top_is_subckt writes a real .subckt;
# undo_type memory keeps parallel runs from sharing undo files on disk.
# xschem exits 0 even when it netlists nothing, so check the result.
build/cells/%.spice: cells/%.sch
	@mkdir -p $$HOME/.xschem build/cells
	@echo "netlist $< -> $@"
	@rm -f $@
	@PDK_ROOT=$(PDK_ROOT) $(XSCHEM) --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >$@.log 2>&1 \
	  || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ \
	  || { cat $@.log; echo "error: no .subckt $* in $@"; rm -f $@; exit 1; }
