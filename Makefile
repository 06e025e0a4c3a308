# ---------------------------------------------------------------
# Makefile: netlists, tests and sign-off of ikat-ninecell
# ---------------------------------------------------------------
CONFIG  := signoff/ninecell.toml
CORNER  ?= tt
BENCH   ?= function
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3

# The measurement scripts that signoff runs call python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

GENERATED := spice/array.spice spice/ninecell_core.spice \
             benches/function.sp benches/read_access.sp benches/write_time.sp \
             benches/power.sp benches/march_cm.sp benches/replica_margin.sp \
             benches/leakage.sp

# Engine through Yosys and OpenROAD
FLOW_WORK      := build/flow
ENGINE_NETLIST := $(FLOW_WORK)/results/sky130hd/march_cm/base/6_final.v

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Crossings of the ranges: process:vdd:temp
CROSSINGS := ss:1.35:125 ff:1.35:-40 ff:1.35:125 \
             sf:1.35:-40 sf:1.35:125 sf:1.95:-40 sf:1.95:125 \
             fs:1.35:-40 fs:1.35:125 fs:1.95:-40 fs:1.95:125 \
             tt:1.35:27 tt:1.95:27
CROSSING_SAMPLED := snm write_margin drv replica_margin
CROSSING_NOMINAL := leakage decoder read_access write_time

# Setup and hold outside CI, at typical, at both fast-nfet corners and at
# the flow's fast corner (ff, 1.95 V, -40 C): process:vdd:temp
SETUP_HOLD_POINTS := tt:1.8:27 ff:1.95:125 fs:1.95:125 ff:1.95:-40
SETUP_HOLD_BENCHES := setup_hold_address setup_hold_wen setup_hold_data setup_hold_cen

# signoff gets a lane a core, at most seven, since a whole-core run holds
# about 3.1 GB of the machine's 23 GB
CORES := $(shell nproc)
LANES := $(shell n=$(CORES); [ $$n -gt 7 ] && n=7; echo $$n)
ARRAY_LANES := $(shell n=$(CORES); [ $$n -gt 2 ] && n=2; echo $$n)

.PHONY: all venv netlists layout png fresh test signoff check function sim march-tt \
        crossings setup-hold t-data-setup stuck-rwl synth flow datasheet-runs plots clean

all: netlists

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Generated netlists and decks
spice/array.spice: spice/array.py | venv
	$(PYTHON) spice/array.py

spice/ninecell_core.spice: spice/core.py | venv
	$(PYTHON) spice/core.py

benches/function.sp benches/read_access.sp benches/write_time.sp benches/power.sp benches/march_cm.sp &: benches/stimulus.py | venv
	$(PYTHON) benches/stimulus.py

benches/replica_margin.sp: benches/replica_column.py spice/array.py spice/core.py | venv
	$(PYTHON) benches/replica_column.py

benches/leakage.sp: benches/leakage_deck.py | venv
	$(PYTHON) benches/leakage_deck.py

netlists: $(GENERATED)

# Synthesis alone
synth: venv
	$(PYTHON) flow/flow.py --synth --work $(FLOW_WORK)

# Synthesis, place and route, and timing at both corners
flow: venv
	$(PYTHON) flow/flow.py --work $(FLOW_WORK)

# Drawn array: build/gds/bitcell9t.gds, replica9t.gds and array.gds
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl </dev/null
	test -s build/gds/bitcell9t.gds && test -s build/gds/replica9t.gds && test -s build/gds/array.gds

# Small pictures of the cell and the array, committed under doc/
png: layout
	$(PYTHON_EXE) layout/plot.py

# Rebuild from the generators and compare with the committed copies
fresh: venv
	$(PYTHON) spice/array.py
	$(PYTHON) spice/core.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/replica_column.py
	$(PYTHON) benches/leakage_deck.py
	$(MAKE) flow
	$(PYTHON) flow/engine_spice.py $(ENGINE_NETLIST)
	git diff --exit-code -- $(GENERATED) spice/march_cm_mapped.spice

# Tests
test: venv
	$(PYTHON) -m pytest -q tests

# The array's configuration takes under a minute and runs first, on its
# own, since its leakage run holds 1.9 GB. Each bench's time is printed
# whether or not the macro's configuration passed.
signoff: netlists layout
	signoff run signoff/array.toml -j $(ARRAY_LANES)
	signoff run $(CONFIG) -j $(LANES); status=$$?; \
	    $(PYTHON) -m measure.run_times build/signoff/ninecell --config $(CONFIG) || status=1; \
	    echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "none"; \
	    exit $$status

check: fresh test signoff

