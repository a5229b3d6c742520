# dactuned-qfilter

dactuned-qfilter is a sizing tool for Q-enhanced LC bandpass front ends. It is proved on one 2.4 GHz preselect filter for duty-cycled receivers, designed, laid out, extracted and signed off on IHP SG13G2 (sg13_lv devices, 1.2 V) and SKY130 (1.8 V devices). Wake-up time and Q calibration are first-class figures of the filter.

The Python package `qfilter` holds the models and the command line (`python -m qfilter`). KLayout generators under `layout/` draw the cells, Jinja2 templates under `templates/` give their schematics and benches, `models/` holds the spiral device model that the SG13G2 sign-off includes, `pex/` holds the project's own SG13G2 extraction, and the sign-off configurations under `signoff/` hold the specification of each kit.

## 1 Set-up

Two commands are used.

```
make           # builds every layout, netlist and model that exists into build/
make check     # runs the tests and both sign-offs
```

The first `make` creates a Python 3.11 virtual environment in `build/venv` and installs the package with its dependencies (numpy, scipy, sympy, jinja2, spicelib, klayout, and pytest for the tests). Every package the project names is served by PyPI, so none is replaced by another.

## 2 Tools

The flow needs the tools below on the PATH. They are part of the machine, not of this repository.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification benches |
| ngspice 45 | the benches |
| KLayout (the `klayout` Python module, and the binary with the kit's PCell library for SG13G2) | the layout generators |
| Magic with the kit's tech files | the project's own SG13G2 extraction (`pex/`) |
| Magic, netgen, the kits' KLayout decks | run by `signoff` |

`signoff run signoff/qfilter_sky130.toml` and `signoff run signoff/qfilter_sg13g2.toml` are the sign-off of the two kits. Only SIGNOFF PASS, the last line of a run, is signed off. A run that ends SIGNOFF OPEN has failed only on rows of `signoff/pending`, which lists every item that is not built or not met yet.

## 3 Command line

The spiral model is available as a command. The example below prints the lumped model of the SKY130 tank spiral and its after-layout SPICE form.

```
python -m qfilter spiral --cell layout/spiral_tank_sky130.json --form post
python -m qfilter spiral --kit sky130 --turns 3 --width 14 --space 2 --d-out 200
```

The other commands are listed below. A bad geometry, a missing field or an unknown kit stops each command with a message that names the value, and nothing is written.

| command | writes |
|---|---|
| `python -m qfilter schematic CELL -o FILE` | a spiral cell's schematic |
| `python -m qfilter model inductor2 -o FILE` | the parametric SG13G2 inductor2 model (`models/inductor2.spice`) |
| `python -m qfilter deck spiral CELL -o FILE` | the plain SG13G2 spiral bench deck |
| `python -m qfilter bench spiral CELL` | nothing: the SKY130 spiral bench that `signoff` runs on the extracted cell, printing L, Q and C |
| `python pex/ownpex.py CELL GDS -o FILE` | the SG13G2 cell's own extracted netlist |
| `python -m qfilter proof` | nothing: prints the equation core's three proofs (`doc/equations.md`) and fails on a miss that is not listed |

## 4 Tests

`make test` prints the proofs of the equation core and runs pytest. `make check` is the test command of this project and of CI (`.ci/run`), which also prints `signoff/pending`.
