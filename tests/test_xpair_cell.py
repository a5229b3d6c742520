# =============================================================================
# test_xpair_cell.py  --  pair plan, schematic, offset bench and its row
# =============================================================================

import copy
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from qfilter import centroid, matching, netlist

ROOT = Path(__file__).resolve().parent.parent
KITS = ["sky130", "sg13g2"]
DESIGN = {kit: json.loads((ROOT / "design" / kit / "sizes.json").read_text()) for kit in KITS}


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("nf", [2, 4, 6, 10, 134, 136])
def test_plan_is_common_centroid_with_dummies(nf):
    plan = centroid.plan(nf)
    assert len(plan.rows) == 2
    assert plan.centroid("A") == plan.centroid("B")
    for text in plan.rows:
        assert text[0] == text[-1] == centroid.DUMMY
        assert centroid.DUMMY not in text[1:-1]
        assert text.count("A") == text.count("B") == nf // 2


@pytest.mark.parametrize("nf", [2, 4, 6, 10, 134, 136])
def test_both_sides_get_the_same_runs(nf):
    plan = centroid.plan(nf)
    for row in range(2):
        runs = [r for r in plan.runs(row) if r.side != centroid.DUMMY]
        a = sorted(r.count for r in runs if r.side == "A")
        b = sorted(r.count for r in runs if r.side == "B")
        assert a == b
        assert max(a) <= 2


@pytest.mark.parametrize("nf", [10, 136])
def test_rows_are_point_images_with_equal_run_lengths(nf):
    plan = centroid.plan(nf)
    assert plan.rows[1] == plan.rows[0][::-1]
    assert [r.count for r in plan.runs(0)] == [r.count for r in plan.runs(1)]


def test_plan_rows_by_hand():
    assert centroid.plan(10).rows == ("DABBAABBAABD", "DBAABBAABBAD")
    assert centroid.plan(8).rows == ("DABAABBABD", "DBABBAABAD")
    assert centroid.plan(4, rows=1).rows == ("DABBAABBAD",)


def test_plan_runs_cover_each_row():
    plan = centroid.plan(10)
    runs = plan.runs(0)
    assert "".join(r.side * r.count for r in runs) == plan.rows[0]
    assert [r.count for r in runs] == [1, 1, 2, 2, 2, 2, 1, 1]


@pytest.mark.parametrize("nf, words", [(9, "finger count 9"), (1, "finger count 1"),
                                       (0, "finger count 0"), (True, "whole number"),
                                       (4.0, "whole number")])
def test_plan_refuses_a_count_that_cannot_split(nf, words):
    with pytest.raises(centroid.PlanError, match=words):
        centroid.plan(nf)


def test_plan_refuses_three_rows():
    with pytest.raises(centroid.PlanError, match="not 3"):
        centroid.plan(12, rows=3)


def test_odd_count_with_one_row_is_refused_too():
    with pytest.raises(centroid.PlanError, match="finger count 7"):
        centroid.plan(7, rows=1)


# -----------------------------------------------------------------------------
# Design point reading
# -----------------------------------------------------------------------------

def write(tmp_path, design):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(design) if isinstance(design, dict) else design)
    return path


@pytest.mark.parametrize("kit", KITS)
def test_cross_pair_reads_the_committed_point(kit):
    name, cross = centroid.cross_pair(ROOT / "design" / kit / "sizes.json")
    assert name == DESIGN[kit]["kit"]
    assert cross["nf"] % 2 == 0 and cross["nf"] >= 2


def test_cross_pair_refuses_a_point_without_the_pair(tmp_path):
    design = copy.deepcopy(DESIGN["sky130"])
    del design["devices"]["cross"]
    with pytest.raises(centroid.PlanError, match="no cross-coupled pair"):
        centroid.cross_pair(write(tmp_path, design))


def test_cross_pair_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(centroid.PlanError, match="not JSON"):
        centroid.cross_pair(write(tmp_path, "{ not json"))
    with pytest.raises(centroid.PlanError, match="cannot read"):
        centroid.cross_pair(tmp_path / "missing.json")


# -----------------------------------------------------------------------------
# Schematic and offset deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_schematic_holds_the_pair_and_shorted_dummies(kit):
    text = netlist.render_xpair(DESIGN[kit], "sizes.json")
    lines = [l for l in text.splitlines() if l.startswith("X")]
    assert text.splitlines()[0].startswith("* xpair") and "generated" in text.splitlines()[0]
    assert ".subckt xpair outp outn sa sb vdd" in text
    assert lines[0].split()[:5] == ["XM3a", "outp", "outn", "sa", "vdd"]
    assert lines[1].split()[:5] == ["XM3b", "outn", "outp", "sb", "vdd"]
    dummies = [l.split() for l in lines[2:]]
    assert len(dummies) == 4
    assert all(d[1:5] == ["vdd"] * 4 for d in dummies)
    assert " m=" not in text


