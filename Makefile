# achbpdsm: continuous-time bandpass delta-sigma modulator, IHP SG13G2.
# Every target installs what it needs (setup) and runs through the sign-off command `signoff`.
PY      ?= python3
CONFIG  := signoff/achbpdsm.toml
SIM     := signoff sim $(CONFIG)

.PHONY: setup test typical corners layout spectrum datasheet clean

setup:
	@command -v signoff >/dev/null || { echo "signoff (the project's sign-off command) is not installed" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is not installed (make layout)" >&2; exit 1; }
	$(PY) -m pip install -q -r requirements.txt

# The tests of the measurement code, the drawn resonator (its GDS, built here and never committed,
# then its DRC, LVS, extraction and row), then the whole sign-off (the locked corners, then the rows
# kept from the crossed corners; every bench simulates the extracted resonator), then the open items.
test: setup layout
	$(PY) -m pytest -q tests
	signoff lock
	signoff run signoff/resonator.toml
	signoff run $(CONFIG)
	signoff run signoff/crossed.toml
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The whole modulator on transistors at the typical corner: spectrum and bitstream.
typical: setup layout
	$(SIM) typical --corner tt
	mkdir -p build/typical
	cp build/signoff/achbpdsm.sim.typical/spec/typical/tt/spectrum.png \
	   build/signoff/achbpdsm.sim.typical/spec/typical/tt/bitstream.txt build/typical/
	@echo "wrote build/typical/spectrum.png and build/typical/bitstream.txt"

# The whole modulator at the four corners with the long record (2048 periods, one core each, ~2.5 h;
# outside CI), then the fixed-seed mismatch runs of the DAC cells and the comparators (8 samples).
corners: setup layout
	$(SIM) typical_long
	$(SIM) dac_mm --samples 8
	$(SIM) comparator --samples 8
	@echo "results: build/signoff/achbpdsm.sim.*/spec/table.md (record them by run name in the README)"

# The drawn resonator core: GDS and the bank bit's schematic that LVS compares (build/layout/), and
# the PNG in docs/. Its DRC, LVS, extraction and row: signoff run signoff/resonator.toml. The
# modulator's configuration lists this GDS, so every target that simulates needs it first.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/resonator.py
	$(KLAYOUT) -r layout/render.py

spectrum datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
