SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop test pytest divider signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

loop: setup
	signoff sim signoff/metsync.toml loop --corner tt
	cp build/signoff/metsync.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png

pytest: setup
	$(PYTHON) -m pytest -q tests

# the divider run with slips has no locked row, so its figures are checked here
divider: setup
	mkdir -p build
	signoff sim signoff/metsync.toml divider --corner tt | tee build/divider.txt
	grep -q "moduli_ok=1" build/divider.txt
	grep -q "slips_ok=1" build/divider.txt

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest divider signoff

clean:
	rm -rf build
