# =============================================================================
# test_bench.py  --  spiral bench and marker insertion
# =============================================================================

import math
from pathlib import Path

import pytest

from qfilter import bench, postlayout
from qfilter.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL_FILE = str(ROOT / "layout" / "spiral_tank_sky130.json")
DEVICE = "sky130_fd_pr__res_generic_m5"
MARKER = postlayout.Marker("la", "lb", "spiral_post")

# hand figures of the ideal stand-in (tests/cases/spiral_ideal.spice)
OMEGA = 2 * math.pi * 2.44e9
L_H = 2.23757e-9                      # modified Wheeler, see test_spiral
R_MODEL = OMEGA * L_H / 7.0           # 4.9006 ohm at Q0 7
R_MARKER = 0.0285 * 2 / 14            # 4.07 mohm of met5 under the marker
C_EXTRACTED = 240.0                   # 100 fF + 140 fF
C_MODEL = 264.36                      # the model's own shunt C, fF


def run_bench(tmp_path, monkeypatch, netlist, header):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return bench.spiral_bench(CELL_FILE)


# -----------------------------------------------------------------------------
# Figures against hand calculation
# -----------------------------------------------------------------------------

def test_typical_figures(tmp_path, monkeypatch):
    # Zs = R_MODEL + R_MARKER + j w L: Q = 34.304 / 4.9047 = 6.994
    values = run_bench(tmp_path, monkeypatch, "spiral_ideal.spice", "header_typical.spice")
    assert values["l_nh"] == pytest.approx(L_H * 1e9, rel=0.005)
    assert values["q"] == pytest.approx(OMEGA * L_H / (R_MODEL + R_MARKER), rel=0.005)
    assert values["c_ff"] == pytest.approx(C_EXTRACTED, rel=0.005)


def test_scaled_figures(tmp_path, monkeypatch):
    # rscale 1.15: Q = 34.304 / (1.15 * 4.9006 + 0.0041) = 6.083
    # cscale 1.10: C = 240 + 0.1 * 264.36 = 266.44 fF
    values = run_bench(tmp_path, monkeypatch, "spiral_ideal.spice", "header_scaled.spice")
    assert values["q"] == pytest.approx(OMEGA * L_H / (1.15 * R_MODEL + R_MARKER), rel=0.005)
    assert values["c_ff"] == pytest.approx(C_EXTRACTED + 0.1 * C_MODEL, rel=0.005)
    assert values["l_nh"] == pytest.approx(L_H * 1e9, rel=0.005)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "spiral_ideal.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_typical.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["bench", "spiral", CELL_FILE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["l_nh", "q", "c_ff"]


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_lost_marker_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "spiral_no_marker.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_typical.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["bench", "spiral", CELL_FILE]) == 1
    assert "no sky130_fd_pr__res_generic_m5 marker between la and lb" in capsys.readouterr().err


def test_unowned_marker_fails(tmp_path, monkeypatch):
    with pytest.raises(postlayout.NetlistError, match="R1 between la and nx"):
        run_bench(tmp_path, monkeypatch, "spiral_two_markers.spice", "header_typical.spice")


def test_missing_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_typical.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.spiral_bench(CELL_FILE)


def test_missing_netlist_file_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="cannot read"):
        run_bench(tmp_path, monkeypatch, "no_such_netlist.spice", "header_typical.spice")


def test_simulation_error_fails(tmp_path, monkeypatch):
    # a header without the spiral parameters leaves the model unevaluable
    header = tmp_path / "header_bare.spice"
    header.write_text("* bare header\n.model sky130_fd_pr__res_generic_m5 r rsh=0.0285\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "spiral_ideal.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(bench.BenchError):
        bench.spiral_bench(CELL_FILE)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="ngspice"):
        run_bench(tmp_path, monkeypatch, "spiral_ideal.spice", "header_typical.spice")


# -----------------------------------------------------------------------------
# Marker insertion
# -----------------------------------------------------------------------------

NETLIST = """.subckt spiral_tank la lb
R0 {a} {b} sky130_fd_pr__res_generic_m5 w=14
+ l=2
Cw0 la 0 1f
.ends spiral_tank
"""


@pytest.mark.parametrize("a, b", [("la", "lb"), ("lb", "la")])
def test_marker_found_in_either_order(a, b):
    text = postlayout.insert_spirals(NETLIST.format(a=a, b=b), "spiral_tank", DEVICE, [MARKER])
    assert f"R0 {a}__spiral0 {b} sky130_fd_pr__res_generic_m5 w=14 l=2" in text
    assert f"Xspiral0 {a} {a}__spiral0 0 spiral_post" in text


def test_wrong_cell_fails():
    with pytest.raises(postlayout.NetlistError, match="no subcircuit other"):
        postlayout.insert_spirals(NETLIST.format(a="la", b="lb"), "other", DEVICE, [MARKER])


def test_two_spirals_for_one_marker_fail():
    with pytest.raises(postlayout.NetlistError, match="matches 2 spirals"):
        postlayout.insert_spirals(NETLIST.format(a="la", b="lb"), "spiral_tank", DEVICE,
                                  [MARKER, MARKER])


def test_one_spiral_with_two_markers_fails():
    text = NETLIST.format(a="la", b="lb").replace("Cw0", "R9 la lb sky130_fd_pr__res_generic_m5 w=14 l=2\nCw0")
    with pytest.raises(postlayout.NetlistError, match="more than one marker"):
        postlayout.insert_spirals(text, "spiral_tank", DEVICE, [MARKER])


# -----------------------------------------------------------------------------
# Figure reader
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("log, word", [
    ("l_nh = 2.3\nq = 6.8\n", "c_ff was not printed"),
    ("l_nh = 2.3\nq = six\nc_ff = 240\n", "not a number"),
    ("l_nh = 2.3\nq = nan\nc_ff = 240\n", "not finite"),
    ("l_nh = 2.3\nl_nh = 2.4\nq = 6.8\nc_ff = 240\n", "printed twice"),
    ("", "l_nh was not printed"),
])
def test_figure_reader_refuses(log, word):
    with pytest.raises(postlayout.NetlistError, match=word):
        postlayout.figures(log, bench.SPIRAL_FIGURES)


def test_figure_reader_reads():
    values = postlayout.figures("x\nl_nh = 2.3034e+00\nq = 6.78\nc_ff = 240.1\n",
                                bench.SPIRAL_FIGURES)
    assert values == {"l_nh": 2.3034, "q": 6.78, "c_ff": 240.1}
