SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/solidquad.toml
export MPLCONFIGDIR := $(CURDIR)/build/mpl

.PHONY: all setup test unit signoff pending loop plots corners clean

all: loop

setup: build/.setup

build/.setup: pyproject.toml
	@command -v make >/dev/null && command -v patch >/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq make patch)
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || \
	  { echo "missing tool: $$tool (see README)"; exit 1; }; done
	$(PYTHON) -m pip install -q --root-user-action=ignore -e '.[test]'
	@mkdir -p build && touch $@

# tests, then the whole sign-off, then what is still open
test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: setup
	$(PYTHON) -m pytest -q tests benches/bias.py

signoff: setup
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the typical closed loop with its plot and results table
loop: setup
	signoff sim $(CONFIG) loop --corner tt
	@cp build/signoff/solidquad.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png
	@cat build/signoff/solidquad.sim.loop/spec/table.md

plots: setup
	signoff sim $(CONFIG) ring --corner tt
	@cp build/signoff/solidquad.sim.ring/spec/ring/tt/tuning.png doc/tuning_curves.png

clean:
	rm -rf build
