# orolinestore: netlists and benches from their scripts, and the sign-off runs

PYTHON ?= $(shell command -v /usr/bin/python3 || command -v python3)
CONFIG := signoff/orolinestore.toml
CORNER ?= tt
BENCH ?= function
# Each full-macro run holds about 4 GB, so at most four run side by side.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

GENERATED := spice/array.spice spice/orolinestore.spice spice/rowdec.spice \
	spice/tile.spice spice/usual_column.spice benches/tile_rbl.sp benches/tile_usual.sp \
	benches/function.sp benches/access.sp benches/wake.sp benches/sleep.sp benches/power.sp \
	benches/leakage.sp benches/droop.sp benches/readmc.sp

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists check-generated function sim test tile tile-plot clean

all: netlists

netlists:
	$(PYTHON) spice/array.py
	$(PYTHON) spice/rowdec.py
	$(PYTHON) spice/orolinestore.py
	$(PYTHON) spice/tile.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/tile_rbl.py

# the committed netlists and decks are the ones that the scripts write
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

function: netlists
	signoff sim $(CONFIG) function --corner tt

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: check-generated
	signoff run $(CONFIG) -j $(JOBS); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the bitcells, the 16 x 16 tile and the usual-port column, in build/layout
tile:
	mkdir -p build
	$(MAGIC) layout/tile.tcl </dev/null >build/tile.log 2>&1 || { tail -20 build/tile.log; exit 1; }
	@test -s build/layout/tile.gds -a -s build/layout/usual_column.gds || { tail -20 build/tile.log; exit 1; }

# doc/tile.png, committed
tile-plot: tile
	$(KLAYOUT_PYTHON) layout/plot.py

clean:
	rm -rf build
