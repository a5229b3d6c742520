# =============================================================================
# Makefile  --  build, tests and sign-off of dactuned-qfilter
# =============================================================================

PYTHON ?= python3.11
VENV   := build/venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed

# both sign-off runs together take one job more than the cores: three
# quarters for SG13G2, whose wake and linearity runs take about twice as long
# as SKY130's, and three eighths for SKY130, rounded up.  SKY130 ends some
# 15 minutes first, and SG13G2's jobs then have the cores to themselves
# (run 11: on five and three jobs SKY130's three cores stood idle for the
# last 15 minutes)
NPROC    := $(shell nproc)
SG_JOBS  := $(shell expr \( $(NPROC) \* 3 + 3 \) / 4)
SKY_JOBS := $(shell expr \( $(NPROC) \* 3 + 7 \) / 8)

SPIRAL_SKY130 := layout/spiral_tank_sky130.json
SPIRAL_SG13G2 := layout/spiral_tank_sg13g2.json
KLAYOUT_IHP   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SKY130_VIEWS := build/sky130/spiral_tank.gds \
                build/sky130/spiral_tank.spice \
                build/sky130/models/spiral_tank_pre.spice \
                build/sky130/models/spiral_tank_post.spice

# cross-coupled pair cells, each checked by the guard-ring rule
XPAIR_VIEWS := build/sky130/xpair.gds build/sky130/xpair.spice build/sky130/xpair.guard \
               build/sg13g2/xpair.gds build/sg13g2/xpair.spice build/sg13g2/xpair.guard \
               build/benches/sky130/xpair_offset.spice build/benches/sg13g2/xpair_offset.spice

SG13G2_VIEWS := build/sg13g2/spiral_tank.gds \
                build/sg13g2/spiral_tank.spice \
                build/sg13g2/spiral_tank_pex.spice \
                build/sg13g2/models/inductor2.spice \
                build/benches/spiral_sg13g2.spice

