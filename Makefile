# ---------------------------------------------------------------
# Makefile: netlists, tests and sign-off of ikat-ninecell
# ---------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/ninecell.toml
CORNER  ?= tt
BENCH   ?= function

GENERATED := spice/array.spice spice/ninecell_core.spice \
             benches/function.sp benches/read_access.sp benches/write_time.sp \
             benches/power.sp benches/march_cm.sp benches/replica_margin.sp

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout png fresh test signoff check function sim march-tt clean

all: netlists

# Generated netlists and decks
spice/array.spice: spice/array.py
	$(PYTHON) spice/array.py

spice/ninecell_core.spice: spice/core.py
	$(PYTHON) spice/core.py

benches/function.sp benches/read_access.sp benches/write_time.sp benches/power.sp benches/march_cm.sp &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

benches/replica_margin.sp: benches/replica_column.py spice/array.py spice/core.py
	$(PYTHON) benches/replica_column.py

netlists: $(GENERATED)

# Drawn array: build/gds/bitcell9t.gds, replica9t.gds and array.gds
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl </dev/null
	test -s build/gds/bitcell9t.gds && test -s build/gds/replica9t.gds && test -s build/gds/array.gds

# Small pictures of the cell and the array, committed under doc/
png: layout
	$(PYTHON_EXE) layout/plot.py

# Rebuild from the generators and compare with the committed copies
fresh:
	$(PYTHON) spice/array.py
	$(PYTHON) spice/core.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/replica_column.py
	git diff --exit-code -- $(GENERATED)

# Tests
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run $(CONFIG) -j 7
	signoff run signoff/array.toml -j 7

check: fresh test signoff

# Main job: checkerboard and inverse at typical
function: netlists
	signoff sim $(CONFIG) function --corner tt

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Transistor-level March C- at typical, recorded in runs/
march-tt: netlists
	mkdir -p runs
	signoff sim $(CONFIG) march_cm --corner tt --out build/march-tt 2>&1 | tee runs/march_cm_tt.log
	grep -E '^(bits_read|failures) = ' build/march-tt/spec/march_cm/tt/run.log | tee -a runs/march_cm_tt.log

clean:
	rm -rf build
