# hoypix

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic

.PHONY: all logic model typical test unit signoff crossings clean

all: logic model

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

# logic placed and routed by the stock flow, and its gate netlist on the kit's cells
FLOW_RUN := build/flow
FLOW_RESULTS := $(FLOW_RUN)/results/sky130hd/hoypix_logic/base

.PHONY: flow gates

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: rtl/hoypix_logic.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/report.tcl
	flow/run.sh $(FLOW_RUN)
	test -f $(FLOW_RESULTS)/6_final.v
	test -f $(FLOW_RESULTS)/6_final.spef

flow: $(FLOW_RESULTS)/6_final.v

$(LOGIC)/hoypix_logic_gates.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef flow/gates.py $(CELLS_HD)
	mkdir -p $(LOGIC)
	$(PYTHON) flow/gates.py $(FLOW_RESULTS)/6_final.v $(CELLS_HD) $@ \
	  --spef $(FLOW_RESULTS)/6_final.spef --extra sky130_fd_sc_hd__buf_1

gates: $(LOGIC)/hoypix_logic_gates.spice

# behavioural model for ngspice
build/model/hoypix_model.osdi: model/hoypix_model.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/hoypix_model.osdi

# channel at typical
typical: logic gates
	$(SIGNOFF) sim signoff/hoypix.toml window --corner tt
	$(SIGNOFF) sim signoff/hoypix.toml two_hits --corner tt
	$(SIGNOFF) sim signoff/hoypix.toml power --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict
# The configurations run side by side, each into its own log, which is printed once all
# have ended. A failed configuration does not stop the others, but fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic model layout gates
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc ) & \
	done; \
	wait; \
	failed=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.rc)" = 0 ] || failed="$$failed $$config"; \
	done; \
	echo "open items, from signoff/pending:"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

test: logic model layout gates unit signoff

clean:
	rm -rf build

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high,tt_rc_low,tt_rc_high
CROSSING_BENCHES := csa_loop loops noise startup two_hits
CROSSING_CORES := 2

crossings: logic
	mkdir -p build/crossings
	# A missed row is a result to record here, so only a run that did not finish stops the loop.
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/hoypix_crossings.toml $$bench --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  grep -q '^Not a sign-off' build/crossings/$$bench.log || { tail -5 build/crossings/$$bench.log; exit 1; }; \
	  grep -E '^row ' build/crossings/$$bench.log; \
	done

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

# production trim on the behavioural model, every code of 16 seeded pixels, outside CI
TRIM_MODEL := build/production_trim_model

.PHONY: production_trim_model

production_trim_model: model
	mkdir -p $(TRIM_MODEL)
	bash -o pipefail -c '$(PYTHON) -m hoypix.production_trim --model $(TRIM_MODEL) | tee $(TRIM_MODEL)/record.txt'

# datasheet plots, each from its own run, outside CI
SHEET := build/sheet
PLOT := $(PYTHON) -m hoypix.plots
# A run is redone when a tracked source of the channel changes, but not for the plotting code.
SHEET_SOURCES := $(filter-out hoypix/plots.py,$(shell git ls-files cells benches hoypix model signoff doc/datasheet.toml)) \
  build/model/hoypix_model.osdi $(DRAWN:%=build/gds/%.gds)

RUN_pulses := $(SIGNOFF) sim signoff/hoypix.toml model --corner tt,ss_cold,ff_hot -j 1 --out $(SHEET)/pulses
RUN_rate := $(SIGNOFF) sim signoff/hoypix.toml model_rate --corner tt -j 1 --out $(SHEET)/rate
RUN_noise := $(SIGNOFF) sim signoff/hoypix.toml noise --corner tt --at ileak=5n,10n,20n,40n -j 1 --out $(SHEET)/noise
RUN_supply_step := $(SIGNOFF) sim doc/datasheet.toml supply_step --corner tt -j 1 --out $(SHEET)/supply_step
RUN_trim := $(SIGNOFF) sim signoff/hoypix.toml production_trim --corner tt -j 1 --out $(SHEET)/trim

.PHONY: datasheet

# Each run's printout is its target. A missed row is still a result to plot, so only
# a run that did not finish stops the plot.
$(SHEET)/%.log: $(SHEET_SOURCES)
	mkdir -p $(SHEET)
	$(RUN_$*) > $@.part 2>&1; \
	grep -q '^Not a sign-off' $@.part || { tail -20 $@.part; exit 1; }
	mv $@.part $@

doc/images/pulse_shapes.png: $(SHEET)/pulses.log hoypix/plots.py
	$(PLOT) pulses $(SHEET)/pulses $@ --command "$(RUN_pulses)"

doc/images/count_rate.png: $(SHEET)/rate.log hoypix/plots.py
	$(PLOT) rate $(SHEET)/rate $@ --command "$(RUN_rate)"

doc/images/baseline_shift.png: $(SHEET)/rate.log hoypix/plots.py
	$(PLOT) baseline $(SHEET)/rate $@ --command "$(RUN_rate)"

doc/images/enc_leakage.png: $(SHEET)/noise.log hoypix/plots.py
	$(PLOT) noise $(SHEET)/noise $@ --command "$(RUN_noise)"

doc/images/supply_step.png: $(SHEET)/supply_step.log hoypix/plots.py
	$(PLOT) supply_step $(SHEET)/supply_step $@ --command "$(RUN_supply_step)"

doc/images/trim_scurves.png: $(SHEET)/trim.log hoypix/plots.py
	$(PLOT) scurves $(SHEET)/trim $@ --command "$(RUN_trim)"

doc/images/trim_codes.png: $(SHEET)/trim.log hoypix/plots.py
	$(PLOT) trim_codes $(SHEET)/trim $@ --command "$(RUN_trim)"

datasheet: doc/images/pulse_shapes.png doc/images/count_rate.png doc/images/baseline_shift.png \
  doc/images/enc_leakage.png doc/images/supply_step.png doc/images/trim_scurves.png doc/images/trim_codes.png images