PACKAGE   := $(wildcard qfilter/*.py qfilter/sizer/*.py)
TEMPLATES := $(wildcard templates/*.j2)

# filter design points, decks and gm/ID tables
GMID_SKY130 := build/gmid/sky130/.done
GMID_SG13G2 := build/gmid/ihp-sg13g2/.done
BENCHES     := tune ac dc wake linearity
XSCHEM_NETS := $(BENCHES:%=build/benches/xschem/%.spice)

FILTER_SKY130 := build/design/sky130/sizes.json \
                 $(BENCHES:%=build/benches/sky130/%.spice)
FILTER_SG13G2 := build/design/sg13g2/sizes.json \
                 $(BENCHES:%=build/benches/sg13g2/%.spice)

# calibration controller libraries for ngspice's d_cosim
COSIM := build/cosim/sky130/qcal.so build/cosim/sg13g2/qcal.so

.PHONY: all test signoff check clean design margins render-sky130 render-sg13g2 \
        cosim-sky130 cosim-sg13g2 test-rtl long mc guard-sky130 guard-sg13g2

all: $(SKY130_VIEWS) $(SG13G2_VIEWS) $(XPAIR_VIEWS) $(FILTER_SKY130) $(FILTER_SG13G2) $(COSIM)

# -----------------------------------------------------------------------------
# Python packages, installed on first use
# -----------------------------------------------------------------------------

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# -----------------------------------------------------------------------------
# SKY130 lone spiral
# -----------------------------------------------------------------------------

build/sky130/spiral_tank.gds: layout/spiral_tank_sky130.py layout/gdsfile.py $(SPIRAL_SKY130) $(PACKAGE) $(STAMP)
	$(PY) layout/spiral_tank_sky130.py $(SPIRAL_SKY130) -o $@

build/sky130/spiral_tank.spice: templates/spiral_tank_sky130.spice.j2 $(SPIRAL_SKY130) $(PACKAGE) $(STAMP)
	$(PY) -m qfilter schematic $(SPIRAL_SKY130) -o $@

build/sky130/models/spiral_tank_%.spice: $(SPIRAL_SKY130) $(PACKAGE) $(STAMP)
	$(PY) -m qfilter spiral --cell $(SPIRAL_SKY130) --form $* --name spiral_tank_$* -o $@ > /dev/null

# -----------------------------------------------------------------------------
# SG13G2 lone spiral: the kit's inductor2 PCell and the own extraction
# -----------------------------------------------------------------------------

build/sg13g2/spiral_tank.gds: layout/spiral_tank_sg13g2.py $(SPIRAL_SG13G2) $(PACKAGE)
	@mkdir -p $(@D)
	$(KLAYOUT_IHP) klayout -zz -rd cell_file=$(SPIRAL_SG13G2) -rd out=$@ -r layout/spiral_tank_sg13g2.py

build/sg13g2/spiral_tank.spice: templates/spiral_tank_sg13g2.spice.j2 $(SPIRAL_SG13G2) $(PACKAGE) $(STAMP)
	$(PY) -m qfilter schematic $(SPIRAL_SG13G2) -o $@

build/sg13g2/spiral_tank_pex.spice: build/sg13g2/spiral_tank.gds pex/ownpex.py pex/extract.tcl $(SPIRAL_SG13G2) $(STAMP)
	$(PY) pex/ownpex.py $(SPIRAL_SG13G2) build/sg13g2/spiral_tank.gds -o $@

build/sg13g2/models/inductor2.spice: $(PACKAGE) $(STAMP)
	$(PY) -m qfilter model inductor2 -o $@

build/benches/spiral_sg13g2.spice: templates/bench_spiral_ac.spice.j2 $(SPIRAL_SG13G2) $(PACKAGE) $(STAMP)
	$(PY) -m qfilter deck spiral $(SPIRAL_SG13G2) -o $@

# -----------------------------------------------------------------------------
# Cross-coupled pair: layout and schematic from the committed design point,
# and the guard-ring rule on the layout
# -----------------------------------------------------------------------------

build/%/xpair.spice: design/%/sizes.json templates/xpair.spice.j2 templates/cells.j2 $(PACKAGE) $(STAMP)
	$(PY) -m qfilter cell xpair $< -o $@

build/benches/%/xpair_offset.spice: design/%/sizes.json templates/xpair_offset.spice.j2 $(PACKAGE) $(STAMP)
	$(PY) -m qfilter deck xpair offset --design $< -o $@

build/sky130/xpair.gds: layout/xpair_sky130.py layout/gdsfile.py design/sky130/sizes.json qfilter/centroid.py $(STAMP)
	$(PY) layout/xpair_sky130.py design/sky130/sizes.json -o $@

build/sg13g2/xpair.gds: layout/xpair_sg13g2.py layout/gdsfile.py design/sg13g2/sizes.json qfilter/centroid.py $(STAMP)
	$(PY) layout/xpair_sg13g2.py design/sg13g2/sizes.json -o $@

build/%/xpair.guard: build/%/xpair.gds layout/guard_rule.py $(STAMP)
	$(PY) layout/guard_rule.py --kit $* $< > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@

# the rule alone on the built layout; the guard_ring fault runs it after
# deleting the ring from signoff's copy
guard-sky130:
	$(PY) layout/guard_rule.py --kit sky130 build/sky130/xpair.gds

guard-sg13g2:
	$(PY) layout/guard_rule.py --kit sg13g2 build/sg13g2/xpair.gds

# -----------------------------------------------------------------------------
# gm/ID tables, cached until gmid.py or the corners change
# -----------------------------------------------------------------------------

build/gmid/sky130/.done: qfilter/gmid.py qfilter/kits.py signoff/qfilter_sky130.limits.toml $(STAMP)
	rm -f build/gmid/sky130/*.tbl
	$(PY) -m qfilter gmid --kit sky130 -o build/gmid/sky130 -j $(SKY_JOBS)
	touch $@

build/gmid/ihp-sg13g2/.done: qfilter/gmid.py qfilter/kits.py signoff/qfilter_sg13g2.limits.toml $(STAMP)
	rm -f build/gmid/ihp-sg13g2/*.tbl
	$(PY) -m qfilter gmid --kit ihp-sg13g2 -o build/gmid/ihp-sg13g2 -j $(SG_JOBS)
	touch $@

# -----------------------------------------------------------------------------
# Design points: the sizer writes into build/design, and `make design`
# copies a fresh point over the committed one
# -----------------------------------------------------------------------------

build/design/sky130/sizes.json: $(GMID_SKY130) $(PACKAGE) $(TEMPLATES)
	$(PY) -m qfilter size --kit sky130 --tables build/gmid/sky130 -o build/design/sky130 \
	    --workdir build/sizer/sky130 -j $(SKY_JOBS)

build/design/sg13g2/sizes.json: $(GMID_SG13G2) $(PACKAGE) $(TEMPLATES)
	$(PY) -m qfilter size --kit ihp-sg13g2 --tables build/gmid/ihp-sg13g2 -o build/design/sg13g2 \
	    --workdir build/sizer/sg13g2 -j $(SG_JOBS)

design: build/design/sky130/sizes.json build/design/sg13g2/sizes.json
	cp build/design/sky130/sizes.json build/design/sky130/qfilter.spice \
	   build/design/sky130/sizing.md design/sky130/
	cp build/design/sg13g2/sizes.json build/design/sg13g2/qfilter.spice \
	   build/design/sg13g2/sizing.md design/sg13g2/
	$(PY) tests/faults/make_patches.py

# the committed schematic from the committed design point; the faults run this
# in signoff's copy of the project, where the venv is already built
# (explicit rules: make skips pattern rules for phony targets)
render-sky130:
	$(PY) -m qfilter netlist design/sky130/sizes.json -o design/sky130/qfilter.spice

render-sg13g2:
	$(PY) -m qfilter netlist design/sg13g2/sizes.json -o design/sg13g2/qfilter.spice

# -----------------------------------------------------------------------------
# Filter benches: xschem testbenches, then one deck per kit
# -----------------------------------------------------------------------------

build/benches/xschem/%.spice: xschem/%.sch xschem/qfilter.sym
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(@D) $<
	@if grep -q 'IS MISSING' $@; then echo "xschem: $< names a missing symbol" >&2; rm -f $@; exit 1; fi

build/benches/sky130/%.spice: build/benches/xschem/%.spice design/sky130/sizes.json $(PACKAGE) $(STAMP)
	$(PY) -m qfilter deck filter $* --design design/sky130/sizes.json --netlist $< -o $@

build/benches/sg13g2/%.spice: build/benches/xschem/%.spice design/sg13g2/sizes.json $(PACKAGE) $(STAMP)
	$(PY) -m qfilter deck filter $* --design design/sg13g2/sizes.json --netlist $< -o $@

# -----------------------------------------------------------------------------
# Calibration controller: qcal's Verilator library for d_cosim, one per kit
# -----------------------------------------------------------------------------

build/cosim/sky130/qcal.so: rtl/qcal.v design/sky130/sizes.json qfilter/controller.py $(STAMP)
	$(PY) -m qfilter controller design/sky130/sizes.json -o $(@D)

build/cosim/sg13g2/qcal.so: rtl/qcal.v design/sg13g2/sizes.json qfilter/controller.py $(STAMP)
	$(PY) -m qfilter controller design/sg13g2/sizes.json -o $(@D)

# unconditional rebuilds from the committed design point, which the faults
# run after patching rtl/qcal.v
cosim-sky130:
	$(PY) -m qfilter controller design/sky130/sizes.json -o build/cosim/sky130

cosim-sg13g2:
	$(PY) -m qfilter controller design/sg13g2/sizes.json -o build/cosim/sg13g2

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# the controller's Icarus testbench alone; make test runs it with the rest
test-rtl: $(STAMP)
	$(PY) -m pytest -q tests/test_qcal.py

test: all
	$(PY) -m qfilter proof --workdir build/proof
	$(PY) -m pytest -q

signoff: all
	@mkdir -p build
	@status=0; \
	signoff run signoff/qfilter_sky130.toml -j $(SKY_JOBS) > build/signoff_sky130.txt 2>&1 & sky=$$!; \
	signoff run signoff/qfilter_sg13g2.toml -j $(SG_JOBS) > build/signoff_sg13g2.txt 2>&1 & sg=$$!; \
	wait $$sky || status=1; wait $$sg || status=1; \
	cat build/signoff_sky130.txt build/signoff_sg13g2.txt; \
	exit $$status

check: test signoff

# -----------------------------------------------------------------------------
# Long forms, outside CI: the filter benches over finer sweeps of temperature
# and supply at the typical process, and the linearity bench over supply
# -----------------------------------------------------------------------------

LONG_JOBS ?= $(NPROC)
LONG_TEMPS := -40,-10,27,55,85

long: all
	@mkdir -p build/long
	signoff sim signoff/qfilter_sky130.toml tune ac dc --corner tt --samples 0 \
	    --at temp=$(LONG_TEMPS) -j $(LONG_JOBS) --out build/long/sky130_temp
	signoff sim signoff/qfilter_sg13g2.toml tune ac dc --corner tt --samples 0 \
	    --at temp=$(LONG_TEMPS) -j $(LONG_JOBS) --out build/long/sg13g2_temp
	signoff sim signoff/qfilter_sky130.toml tune ac dc linearity --corner tt --samples 0 \
	    --at vdd=1.62,1.71,1.89,1.98 -j $(LONG_JOBS) --out build/long/sky130_vdd
	signoff sim signoff/qfilter_sg13g2.toml tune ac dc linearity --corner tt --samples 0 \
	    --at vdd=1.08,1.14,1.26,1.32 -j $(LONG_JOBS) --out build/long/sg13g2_vdd

# -----------------------------------------------------------------------------
# Mismatch: the wake bench at tt on signoff's fixed seeds, both kits together
# -----------------------------------------------------------------------------

MC_SAMPLES  ?= 60
MC_SKY_JOBS ?= $(shell expr $(NPROC) / 2)
MC_SG_JOBS  ?= $(shell expr $(NPROC) / 2)

# Runs on what `make all` has built, and builds nothing itself: a fresh
# worktree's sources are newer than a copied build tree, so prerequisites
# would start the sizer again.  signoff empties each --out folder first, so
# its own output is kept one level up.
mc:
	@mkdir -p build/mc
	@status=0; \
	signoff sim signoff/qfilter_sky130.toml wake --corner tt --samples $(MC_SAMPLES) \
	    -j $(MC_SKY_JOBS) --out build/mc/sky130 > build/mc/sim_sky130.txt 2>&1 & sky=$$!; \
	signoff sim signoff/qfilter_sg13g2.toml wake --corner tt --samples $(MC_SAMPLES) \
	    -j $(MC_SG_JOBS) --out build/mc/sg13g2 > build/mc/sim_sg13g2.txt 2>&1 & sg=$$!; \
	wait $$sky || status=1; wait $$sg || status=1; \
	for kit in sky130 sg13g2; do \
	    $(PY) -m qfilter mc-report --limits signoff/qfilter_$$kit.limits.toml \
	        --run build/mc/$$kit --samples $(MC_SAMPLES) -o build/mc/$$kit/summary.md \
	        || status=1; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Margins: the worst schematic figure of each binding row against its limit,
# from the sign-off runs that `make check` leaves in build/signoff
# -----------------------------------------------------------------------------

margins:
	$(PY) -m qfilter margins \
	    --limits sky130 signoff/qfilter_sky130.limits.toml \
	    --limits ihp-sg13g2 signoff/qfilter_sg13g2.limits.toml \
	    --run sky130 $(MARGINS_RUN) build/signoff/qfilter_sky130 \
	    --run ihp-sg13g2 $(MARGINS_RUN) build/signoff/qfilter_sg13g2 \
	    -o doc/margins.md

MARGINS_RUN ?= signoff

clean:
	rm -rf build
