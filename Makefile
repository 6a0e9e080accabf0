# hoypix

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic

.PHONY: all logic typical test unit signoff clean

all: logic

# verilated logic for d_cosim
# vlnggen takes its output name from a .v argument and exits 0 even when
# Verilator fails, so the old library is removed first and checked after.
$(LOGIC)/hoypix_logic.so: rtl/hoypix_logic.sv
	rm -f $@
	mkdir -p $(LOGIC)
	ln -sf ../../rtl/hoypix_logic.sv $(LOGIC)/hoypix_logic.v
	cd $(LOGIC) && ngspice vlnggen -- -Wall --top-module hoypix_logic hoypix_logic.v
	test -f $@

# logic-side buffer, taken from the kit at build time
$(LOGIC)/sky130_fd_sc_hd__buf_1.spice: $(CELLS_HD)
	mkdir -p $(LOGIC)
	awk '/^\.subckt sky130_fd_sc_hd__buf_1 /,/^\.ends/' $< > $@
	grep -q '^\.ends' $@

logic: $(LOGIC)/hoypix_logic.so $(LOGIC)/sky130_fd_sc_hd__buf_1.spice

# channel at typical
typical: logic
	$(SIGNOFF) sim signoff/hoypix.toml window --corner tt
	$(SIGNOFF) sim signoff/hoypix.toml two_hits --corner tt
	$(SIGNOFF) sim signoff/hoypix.toml power --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run signoff/hoypix.toml
	@echo "open items, from signoff/pending:"
	@cat signoff/pending

test: logic unit signoff

clean:
	rm -rf build

# drawn core cells, from the Magic scripts in layout/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := comparator csa shaper

.PHONY: layout images

build/gds/%.gds: layout/%.tcl layout/common.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f $@

layout: $(DRAWN:%=build/gds/%.gds)

doc/images/%.png: build/gds/%.gds layout/png.py
	mkdir -p doc/images
	$(PYTHON_EXE) layout/png.py $< $@

images: $(DRAWN:%=doc/images/%.png)
