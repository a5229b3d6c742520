# =============================================================================
# test_gmid.py  --  gm/ID tables, their reader and lookups
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from qfilter import gmid, kits
from qfilter.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "gmid"

NFET = "sky130_fd_pr__nfet_01v8"
SMALL = dict(devices=[NFET], corners=["tt"], lengths=[0.15], vgs_step=0.3, vds_step=0.35,
             log=lambda line: None)

# off-grid points in moderate inversion, away from the shortest L: VGS and
# VDS both lie halfway between grid lines
LOOKUPS = [
    ("sky130", NFET, 0.5, 0.77, 0.9125),
    ("sky130", "sky130_fd_pr__pfet_01v8", 0.3, 1.03, 0.8625),
    ("ihp-sg13g2", "sg13_lv_nmos", 0.2, 0.45, 0.6125),
    ("ihp-sg13g2", "sg13_lv_pmos", 0.2, 0.55, 0.6125),
]


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """A table of one L on a coarse grid, built through the same code."""
    folder = tmp_path_factory.mktemp("gmid_small")
    gmid.build("sky130", folder, **SMALL)
    return gmid.table_path(folder, NFET, "tt")


def lookup_table(kit, device, l_um, tmp_path):
    """The tt table in build/gmid when it is there and holds L, else one L of it."""
    try:
        table = gmid.table(BUILT / kit, kit, device, "tt")
        if any(math.isclose(l_um, x) for x in table.lengths):
            return table
    except gmid.TableError:
        pass
    gmid.build(kit, tmp_path, devices=[device], corners=["tt"], lengths=[l_um],
               log=lambda line: None)
    return gmid.table(tmp_path, kit, device, "tt")


def variant(small, tmp_path, edit):
    """A copy of the small table with its lines changed by `edit`."""
    lines = small.read_text().splitlines()
    path = tmp_path / small.name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


# -----------------------------------------------------------------------------
# Lookup against a fresh operating point
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit, device, l_um, vgs, vds", LOOKUPS,
                         ids=[f"{c[1]}-L{c[2]}" for c in LOOKUPS])
def test_lookup_against_operating_point(tmp_path, kit, device, l_um, vgs, vds):
    table = lookup_table(kit, device, l_um, tmp_path / "table")
    assert l_um != min(table.lengths) or len(table.lengths) == 1
    for value, axis in ((vgs, table.vgs), (vds, table.vds)):
        steps = (value - axis.start) / axis.step
        assert 0.3 < steps - math.floor(steps) < 0.7

    got = table.point(l_um, vgs, vds)
    ref = gmid.probe(kit, device, "tt", l_um, vgs, vds, tmp_path / "probe")
    assert 8.0 < got.gm_id < 16.0                       # moderate inversion
    for name in ("id", "gm", "gds", "cgg"):
        assert getattr(got, name) == pytest.approx(getattr(ref, name), rel=0.02), name
    assert 0.3 < got.gamma < 5.0


def test_vgs_for_inverts_the_current(small):
    table = gmid.load(small, "sky130", NFET, "tt")
    vds = table.vds.values[2]
    for vgs in (0.45, 0.75, 1.35):
        current = table.point(0.15, vgs, vds).id
        assert table.vgs_for(0.15, vds, current) == pytest.approx(vgs, abs=1e-5)


def test_vgs_for_outside_the_table(small):
    table = gmid.load(small, "sky130", NFET, "tt")
    vds = table.vds.values[-1]
    top = table.point(0.15, table.vgs.stop, vds).id
    with pytest.raises(gmid.GmidError, match="outside"):
        table.vgs_for(0.15, vds, top * 1.01)
    with pytest.raises(gmid.GmidError, match="outside"):
        table.vgs_for(0.15, vds, 0.0)


def test_l_must_be_a_table_l(small):
    table = gmid.load(small, "sky130", NFET, "tt")
    with pytest.raises(gmid.GmidError, match="L 0.151 um is not one of the L.*0.15 um"):
        table.point(0.151, 0.6, 0.9)