def test_schematic_pair_lines_equal_the_filter_lines():
    filt = netlist.render(DESIGN["sky130"], "sizes.json").splitlines()
    cell = netlist.render_xpair(DESIGN["sky130"], "sizes.json").splitlines()
    for name in ("XM3a", "XM3b"):
        assert [l for l in filt if l.startswith(name + " ")] == \
               [l for l in cell if l.startswith(name + " ")]


def test_schematic_refuses_an_odd_pair():
    design = copy.deepcopy(DESIGN["sky130"])
    design["devices"]["cross"]["nf"] = 135
    with pytest.raises(netlist.DesignError, match="finger count 135"):
        netlist.render_xpair(design, "sizes.json")


def test_cell_command_refuses_nokit(tmp_path):
    design = copy.deepcopy(DESIGN["sky130"])
    design["kit"] = "nokit"
    out = tmp_path / "xpair.spice"
    proc = subprocess.run([sys.executable, "-m", "qfilter", "cell", "xpair",
                           str(write(tmp_path, design)), "-o", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode != 0
    assert "nokit" in proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("kit", KITS)
def test_offset_deck_takes_the_design_current(kit):
    text = netlist.render_offset(DESIGN[kit], "sizes.json")
    current = DESIGN[kit]["matching"]["cross_id_ua"] * 1e-6
    assert f"imean={current:.4g}" in text
    assert 'echo "vos_mv = $&vos_mv"' in text
    assert "Xdut outp outn vdd vdd vdd xpair" in text


@pytest.mark.parametrize("value", [None, 0, -5.0, "1000", True])
def test_offset_deck_refuses_a_bad_current(value):
    design = copy.deepcopy(DESIGN["sky130"])
    if value is None:
        del design["matching"]
    else:
        design["matching"]["cross_id_ua"] = value
    with pytest.raises(netlist.DesignError, match="cross_id_ua"):
        netlist.render_offset(design, "sizes.json")


# -----------------------------------------------------------------------------
# Matching figure
# -----------------------------------------------------------------------------

def test_pair_sigma_by_hand():
    # 5.856 mV um * sqrt(2) / sqrt(267.94 um * 0.15 um) = 1.3063 mV
    assert matching.pair_sigma_mv("sky130", "p", 267.94, 0.15) == pytest.approx(1.3063, abs=1e-4)
    # 2.2 mV um * sqrt(2) / sqrt(44.55 um * 0.13 um) = 1.2928 mV
    assert matching.pair_sigma_mv("ihp-sg13g2", "p", 44.55, 0.13) == pytest.approx(1.2928,
                                                                                  abs=1e-4)


def test_pair_sigma_falls_as_the_root_of_area():
    small = matching.pair_sigma_mv("sky130", "n", 10.0, 0.15)
    assert matching.pair_sigma_mv("sky130", "n", 40.0, 0.15) == pytest.approx(small / 2)


@pytest.mark.parametrize("args, words", [(("nokit", "p", 1.0, 1.0), "nokit"),
                                         (("sky130", "x", 1.0, 1.0), "polarity"),
                                         (("sky130", "p", 0.0, 1.0), "size w"),
                                         (("sky130", "p", 1.0, float("nan")), "size l")])
def test_pair_sigma_refuses_bad_input(args, words):
    with pytest.raises(ValueError, match=words):
        matching.pair_sigma_mv(*args)


@pytest.mark.parametrize("kit", KITS)
def test_design_point_states_the_figure(kit):
    design = DESIGN[kit]
    cross = design["devices"]["cross"]
    figure = matching.pair_sigma_mv(design["kit"], "p", cross["w"], cross["l"])
    assert design["matching"]["cross_sigma_mv"] == pytest.approx(figure, abs=1e-4)


@pytest.mark.parametrize("kit", KITS)
def test_offset_row_is_the_spread_of_twenty_samples(kit):
    config = tomllib.loads((ROOT / "signoff" / f"qfilter_{kit}.toml").read_text())
    row = next(r for r in config["spec"] if r["name"] == "xpair_offset")
    figure = DESIGN[kit]["matching"]["cross_sigma_mv"]
    assert row["samples"] == 20 and row["statistic"] == "sigma" and row["cell"] == "xpair"
    assert row["min"] == pytest.approx(0.60 * figure, abs=1e-3)
    assert row["max"] == pytest.approx(1.43 * figure, abs=1e-3)
    assert not row.get("stretch", False)
