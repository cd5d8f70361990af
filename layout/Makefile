# Builds integ1's layout from its Magic script, from the project's root:
#   make -C layout          writes build/layout/integ1.gds
#   make -C layout drc      the same, then Magic's full DRC in the log
#   make -C layout coupling the branch coupling sums of the extracted netlist
# signoff (signoff/integ1.toml, signoff/heitrim.toml) reads the GDS, so this
# runs before `signoff run`. GDS and extraction output stay under build/.

PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ROOT     := ..

.PHONY: all drc clean coupling
all: $(ROOT)/build/layout/integ1.gds

$(ROOT)/build/layout/integ1.gds: integ1.tcl
	mkdir -p $(ROOT)/build/layout
	cd $(ROOT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q "integ1: wrote" $(ROOT)/build/layout.log || { tail -20 $(ROOT)/build/layout.log; echo "layout: magic did not finish integ1.tcl" >&2; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

drc:
	cd $(ROOT) && LAYOUT_DRC=1 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null 2>&1 | grep -E "^(DRC|integ1)"

clean:
	rm -f $(ROOT)/build/layout/integ1.gds

# integ1's branch coupling sums (layout/coupling.py, tested by
# tests/test_coupling.py) on the netlist that `signoff extract
# signoff/integ1.toml integ1` writes (build/extracted/integ1.spice); fails
# when that netlist is missing
coupling:
	cd $(ROOT) && $(PYTHON) layout/coupling.py build/extracted/integ1.spice