def test_grid_edges(small):
    table = gmid.load(small, "sky130", NFET, "tt")
    table.point(0.15, table.vgs.stop, table.vds.start)
    with pytest.raises(gmid.GmidError, match="VGS 1.801"):
        table.point(0.15, 1.801, 0.9)
    with pytest.raises(gmid.GmidError, match="VDS"):
        table.point(0.15, 0.9, table.vds.start - 0.001)


def test_log_interpolation_follows_weak_inversion(tmp_path):
    # ID = 1 nA exp(VGS / 35 mV) on a 20 mV grid: linear interpolation would
    # be 4 % high halfway, the log spline must hold 0.1 %
    vgs, vds = gmid.vgs_axis(0.4, 0.02), gmid.vds_axis(0.4, 0.05)
    v = vgs.values[:, None] + 0 * vds.values[None, :]
    block = np.stack([1e-9 * np.exp(v / 0.035)] * len(gmid.QUANTITIES), axis=-1)
    block[..., 4] -= block[0, 0, 4] * 2                  # one column crosses zero
    kit, device = kits.get("sky130"), gmid.DEVICES["sky130"][0]
    corner = gmid.Corner("tt", "tt", 0.4, 27.0)
    header = gmid._header(kit, device, corner, (0.15,), vgs, vds)
    path = tmp_path / "synthetic.tbl"
    gmid._write(path, " --kit sky130", header, (0.15,), vgs, vds, [block])
    table = gmid.load(path, "sky130", device.name, "tt")
    point = table.point(0.15, 0.21, 0.2)
    assert point.id == pytest.approx(1e-9 * math.exp(0.21 / 0.035), rel=1e-3)
    assert math.isfinite(point.cgd)


# -----------------------------------------------------------------------------
# Tables: format, cache and bad files
# -----------------------------------------------------------------------------

def test_table_format(small):
    lines = small.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m qfilter gmid --kit sky130")
    table = gmid.load(small, "sky130", NFET, "tt")
    assert table.header["width_um"] == "8" and table.header["fingers"] == "2"
    assert table.finger_um == kits.get("sky130").filter.finger_um == 4.0
    assert table.vgs.start == 0.0 and table.vgs.stop == 1.8 and table.vgs.step <= 0.3
    assert 0.05 <= table.vds.start < 0.4 and table.vds.stop == 1.8
    assert lines[-1] == f"# rows {table.vgs.count * table.vds.count}"


def test_default_grid_steps():
    for vdd in (1.08, 1.2, 1.32, 1.62, 1.8, 1.98):
        vgs, vds = gmid.vgs_axis(vdd), gmid.vds_axis(vdd)
        assert vgs.start == 0.0 and vgs.stop == vdd and vgs.step <= 0.02 + 1e-12
        assert vds.stop == vdd and vds.step == pytest.approx(0.025)
        assert 0.05 - 1e-9 <= vds.start < 0.075


def test_cached_table_is_kept(small, tmp_path):
    folder = small.parent
    stamp = small.stat().st_mtime_ns
    lines = []
    assert gmid.build("sky130", folder, **{**SMALL, "log": lines.append}) == []
    assert lines == [f"{small.name}: cached"]
    assert small.stat().st_mtime_ns == stamp


def test_garbled_table_is_rebuilt(small, tmp_path):
    path = variant(small, tmp_path, lambda lines: lines[:-1])
    lines = []
    assert gmid.build("sky130", tmp_path, **{**SMALL, "log": lines.append}) == [path]
    assert "built" in lines[0]
    gmid.load(path, "sky130", NFET, "tt")


