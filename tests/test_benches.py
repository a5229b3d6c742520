# =============================================================================
# test_benches.py  --  tune, ac and dc benches on the behavioural stub
# =============================================================================

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from qfilter import bench, filterbench, postlayout
from qfilter.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "sizes_stub.json"
STUB = CASES / "stub_filter.spice"
BOLTZMANN = 1.380649e-23
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


# -----------------------------------------------------------------------------
# Harness: what signoff does, on the stub
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """xschem's netlists of the three testbenches."""
    out = tmp_path_factory.mktemp("xschem")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    texts = {}
    for name in filterbench.FIGURES:
        run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                              "-o", str(out), f"{name}.sch"], cwd=ROOT / "xschem",
                             env=dict(os.environ, HOME=str(home)), capture_output=True,
                             text=True, check=False)
        assert run.returncode == 0, run.stdout + run.stderr
        texts[name] = (out / f"{name}.spice").read_text()
    return texts


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def stub_params(**changes) -> dict:
    """Stub parameters: the file's defaults with `changes` applied."""
    text = STUB.read_text()
    header = text[text.index(".subckt"):text.index("\n\n", text.index(".subckt"))]
    params = {k: spice_number(v) for k, v in re.findall(r"(\w+)=(\S+)", header)}
    for key, value in changes.items():
        assert key in params, key
        params[key] = value
    return params


def stub_text(params: dict) -> str:
    text = STUB.read_text()
    start = text.index(".subckt")
    end = text.index("\n\n", start)
    header = text[start:end]
    for key, value in params.items():
        header = re.sub(rf"\b{key}=\S+", f"{key}={value!r}", header)
    return text[:start] + header + text[end:]


def header_text(temp: float, vdd: float, cscale: float = 1.0) -> str:
    return (f"* header of the test run\n.temp {temp}\n.param vdd={vdd}\n"
            f".param spiral_rscale=1.0\n.param spiral_cscale={cscale}\n"
            ".model sky130_fd_pr__res_generic_m5 r rsh=0.0285\n")


def run_deck(tmp_path, netlists, name, params, temp=27, vdd=1.8, design=SIZES):
    """Run the kit deck of bench `name` on the stub; return figures and log."""
    workdir = tmp_path / name
    workdir.mkdir(exist_ok=True)
    (workdir / "header.spice").write_text(header_text(temp, vdd))
    (workdir / "stub.spice").write_text(stub_text(params))
    deck = filterbench.deck(name, filterbench.load_design(design), netlists[name],
                            f"xschem/{name}.sch")
    run = workdir / f"{name}.spice"
    run.write_text(filterbench.compose(deck, ["header.spice", "stub.spice"]))
    log = bench.ngspice(run, workdir)
    values, _ = filterbench.read_figures(log, filterbench.FIGURES[name])
    return values, log


def design_file(tmp_path, edit) -> Path:
    record = json.loads(SIZES.read_text())
    edit(record)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(record))
    return path


# -----------------------------------------------------------------------------
# Hand figures of the stub
# -----------------------------------------------------------------------------

def centre(p, fc, vt_frac, code) -> float:
    c = 1.0 / ((2 * math.pi * p["f0"]) ** 2 * p["l_h"])
    c += sum(p[f"c_fc{k}"] for k in range(4) if fc >> k & 1)
    c += p["c_vt"] * vt_frac + p["c_q"] * code
    return 1.0 / (2 * math.pi * math.sqrt(p["l_h"] * c))


def top_stable(p, fc, vq_frac) -> int:
    top = -1
    for code in range(16):
        if p["x_vq"] * (1 - vq_frac) + p["x_fc"] * fc + p["x_code"] * code >= 1:
            break
        top = code
    return top


def q_eff(p, f, code, vq_frac, fc=0) -> float:
    q0 = p["q0"] * p["f0"] / f
    return q0 / (1 - p["x_code"] * code - p["x_vq"] * (1 - vq_frac) - p["x_fc"] * fc)


