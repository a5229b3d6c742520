# =============================================================================
# test_sizer.py  --  bad input of the sizer and of the design point
# =============================================================================
"""The sizer and the netlist stop on bad input with a message and write
nothing: the kit name nokit, a missing gm/ID corner, an unreachable
specification (named by its row), and a design point with a negative,
missing or garbled size.  The search cases run on the gm/ID tables that
make builds into build/gmid, with one tank choice, one start and a few
iterations so that they take seconds."""

import json
import math
import shutil
from pathlib import Path

import pytest

from qfilter import gmid, netlist, sizer
from qfilter.cli import main

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid" / "sky130"
DESIGN = ROOT / "design" / "sky130" / "sizes.json"

needs_tables = pytest.mark.skipif(not (TABLES / ".done").exists(),
                                  reason="make builds the gm/ID tables first")


def _design() -> dict:
    return json.loads(DESIGN.read_text())


# -----------------------------------------------------------------------------
# Kit and tables
# -----------------------------------------------------------------------------

def test_nokit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["size", "--kit", "nokit", "-o", str(out), "--workdir",
                 str(tmp_path / "w")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


@needs_tables
def test_missing_corner_table_names_it(tmp_path):
    # only the tt tables: the ss_hot table is missing
    for path in TABLES.glob("*_tt.tbl"):
        shutil.copy(path, tmp_path / path.name)
    limits, corners = sizer.specification("sky130")
    with pytest.raises(sizer.SizingError, match="ss_hot"):
        sizer.tables("sky130", tmp_path, corners)


@needs_tables
def test_table_of_another_corner_is_refused(tmp_path):
    # the tt table copied under the name of ss_hot: its header says tt
    for path in TABLES.glob("*.tbl"):
        shutil.copy(path, tmp_path / path.name)
    for path in tmp_path.glob("*_tt.tbl"):
        shutil.copy(path, tmp_path / path.name.replace("_tt.", "_ss_hot."))
    limits, corners = sizer.specification("sky130")
    with pytest.raises(sizer.SizingError, match="gm/ID table"):
        sizer.tables("sky130", tmp_path, corners)


# -----------------------------------------------------------------------------
# Unreachable specification
# -----------------------------------------------------------------------------

def _small_search(monkeypatch, limits_patch: dict):
    real = sizer.specification

    def tight(kit_name):
        limits, corners = real(kit_name)
        return dict(limits, **limits_patch), corners
    monkeypatch.setattr(sizer.flow, "specification", tight)
    monkeypatch.setattr(sizer.optimise, "SEARCH_STARTS", sizer.optimise.SEARCH_STARTS[:1])
    monkeypatch.setattr(sizer.optimise, "SEARCH_ITERATIONS", 4)
    monkeypatch.setattr(sizer.flow, "CHECK_ROUNDS", 0)
    monkeypatch.setattr(sizer.optimise, "tank_choices", lambda candidates: [
        min(range(len(candidates)), key=lambda i: abs(candidates[i]["l_h"] - 2.2e-9))])


@needs_tables
def test_unreachable_supply_current_names_the_row(tmp_path, monkeypatch, capsys):
    # 50 uA cannot bias a 2.4 GHz tank with Q enhancement
    _small_search(monkeypatch, {"idd_on": (None, 0.05)})
    out = tmp_path / "out"
    assert main(["size", "--kit", "sky130", "--tables", str(TABLES), "-o", str(out),
                 "--workdir", str(tmp_path / "w"), "-j", "1"]) == 1
    err = capsys.readouterr().err
    assert "row idd_on misses" in err
    assert "best design point found" in err
    assert not out.exists()


@needs_tables
def test_unreachable_band_names_the_row(tmp_path, monkeypatch):
    # a lowest centre of 1.0 GHz is out of reach of the bank and varactor
    _small_search(monkeypatch, {"f_low": (None, 1.0)})
    with pytest.raises(sizer.SizingError, match="row f_low misses"):
        sizer.size("sky130", TABLES, tmp_path / "w", jobs=1, log=lambda line: None)


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("where, key, value, message", [
    (("devices", "input"), "w", -4.0, "device input: size w must be positive"),
    (("devices", "cross"), "l", 0.0, "device cross: size l must be positive"),
    (("resistors", "bias"), "l", "long", "resistor bias: size l must be a number"),
    (("caps", "balun_shunt"), "w", float("nan"), "size w must be positive"),
])
def test_bad_size_is_refused(tmp_path, capsys, where, key, value, message):
    design = _design()
    design[where[0]][where[1]][key] = value
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "qfilter.spice"
    assert main(["netlist", str(path), "-o", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("where, key, message", [
    (("devices", "input"), "w", "device input: size w is missing"),
    (("caps", "input_block"), "l", "capacitor input_block: size l is missing"),
])
def test_missing_size_is_refused(tmp_path, capsys, where, key, message):
    design = _design()
    del design[where[0]][where[1]][key]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "qfilter.spice"
    assert main(["netlist", str(path), "-o", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_device_and_bank_bit_are_refused():
    design = _design()
    del design["devices"]["varactor"]
    with pytest.raises(netlist.DesignError, match="device varactor: size w is missing"):
        netlist.check(design)
    design = _design()
    design["qbank"] = design["qbank"][:3]
    with pytest.raises(netlist.DesignError, match="qbank must hold 4 bits"):
        netlist.check(design)
    design = _design()
    design["devices"] = ["not", "a", "mapping"]
    with pytest.raises(netlist.DesignError, match="devices must be a mapping"):
        netlist.check(design)


def test_garbled_design_is_refused(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text(DESIGN.read_text()[:400])                  # truncated
    out = tmp_path / "qfilter.spice"
    assert main(["netlist", str(path), "-o", str(out)]) == 2
    assert "is not JSON" in capsys.readouterr().err
    assert not out.exists()


def test_design_of_nokit_is_refused():
    design = _design()
    design["kit"] = "nokit"
    with pytest.raises(netlist.DesignError, match="nokit"):
        netlist.check(design)


def test_committed_netlist_is_the_render_of_the_design():
    for kit in ("sky130", "sg13g2"):
        folder = ROOT / "design" / kit
        text = netlist.render(netlist.load(folder / "sizes.json"), "sizes.json")
        assert text == (folder / "qfilter.spice").read_text()
        assert text.startswith("* qfilter ")
        assert "generated by python -m qfilter netlist" in text.splitlines()[0]


def test_netlist_holds_no_ideal_element_and_no_m():
    # every element of the block is a kit device: M or X on SKY130 (R for the
    # met5 marker), X on SG13G2; no own subcircuit carries m=
    for kit in ("sky130", "sg13g2"):
        text = (ROOT / "design" / kit / "qfilter.spice").read_text()
        body = [line for line in text.splitlines()
                if line and not line.startswith(("*", ".subckt", ".ends", "+"))]
        assert body
        for line in body:
            head = line[0].upper()
            if kit == "sky130":
                assert head in "XR", line
                if head == "R":
                    assert "sky130_fd_pr__res_generic_m5" in line, line
            else:
                assert head == "X", line
            assert " m=" not in line.lower(), line


# -----------------------------------------------------------------------------
# Back-off and held codes from ngspice's scan
# -----------------------------------------------------------------------------

F = 2.44e9
L_TANK = 2e-9
X_L = 2 * 3.141592653589793 * F * L_TANK


def _codes(q_values, unstable_from):
    """A scan of one setting: Q_eff per code up to unstable_from, then a
    negative resistance."""
    out = {}
    for code in range(sizer.CODES):
        if code < unstable_from:
            out[code] = (F, q_values[code] * X_L)
        else:
            out[code] = (F, -100.0)
    return out


def _plan():
    from types import SimpleNamespace
    return SimpleNamespace(derived={"tank_model": SimpleNamespace(l_h=L_TANK)})


def test_first_unstable():
    rising = [10.0 + 5 * k for k in range(16)]
    assert sizer.first_unstable(_codes(rising, 7)) == 7
    assert sizer.first_unstable(_codes(rising, 16)) == 16
    no_cross = _codes(rising, 16)
    no_cross[4] = None
    assert sizer.first_unstable(no_cross) == 4
    zero = _codes(rising, 16)
    zero[9] = (F, 0.0)
    assert sizer.first_unstable(zero) == 9


@pytest.mark.parametrize("order", [0, 1])
def test_held_code_is_the_least_over_settings(order):
    # Q_eff rises by a factor per code towards the threshold.  The first
    # setting is the top of the tuning range, unstable from code 3; of the
    # two in-band settings one is unstable from code 6 and one from code 9.
    # The in-band Q_eff must stay at or above 30: 20 * 1.25^(6 - B) >= 30
    # gives B = 4.  At the top of the range 3 - 4 saturates at code 0, which
    # is then the least held code.
    q = [20.0 * 1.25 ** k for k in range(16)]
    a, b = ((8, 0.0), _codes(q, 6)), ((15, 0.0), _codes(q, 9))
    settings = dict([((0, 1.8), _codes(q, 3))] + ([a, b] if order == 0 else [b, a]))
    in_band_only = dict([a, b] if order == 0 else [b, a])
    cal = sizer.calibration_from_scan(_plan(), {"tt": settings})
    assert cal["first"]["tt"] == {(0, 1.8): 3, (8, 0.0): 6, (15, 0.0): 9}
    assert cal["backoff"] == 4
    assert cal["held"]["tt"] == 0
    assert cal["floor"] == pytest.approx(30.0)
    # without the top of the range the least held code is that of code 6
    top_late = dict([((0, 1.8), _codes(q, 12))] + list(in_band_only.items()))
    cal = sizer.calibration_from_scan(_plan(), {"tt": top_late})
    assert cal["backoff"] == 4 and cal["held"]["tt"] == 2


def test_top_of_range_does_not_set_the_q_window():
    # the top of the tuning range may hold a low Q_eff; only the band counts
    q_top = [5.0] * 16
    q_band = [20.0 * 1.25 ** k for k in range(16)]
    settings = {(0, 1.8): _codes(q_top, 12), (8, 0.0): _codes(q_band, 6)}
    cal = sizer.calibration_from_scan(_plan(), {"tt": settings})
    assert cal["backoff"] == 4 and cal["held"]["tt"] == 2


def test_back_off_falls_to_a_lower_tier():
    # Q_eff 28.5 one code under the threshold: no back-off from 2 reaches
    # 30, and with back-off 2 the held Q_eff is 27.6, over the 27.5 tier
    q = [27.6 if k == 4 else (28.5 if k == 5 else 10.0) for k in range(16)]
    cal = sizer.calibration_from_scan(_plan(), {"tt": {(0, 1.8): _codes(q, 6),
                                                       (8, 0.0): _codes(q, 6)}})
    assert cal["backoff"] == 2 and cal["floor"] == pytest.approx(27.5)


@pytest.mark.parametrize("case, message", [
    ("top_stable", "top code does not oscillate"),
    ("code0", "code 0 is unstable"),
    ("low_q", "no back-off from 2 holds Q_eff 25"),
])
def test_scan_that_cannot_calibrate_names_q_cal(case, message):
    q = [20.0 * 1.25 ** k for k in range(16)]
    if case == "top_stable":
        scanned = {"tt": {(8, 0.0): _codes(q, 16)}}
    elif case == "code0":
        scanned = {"tt": {(8, 0.0): _codes(q, 0)}}
    else:
        scanned = {"tt": {(8, 0.0): _codes([10.0] * 16, 8)}}
    with pytest.raises(sizer.SizingError, match=f"row q_cal.*{message}|{message}"):
        sizer.calibration_from_scan(_plan(), scanned)


def test_scan_with_missing_codes_fails(tmp_path, monkeypatch):
    # a log that stops after code 3 (a crash or a cut run) is refused
    log = "\n".join(f"scan: code {k} f 2.4e9 zr 100" for k in range(4))
    monkeypatch.setattr(sizer.qbank.bench, "ngspice", lambda deck, folder, env=None: log)
    monkeypatch.setattr(sizer.qbank, "dut", lambda design: ("", ""))
    monkeypatch.setattr(sizer.qbank, "_header", lambda kit, c: "")
    monkeypatch.setattr(sizer.qbank, "scan_settings", lambda kit, plan, kc: [(8, 0.0)])
    limits, corners = sizer.specification("sky130")
    kc = sizer.KitCorner(corners[0], None, None)
    plan = _plan()
    plan.design = {"controls": {"vq_nom": 0.0}}
    with pytest.raises(sizer.SizingError, match="printed 4 of 16 codes"):
        sizer.scan("sky130", plan, {"tt": kc}, tmp_path, 1)


def test_scan_runs_each_setting_in_its_own_folder(tmp_path, monkeypatch):
    # two settings with one frequency code and the two ends of vt must not
    # share a run folder, or one run's log is read for both
    seen = []

    def fake(deck, folder, env=None):
        seen.append(folder)
        return "\n".join(f"scan: code {k} f 2.4e9 zr 100" for k in range(16)) + "\nscan: done"
    monkeypatch.setattr(sizer.qbank.bench, "ngspice", fake)
    monkeypatch.setattr(sizer.qbank, "dut", lambda design: ("", ""))
    monkeypatch.setattr(sizer.qbank, "_header", lambda kit, c: "")
    monkeypatch.setattr(sizer.qbank, "scan_settings", lambda kit, plan, kc: [(6, 0.0), (6, 1.2)])
    limits, corners = sizer.specification("sky130")
    kc = sizer.KitCorner(corners[0], None, None)
    plan = _plan()
    plan.design = {"controls": {"vq_nom": 0.0}}
    out = sizer.scan("sky130", plan, {"tt": kc}, tmp_path, 2)
    assert sorted(out["tt"]) == [(6, 0.0), (6, 1.2)]
    assert len(set(seen)) == 2


# -----------------------------------------------------------------------------
# Controller timing from the scan and the detector
# -----------------------------------------------------------------------------

def timing_case(zr_a: float, zr_b: float):
    """Two corners whose code above the first unstable one has zr_a and zr_b."""
    f = 2.44e9
    l_tank = 2e-9
    codes = {n: {(8, 0.0): {c: (f, 500.0) if c < 6 else (f, -1e4 if c == 6 else zr)
                            for c in range(16)}}
             for n, zr in (("tt", zr_a), ("ss_hot", zr_b))}
    cal = dict(codes=codes, first={n: {(8, 0.0): 6} for n in codes})
    det = {n: dict(threshold_v=0.2, settle_s=s) for n, s in (("tt", 300e-9), ("ss_hot", 500e-9))}
    plan = sizer.Plan({}, None, dict(tank_model=type("M", (), {"l_h": l_tank})()))
    noise = lambda kit, plan, kc, fcode, vt: dict(v_rms=40e-6)
    return sizer.timing(None, plan, dict(tt=None, ss_hot=None), cal, det, noise=noise), f, l_tank


@pytest.mark.parametrize("slow_first", [True, False])
def test_dwell_covers_the_slower_corner_in_either_order(slow_first):
    # the larger net resistance is the weaker negative one and builds up slower
    slow, fast = -3000.0, -300.0
    times, f, l_tank = timing_case(*((slow, fast) if slow_first else (fast, slow)))
    # build-up 2|Q|/w ln(0.2 V / 40 uV) with |Q| = |zr| / (w L) = 97.8: 108.7 ns by hand
    w = 2 * math.pi * f
    q = 3000.0 / (w * l_tank)
    assert q == pytest.approx(97.85, rel=1e-3)
    build = 2 * q / w * math.log(0.2 / 40e-6)
    assert times["build_s"] == pytest.approx(build, rel=1e-9)
    assert times["build_at"][0] == ("tt" if slow_first else "ss_hot")
    period = 1 / sizer.detector.CLOCK_HZ
    assert times["dwell"] == math.ceil(sizer.detector.DWELL_MARGIN * build / period) + sizer.detector.DET_SAMPLES + 2
    assert times["settle"] == math.ceil(sizer.detector.SETTLE_MARGIN * 500e-9 / period)


def test_dwell_refused_when_nothing_oscillates_above_the_first_code():
    with pytest.raises(sizer.SizingError, match="dwell cannot be set"):
        timing_case(250.0, 250.0)


# -----------------------------------------------------------------------------
# Calibration setting at the held code
# -----------------------------------------------------------------------------

class _Corner:
    def __init__(self, vdd):
        self.corner = type("C", (), {"vdd": vdd})()


def _stub_centring(monkeypatch, centre, first_at):
    """A held centre centre(fcode, vt, code) in Hz and a first unstable code
    first_at(fcode, vt) stand for the sizer's AC check and scan."""
    calls = {"ac": 0, "scan": []}

    class Check:
        def __init__(self, kit, kc, text, models, code, vq, folder):
            self.code, self.runs = code, 0

        def __call__(self, setting):
            calls["ac"] += 1
            self.runs += 1
            return centre(setting.fcode, setting.vt, self.code), 40.0

    def scan_one(kit, plan, kc, name, setting, folder):
        calls["scan"].append(setting)
        k = first_at(*setting)
        return {c: (2.44e9, 100.0 if c < k else -100.0) for c in range(sizer.CODES)}

    monkeypatch.setattr(sizer.detector, "CentreCheck", Check)
    monkeypatch.setattr(sizer.detector, "scan_one", scan_one)
    monkeypatch.setattr(sizer.detector, "dut", lambda design: ("", ""))
    monkeypatch.setattr(sizer.detector, "nearest_setting", lambda kit, plan, kc, f: (0, 0.0))
    monkeypatch.setattr(sizer.detector.kits, "get", lambda name: None)
    plan = type("P", (), {"design": {"controls": {"vq_nom": 0.5}}})()
    return plan, calls


def _line(fcode, vt, code):
    # 20 MHz per frequency code down, 30 MHz per volt up, 3.5 MHz per Q code down
    return 2.48e9 - 20e6 * fcode + 30e6 * vt - 3.5e6 * code


def test_setting_already_centred_at_its_held_code_is_kept(tmp_path, monkeypatch):
    plan, calls = _stub_centring(monkeypatch, lambda f, v, c: 2.4412e9, lambda f, v: 11)
    cal = {"backoff": 2, "first": {"tt": {(0, 0.0): 11}}}
    got = sizer.wake_settings("sky130", plan, {"tt": _Corner(1.8)}, cal, tmp_path, 1)
    assert got["tt"]["fcode"] == 0 and got["tt"]["vt"] == 0.0 and got["tt"]["code"] == 9
    assert calls["ac"] == 1 and calls["scan"] == []


def test_setting_moves_to_the_centre_at_the_held_code(tmp_path, monkeypatch):
    # code 0 of (0, 0 V) lies at 2.48 GHz, the held code 9 at 2.4485 GHz: the
    # centre at code 9 is taken, not the one at code 0
    plan, calls = _stub_centring(monkeypatch, _line, lambda f, v: 11)
    cal = {"backoff": 2, "first": {"tt": {(0, 0.0): 11}}}
    got = sizer.wake_settings("sky130", plan, {"tt": _Corner(1.8)}, cal, tmp_path, 1)["tt"]
    assert got["code"] == 9
    assert abs(got["f_held"] - 2.44e9) <= 0.5 * sizer.detector.recentre.TOLERANCE_HZ
    assert abs(_line(got["fcode"], got["vt"], 9) - got["f_held"]) < 1.0
    assert len(calls["scan"]) == 1


def test_held_code_that_moves_is_taken_again(tmp_path, monkeypatch):
    # the new setting holds one code higher; the centre is found again there
    plan, calls = _stub_centring(monkeypatch, _line,
                                 lambda f, v: 11 if (f, v) == (0, 0.0) else 12)
    cal = {"backoff": 2, "first": {"tt": {(0, 0.0): 11}}}
    got = sizer.wake_settings("sky130", plan, {"tt": _Corner(1.8)}, cal, tmp_path, 1)["tt"]
    assert got["code"] == 10 and got["rounds"] == 2
    assert abs(_line(got["fcode"], got["vt"], 10) - 2.44e9) <= 0.5 * sizer.detector.recentre.TOLERANCE_HZ


def test_held_code_that_never_settles_stops_the_sizer(tmp_path, monkeypatch):
    moves = iter(range(3, 15))
    plan, _ = _stub_centring(monkeypatch, _line, lambda f, v: next(moves))
    cal = {"backoff": 2, "first": {"tt": {(0, 0.0): 11}}}
    with pytest.raises(sizer.SizingError, match="still moves after 3 rounds"):
        sizer.wake_settings("sky130", plan, {"tt": _Corner(1.8)}, cal, tmp_path, 1)


def test_centre_out_of_reach_stops_the_sizer(tmp_path, monkeypatch):
    plan, _ = _stub_centring(monkeypatch, lambda f, v, c: 2.60e9, lambda f, v: 11)
    cal = {"backoff": 2, "first": {"tt": {(0, 0.0): 11}}}
    with pytest.raises(sizer.SizingError, match="at tt: no setting brings the held centre"):
        sizer.wake_settings("sky130", plan, {"tt": _Corner(1.8)}, cal, tmp_path, 1)
