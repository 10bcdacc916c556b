SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup layout loop loop-corners loop-relock test pytest divider signoff clean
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
loop: setup layout
	mkdir -p build/loop
	-METSYNC_LOOP=whole signoff sim signoff/metsync.toml loop --corner tt | tee build/loop/tt.txt
	grep -q "locked=1" build/loop/tt.txt
	cp build/signoff/metsync.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png

# the corners run side by side, one core each: make -j3 loop-corners
loop-corners: $(LOOP_CORNERS:%=build/loop/%.txt)
	@status=0; for corner in $(LOOP_CORNERS); do \
	  grep -q "locked=1" build/loop/$$corner.txt || { echo "loop at $$corner did not lock"; status=1; }; \
	done; exit $$status

build/loop/%.txt: setup layout
	mkdir -p build/loop
	-METSYNC_LOOP=whole signoff sim signoff/metsync.toml loop --corner $* --out build/loop/$* | tee $@.part
	cat build/loop/$*/spec/loop/$*/command.log >> $@.part
	mv $@.part $@

# The relock run at tt, through the transistor helpers, takes about two hours of one core. It has
# no locked row either, so the verdict is its relocked figure, and the bench's notes (the din
# readings among them) follow the figures in the record.
loop-relock: setup layout
	mkdir -p build/loop
	-METSYNC_LOOP=relock signoff sim signoff/metsync.toml loop --corner tt --out build/loop/relock | tee build/loop/relock.txt
	cat build/loop/relock/spec/loop/tt/command.log >> build/loop/relock.txt
	grep -q "relocked=1" build/loop/relock.txt

# the retime cell is drawn by its own script, never committed as GDS
layout: build/layout/retime_cell.gds

build/layout/retime_cell.gds: layout/retime_cell.py spice/retime_cell.spice
	mkdir -p build/layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/retime_cell.py $@

pytest: setup
	$(PYTHON) -m pytest -q tests

# the divider run with slips has no locked row, so its figures are checked here
divider: setup
	mkdir -p build
	signoff sim signoff/metsync.toml divider --corner tt | tee build/divider.txt
	grep -q "moduli_ok=1" build/divider.txt
	grep -q "slips_ok=1" build/divider.txt

# Sign-off starts its runs in the order of the rows, so the loop runs would wait behind the 24
# dco, retime and model runs. Enough jobs for every run of the loop's configuration start them
# at once and share the cores, and about 0.6 GB a run keeps that within memory. The retime
# cell's configuration runs beside it with a few jobs.
LOOP_JOBS := 28
CELL_JOBS := 3

signoff: setup layout
	@mkdir -p build/logs; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$$(if [ $$name = metsync ]; then echo $(LOOP_JOBS); else echo $(CELL_JOBS); fi); \
	  ( signoff run -j $$jobs $$config > build/logs/$$name.signoff.txt 2>&1; \
	    echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.signoff.txt; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# pytest and the divider run with slips go beside sign-off, the divider in a simulator slot of
# its own
test: setup
	$(MAKE) --no-print-directory -j3 pytest divider signoff

clean:
	rm -rf build