def garble(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


BAD_TABLES = [
    ("truncated", lambda ls: ls[:-3], "truncated, no closing row count"),
    ("unparsed line", lambda ls: garble(ls, 25, "see the run log"), "line 26 has 4 values"),
    ("non-numeric", lambda ls: garble(ls, 25, ls[25].replace("e-", "x-", 1)),
     "line 26 holds a value that is not a number"),
    ("non-finite", lambda ls: garble(ls, 25, " ".join(ls[25].split()[:8] + ["nan"])),
     "line 26 holds a value that is not finite"),
    ("row count", lambda ls: ls[:-1] + ["# rows 3"], "the closing line counts 3 rows"),
    ("incomplete grid", lambda ls: ls[:25] + ls[26:-1] + [f"# rows {len(ls) - 20}"],
     "incomplete grid"),
    ("grid order", lambda ls: ls[:25] + [ls[26], ls[25]] + ls[27:], "line 26 is at L 0.15"),
    ("generator line", lambda ls: ["# a table"] + ls[1:], "line 1 is not the generator"),
    ("header line", lambda ls: ls[:3] + ["# colour blue"] + ls[3:], "line 4 is not a header"),
    ("comment among rows", lambda ls: ls[:30] + ["# note"] + ls[30:],
     "line 31 is a comment among the rows"),
]


@pytest.mark.parametrize("edit, message", [c[1:] for c in BAD_TABLES],
                         ids=[c[0] for c in BAD_TABLES])
def test_bad_table(small, tmp_path, edit, message):
    path = variant(small, tmp_path, edit)
    with pytest.raises(gmid.TableError, match=message) as err:
        gmid.load(path, "sky130", NFET, "tt")
    assert str(path) in str(err.value)


@pytest.mark.parametrize("kit, device, corner, message", [
    ("ihp-sg13g2", NFET, "tt", "a table of kit sky130, not ihp-sg13g2"),
    ("sky130", "sky130_fd_pr__pfet_01v8", "tt", f"a table of device {NFET}, not"),
    ("sky130", NFET, "ss_hot", "a table of corner tt, not ss_hot"),
])
def test_table_of_another_device(small, kit, device, corner, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.load(small, kit, device, corner)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.table(tmp_path, "sky130", NFET, "tt")


# -----------------------------------------------------------------------------
# Kits and corners
# -----------------------------------------------------------------------------

def test_corners_from_the_limits_copies():
    sky = {c.name: c for c in gmid.corners("sky130")}
    assert sky["ss_hot"] == gmid.Corner("ss_hot", "ss", 1.62, 85.0, "high", "high")
    sg = {c.name: c for c in gmid.corners("ihp-sg13g2")}
    assert (sg["ff_cold"].process, sg["ff_cold"].vdd, sg["ff_cold"].temp_c) == ("ff", 1.32, -40.0)


def test_nokit():
    with pytest.raises(kits.KitError, match="nokit"):
        gmid.corners("nokit")
    with pytest.raises(kits.KitError, match="nokit"):
        gmid.build("nokit", "unused")


@pytest.mark.parametrize("case, message", [
    ("gmid_no_corner.limits.toml", "holds no"),
    ("gmid_bad_process.limits.toml", "corner tt has process 'typical'"),
    ("absent.limits.toml", "cannot read"),
])
def test_bad_limits_file(case, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.corners("sky130", CASES / case)


def test_missing_corner_writes_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(gmid.GmidError, match="corner 'hot' is not in signoff/qfilter_sky130"):
        gmid.build("sky130", out, corners=["tt", "hot"])
    assert not out.exists()


def test_unknown_device_writes_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(gmid.GmidError, match="no device 'sg13_lv_nmos' in kit sky130"):
        gmid.build("sky130", out, devices=["sg13_lv_nmos"])
    assert not out.exists()


def test_model_missing_below_its_shortest_l(tmp_path, monkeypatch):
    # the kit bins the low-threshold PMOS from L 0.35 um only; the filter does not use
    # it, so it is put in the device list for this case alone
    lvt = gmid.Device("sky130_fd_pr__pfet_01v8_lvt", "pmos", (0.15, 0.5), "bsim4")
    monkeypatch.setitem(gmid.DEVICES, "sky130", gmid.DEVICES["sky130"] + (lvt,))
    with pytest.raises(gmid.SweepError, match="could not find a valid modelname"):
        gmid.build("sky130", tmp_path, **{**SMALL, "devices": [lvt.name]})
    assert not list(tmp_path.glob("*.tbl"))


def test_command_refuses(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["gmid", "--kit", "nokit", "-o", str(out)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert main(["gmid", "--kit", "sky130", "-o", str(out), "--corner", "hot"]) == 2
    assert "corner 'hot'" in capsys.readouterr().err
    assert not out.exists()