def expected_tune(p, vq_frac=0.6 / 1.8):
    base, tops, settings = {}, {}, [(fc, ve) for fc in range(16) for ve in (0, 1)]
    for s in settings:
        tops[s] = top_stable(p, s[0], vq_frac)
        base[s] = (centre(p, s[0], s[1], 0), centre(p, s[0], s[1], tops[s]))
    f_low = min(max(base[(15, ve)]) for ve in (0, 1))
    f_high = max(min(base[(0, ve)]) for ve in (0, 1))
    overlaps = []
    for q in (0, 1):
        for fc in range(15):
            a = sorted((base[(fc, 0)][q], base[(fc, 1)][q]))
            b = sorted((base[(fc + 1, 0)][q], base[(fc + 1, 1)][q]))
            lo, hi = max(a[0], b[0]), min(a[1], b[1])
            if min(lo, hi) <= 2.48e9 and max(lo, hi) >= 2.40e9:
                overlaps.append(hi - lo)
    return dict(top_code=min(tops.values()), f_low_ghz=f_low / 1e9, f_high_ghz=f_high / 1e9,
                overlap_mhz=min(overlaps) / 1e6 if overlaps else None)


def noise_factor(p, temp_c, source_k=290.0) -> float:
    """Stub NF: the source at source_k and Rp at the run's temperature;
    gm*Rp/2 refers Rp's noise current to the input."""
    r_p = p["q0"] * 2 * math.pi * p["f0"] * p["l_h"]
    rs = 50.0
    extra = 16 * BOLTZMANN * (temp_c + 273.15) / (r_p * p["gm_in"] ** 2)
    return (4 * BOLTZMANN * source_k * rs + extra) / (4 * BOLTZMANN * 290.0 * rs)


# -----------------------------------------------------------------------------
# Schematics and kit decks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tune", "ac", "dc"])
def test_netlist_form(netlists, name):
    lines = netlists[name].splitlines()
    assert lines[0].startswith("*")
    lower = netlists[name].lower()
    assert ".subckt qfilter" not in lower and ".include" not in lower and ".lib " not in lower
    assert re.search(r"^xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt "
                     r"det 0 qfilter$", lower, re.M)
    assert "set num_threads=1" in lower and "\nquit\n" in lower
    assert "write " not in lower and "wrdata" not in lower
    assert re.search(r"^rsrc src rfin 50\b", lower, re.M)


def test_wake_netlist_form(netlists):
    lower = netlists["wake"].lower()
    assert ".subckt qfilter" not in lower and ".include" not in lower and ".lib " not in lower
    assert re.search(r"^xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt "
                     r"det gshort qfilter$", lower, re.M)
    assert "set num_threads=1" in lower and "\nquit\n" in lower
    # the one file the deck writes is the differential voltage that it measures
    assert re.findall(r"^\s*(?:write|wrdata)\b.*$", lower, re.M) == \
        ["wrdata wake_vd.txt wake_t wake_vd"]
    assert re.search(r"^acal \[d_clk d_en d_det\] \[d_qc3 d_qc2 d_qc1 d_qc0 ", lower, re.M)


def test_deck_parameters(netlists):
    text = filterbench.deck("tune", filterbench.load_design(SIZES), netlists["tune"],
                            "build/xschem/tune.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* tune bench deck for sky130, generated by python -m qfilter")
    assert lines[1] == ".param vq_nom = 0.6"
    assert lines[2] == ".param held1_temp = 27 held1_vdd = 1.8 held1_code = 9"
    assert lines[5] == ".param held4_temp = -1000 held4_vdd = 0 held4_code = 0"
    assert "sch_path" not in text


