# orolinestore: netlists and benches from their scripts, and the sign-off runs

PYTHON ?= $(shell command -v /usr/bin/python3 || command -v python3)
CONFIG := signoff/orolinestore.toml
CORNER ?= tt
BENCH ?= function
# One job a core, but each full-macro run holds about 4.5 GB, so no more jobs than
# the free memory holds, and never more than four.
JOBS ?= $(shell n=$$(nproc); m=$$(awk '/MemAvailable/ {print int($$2 / 4718592)}' /proc/meminfo); \
	[ $$m -lt $$n ] && n=$$m; [ $$n -gt 4 ] && n=4; [ $$n -lt 1 ] && n=1; echo $$n)

GENERATED := spice/array.spice spice/orolinestore.spice spice/rowdec.spice \
	benches/function.sp benches/access.sp benches/wake.sp benches/sleep.sp benches/power.sp \
	benches/leakage.sp benches/droop.sp benches/readmc.sp

.PHONY: all netlists check-generated function sim test clean

all: netlists

netlists:
	$(PYTHON) spice/array.py
	$(PYTHON) spice/rowdec.py
	$(PYTHON) spice/orolinestore.py
	$(PYTHON) benches/stimulus.py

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

clean:
	rm -rf build
