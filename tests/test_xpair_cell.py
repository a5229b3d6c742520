# =============================================================================
# test_xpair_cell.py  --  pair plan, schematic, offset bench and its row
# =============================================================================

import copy
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from qfilter import centroid, gmid, kits, matching, netlist, sizer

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
    with pytest.raises(netlist.DesignError, match="even finger count of at least two, got 135"):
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

def test_threshold_term_by_hand():
    # 5.856 mV um * sqrt(2) / sqrt(267.94 um * 0.15 um) = 1.3063 mV
    assert matching.pair_sigma_mv("sky130", "p", 267.94, 0.15) == pytest.approx(1.3063, abs=1e-4)
    # 2.2 mV um * sqrt(2) / sqrt(44.55 um * 0.13 um) = 1.2928 mV
    assert matching.pair_sigma_mv("ihp-sg13g2", "p", 44.55, 0.13) == pytest.approx(1.2928,
                                                                                  abs=1e-4)


def test_pair_sigma_falls_as_the_root_of_area():
    small = matching.pair_sigma_mv("sky130", "p", 10.0, 0.15)
    assert matching.pair_sigma_mv("sky130", "p", 40.0, 0.15) == pytest.approx(small / 2)


@pytest.mark.parametrize("args, words", [(("nokit", "p", 1.0, 1.0), "nokit"),
                                         (("sky130", "x", 1.0, 1.0), "polarity"),
                                         (("sky130", "p", 0.0, 1.0), "size w"),
                                         (("sky130", "p", 1.0, float("nan")), "size l")])
def test_pair_sigma_refuses_bad_input(args, words):
    with pytest.raises(ValueError, match=words):
        matching.pair_sigma_mv(*args)


def test_whole_model_by_hand():
    # SG13G2 pmos, 44.55 um by 0.13 um in 10 fingers, ID/gm 0.12 V,
    # dVGS/dW -0.003 V/um and dVGS/dL 1.5 V/um; one device's terms in mV:
    # threshold 2.2 / 2.40655 = 0.91417, current factor 120 * 0.0033 /
    # 2.40655 = 0.16455, width 3 * 0.004 * sqrt(10) = 0.03795, length
    # 1500 * 0.002 / sqrt(10) = 0.94868; the pair is sqrt(2) times their
    # root sum of squares, 1.8784 mV
    sens = matching.Sensitivity(0.12, -0.003, 1.5)
    assert matching.pair_sigma_mv("ihp-sg13g2", "p", 44.55, 0.13, sens, 10) == \
        pytest.approx(1.8784, abs=2e-4)
    # one instance keeps the whole length step and a single width step: 4.4414 mV
    assert matching.pair_sigma_mv("ihp-sg13g2", "p", 44.55, 0.13, sens) == \
        pytest.approx(4.4414, abs=2e-4)


def test_sky130_pfet_takes_the_threshold_term_alone():
    sens = matching.Sensitivity(0.1, -0.001, 4.5)
    assert matching.pair_sigma_mv("sky130", "p", 268.54, 0.15, sens, 136) == \
        pytest.approx(matching.pair_sigma_mv("sky130", "p", 268.54, 0.15), rel=1e-12)


def test_sky130_nfet_threshold_grows_at_short_length():
    # the kit's geometry factor at W 100 um, L 0.15 um: (0.064 / 0.15 + 0.992)
    # * (0.245 / 100 + 0.965) * (0.056 / 15 + 0.999) = 1.3763
    plain = 3.356 * math.sqrt(2.0) / math.sqrt(100 * 0.15)
    assert matching.pair_sigma_mv("sky130", "n", 100.0, 0.15) == \
        pytest.approx(1.3763 * plain, rel=1e-3)


def test_pair_sigma_refuses_a_bad_instance_count():
    with pytest.raises(matching.MatchingError, match="instance count"):
        matching.pair_sigma_mv("sky130", "p", 1.0, 1.0, matching.THRESHOLD_ONLY, 0)


@pytest.mark.parametrize("kit", KITS)
def test_design_point_states_the_figures(kit):
    design = DESIGN[kit]
    cross = design["devices"]["cross"]
    figure = matching.pair_sigma_mv(design["kit"], "p", cross["w"], cross["l"])
    stated = design["matching"]
    assert stated["cross_vt_sigma_mv"] == pytest.approx(figure, abs=1e-4)
    assert stated["cross_sigma_mv"] >= stated["cross_vt_sigma_mv"]
    assert stated["input_sigma_mv"] >= stated["input_vt_sigma_mv"]
    assert 0.0 < stated["code0_ratio"] < 1.0