def test_deck_sg13g2_needs_no_spirals(tmp_path, netlists):
    def edit(r):
        r["kit"] = "ihp-sg13g2"
        del r["spirals"]
        for corner, vdd in zip(r["corners"], (1.2, 1.08, 1.32)):
            corner["vdd"] = vdd
    design = filterbench.load_design(design_file(tmp_path, edit))
    text = filterbench.deck("ac", design, netlists["ac"], "build/xschem/ac.spice")
    assert text.startswith("* ac bench deck for ihp-sg13g2")
    assert ".param held2_temp = 85 held2_vdd = 1.08 held2_code = 9" in text
    with pytest.raises(bench.BenchError, match="run as decks"):
        filterbench.place_spirals("", design, tmp_path)


def test_deck_command(tmp_path, netlists):
    netlist = tmp_path / "dc.spice"
    netlist.write_text(netlists["dc"])
    out = tmp_path / "decks" / "dc.spice"
    assert main(["deck", "filter", "dc", "--design", str(SIZES), "--netlist", str(netlist),
                 "-o", str(out)]) == 0
    assert out.read_text().startswith("* dc bench deck for sky130")


def drop_vq_nom(r):
    del r["controls"]["vq_nom"]


def negative_held(r):
    r["corners"][1]["held_code"] = -1


def negative_vdd(r):
    r["corners"][2]["vdd"] = -1.98


def unknown_kit(r):
    r["kit"] = "nokit"


def lost_geometry(r):
    del r["spirals"][0]["geometry"]["turns"]


def held_past_top(r):
    r["corners"][0]["held_code"] = 16


def five_corners(r):
    r["corners"] += [dict(r["corners"][0], name=f"c{k}", temp=k) for k in range(2)]


@pytest.mark.parametrize("edit, word", [
    (drop_vq_nom, "controls field vq_nom is missing"),
    (lambda r: r["controls"].update(vq_nom=-0.01), "vq_nom -0.01 V is under ground"),
    (negative_held, "corner ss_hot field held_code must be a whole number from 0, got -1"),
    (negative_vdd, "corner ff_cold field vdd must be positive"),
    (unknown_kit, "nokit"),
    (lost_geometry, "spiral tank: geometry field turns is missing"),
    (held_past_top, "held_code 16 is above the top code 15"),
    (five_corners, "holds 5 corners"),
])
def test_deck_refuses_design(tmp_path, netlists, capsys, edit, word):
    netlist = tmp_path / "ac.spice"
    netlist.write_text(netlists["ac"])
    out = tmp_path / "ac_deck.spice"
    assert main(["deck", "filter", "ac", "--design", str(design_file(tmp_path, edit)),
                 "--netlist", str(netlist), "-o", str(out)]) == 2
    assert word in capsys.readouterr().err
    assert not out.exists()


def test_deck_refuses_garbled_json(tmp_path, netlists, capsys):
    garbled = tmp_path / "sizes.json"
    garbled.write_text(SIZES.read_text()[:-40])
    netlist = tmp_path / "ac.spice"
    netlist.write_text(netlists["ac"])
    assert main(["deck", "filter", "ac", "--design", str(garbled), "--netlist", str(netlist),
                 "-o", str(tmp_path / "out.spice")]) == 2
    assert "is not JSON" in capsys.readouterr().err


def test_deck_refuses_netlist_with_cell():
    with pytest.raises(postlayout.NetlistError, match="defines the qfilter subcircuit"):
        filterbench.deck("dc", filterbench.load_design(SIZES),
                         "* title\n.subckt qfilter a b\n.ends\n.control\n.endc\n.end\n", "x")


# -----------------------------------------------------------------------------
# tune
# -----------------------------------------------------------------------------

def check_tune(values, p):
    want = expected_tune(p)
    assert values["top_code"] == want["top_code"]
    assert values["f_low_ghz"] == pytest.approx(want["f_low_ghz"], abs=1e-4)
    assert values["f_high_ghz"] == pytest.approx(want["f_high_ghz"], abs=1e-4)
    assert values["overlap_mhz"] == pytest.approx(want["overlap_mhz"], abs=0.2)
    return want


