# =============================================================================
# test_fingers.py  --  drawn finger widths and even counts of matched devices
# =============================================================================

import copy
import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from qfilter import gmid, kits, netlist, sizer
from qfilter.cli import main
from qfilter.sizer import devices

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gmid"
FOLDERS = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
NMOS = {"sky130": "sky130_fd_pr__nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
# a bias in moderate to strong inversion on both grids
BIAS = {"sky130": 0.8, "ihp-sg13g2": 0.6}

needs_tables = pytest.mark.skipif(
    not all((BUILT / kit / ".done").exists() for kit in FOLDERS),
    reason="make builds the gm/ID tables first")


def _design(kit: str) -> dict:
    return json.loads((ROOT / "design" / FOLDERS[kit] / "sizes.json").read_text())


def _matched(design: dict) -> list[tuple[str, dict]]:
    out = [(name, design["devices"][name]) for name in netlist.MATCHED]
    out += [(f"qbank bit {k}", bit["device"]) for k, bit in enumerate(design["qbank"])]
    return out


def _with_finger(monkeypatch, kit_name: str, finger: float):
    kit = kits.get(kit_name)
    facts = dataclasses.replace(kit.filter, finger_um=finger)
    monkeypatch.setitem(kits.KITS, kit.name, dataclasses.replace(kit, filter=facts))


# -----------------------------------------------------------------------------
# Design points
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", FOLDERS)
def test_matched_devices_have_even_finger_counts(kit):
    # every device drawn common-centroid: the input pair, its cascodes, the
    # cross-coupled pair and each Q bank bit's copies
    for where, dev in _matched(_design(kit)):
        assert dev["nf"] >= 2 and dev["nf"] % 2 == 0, (where, dev)


@pytest.mark.parametrize("kit", FOLDERS)
def test_bank_bits_are_unit_fingers(kit):
    bank = [bit["device"] for bit in _design(kit)["qbank"]]
    unit = bank[0]["w"] / bank[0]["nf"]
    for k, dev in enumerate(bank):
        assert dev["nf"] == bank[0]["nf"] * 2 ** k
        assert dev["w"] == pytest.approx(bank[0]["w"] * 2 ** k, abs=1e-9)
        assert dev["w"] / dev["nf"] == pytest.approx(unit, abs=1e-9)
    assert round(unit / devices.GRID_UM, 6) % 1 == 0


@pytest.mark.parametrize("kit", FOLDERS)
def test_fingers_lie_inside_the_models(kit):
    k = kits.get(kit)
    lo, hi = k.filter.finger_range_um
    design = _design(kit)
    devices.check_fingers(k, design)
    for name, dev in design["devices"].items():
        assert lo <= dev["w"] / dev["nf"] <= hi, name


def test_matched_helper_gives_even_counts_on_the_grid():
    # the even count whose fingers lie nearest the drawn width
    for w in (0.5, 3.01, 4.99, 5.01, 14.9, 15.1, 70.3, 94.35, 268.54):
        dev = devices._matched(w, 0.13, 5.0)
        finger = dev["w"] / dev["nf"]
        assert dev["nf"] >= 2 and dev["nf"] % 2 == 0
        assert dev["nf"] == 2 or abs(finger - 5.0) <= 5.0 / dev["nf"] + devices.GRID_UM
        assert round(finger / devices.GRID_UM, 6) % 1 == 0
        assert dev["w"] == pytest.approx(w, abs=dev["nf"] * devices.GRID_UM)
    assert devices._matched(14.9, 0.13, 5.0)["nf"] == 2
    assert devices._matched(15.1, 0.13, 5.0)["nf"] == 4


def test_mirror_reference_repeats_the_output_finger():
    for w, ratio in ((70.3, 10), (79.5, 10), (649.4, 10), (12.0, 10)):
        out, ref = devices._mirror(w, 0.15, 4.0, ratio)
        assert out["nf"] % 2 == 0 and ref["nf"] >= 1
        assert ref["w"] / ref["nf"] == pytest.approx(out["w"] / out["nf"], abs=0.01)
        assert ref["nf"] == max(1, round(out["nf"] / ratio))


def test_bank_helper_holds_binary_ratios():
    for w_unit in (3.01, 10.23, 0.7):
        bank = devices._bank(w_unit, 0.15, 4.0, 4)
        assert [b["nf"] // bank[0]["nf"] for b in bank] == [1, 2, 4, 8]
        assert [b["w"] / bank[0]["w"] for b in bank] == pytest.approx([1, 2, 4, 8], abs=1e-9)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit, where, value, message", [
    ("ihp-sg13g2", ("devices", "input"), 19, "device input: 19 fingers"),
    ("sky130", ("devices", "cascode"), 1, "device cascode: 1 fingers"),
    ("ihp-sg13g2", ("qbank", 0), 1, "qbank bit 0 device: 1 fingers"),
    ("sky130", ("qbank", 3), 41, "qbank bit 3 device: 41 fingers"),
])
def test_odd_count_of_a_matched_device_stops_the_sizer(kit, where, value, message):
    design = _design(kit)
    dev = (design["devices"][where[1]] if where[0] == "devices"
           else design["qbank"][where[1]]["device"])
    dev["w"] = round(dev["w"] / dev["nf"] * value, 2)
    dev["nf"] = value
    with pytest.raises(sizer.SizingError, match=message):
        devices.check_fingers(kits.get(kit), design)


