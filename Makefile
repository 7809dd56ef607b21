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
	spice/tile.spice spice/usual_column.spice benches/tile_rbl.sp benches/tile_usual.sp \
	benches/function.sp benches/access.sp benches/wake.sp benches/sleep.sp benches/power.sp \
	benches/leakage.sp benches/droop.sp benches/readmc.sp benches/wake_high.sp benches/readport.sp \
	benches/setup_hold.sp benches/wake_plot.sp benches/linebuffer.sp spice/wiring.txt

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists check-generated function sim test model-built tile tile-plot wiring crossings crossing-runs \
	plot-runs datasheet-plots datasheet-figures model model-runs clean

all: netlists

netlists:
	$(PYTHON) spice/array.py
	$(PYTHON) spice/rowdec.py
	$(PYTHON) spice/orolinestore.py
	$(PYTHON) spice/tile.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/setup_hold.py
	$(PYTHON) benches/tile_rbl.py

# the committed netlists, decks and wiring table are the ones that the scripts write
check-generated: netlists wiring
	git diff --exit-code -- $(GENERATED)

# the bitcells, the 16 x 16 tile and the usual-port column, in build/layout
tile:
	mkdir -p build
	$(MAGIC) layout/tile.tcl </dev/null >build/tile.log 2>&1 || { tail -20 build/tile.log; exit 1; }
	@test -s build/layout/tile.gds -a -s build/layout/usual_column.gds || { tail -20 build/tile.log; exit 1; }

# spice/wiring.txt, committed: the drawn tile's wiring a cell at the kit's nominal, high and
# low extraction styles, from which every wire load takes its corner's factor
WIRING_STYLES := nominal hrhc lrlc

wiring: tile
	for style in $(WIRING_STYLES); do \
		WIRING_STYLE=$$style $(MAGIC) layout/wiring.tcl </dev/null >build/wiring.$$style.log 2>&1 \
			|| { tail -20 build/wiring.$$style.log; exit 1; }; done
	$(PYTHON) layout/wiring.py

# doc/tile.png, committed
tile-plot: tile
	$(KLAYOUT_PYTHON) layout/plot.py

function: netlists tile
	signoff sim $(CONFIG) function --corner tt

sim: netlists tile
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the tile first: the macro's benches simulate its extracted cells
test: check-generated tile model-built
	status=0; for config in signoff/tile.toml $(CONFIG); do \
		signoff run $$config -j $(JOBS) || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The crossings of the ranges that the CI corners leave out, run once outside CI.
# Each log ends with the rows that the run bears on; doc/crossings.rst records them.
CROSSING_BENCHES := function access wake leakage write_margin
CROSSING_ss_hot := --corner ss_cold --at temp=85
CROSSING_fs_cold := --corner fs_hot --at temp=-20
CROSSING_ff_low := --corner ff_hot --at vdd=1.62 --at vdda=1.62
CROSSING_sf_low := --corner sf_hot --at vdd=1.62 --at vdda=1.62
CROSSING_ff_cold := --corner ff_hot --at temp=-20
CROSSING_sf_cold := --corner sf_hot --at temp=-20
CROSSINGS := ss_hot fs_cold ff_low sf_low ff_cold sf_cold
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(crossing).log))

crossings: netlists tile
	$(MAKE) -j $(JOBS) crossing-runs

crossing-runs: $(CROSSING_LOGS)

# At fast NMOS and -20 C the full-macro operating point stays in gmin stepping for more than
# 20 CPU minutes, so these runs take it from a 5 ns transient (ngspice's optran) in copies
# of the decks under build/, with a configuration that points at them.
OPTRAN_CROSSINGS := function.ff_cold access.ff_cold access.sf_cold
OPTRAN_CONFIG := build/crossings/optran.toml
CROSSING_CONFIG := $(CONFIG)

$(OPTRAN_CONFIG): $(CONFIG)
	@mkdir -p build/crossings/decks
	for deck in benches/function.sp benches/access.sp; do \
		awk '/^tran /{print "optran 0 0 0 10p 5n 0"} {print}' $$deck | \
		sed 's|^\.include \.\./spice/|.include ../../../spice/|' > build/crossings/decks/$$(basename $$deck); done
	sed -e 's|deck = "benches/function.sp"|deck = "build/crossings/decks/function.sp"|' \
		-e 's|deck = "benches/access.sp"|deck = "build/crossings/decks/access.sp"|' $(CONFIG) > $@