@pytest.mark.parametrize("changes", [
    {},                                                   # vt lowers C, Q bank raises it
    {"c_vt": 30e-15, "c_q": -2e-15},                      # both the other way
])
def test_tune_frequencies(tmp_path, netlists, changes):
    p = stub_params(**changes)
    values, _ = run_deck(tmp_path, netlists, "tune", p)
    check_tune(values, p)


def test_tune_bands_in_rising_order(tmp_path, netlists):
    # a higher frequency code lowers C here, so the bands rise with the code
    p = stub_params(f0=2.36e9, c_fc0=-15e-15, c_fc1=-30e-15, c_fc2=-60e-15, c_fc3=-120e-15)
    values, _ = run_deck(tmp_path, netlists, "tune", p)
    check_tune(values, p)


def test_tune_gap_reads_negative(tmp_path, netlists):
    # the MSB capacitor 30 fF too large leaves a 15 fF gap near 2.45 GHz
    p = stub_params(c_fc3=150e-15)
    values, _ = run_deck(tmp_path, netlists, "tune", p)
    want = check_tune(values, p)
    assert want["overlap_mhz"] < 0 and values["overlap_mhz"] < 0


def test_tune_overlap_outside_window_ignored(tmp_path, netlists):
    # the same gap moved above 2.48 GHz does not count
    p = stub_params(f0=2.60e9, c_fc3=150e-15)
    values, _ = run_deck(tmp_path, netlists, "tune", p)
    want = check_tune(values, p)
    assert want["overlap_mhz"] > 0


@pytest.mark.parametrize("x_fc, least_at", [(0.01, 15), (-0.01, 0)])
def test_tune_top_code_least_over_settings(tmp_path, netlists, x_fc, least_at):
    p = stub_params(x_fc=x_fc)
    values, _ = run_deck(tmp_path, netlists, "tune", p)
    want = check_tune(values, p)
    assert want["top_code"] == top_stable(p, least_at, 0.6 / 1.8)


@pytest.mark.parametrize("held, printed", [(12, True), (13, True), (14, False)])
def test_tune_reach_rule(tmp_path, netlists, held, printed):
    # top code 13 at every setting of the default stub
    def edit(r):
        r["corners"][0]["held_code"] = held
    values, log = run_deck(tmp_path, netlists, "tune", stub_params(),
                           design=design_file(tmp_path, edit))
    assert values["top_code"] == 13
    assert ("f_low_ghz" in values) is printed
    assert ("overlap_mhz" in values) is printed
    assert ("is under the held code" in log) is not printed


def test_tune_unknown_corner(tmp_path, netlists):
    values, log = run_deck(tmp_path, netlists, "tune", stub_params(), temp=30)
    assert "f_low_ghz" not in values and "f_high_ghz" not in values
    assert "no corner of the design point" in log


def test_tune_code0_unstable(tmp_path, netlists):
    values, log = run_deck(tmp_path, netlists, "tune", stub_params(x_vq=1.6))
    assert values["top_code"] == -1
    assert "f_low_ghz" not in values


# -----------------------------------------------------------------------------
# ac
# -----------------------------------------------------------------------------

def stub_q0_at(q0_at_244: float) -> float:
    """Stub q0 (at its f0) that gives q0_at_244 at 2.44 GHz."""
    return q0_at_244 * 2.44e9 / stub_params()["f0"]


def test_ac_sets_q25(tmp_path, netlists):
    p = stub_params()
    values, _ = run_deck(tmp_path, netlists, "ac", p)
    assert values["f0_ghz"] == pytest.approx(2.44, abs=1e-3)
    assert values["q_eff"] == pytest.approx(25, rel=0.01)
    known = q_eff(p, values["f0_ghz"] * 1e9, values["q_code"], values["vq"] / 1.8)
    assert values["q_eff"] == pytest.approx(known, rel=0.01)

    # gain: gm times the tank's resistance at its centre, from half the EMF
    r_tank = known * 2 * math.pi * values["f0_ghz"] * 1e9 * p["l_h"]
    assert values["gain_db"] == pytest.approx(20 * math.log10(p["gm_in"] * r_tank), abs=0.05)


