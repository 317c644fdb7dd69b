PYTHON ?= python3
CONFIG := signoff/maeslice.toml
TOOLS := ngspice iverilog vvp signoff

.PHONY: deps test unit signoff lane lane-short channels clean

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

channels: deps
	$(PYTHON) -m model.channel

clean:
	rm -rf build spec