$(foreach run,$(OPTRAN_CROSSINGS),build/crossings/$(run).log): $(OPTRAN_CONFIG)
$(foreach run,$(OPTRAN_CROSSINGS),build/crossings/$(run).log): CROSSING_CONFIG := $(OPTRAN_CONFIG)

build/crossings/%.log:
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) $(CROSSING_$(word 2,$(subst ., ,$*))) -j 1 \
		--out build/crossings/$* > $@.part 2>&1; echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@

# The datasheet's curves in doc/plots, committed. The scripts import matplotlib, which
# the project needs only for them (python3 -m pip install matplotlib). plot-runs makes
# the waveform runs, and ACCESS_VALUES is the spec/values.csv of a whole sign-off run.
PLOTS := build/plots
ACCESS_VALUES ?= build/signoff/orolinestore/spec/values.csv
ACCESS_RUN ?= $(ACCESS_VALUES)

plot-runs: netlists tile
	signoff sim $(CONFIG) wake_plot --corner ss_cold -j 1 --out $(PLOTS)/wake
	signoff sim $(CONFIG) readport --corner tt -j 1 --out $(PLOTS)/readport

datasheet-plots:
	$(PYTHON) doc/plots/access.py $(ACCESS_VALUES) "$(ACCESS_RUN)"
	$(PYTHON) doc/plots/wake.py $(PLOTS)/wake/spec/wake_plot/ss_cold
	$(PYTHON) doc/plots/rbl.py $(PLOTS)/readport/spec/readport/tt

# the datasheet's energy a cycle and line-buffer power, outside CI
datasheet-figures: netlists tile
	signoff sim $(CONFIG) power --corner tt -j 1 --out $(PLOTS)/power
	signoff sim $(CONFIG) linebuffer --corner tt -j 1 --out $(PLOTS)/linebuffer

# The model's parameters at each corner in rtl/params, committed: the model bench's block
# runs alone (MODEL_STEPS=blocks), one run folder and one core a corner. signoff sim exits
# non-zero there because the model's rows get no figure, so the parameter file is the test.
# make test rebuilds them into build/model before signoff run, whose rebuilt check holds the
# committed files equal to them: signoff empties build/signoff and runs that check before
# any bench, so it cannot read the files that the model bench writes in the same run.
MODEL_CORNERS := tt ss_cold ff_hot fs_hot sf_hot
MODEL_PARAMS := $(foreach corner,$(MODEL_CORNERS),rtl/params/$(corner)/orolinestore_params.svh)
MODEL_BUILT := $(foreach corner,$(MODEL_CORNERS),build/model/$(corner).svh)
MODEL_INPUTS := benches/model.py benches/stimulus.py spice/array.py spice/rowdec.py layout/tile.tcl \
	spice/wiring.txt spice/wiring.spice \
	spice/bitcell.spice spice/rowdec.spice spice/wdrv.spice spice/rsense.spice spice/header.spice \
	spice/ctrl.spice signoff/orolinestore.toml signoff/orolinestore.limits.toml

model: netlists tile
	$(MAKE) -j $(JOBS) model-runs

model-runs: $(MODEL_PARAMS)

model-built: netlists tile
	$(MAKE) -j $(JOBS) $(MODEL_BUILT)

rtl/params/%/orolinestore_params.svh: build/model/%.svh
	@mkdir -p $(dir $@)
	cp $< $@

# MODEL_STEPS=blocks runs only the block decks, so signoff sim ends non-zero on the bench's
# rows that need the model and the access deck (model_access_agreement, model_rules); its
# exit is ignored, and the parameter file that the block runs write is what is tested.
build/model/%.svh: $(MODEL_INPUTS)
	@mkdir -p build/model
	-MODEL_STEPS=blocks signoff sim $(CONFIG) model --corner $* -j 1 --out build/model/$* > build/model/$*.log 2>&1
	@test -s build/model/$*/spec/model/$*/orolinestore_params.svh || { tail -5 build/model/$*.log; exit 1; }
	cp build/model/$*/spec/model/$*/orolinestore_params.svh $@

clean:
	rm -rf build