@pytest.mark.parametrize("q_top, inside", [(24.2, True), (23.8, False)])
def test_ac_q_near_24(tmp_path, netlists, q_top, inside):
    # vq does nothing and code 15 gives q_top, so 25 is never reached
    q0 = 10.0
    x = (1 - q0 / q_top) / 15
    p = stub_params(q0=stub_q0_at(q0), x_code=x, x_vq=0.0)
    values, log = run_deck(tmp_path, netlists, "ac", p)
    assert "Q_eff 25 was not reached" in log
    assert values["q_code"] == 15
    assert values["q_eff"] == pytest.approx(q_eff(p, values["f0_ghz"] * 1e9, 15, 1.0), rel=0.01)
    assert (values["q_eff"] >= 24) is inside


@pytest.mark.parametrize("q_first, inside", [(25.8, True), (26.3, False)])
def test_ac_q_near_26(tmp_path, netlists, q_first, inside):
    # code 5 gives about 20.7 and code 6 gives q_first at either end of vq
    q0 = 10.0
    x = (1 - q0 / q_first) / 6
    p = stub_params(q0=stub_q0_at(q0), x_code=x, x_vq=0.0)
    values, _ = run_deck(tmp_path, netlists, "ac", p)
    assert values["q_code"] == 6
    assert values["q_eff"] == pytest.approx(q_eff(p, values["f0_ghz"] * 1e9, 6, 1.0), rel=0.01)
    assert (values["q_eff"] <= 26) is inside


def test_ac_unstable_prints_nothing(tmp_path, netlists):
    # code 1 gives 23.5 and code 2 oscillates with an AC peak whose |Q| is 25,
    # so only the stability test tells it from a good setting
    p = stub_params(q0=stub_q0_at(8.0), x_code=0.66, x_vq=0.0, c_q=0.0)
    values, log = run_deck(tmp_path, netlists, "ac", p)
    assert abs(8.0 / (1 - 2 * 0.66)) == pytest.approx(25)
    assert "nf_db" not in values and "q_eff" not in values and "gain_db" not in values
    assert "is unstable" in log


def test_ac_noise_figure_hot(tmp_path, netlists):
    # ss_hot: the source must read 290 K although the run is at 85 C
    p = stub_params()
    values, _ = run_deck(tmp_path, netlists, "ac", p, temp=85, vdd=1.62)
    f_true = noise_factor(p, 85.0)
    f_hot_source = noise_factor(p, 85.0, source_k=358.15)
    assert 10 * math.log10(f_hot_source / f_true) > 0.15
    assert values["nf_db"] == pytest.approx(10 * math.log10(f_true), abs=0.03)


# -----------------------------------------------------------------------------
# dc
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [50e-6, -50e-6])
def test_dc_currents(tmp_path, netlists, step):
    # en high: largest at Q code 15 for a positive step, at code 0 for a
    # negative one; vq and vt at vdd each draw vdd over their load
    p = stub_params(i_on=3e-3, i_qstep=step, i_fstep=step / 5, i_off=0.35e-6,
                    r_vq=10e3, r_vt=20e3)
    values, _ = run_deck(tmp_path, netlists, "dc", p)
    draw = 1.8 / 10e3 + 1.8 / 20e3
    on = p["i_on"] + max(0.0, 15 * step + 15 * step / 5) + draw
    assert values["idd_on_ma"] == pytest.approx(on * 1e3, rel=1e-4)
    assert values["idd_off_ua"] == pytest.approx((p["i_off"] + draw) * 1e6, rel=1e-4)


def test_dc_off_current_microamps(tmp_path, netlists):
    p = stub_params(i_off=2e-12, r_vq=1e12, r_vt=1e12)
    values, _ = run_deck(tmp_path, netlists, "dc", p)
    assert values["idd_off_ua"] == pytest.approx((2e-12 + 2 * 1.8e-12) * 1e6, rel=1e-3)