@pytest.mark.parametrize("kit", KITS)
def test_offset_row_is_the_spread_of_twenty_samples(kit):
    config = tomllib.loads((ROOT / "signoff" / f"qfilter_{kit}.toml").read_text())
    row = next(r for r in config["spec"] if r["name"] == "xpair_offset")
    figure = DESIGN[kit]["matching"]["cross_sigma_mv"]
    assert row["samples"] == 20 and row["statistic"] == "sigma" and row["cell"] == "xpair"
    assert row["min"] == pytest.approx(0.60 * figure, abs=1e-3)
    assert row["max"] == pytest.approx(1.43 * figure, abs=1e-3)
    assert not row.get("stretch", False)


# -----------------------------------------------------------------------------
# Sensitivities against a second operating point
# -----------------------------------------------------------------------------

def test_probe_against_a_fresh_operating_point(tmp_path):
    # a diode-connected device at VGS = VDS = 0.6 V: its VGS moves by
    # ID / (gm + gds) for a unit relative current step
    l_um, vgs = 0.13, 0.6
    ref = gmid.probe("ihp-sg13g2", "sg13_lv_pmos", "tt", l_um, vgs, vgs, tmp_path / "op")
    width = gmid.width_um(kits.get("ihp-sg13g2"))
    sens = matching.probe("ihp-sg13g2", "p", width, l_um, gmid.FINGERS, ref.id * width,
                          tmp_path / "probe")
    assert sens.id_over_gm_v == pytest.approx(ref.id / (ref.gm + ref.gds), rel=0.02)
    # a longer or narrower device needs more VGS for the same current
    assert sens.dv_dl_v_um > 0.0
    assert sens.dv_dw_v_um < 0.0


@pytest.mark.parametrize("args, words", [(("sky130", "x", 1.0, 0.15, 2, 1e-4), "polarity"),
                                         (("sky130", "p", 1.0, 0.15, 2, 0.0), "size id"),
                                         (("nokit", "p", 1.0, 0.15, 2, 1e-4), "nokit")])
def test_probe_refuses_bad_input(args, words, tmp_path):
    with pytest.raises(ValueError, match=words):
        matching.probe(*args, tmp_path)


# -----------------------------------------------------------------------------
# Code 0 with the input pair's whole figure
# -----------------------------------------------------------------------------

def code0_plan(monkeypatch, ratios):
    """A plan whose corners hold the given code-0 ratios, with a 0.001 rise
    from the threshold term and an input figure twice the threshold term."""
    monkeypatch.setattr(matching, "stated", lambda *args: {
        "input_sigma_mv": 2.0, "input_vt_sigma_mv": 1.0, "cross_sigma_mv": 1.0,
        "cross_vt_sigma_mv": 1.0})
    plan = sizer.Plan(copy.deepcopy(DESIGN["sky130"]), None, {"i_side": 2e-3, "bank_tier": 0})
    fig = {f"c{k}": {"code0_ratio": r, "mismatch": 0.001} for k, r in enumerate(ratios)}
    return plan, fig


# the whole figure quadruples the 0.001 rise: 0.90 of the loss is reached at
# a ratio of 0.90 * 1.001 / 1.004 = 0.897311 before it
EDGE = 0.90 * 1.001 / 1.004


@pytest.mark.parametrize("ratios", [(EDGE + 1e-4, 0.5), (0.5, EDGE + 1e-4)])
def test_code0_just_past_the_margin_stops_the_sizer(monkeypatch, tmp_path, ratios):
    plan, fig = code0_plan(monkeypatch, ratios)
    with pytest.raises(sizer.SizingError, match="code 0 is not stable"):
        sizer.flow._matching(plan, fig, tmp_path)


@pytest.mark.parametrize("ratios", [(EDGE - 1e-4, 0.5), (0.5, EDGE - 1e-4)])
def test_code0_just_inside_the_margin_is_stated(monkeypatch, tmp_path, ratios):
    plan, fig = code0_plan(monkeypatch, ratios)
    out = sizer.flow._matching(plan, fig, tmp_path)
    assert out["code0_ratio"] == pytest.approx(0.9, abs=2e-4)
    assert out["code0_ratio"] < 0.9
