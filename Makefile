# achbpdsm: continuous-time bandpass delta-sigma modulator, IHP SG13G2.
# Every target installs what it needs (setup) and runs through the sign-off command `signoff`.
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

# The tests of the measurement code, the drawn resonator's GDS (make layout: built here, never
# committed), then the whole sign-off: the locked corners (signoff/achbpdsm.toml, all cores) and,
# beside it, the rows kept from the crossed corners (signoff/crossed.toml) and the drawn resonator
# alone (signoff/resonator.toml: DRC, LVS, extraction and its row); every bench of the first two
# simulates the extracted resonator. Then the open items. Each run's last line is its verdict;
# make test fails when any run fails.
# The crossed corners' run goes at lower priority (nice 10) on three cores: the wall time is the main
# run's four `typical` transients (one thread each, ~45 minutes), and at equal priority the side
# runs' jobs took a share of their cores (12 jobs on 8 cores: 5.2-5.5 s a period in run
# ci-da1e661, against 4.6-4.9 in a signoff sim of the same circuit with fewer jobs beside it). At
# nice 10 it takes what the main run leaves, four cores once the main run's short benches are done
# (its benches' time-outs allow for the wait: signoff/benches.toml). The drawn resonator's run is
# short (DRC, LVS, extraction and one row: ~4 minutes) and runs at equal priority on two cores.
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

# The whole modulator at the four corners with the long record (2048 periods, one core each, ~2.5 h;
# outside CI), then the fixed-seed mismatch runs of the DAC cells and the comparators (8 samples).
corners: setup layout
	$(SIM) typical_long
	$(SIM) dac_mm --samples 8
	$(SIM) comparator --samples 8
	@echo "results: build/signoff/achbpdsm.sim.*/spec/table.md (record them by run name in the README)"

# The drawn resonator core: its GDS (build/layout/) and the PNG in docs/. Its DRC, LVS,
# extraction and rows: signoff run signoff/resonator.toml. Then
# Magic's extraction of it (signoff extract) with its parallel fingers merged (dsm/reduce.py):
# build/layout/resonator.reduced.spice, the netlist that the modulator's benches simulate (the
# sign-off matches it against the schematic and against Magic's capacitance). Every target that
# simulates needs it first.
# (make gds draws alone: the planted layout fault builds with it, so that LVS, not the build, meets it.)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
gds:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/resonator.py
	$(KLAYOUT) -r layout/render.py

layout: gds
	signoff extract signoff/resonator.toml resonator
	$(PY) -m dsm.reduce build/extracted/resonator.spice build/layout/resonator.reduced.spice

# The datasheet (docs/datasheet.md, generated: never edit it) from the sign-off run in build/signoff,
# named by RUN (for instance RUN=ci-0123abc, the run that `make test` made on that commit).
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN=NAME: the sign-off run whose figures to take" >&2; exit 1; }
	$(PY) -m dsm.datasheet --run $(RUN) --out docs/datasheet.md

# A long record (65 536 samples, -6 dBFS) on the model at each corner, on that corner's block
# simulations: its SNDR (table.md) and spectrum, copied to docs/spectrum_model_CORNER.png.
spectrum: setup layout
	$(SIM) spectrum
	@for c in tt ss_hot ss_cold ff_cold; do \
	  cp build/signoff/achbpdsm.sim.spectrum/spec/spectrum/$$c/spectrum.png docs/spectrum_model_$$c.png || exit 1; \
	  echo "wrote docs/spectrum_model_$$c.png"; done
	@grep -H "sndr_spectrum_db" build/signoff/achbpdsm.sim.spectrum/spec/spectrum/*/command.log

clean:
	rm -rf build