# -----------------------------------------------------------------------------
# SKY130 command bench
# -----------------------------------------------------------------------------

def marker_stub(params) -> str:
    """The stub with its tank inductor replaced by the spiral's marker."""
    text = stub_text(params)
    text = text.replace("Lp outp vss {l_h/2}\nLn outn vss {l_h/2}\n",
                        "Rtank outp outn sky130_fd_pr__res_generic_m5 W=14 L=2\n"
                        "Rdcp outp vss 1e9 noisy=0\nRdcn outn vss 1e9 noisy=0\n")
    assert "Rtank" in text
    return text


@pytest.fixture
def command(tmp_path, netlists, monkeypatch):
    """Environment of a command bench with kit decks in tmp_path."""
    design = filterbench.load_design(SIZES)
    decks = tmp_path / "benches"
    (decks / "sky130").mkdir(parents=True)
    for name, text in netlists.items():
        (decks / "sky130" / f"{name}.spice").write_text(
            filterbench.deck(name, design, text, f"xschem/{name}.sch"))
    monkeypatch.setattr(filterbench, "DECKS", decks)
    header = tmp_path / "header.spice"
    header.write_text(header_text(27, 1.8))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    def use(netlist_text):
        path = tmp_path / "cells.spice"
        path.write_text(netlist_text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return use


def test_command_runs_dc(command, capsys):
    p = stub_params(i_on=3e-3, i_qstep=50e-6, i_fstep=0.0, r_vq=1e9, r_vt=1e9)
    command(marker_stub(p))
    assert main(["bench", "filter", "dc", str(SIZES)]) == 0
    out = capsys.readouterr()
    names = [line.split(" = ")[0] for line in out.out.splitlines()]
    assert names == ["idd_on_ma", "idd_off_ua"]
    assert "read as extracted" in out.err
    values = postlayout.figures(out.out, ["idd_on_ma", "idd_off_ua"])
    assert values["idd_on_ma"] == pytest.approx(3.75 + 2 * 1.8e-9 * 1e3, rel=1e-4)


@pytest.mark.parametrize("temp, count", [("-40", 12), ("27", 0), ("", 0)])
def test_command_deck_nodesets(command, tmp_path, monkeypatch, capsys, temp, count):
    # one .nodeset line a net at a cold corner, so that the stub's missing
    # nets are skipped one by one; none at a warm corner or without one
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    p = stub_params(i_on=3e-3, i_qstep=50e-6, i_fstep=0.0, r_vq=1e9, r_vt=1e9)
    command(marker_stub(p))
    assert main(["bench", "filter", "dc", str(SIZES)]) == 0
    assert "idd_on_ma" in capsys.readouterr().out
    deck = (tmp_path / "run" / "dc.spice").read_text().splitlines()
    lines = [line for line in deck if line.startswith(".nodeset v(xdut.")]
    assert len(lines) == count
    if count:
        assert lines == filterbench.nodesets("sky130", -40.0)
        assert ".nodeset v(xdut.rs)=0.079" in lines and ".nodeset v(xdut.fa3)=0" in lines
        assert deck.index(lines[0]) < deck.index("**.subckt dc")
    assert filterbench.nodesets("ihp-sg13g2", -40.0) == []


def test_command_missing_figure_fails(command, capsys):
    # with the spiral's own loss beside Rp, code 1 is stable and code 2 is not
    command(marker_stub(stub_params(l_h=2.2376e-9, q0=stub_q0_at(8.0), x_code=1.2, x_vq=0.0,
                                    c_q=0.0)))
    assert main(["bench", "filter", "ac", str(SIZES)]) == 1
    err = capsys.readouterr().err
    assert "printed no nf_db" in err and "is unstable" in err


def test_command_with_some_figures_missing_ends_well(monkeypatch, capsys):
    # the tune bench finds no pair of bands at the band edges: f_low and
    # f_high print, overlap_mhz does not, and signoff must fail only its row
    monkeypatch.setattr(filterbench, "run", lambda name, design: (
        {"top_code": 3.0, "f_low_ghz": 2.41, "f_high_ghz": 2.5},
        ["overlap_mhz"], ["tune: no pair of adjacent bands meets 2.40 to 2.48 GHz"]))
    assert main(["bench", "filter", "tune", str(SIZES)]) == 0
    out = capsys.readouterr()
    assert "f_low_ghz = 2.41" in out.out and "overlap_mhz" not in out.out
    assert "printed no overlap_mhz" in out.err and "no pair of adjacent bands" in out.err


@pytest.mark.parametrize("case, word", [
    ("filter_no_marker.spice", "no sky130_fd_pr__res_generic_m5 marker between outp and outn"),
    ("filter_two_markers.spice", "marker R3 between outp and nx matches 0 spirals"),
    ("filter_undecided.spice", "cannot tell schematic from extracted"),
])
def test_command_refuses_netlist(command, capsys, case, word):
    command((CASES / case).read_text())
    assert main(["bench", "filter", "dc", str(SIZES)]) == 1
    assert word in capsys.readouterr().err


def test_command_refuses_garbled_design(command, tmp_path, capsys):
    command(marker_stub(stub_params()))
    garbled = design_file(tmp_path, lambda r: r["spirals"][0].pop("net_b"))
    assert main(["bench", "filter", "dc", str(garbled)]) == 2
    assert "spiral tank field net_b is missing" in capsys.readouterr().err


def test_command_simulation_error_fails(command, tmp_path, monkeypatch, capsys):
    # a header without vdd leaves the deck unevaluable
    header = tmp_path / "bare.spice"
    header.write_text("* bare header\n.temp 27\n.param spiral_rscale=1.0 spiral_cscale=1.0\n"
                      ".model sky130_fd_pr__res_generic_m5 r rsh=0.0285\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    command(marker_stub(stub_params()))
    assert main(["bench", "filter", "dc", str(SIZES)]) == 1


def test_command_needs_environment(command, monkeypatch):
    command(marker_stub(stub_params()))
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        filterbench.run("dc", SIZES)


# -----------------------------------------------------------------------------
# Shunt capacitance that each form sees (I1)
# -----------------------------------------------------------------------------

C_MODEL_FF = 264.36                  # the tank spiral model's own shunt C
C_EXTRACTED_FF = 240.0               # 100 fF and 140 fF in filter_extracted.spice

SHUNT_DECK = """* shunt capacitance of outp and outn to ground at 2.44 GHz
.include "header.spice"
{models}
.include "dut.spice"
Xdut 0 0 0 outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 qfilter
Vp outp 0 dc 0 ac 1
Vn outn 0 dc 0 ac 0
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let c_ff = imag(-(ac1.vp#branch + ac1.vn#branch) - (ac2.vp#branch + ac2.vn#branch)) / (2 * pi * 2.44e9) * 1e15
print c_ff
quit
.endc
.end
"""


@pytest.mark.parametrize("case, form, c_ff", [
    ("filter_schematic.spice", "schematic", 1.10 * C_MODEL_FF),
    ("filter_extracted.spice", "extracted", C_EXTRACTED_FF + 0.10 * C_MODEL_FF),
])
def test_shunt_c_of_each_form(tmp_path, case, form, c_ff):
    design = filterbench.load_design(SIZES)
    found, models, placed = filterbench.place_spirals((CASES / case).read_text(), design,
                                                      tmp_path)
    assert found == form
    (tmp_path / "dut.spice").write_text(placed)
    (tmp_path / "header.spice").write_text(header_text(27, 1.8, cscale=1.10))
    deck = tmp_path / "shunt.spice"
    deck.write_text(SHUNT_DECK.format(models="\n".join(f'.include "{m}"' for m in models)))
    values = postlayout.figures(bench.ngspice(deck, tmp_path), ["c_ff"])
    assert values["c_ff"] == pytest.approx(c_ff, rel=0.005)
