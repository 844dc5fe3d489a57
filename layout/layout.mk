# Drawn blocks: each layout/CELL.tcl is a Magic script that writes CELL.gds in its run folder

LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	test -s $@
