# =============================================================================
# test_rows.py  --  the lone spiral rows follow the spiral model
# =============================================================================

import tomllib
from pathlib import Path

import pytest

from qfilter import cells, spiral

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "qfilter_sky130.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "qfilter_sky130.limits.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}
CORNERS = {c["name"]: c for c in LIMITS["corner"]}
MODEL = spiral.model("sky130", cells.load(ROOT / "layout" / "spiral_tank_sky130.json").geometry)


def test_l_row_is_five_percent_about_the_model():
    row = ROWS["spiral_l"]
    l_nh = MODEL.l_h * 1e9
    assert row["min"] == pytest.approx(0.95 * l_nh, abs=1e-3)
    assert row["max"] == pytest.approx(1.05 * l_nh, abs=1e-3)
    assert "corners" not in row


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_q_rows_are_fifteen_percent_about_the_model(corner):
    row = ROWS[f"spiral_q_{corner}"]
    spec = CORNERS[corner]
    q = MODEL.q(spec["temp"], spec["params"]["spiral_rscale"])
    assert row["corners"] == [corner]
    assert row["min"] == pytest.approx(0.85 * q, abs=0.01)
    assert row["max"] == pytest.approx(1.15 * q, abs=0.01)


def test_c_rows_demand_that_the_capacitance_corner_acts():
    tt, hot, cold = (ROWS[f"spiral_c_{c}"] for c in ("tt", "ss_hot", "ff_cold"))
    assert hot["min"] > tt["max"]
    assert cold["max"] < tt["min"]
    shift = (CORNERS["ss_hot"]["params"]["spiral_cscale"] - 1.0) * MODEL.c_f * 1e15
    centre_tt = 0.5 * (tt["min"] + tt["max"])
    centre_hot = 0.5 * (hot["min"] + hot["max"])
    assert centre_hot - centre_tt == pytest.approx(shift, rel=0.05)


def test_every_spiral_row_names_the_cell_and_bench():
    for name, row in ROWS.items():
        if name.startswith("spiral_"):
            assert row["cell"] == "spiral_tank"
            assert row["figure"].startswith("spiral.")
