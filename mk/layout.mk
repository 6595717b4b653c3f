# LAYOUT
# Each drawn block is one Magic script, layout/BLOCK.tcl, run in an empty folder of its own so
# that no cell of an earlier run is read back. The script builds the cell BLOCK and writes
# BLOCK.gds there; layout/fix_gds.py adds the layers that Magic leaves out and writes
# build/layout/BLOCK.gds, which the sign-off checks, extracts and simulates. A Tcl error in the
# script, or a GDS that was not written, fails the target.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := cml_pmux cml_clkdrv cml2cmos predrv
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/fix_gds.py | build/deps.stamp
	rm -rf build/layout/$*.work && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && HOME=$(CURDIR)/build/xhome timeout 600 magic -dnull -noconsole \
		-rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@if grep -n -i "^Error\|error parsing\|I/O error" build/layout/$*.work/magic.log; then \
		echo "$@: Magic reported an error (build/layout/$*.work/magic.log)"; exit 1; fi
	@test -s build/layout/$*.work/$*.gds || { echo "$@: Magic wrote no $*.gds"; exit 1; }
	$(PYTHON) layout/fix_gds.py build/layout/$*.work/$*.gds $@
