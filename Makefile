PYTHON ?= python3
CONFIG := signoff/maeslice.toml
TOOLS := ngspice iverilog vvp verilator magic signoff
SLICER := signoff/slicer.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: deps layout logic flow test unit signoff lane lane-short slicer-cal slicer-trim-table channels spiceinit clean \
	corners-extra crossed margin-scans

deps:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The drawn slicer, from its script
layout: build/layout/slicer.gds

build/layout/slicer.gds: layout/slicer.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	$(MAGIC) layout/slicer.tcl > build/magic.log 2>&1 || { cat build/magic.log; exit 1; }
	@test -s $@ || { cat build/magic.log; echo "Magic wrote no $@"; exit 1; }

# The logic bench around the front-end model, which the lane, the logic bench and the tests run
logic: build/logic/logic_tb.obj/logic_tb

build/logic/logic_tb.obj/logic_tb: $(wildcard rtl/*.sv) tb/frontend_model.sv tb/logic_tb.sv
	$(PYTHON) -m simulation.rtl build/logic

# The byte logic through the stock OpenROAD flow, timed at the slow and fast corners (build/flow)
flow:
	$(PYTHON) flow/run.py

unit: deps logic
	$(PYTHON) -m pytest -q tests

signoff: deps layout logic
	signoff run -j $$(nproc) $(SLICER)
	signoff run -j $$(nproc) $(CONFIG)

# The unit tests and the drawn slicer's sign-off run beside the slice's sign-off, which keeps every
# core busy for most of its run, so together they take about the time of the slice alone. All
# three must pass; the others' output follows, and then the pending list, because sign-off prints
# only the rows whose key names a check.
test: deps layout logic
	@$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & tests=$$!; \
	signoff run -j 2 $(SLICER) > build/slicer_signoff.log 2>&1 & slicer=$$!; \
	signoff run -j $$(nproc) $(CONFIG); checks=$$?; \
	wait $$tests; unit=$$?; wait $$slicer; drawn=$$?; \
	echo "--- drawn slicer (signoff run $(SLICER)) ---"; cat build/slicer_signoff.log; \
	echo "--- unit tests (pytest -q tests) ---"; cat build/unit.log; \
	echo "unit tests exit $$unit, drawn slicer sign-off exit $$drawn, sign-off exit $$checks"; \
	echo "--- pending (signoff/pending) ---"; cat signoff/pending; \
	test $$unit -eq 0 && test $$drawn -eq 0 && test $$checks -eq 0

lane: deps layout logic
	signoff sim $(CONFIG) lane --corner tt

lane-short: deps layout logic
	LANE_CHANNEL=short signoff sim $(CONFIG) lane --corner tt

# Calibration with the untrimmed offsets, which sign-off leaves out
slicer-cal: deps layout
	SLICER_CAL_DATASHEET=1 signoff sim $(CONFIG) slicer_cal --corner tt,slow,fast,slow_cold --samples 8 -j $$(nproc) \
		--out build/slicer_cal

# The drawn slicer's whole trim table, of which sign-off measures only the range
slicer-trim-table: deps layout
	signoff sim corners/slicer_trim_table.toml slicer_trim --corner tt,slow,fast,slow_cold -j $$(nproc) \
		--out build/slicer_trim_table

# Block benches at ff, 1.26 V, 105 C, where trim steps are largest, on the nominal die.
EXTRA_BENCHES := ctle_ac corners/slicer_trim_table.toml:slicer_trim driver_levels refdac_kick ser4_timing strobe \
	slicer_timing dline_sweep
corners-extra: deps layout
	$(PYTHON) corners/run.py $(CONFIG) --corner fast --at temp=105 --samples 0 $(addprefix --bench ,$(EXTRA_BENCHES)) \
		--out build/corners_extra --title "Block benches at ff, 1.26 V, 105 C" \
		--conditions "Corner fast (ff, 1.26 V, bcs passives) at 105 C, schematic netlists, no mismatch."

# Each block's shortest bench at the crossings of process, supply, temperature and passives.
CROSSED_BENCHES := ser4_timing driver_levels ctle_ac refdac_dc slicer_trim dline_sweep bias_startup strobe
CROSSED_CORNERS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
crossed: deps layout
	$(PYTHON) corners/run.py corners/crossed.toml $(addprefix --corner ,$(CROSSED_CORNERS)) \
		$(addprefix --bench ,$(CROSSED_BENCHES)) --out build/crossed --title "Blocks at crossed corners" \
		--conditions "The corners of corners/crossed.toml, schematic netlists, no mismatch."

# The datasheet's margin scans, from model runs at tt and slow and the front ends they write
MARGIN_RUN := build/margin_scans/spec/model
margin-scans: deps layout
	signoff sim $(CONFIG) model --corner tt,slow -j 2 --out build/margin_scans
	$(PYTHON) doc/plots/margin_scan.py $(MARGIN_RUN)/tt doc/plots/margin_scan_short_tt.png --channel short \
		--run "model bench on $$(git rev-parse --short HEAD)"
	$(PYTHON) doc/plots/margin_scan.py $(MARGIN_RUN)/tt doc/plots/margin_scan_long_tt.png --channel long \
		--run "model bench on $$(git rev-parse --short HEAD)"
	$(PYTHON) doc/plots/margin_scan.py $(MARGIN_RUN)/slow doc/plots/margin_scan_long_slow.png --channel long \
		--run "model bench on $$(git rev-parse --short HEAD)"

# ngspice reads .spiceinit from the folder it starts in, for decks run by hand from the root.
spiceinit:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	printf "set num_threads=1\nset ngbehavior=hsa\nosdi '%s'\nosdi '%s'\n" \
		"$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi" > .spiceinit

channels: deps
	$(PYTHON) -m model.channel

clean:
	rm -rf build spec
