SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop loop-corners test pytest divider signoff clean
LOOP_CORNERS := tt ss_hot ff_cold

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# The whole transistor loop takes 40 to 50 CPU minutes a corner, so CI runs the two-run form.
# signoff sim exits non-zero here because the whole run has no step comparison, so the verdict
# is the bench's own locked figure.
loop: setup
	mkdir -p build/loop
	-METSYNC_LOOP=whole signoff sim signoff/metsync.toml loop --corner tt | tee build/loop/tt.txt
	grep -q "locked=1" build/loop/tt.txt
	cp build/signoff/metsync.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png

loop-corners: setup
	mkdir -p build/loop
	@status=0; for corner in $(LOOP_CORNERS); do \
	  METSYNC_LOOP=whole signoff sim signoff/metsync.toml loop --corner $$corner | tee build/loop/$$corner.txt; \
	  grep -q "locked=1" build/loop/$$corner.txt || status=1; \
	done; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

# the divider run with slips has no locked row, so its figures are checked here
divider: setup
	mkdir -p build
	signoff sim signoff/metsync.toml divider --corner tt | tee build/divider.txt
	grep -q "moduli_ok=1" build/divider.txt
	grep -q "slips_ok=1" build/divider.txt

# Sign-off starts its runs in the order of the rows, so the loop runs would wait behind the retime
# runs. Twice as many jobs as cores starts them at once.
SIGNOFF_JOBS := $(shell echo $$(( 2 * $$(nproc) )))

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest divider signoff

clean:
	rm -rf build
