SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/solidquad.toml

# The loop, model and pump benches run up to three ngspice processes of their own. Four benches at a time
# keep the eight cores busy while the three loop corners run together late in the sign-off run, and still
# leave each loop corner inside its time-out.
JOBS ?= 4
export MPLCONFIGDIR := $(CURDIR)/build/mpl

.PHONY: all setup test unit signoff signoff_values pending loop full_loop quadrature quadrature_start plots crossings logic clean

all: loop

setup: build/.setup

build/.setup: pyproject.toml
	@command -v make >/dev/null && command -v patch >/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq make patch)
	@for tool in ngspice iverilog signoff; do command -v $$tool >/dev/null || \
	  { echo "missing tool: $$tool (see README)"; exit 1; }; done
	$(PYTHON) -m pip install -q --root-user-action=ignore -e '.[test]'
	@mkdir -p build && touch $@

# tests, then the whole sign-off, then what is still open
test: unit
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: setup
	$(PYTHON) -m pytest -q tests benches/bias.py

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

# the last sign-off run's values, which tests/test_analog_fits.py holds tb/analog_fits.toml to
signoff_values:
	cp build/signoff/solidquad/spec/values.csv doc/signoff_values.csv

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The typical closed loop with its plot and results table. signoff sim prints nothing until the bench
# ends, so the bench's own log is followed while it runs.
LOOP_LOG := build/loop_tt/spec/loop/tt/command.log
loop: setup
	@rm -rf build/loop_tt; signoff sim $(CONFIG) loop --corner tt -j 1 --out build/loop_tt & run=$$!; \
	  until [ -f $(LOOP_LOG) ] || ! kill -0 $$run 2>/dev/null; do sleep 1; done; \
	  if [ -f $(LOOP_LOG) ]; then tail -n +1 --pid=$$run -F $(LOOP_LOG) 2>/dev/null; fi; \
	  status=0; wait $$run || status=$$?; \
	  cp build/loop_tt/spec/loop/tt/lock_transient.png doc/lock_transient.png && \
	  cat build/loop_tt/spec/table.md; exit $$status

# The whole 1.5 us transistor loop at tt, about 95 CPU-minutes, too long for a bench. The model bench's
# run provides the corner's header and netlist; it fails on the rows it does not print yet (jitter), so
# only its header is required here. FULL_STOP shortens the run for a try.
FULL_STOP ?= 1.5e-6
full_loop: setup
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/full_loop/model || \
	  test -f build/full_loop/model/spec/model/tt/header.spice
	set -o pipefail; SOLIDQUAD_FULL_STOP=$(FULL_STOP) $(PYTHON) benches/loop.py full build/full_loop/model/spec/model/tt \
	  build/full_loop/run 2>&1 | tee build/full_loop/full_loop.log

# The quadrature bench, six mismatch samples a corner, outside the sign-off run until its CPU time a sample
# is within budget (doc/failures/quadrature-run-time.rst). Each sample runs up to two ngspice processes, so
# three samples at a time fill six cores. quadrature_start gives the nominal corrector voltages that the
# bench starts from, to be copied into benches/quadrature_start.toml after a change in the cells.
QUADRATURE_CORNERS ?= tt
QUADRATURE_SAMPLES ?= 6
quadrature: setup
	signoff sim benches/long.toml quadrature --corner $(QUADRATURE_CORNERS) --samples $(QUADRATURE_SAMPLES) -j 3 \
	  --out build/quadrature

quadrature_start: setup
	signoff sim benches/long.toml quadrature_start --corner $(QUADRATURE_CORNERS) --samples 0 -j 3 \
	  --out build/quadrature_start

# Each block's shortest bench at the four crossing corners of benches/crossings.toml, outside CI. The
# results are recorded in doc/crossings.rst; a miss fails the target and is recorded too. The ring and pump
# benches run two and three ngspice processes of their own, hence three benches at a time.
CROSSINGS := ss_cold,ff_hot_low,ss_passives_fast,ff_passives_slow
CROSSING_BENCHES ?= cell ring divider pump bias
crossings: setup
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 \
	  --out build/crossings; status=$$?; cat build/crossings/spec/table.md; exit $$status

plots: setup
	signoff sim $(CONFIG) ring --corner tt --out build/plots
	$(PYTHON) benches/ring.py curves build/plots/spec/ring/tt build/plots/curves

# pll_ctrl: the cocotb bench against the analog model, then the reset test
logic: setup
	signoff sim $(CONFIG) logic --corner tt --out build/logic/sim
	signoff sim $(CONFIG) reset --corner tt --out build/logic/reset_sim

clean:
	rm -rf build

# The detector's input-referred offset over DETECTOR_SEEDS mismatch samples at tt, two at a time, about a
# minute each; the summary table goes into doc/quadrature-detector-offset.rst.
DETECTOR_SEEDS ?= 40
.PHONY: detector_offset
detector_offset: setup
	@status=0; signoff sim benches/long.toml quadrature_detector_offset --corner tt --samples $(DETECTOR_SEEDS) \
	  -j 2 --out build/detector_offset || status=$$?; \
	  $(PYTHON) benches/quadrature.py offset_summary build/detector_offset/spec/quadrature_detector_offset $(DETECTOR_SEEDS) || status=1; \
	  exit $$status
