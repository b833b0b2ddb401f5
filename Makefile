# achbpdsm build and sign-off
PY      ?= python3
CONFIG  := signoff/achbpdsm.toml
SIM     := signoff sim $(CONFIG)

.PHONY: setup test typical corners gds layout spectrum datasheet clean

setup:
	@command -v signoff >/dev/null || { echo "signoff (the project's sign-off command) is not installed" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is not installed (make layout)" >&2; exit 1; }
	@for t in verilator iverilog openroad yosys; do command -v $$t >/dev/null || { echo "$$t is not installed (the model, the logic and its flow)" >&2; exit 1; }; done
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME (the OpenROAD flow) is not set or missing" >&2; exit 1; }
	$(PY) -m pip install -q -r requirements.txt

# Tests, the drawn resonator, then the three sign-off runs side by side; fails when any run fails
# The crossed corners run at nice 10 so that they take only what the main run's transients, the
# wall time, leave free.
test: setup layout
	$(PY) -m pytest -q tests
	signoff lock
	@mkdir -p build; rc=0; \
	nice -n 10 signoff run signoff/crossed.toml -j 3 --out build/signoff/crossed > build/crossed.signoff.log 2>&1 & p1=$$!; \
	signoff run signoff/resonator.toml -j 2 --out build/signoff/resonator > build/resonator.signoff.log 2>&1 & p2=$$!; \
	signoff run $(CONFIG) || rc=1; \
	wait $$p1 || rc=1; wait $$p2 || rc=1; \
	for n in crossed resonator; do echo "== signoff run signoff/$$n.toml"; cat build/$$n.signoff.log; done; \
	echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; \
	exit $$rc

# The whole modulator on transistors at the typical corner: spectrum and bitstream.
typical: setup layout
	$(SIM) typical --corner tt
	mkdir -p build/typical
	cp build/signoff/achbpdsm.sim.typical/spec/typical/tt/spectrum.png \
	   build/signoff/achbpdsm.sim.typical/spec/typical/tt/bitstream.txt build/typical/
	@echo "wrote build/typical/spectrum.png and build/typical/bitstream.txt"

# The whole modulator at the four corners with the long record (2048 periods, outside CI), then the
# fixed-seed mismatch runs of the DAC cells and the comparators (8 samples).
corners: setup layout
	$(SIM) typical_long
	$(SIM) dac_mm --samples 8
	$(SIM) comparator --samples 8
	@echo "results: build/signoff/achbpdsm.sim.*/spec/table.md (record them by run name in docs/runs.md)"

# The drawn resonator core: its GDS and PNG, then its extraction with the parallel fingers merged,
# the netlist that every simulating target needs first.
# make gds draws alone, so that a planted layout fault builds and LVS, not the build, meets it.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
gds:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/resonator.py
	$(KLAYOUT) -r layout/render.py

layout: gds
	signoff extract signoff/resonator.toml resonator
	$(PY) -m dsm.reduce build/extracted/resonator.spice build/layout/resonator.reduced.spice

# The datasheet, generated from the sign-off run named by RUN (for instance RUN=ci-0123abc)
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN=NAME: the sign-off run whose figures to take" >&2; exit 1; }
	$(PY) -m dsm.datasheet --run $(RUN) --out docs/datasheet.md

# A long record (65 536 samples, -6 dBFS) on the model at each corner: SNDR and spectrum
spectrum: setup layout
	$(SIM) spectrum
	@for c in tt ss_hot ss_cold ff_cold; do \
	  cp build/signoff/achbpdsm.sim.spectrum/spec/spectrum/$$c/spectrum.png docs/spectrum_model_$$c.png || exit 1; \
	  echo "wrote docs/spectrum_model_$$c.png"; done
	@grep -H "sndr_spectrum_db" build/signoff/achbpdsm.sim.spectrum/spec/spectrum/*/command.log

clean:
	rm -rf build
