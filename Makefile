PYTHON ?= python3
CONFIG := signoff/maeslice.toml
TOOLS := ngspice iverilog vvp signoff

.PHONY: deps test unit signoff lane lane-short channels spiceinit clean

deps:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run -j $$(nproc) $(CONFIG)

test: unit signoff

lane: deps
	signoff sim $(CONFIG) lane --corner tt

lane-short: deps
	LANE_CHANNEL=short signoff sim $(CONFIG) lane --corner tt

# ngspice reads .spiceinit from the folder it starts in, for decks run by hand from the root.
spiceinit:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	printf "set num_threads=1\nset ngbehavior=hsa\nosdi '%s'\nosdi '%s'\n" \
		"$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi" > .spiceinit

channels: deps
	$(PYTHON) -m model.channel

clean:
	rm -rf build spec
