# =============================================================================
# test_rows.py  --  the lone spiral rows follow the spiral model
# =============================================================================

import tomllib
from pathlib import Path

import pytest

from qfilter import cells, spiral

ROOT = Path(__file__).resolve().parent.parent
KITS = ["sky130", "sg13g2"]


def load(kit):
    config = tomllib.loads((ROOT / "signoff" / f"qfilter_{kit}.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / f"qfilter_{kit}.limits.toml").read_text())
    cell = cells.load(ROOT / "layout" / f"spiral_tank_{kit}.json")
    rows = {row["name"]: row for row in config["spec"]}
    corners = {c["name"]: c for c in limits["corner"]}
    return rows, corners, spiral.model(cell.kit, cell.geometry)


@pytest.mark.parametrize("kit", KITS)
def test_l_row_is_five_percent_about_the_model(kit):
    rows, _, model = load(kit)
    row = rows["spiral_l"]
    l_nh = model.l_h * 1e9
    assert row["min"] == pytest.approx(0.95 * l_nh, abs=1e-3)
    assert row["max"] == pytest.approx(1.05 * l_nh, abs=1e-3)
    assert "corners" not in row


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_q_rows_are_fifteen_percent_about_the_model(kit, corner):
    rows, corners, model = load(kit)
    row = rows[f"spiral_q_{corner}"]
    spec = corners[corner]
    q = model.q(spec["temp"], spec["params"]["spiral_rscale"])
    assert row["corners"] == [corner]
    assert row["min"] == pytest.approx(0.85 * q, abs=0.01)
    assert row["max"] == pytest.approx(1.15 * q, abs=0.01)


@pytest.mark.parametrize("kit", KITS)
def test_c_rows_demand_that_the_capacitance_corner_acts(kit):
    rows, corners, model = load(kit)
    tt, hot, cold = (rows[f"spiral_c_{c}"] for c in ("tt", "ss_hot", "ff_cold"))
    assert hot["min"] > tt["max"]
    assert cold["max"] < tt["min"]
    centre_tt = 0.5 * (tt["min"] + tt["max"])
    for row, corner in ((hot, "ss_hot"), (cold, "ff_cold")):
        shift = (corners[corner]["params"]["spiral_cscale"] - 1.0) * model.c_f * 1e15
        assert 0.5 * (row["min"] + row["max"]) - centre_tt == pytest.approx(shift, rel=0.05)


@pytest.mark.parametrize("kit", KITS)
def test_every_spiral_row_names_the_cell_and_bench(kit):
    rows, _, _ = load(kit)
    spiral_rows = [row for name, row in rows.items() if name.startswith("spiral_")]
    assert len(spiral_rows) == 7
    for row in spiral_rows:
        assert row["cell"] == "spiral_tank"
        assert row["figure"].startswith("spiral.")
