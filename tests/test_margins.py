"""Margins report: worst schematic figure per binding row against its limit."""

import shutil
from pathlib import Path

import pytest

from qfilter import cli, margins

CASES = Path(__file__).parent / "cases" / "margins"
LIMITS = CASES / "limits.toml"
RUN = CASES / "run"


def _run_with(tmp_path, lines, name="run"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


HEAD = "row,where,value,unit,netlist"


def _worst(runs):
    rows = margins.read_rows(LIMITS)
    return {w.row.name: w for w in margins.worst(rows, {n: margins.read_values(f)
                                                         for n, f in runs.items()})}


def test_case_against_numbers_worked_out():
    found = _worst({"ci": RUN})
    t = found["t_ready"]
    # 5 us - 4.937 us = 63 ns, 1.26 % of 5 us; the layout figure of 9 us is not read
    assert t.value == 4.937 and t.where == "ss_hot" and t.count == 3
    assert t.margin == pytest.approx(0.063) and t.share == pytest.approx(0.0126)
    assert t.thin
    q = found["q_cal"]
    assert q.value == 51.5 and q.margin == pytest.approx(26.5)
    assert q.share == pytest.approx(1.06) and not q.thin
    # a window row: 24.30 is 0.30 inside 24, a share of half the window (1.0)
    n = found["nf_q"]
    assert n.value == 24.30 and n.margin == pytest.approx(0.30)
    assert n.share == pytest.approx(0.30) and not n.thin
    # a lone limit of 0 has no share and is not flagged by it
    b = found["band_overlap"]
    assert b.margin == pytest.approx(20.0) and b.share is None and not b.thin
    assert "gain" not in found                      # stretch rows are not binding


@pytest.mark.parametrize("value, thin", [(4.49, False), (4.50, False), (4.51, True)])
def test_ten_percent_edge(tmp_path, value, thin):
    run = _run_with(tmp_path, [HEAD, f"t_ready,tt,{value},us,schematic"])
    assert _worst({"r": run})["t_ready"].thin is thin


@pytest.mark.parametrize("value, missed", [(5.0, False), (5.001, True)])
def test_just_past_an_upper_limit(tmp_path, value, missed):
    run = _run_with(tmp_path, [HEAD, f"t_ready,tt,{value},us,schematic"])
    w = _worst({"r": run})["t_ready"]
    assert (w.margin < 0) is missed
    assert w.thin


@pytest.mark.parametrize("value, missed", [(25.0, False), (24.999, True)])
def test_just_past_a_lower_limit(tmp_path, value, missed):
    run = _run_with(tmp_path, [HEAD, f"q_cal,tt,{value},,schematic"])
    assert (_worst({"r": run})["q_cal"].margin < 0) is missed


@pytest.mark.parametrize("value", [23.99, 26.01])
def test_just_past_either_end_of_a_window(tmp_path, value):
    run = _run_with(tmp_path, [HEAD, f"nf_q,tt,{value},,schematic"])
    assert _worst({"r": run})["nf_q"].margin < 0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order_of_lines(tmp_path, order):
    lines = {"a": "t_ready,tt,3.0,us,schematic", "b": "t_ready,ss_hot,4.0,us,schematic"}
    run = _run_with(tmp_path, [HEAD] + [lines[k] for k in order])
    assert _worst({"r": run})["t_ready"].where == "ss_hot"
    lines = {"a": "q_cal,tt,30,,schematic", "b": "q_cal,ss_hot,40,,schematic"}
    run = _run_with(tmp_path, [HEAD] + [lines[k] for k in order], name="q")
    assert _worst({"r": run})["q_cal"].where == "tt"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order_of_runs(tmp_path, order):
    runs = [_run_with(tmp_path, [HEAD, "t_ready,tt,3.0,us,schematic"], "ci"),
            _run_with(tmp_path, [HEAD, "t_ready,tt sample 3,4.9,us,schematic"], "mc")]
    names = ["ci", "mc"]
    w = _worst({names[i]: runs[i] for i in order})["t_ready"]
    assert w.run == "mc" and w.where == "tt sample 3" and w.count == 2


def test_row_with_no_figure_is_printed_so(tmp_path):
    run = _run_with(tmp_path, [HEAD, "t_ready,tt,3.0,us,schematic"])
    found = _worst({"r": run})
    assert found["q_cal"].value is None and found["q_cal"].count == 0
    text, _ = margins.report([("sky130", LIMITS, {"r": run})], "test")
    assert "| q_cal | at least 25 | no schematic figure |" in text


@pytest.mark.parametrize("lines, message", [
    (["row,where,value,unit", "t_ready,tt,3.0,us"], "does not start with the header"),
    ([HEAD, "t_ready,tt,3.0,us"], "has 4 fields"),
    ([HEAD, "t_ready,tt,three,us,schematic"], "is not a number"),
    ([HEAD, "t_ready,tt,nan,us,schematic"], "is not finite"),
    ([], "does not start with the header"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    run = _run_with(tmp_path, lines)
    with pytest.raises(margins.MarginError, match=message):
        margins.read_values(run)


def test_missing_values_fail(tmp_path):
    with pytest.raises(margins.MarginError, match="cannot read"):
        margins.read_values(tmp_path / "nothing")


def test_garbled_limits_fail(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text('[[spec]]\nname = "t_ready"\nmax = "five"\n')
    with pytest.raises(margins.MarginError, match="not a number"):
        margins.read_rows(bad)
    bad.write_text('[[spec]\nname = "t_ready"\n')
    with pytest.raises(margins.MarginError):
        margins.read_rows(bad)
    bad.write_text('[[spec]]\nname = "gain"\nmin = 1\nstretch = true\n')
    with pytest.raises(margins.MarginError, match="no binding row"):
        margins.read_rows(bad)
    with pytest.raises(margins.MarginError, match="cannot read"):
        margins.read_rows(tmp_path / "none.toml")


def test_command_writes_a_generated_report(tmp_path, capsys):
    out = tmp_path / "margins.md"
    assert cli.main(["margins", "--limits", "sky130", str(LIMITS),
                     "--run", "sky130", "ci", str(RUN), "-o", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by python -m qfilter margins")
    assert "| t_ready | at most 5 | 4.937 | us | ss_hot | ci | 3 | 0.063 | 1.3 % | under 10 % |" \
        in text
    assert "sky130: t_ready margin 0.063 us (1.3 %) at ss_hot in ci" in capsys.readouterr().out


def test_command_refuses_a_run_without_limits(tmp_path, capsys):
    assert cli.main(["margins", "--limits", "sky130", str(LIMITS),
                     "--run", "nokit", "ci", str(RUN), "-o", str(tmp_path / "m.md")]) == 2
    assert "kit nokit" in capsys.readouterr().err
