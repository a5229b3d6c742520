# =============================================================================
# Makefile  --  build, tests and sign-off of dactuned-qfilter
# =============================================================================

PYTHON ?= python3.11
VENV   := build/venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed

# both sign-off runs together use every core
NPROC    := $(shell nproc)
SG_JOBS  := $(shell expr $(NPROC) / 2)
SKY_JOBS := $(shell expr $(NPROC) - $(SG_JOBS))

SPIRAL_SKY130 := layout/spiral_tank_sky130.json
SPIRAL_SG13G2 := layout/spiral_tank_sg13g2.json
KLAYOUT_IHP   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SKY130_VIEWS := build/sky130/spiral_tank.gds \
                build/sky130/spiral_tank.spice \
                build/sky130/models/spiral_tank_pre.spice \
                build/sky130/models/spiral_tank_post.spice

SG13G2_VIEWS := build/sg13g2/spiral_tank.gds \
                build/sg13g2/spiral_tank.spice \
                build/sg13g2/spiral_tank_pex.spice \
                build/sg13g2/models/inductor2.spice \
                build/benches/spiral_sg13g2.spice

PACKAGE := $(wildcard qfilter/*.py)

.PHONY: all test signoff check clean

all: $(SKY130_VIEWS) $(SG13G2_VIEWS)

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

build/sky130/spiral_tank.gds: layout/spiral_tank_sky130.py $(SPIRAL_SKY130) $(PACKAGE) $(STAMP)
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
# Tests and sign-off
# -----------------------------------------------------------------------------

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

clean:
	rm -rf build