# Main job: checkerboard and inverse at typical
function: netlists
	signoff sim $(CONFIG) function --corner tt

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Transistor-level March C- at typical, run by the engine with TM high,
# recorded in runs/
march-tt: netlists
	mkdir -p runs
	signoff sim $(CONFIG) march_cm --corner tt --out build/march-tt 2>&1 | tee runs/march_cm_tt.log
	grep -E '^(reads_sensed|bits_read|failures|bist_done|bist_pass|bist_fail_addr|march_ok) = ' \
	    build/march-tt/spec/march_cm/tt/run.log | tee -a runs/march_cm_tt.log

# Shortest benches at the crossings of the ranges, recorded in runs/
crossings: netlists layout
	mkdir -p runs build/crossings
	echo $(CROSSINGS) | tr ' ' '\n' | xargs -P 4 -I POINT sh -c '\
	    set -- $$(echo POINT | tr ":" " "); \
	    ( echo "=== $$1, $$2 V, $$3 C"; \
	      signoff sim $(CONFIG) $(CROSSING_SAMPLED) --corner $$1 --at vdd=$$2 --at temp=$$3 \
	          --samples 3 -j 2 --out build/crossings/$$1_$$2_$$3/sampled 2>&1; \
	      signoff sim $(CONFIG) $(CROSSING_NOMINAL) --corner $$1 --at vdd=$$2 --at temp=$$3 \
	          --samples 0 -j 2 --out build/crossings/$$1_$$2_$$3/nominal 2>&1 ) > build/crossings/$$1_$$2_$$3.log'
	for point in $(CROSSINGS); do \
	    cat build/crossings/$$(echo $$point | tr ':' '_').log; \
	done | tee runs/crossings.log

# Setup and hold at the corners that CI leaves out, recorded in runs/
setup-hold: netlists layout
	mkdir -p runs build/setup-hold
	echo $(SETUP_HOLD_POINTS) | tr ' ' '\n' | xargs -P 2 -I POINT sh -c '\
	    set -- $$(echo POINT | tr ":" " "); \
	    ( echo "=== $$1, $$2 V, $$3 C"; \
	      signoff sim $(CONFIG) $(SETUP_HOLD_BENCHES) --corner $$1 --at vdd=$$2 --at temp=$$3 \
	          -j 4 --out build/setup-hold/$$1_$$2_$$3 2>&1 ) > build/setup-hold/$$1_$$2_$$3.log'
	for point in $(SETUP_HOLD_POINTS); do \
	    cat build/setup-hold/$$(echo $$point | tr ':' '_').log; \
	done | tee runs/setup_hold.log

# Data setup through the engine's side at ss, 1.35 V, -40 C, with T_D
# driven by its kit cell into all 16 latches, recorded in runs/
t-data-setup: netlists layout
	mkdir -p runs
	signoff sim $(CONFIG) setup_hold_t_data setup_hold_t_data_rise --corner ss -j 2 \
	    --out build/t-data-setup 2>&1 | tee runs/t_data_setup.log

# Function at typical with RWL5 held low in a copy, recorded in runs/
stuck-rwl:
	rm -rf build/stuck-rwl
	mkdir -p build/stuck-rwl runs
	git archive HEAD | tar -x -C build/stuck-rwl
	cd build/stuck-rwl && patch -p1 < tests/faults/stuck_rwl.patch && python3 spice/core.py && $(MAKE) layout
	cd build/stuck-rwl && signoff sim $(CONFIG) function --corner tt --out build/function 2>&1 | tee ../../runs/stuck_rwl_tt.log
	grep -E '^(reads_sensed|bits_read|bits_correct) = ' build/stuck-rwl/build/function/spec/function/tt/run.log | tee -a runs/stuck_rwl_tt.log

# Runs behind the datasheet, two simulations at a time
DATASHEET := build/datasheet

datasheet-runs: netlists layout
	mkdir -p $(DATASHEET)
	signoff sim $(CONFIG) snm --corner sf --samples 0 --out $(DATASHEET)/snm
	signoff sim $(CONFIG) read_access --corner ss -j 2 --out $(DATASHEET)/read_ss
	signoff sim $(CONFIG) read_access --corner ss --at vdd=1.35,1.5,1.65,1.8,1.95 --at temp=-40 \
	    -j 2 --out $(DATASHEET)/supply_ss

# Datasheet plots from those runs, committed under doc/
plots: venv
	$(PYTHON) doc/plots.py --snm $(DATASHEET)/snm --read $(DATASHEET)/read_ss --supply $(DATASHEET)/supply_ss

clean:
	rm -rf build
