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

SKY130_VIEWS := build/sky130/spiral_tank.gds \
                build/sky130/spiral_tank.spice \
                build/sky130/models/spiral_tank_pre.spice \
                build/sky130/models/spiral_tank_post.spice

PACKAGE := $(wildcard qfilter/*.py)

.PHONY: all test signoff check clean

all: $(SKY130_VIEWS)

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
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all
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