@pytest.mark.parametrize("kit, device, nf, message", [
    ("ihp-sg13g2", "bias_foot", 3, "device bias_foot: finger width 13.33 um lies outside the "
                                   "0.15 to 10 um"),
    ("sky130", "logic_n", 2, "device logic_n: finger width 0.25 um lies outside the "
                             "0.42 to 100 um"),
])
def test_finger_outside_the_models_stops_the_sizer(kit, device, nf, message):
    design = _design(kit)
    dev = design["devices"][device]
    dev["w"], dev["nf"] = {"bias_foot": 40.0, "logic_n": 0.5}[device], nf
    with pytest.raises(sizer.SizingError, match=message):
        devices.check_fingers(kits.get(kit), design)


@pytest.mark.parametrize("kit, finger", [
    ("sky130", 0.41), ("sky130", 100.5), ("ihp-sg13g2", 0.14), ("ihp-sg13g2", 10.5)])
def test_drawn_finger_outside_the_models_writes_nothing(tmp_path, capsys, monkeypatch,
                                                        kit, finger):
    _with_finger(monkeypatch, kit, finger)
    out = tmp_path / "out"
    assert main(["size", "--kit", kit, "--tables", str(tmp_path), "-o", str(out),
                 "--workdir", str(tmp_path / "w")]) == 1
    err = capsys.readouterr().err
    assert f"drawn finger width {finger:g} um lies outside" in err and NMOS[kit] in err
    assert not out.exists()


@needs_tables
@pytest.mark.parametrize("kit, finger", [("sky130", 0.42), ("ihp-sg13g2", 10.0)])
def test_table_of_another_finger_width_is_refused(tmp_path, monkeypatch, kit, finger):
    # just inside the models' range the width passes, and the tables, swept
    # at the kit's own width, are refused
    for path in (BUILT / kit).glob("*.tbl"):
        shutil.copy(path, tmp_path / path.name)
    _with_finger(monkeypatch, kit, finger)
    limits, corners = sizer.specification(kit)
    drawn = kits.KITS[kit].filter.finger_um
    table = gmid.table(tmp_path, kit, NMOS[kit], "tt")
    with pytest.raises(sizer.SizingError,
                       match=f"swept with fingers of {table.finger_um:g} um, and the sizer "
                             f"draws {drawn:g} um"):
        sizer.tables(kit, tmp_path, corners)


@pytest.mark.parametrize("kit", FOLDERS)
def test_odd_count_of_a_matched_device_is_refused_by_the_netlist(tmp_path, capsys, kit):
    design = _design(kit)
    design["devices"]["cross"]["nf"] += 1
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(design))
    out = tmp_path / "qfilter.spice"
    assert main(["netlist", str(path), "-o", str(out)]) == 2
    err = capsys.readouterr().err
    assert "device cross: a matched device needs an even finger count" in err
    assert f"got {design['devices']['cross']['nf']}" in err
    assert not out.exists()
    design = copy.deepcopy(_design(kit))
    design["qbank"][0]["device"]["nf"] = 1
    with pytest.raises(netlist.DesignError, match="qbank bit 0 device: .* got 1"):
        netlist.check(design)


# -----------------------------------------------------------------------------
# Tables against the drawn input device
# -----------------------------------------------------------------------------

@needs_tables
@pytest.mark.parametrize("kit", FOLDERS)
def test_table_holds_the_drawn_input_device(tmp_path, kit):
    # the tt table against a fresh operating point of the design point's
    # input device, drawn as it is (w, nf): its fingers are up to a sixth
    # narrower than the table's, because the device repeats the unit finger
    # of its reference, and that costs up to 4 % of current per um on
    # SG13G2.  The same width in 2 um fingers misses by more than 8 % on
    # both kits, so a table at the wrong finger width fails here
    dev = _design(kit)["devices"]["input"]
    table = gmid.table(BUILT / kit, kit, NMOS[kit], "tt")
    assert table.finger_um == kits.get(kit).filter.finger_um
    v = BIAS[kit]
    got = table.point(dev["l"], v, v)
    drawn = gmid.probe(kit, NMOS[kit], "tt", dev["l"], v, v, tmp_path / "drawn",
                       w_um=dev["w"], fingers=dev["nf"])
    assert got.id == pytest.approx(drawn.id, rel=0.05)
    assert got.gm == pytest.approx(drawn.gm, rel=0.05)
    narrow = gmid.probe(kit, NMOS[kit], "tt", dev["l"], v, v, tmp_path / "narrow",
                        w_um=dev["w"], fingers=round(dev["w"] / 2.0))
    assert abs(narrow.id / got.id - 1.0) > 0.08


@needs_tables
def test_sizer_with_an_odd_matched_count_writes_nothing(tmp_path, capsys, monkeypatch):
    # a count rule that asks 2k + 1 fingers: the sizer's check after its
    # search names the first matched device and its count
    monkeypatch.setattr(devices, "_nearest_even", lambda w, finger: 2 * round(w / finger / 2) + 1)
    monkeypatch.setattr(sizer.optimise, "SEARCH_STARTS", sizer.optimise.SEARCH_STARTS[:1])
    monkeypatch.setattr(sizer.optimise, "SEARCH_ITERATIONS", 4)
    monkeypatch.setattr(sizer.flow, "CHECK_ROUNDS", 0)
    monkeypatch.setattr(sizer.optimise, "tank_choices", lambda candidates: [
        min(range(len(candidates)), key=lambda i: abs(candidates[i]["l_h"] - 2.2e-9))])
    out = tmp_path / "out"
    assert main(["size", "--kit", "sky130", "--tables", str(BUILT / "sky130"), "-o", str(out),
                 "--workdir", str(tmp_path / "w"), "-j", "1"]) == 1
    err = capsys.readouterr().err
    assert "device input:" in err and "fingers; a matched device needs an even" in err
    assert not out.exists()
