# =============================================================================
# test_ownpex.py  --  own SG13G2 extraction flow on small drawn cases
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL_FILE = str(ROOT / "layout" / "spiral_tank_sg13g2.json")
sys.path.insert(0, str(ROOT / "pex"))
import ownpex                                                   # noqa: E402


def draw(path, labels=("LA", "LB", "vss"), split=(0.0, 56.0), closed=False):
    """A U-shaped TopMetal2 wire fed through TopMetal1 pads: a stand-in coil,
    with pin shapes and labels as the inductor2 and ptap1 PCells draw them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("spiral_tank")

    def box(spec, x0, y0, x1, y1):
        top.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def text(spec, name, x, y):
        top.shapes(layout.layer(*spec)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    box((134, 0), -30, 0, -22, 60)
    box((134, 0), -30, 52, 30, 60)
    box((134, 0), 22, 0, 30, 60)
    if closed:
        box((134, 0), -30, 0, 30, 8)
    for x, name in ((-26, "LA"), (26, "LB")):
        box((126, 0), x - 4, -10, x + 4, 8)
        box((126, 2), x - 4, -10, x + 4, -2)
        box((133, 0), x - 0.45, 2, x + 0.45, 2.9)
        if name in labels:
            text((126, 25), name, x, -6)
    box((8, 0), -60, 0, -50, 10)
    box((8, 2), -60, 0, -50, 10)
    if "vss" in labels:
        text((8, 25), "vss", -55, 5)
    if split is not None:
        text((63, 0), "spiral_mid", *split)
    layout.write(str(path))
    return path


def run(tmp_path, **kwargs):
    gds = draw(tmp_path / "coil.gds", **kwargs)
    out = tmp_path / "spiral_tank_pex.spice"
    return out, lambda: ownpex.run(CELL_FILE, str(gds), str(out))


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def test_split_coil_gets_the_inductor(tmp_path):
    out, go = run(tmp_path)
    go()
    text = out.read_text()
    assert text.splitlines()[0].startswith("* spiral_tank, extracted by Magic")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert set(header.split()[2:]) == {"LA", "LB", "vss"}
    assert "XL1 LA LB vss inductor2 w=8u s=2.1u d=125u nr_r=3 post=1" in text


def test_cut_removes_only_the_trace_at_the_split(tmp_path):
    gds = draw(tmp_path / "coil.gds")
    cell = ownpex.cells.load(CELL_FILE)
    out = tmp_path / "split.gds"
    ownpex.split(gds, cell, out)
    layout = db.Layout()
    layout.read(str(out))
    metal = db.Region(layout.cell("spiral_tank").shapes(layout.layer(134, 0))).merged()
    assert metal.count() == 2
    # legs and bar cover 3 x 480 um2 less two 64 um2 overlaps; the cut takes 2.2 x 8 um2
    assert metal.area() * 1e-6 == pytest.approx(3 * 480 - 2 * 64 - 2.2 * 8, abs=0.01)


def test_closed_coil_is_refused_as_shorted(tmp_path):
    out, go = run(tmp_path, closed=True)
    with pytest.raises(ownpex.PexError, match="shorted"):
        go()
    assert not out.exists()


# -----------------------------------------------------------------------------
# Missing marks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["LA", "LB", "vss"])
def test_missing_port_label_fails(tmp_path, missing):
    labels = tuple(n for n in ("LA", "LB", "vss") if n != missing)
    out, go = run(tmp_path, labels=labels)
    with pytest.raises(ownpex.PexError, match=f"port label {missing} is missing"):
        go()
    assert not out.exists()


def test_missing_split_point_fails(tmp_path):
    out, go = run(tmp_path, split=None)
    with pytest.raises(ownpex.PexError, match="split point is missing"):
        go()
    assert not out.exists()


def test_split_point_off_the_winding_fails(tmp_path):
    out, go = run(tmp_path, split=(0.0, 30.0))
    with pytest.raises(ownpex.PexError, match="not on the TopMetal2 winding"):
        go()


def test_stale_netlist_is_removed_on_failure(tmp_path):
    out, go = run(tmp_path, split=None)
    out.write_text("* an older netlist\n")
    with pytest.raises(ownpex.PexError):
        go()
    assert not out.exists()


def test_command_line_reports_failure(tmp_path, capsys):
    gds = draw(tmp_path / "coil.gds", labels=("LA", "vss"))
    out = tmp_path / "pex.spice"
    assert ownpex.main([CELL_FILE, str(gds), "-o", str(out)]) == 1
    assert "port label LB is missing" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Netlist finish
# -----------------------------------------------------------------------------

@pytest.fixture
def cell():
    return ownpex.cells.load(CELL_FILE)


def test_finish_refuses_a_netlist_without_the_cell(cell):
    with pytest.raises(ownpex.PexError, match="no subcircuit spiral_tank"):
        ownpex.finish("* empty\n.subckt other LA LB vss\n.ends\n", cell)


def test_finish_refuses_a_cut_netlist(cell):
    with pytest.raises(ownpex.PexError, match="cut short"):
        ownpex.finish("* cut\n.subckt spiral_tank LA LB vss\nC0 LA vss 1f\n", cell)


def test_finish_refuses_merged_ports(cell):
    with pytest.raises(ownpex.PexError, match="port LB is not a separate net"):
        ownpex.finish("* merged\n.subckt spiral_tank LA vss\nC0 LA vss 1f\n.ends\n", cell)
