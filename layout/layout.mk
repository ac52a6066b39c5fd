# Clock path layout

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := delay_line switch_driver retime_flop spine_buffer clock_path
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout picture

layout: build/layout/stamp build/layout/clock_path_merged.spice build/layout/clock_path.png

# Draw the layout before sign-off, which reads its GDS
signoff: build/layout/stamp build/layout/clock_path_merged.spice

# Draw every cell in one Magic run
# Magic exits 0 after a Tcl error, so the run is judged by the files it leaves.
build/layout/stamp: layout/clock_path.tcl spice/clock_path.spice
	@mkdir -p build/layout
	@rm -f $@ $(LAYOUT_GDS) build/layout/clock_path.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/clock_path.tcl </dev/null
	@for f in $(LAYOUT_GDS) build/layout/clock_path.spice; do \
	  test -s $$f || { echo "error: magic left no $$f"; exit 1; }; done
	@touch $@

$(LAYOUT_GDS) build/layout/clock_path.spice: build/layout/stamp

# Merge the extracted copies of each schematic device
# Magic extracts a device with m = N as N devices. The clock path's own configuration, which
# has no mismatch row, simulates the netlist with each such group merged back into one device.
PATH_LEAVES := delay_line retime_flop switch_driver spine_buffer
build/layout/clock_path_merged.spice: build/layout/stamp layout/merge_copies.py layout/extract.toml $(PATH_LEAVES:%=build/xschem/%.spice)
	signoff extract layout/extract.toml clock_path
	python3 layout/merge_copies.py build/extracted/clock_path.spice $@ --top clock_path \
	  build/layout/clock_path.spice $(PATH_LEAVES:%=build/xschem/%.spice)

build/layout/clock_path.png: build/layout/stamp layout/render.py
	klayout -zz -rd gds=build/layout/clock_path.gds -rd png=$@ -r layout/render.py

# Generate doc/clock_path.png, the committed picture of the drawn clock path
# It is remade only on request, so a build leaves the committed file alone. The labels are
# left out, because at this size they cover the cells.
picture: build/layout/stamp layout/render.py
	klayout -zz -rd gds=build/layout/clock_path.gds -rd png=doc/clock_path.png -rd width=800 -rd height=500 -rd labels=0 -r layout/render.py
