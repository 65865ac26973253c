MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := colmux4 conveyor refmirror latch
DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout layout-png

layout: $(DRAWN_GDS)

# each script runs in a folder of its own, because the kit's generators write one
# .mag a device into the working folder
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 </dev/null || { cat magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; echo "magic wrote no $*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

layout-png: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@
