# =============================================================================
# test_guard_rule.py  --  guard-ring rule on drawn and broken xpair cells
# =============================================================================

import importlib
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "layout" / "guard_rule.py"
FAULT = ROOT / "tests" / "faults" / "guard_ring.py"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from qfilter import centroid                                    # noqa: E402

# Layers the mutations work on, taken from the kits' layer maps rather than
# from the rule, so that a wrong table in the rule cannot hide here.
KITS = {
    "sky130": {
        "generator": "xpair_sky130",
        "tap":       (65, 44),
        "diff":      (65, 20),
        "poly":      (66, 20),
        "contact":   (66, 44),
        "nwell":     (64, 20),
        "ring":      ((67, 20), (68, 20)),     # li1 and met1 over the tap ring
        "labels":    ((67, 5), (68, 5), (69, 5), (70, 5)),
        "tie_label": (67, 5),                  # li1, where the dummies' ties end
    },
    "sg13g2": {
        "generator": "xpair_sg13g2",
        "tap":       (1, 0),
        "diff":      (1, 0),
        "poly":      (5, 0),
        "contact":   (6, 0),
        "nwell":     (31, 0),
        "ring":      ((8, 0),),
        "labels":    ((8, 25), (10, 25)),
        "tie_label": (8, 25),
    },
}

GAP = 5                          # nm, one grid step
BAND = 100                       # nm cut from the dummies' ties along the ring


# -----------------------------------------------------------------------------
# Cells and runs
# -----------------------------------------------------------------------------

def design(kit, folder) -> Path:
    """Committed design point of the kit."""
    return ROOT / "design" / kit / "sizes.json"


def fingers(kit) -> int:
    return json.loads(design(kit, None).read_text())["devices"]["cross"]["nf"]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xpair")
    cells = {}
    for kit, facts in KITS.items():
        out = folder / f"{kit}.gds"
        proc = subprocess.run(
            [sys.executable, str(ROOT / "layout" / f"{facts['generator']}.py"),
             str(design(kit, folder)), "-o", str(out)],
            capture_output=True, text=True)
        assert proc.returncode == 0, proc.stderr
        cells[kit] = out
    return cells


def rule(kit, gds, *extra):
    proc = subprocess.run([sys.executable, str(RULE), "--kit", kit, str(gds), *extra],
                          capture_output=True, text=True)
    return proc.returncode, proc.stdout + proc.stderr


def assert_fails(result, code, *phrases):
    rc, out = result
    assert rc == code, out
    assert "PASS" not in out, out
    for phrase in phrases:
        assert phrase in out, out


class Cell:
    """A flat copy of a drawn cell, to be broken and written back."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell("xpair")
        self.top.flatten(-1, True)

    def region(self, spec) -> db.Region:
        return db.Region(self.top.shapes(self.layout.layer(*spec))).merged()

    def replace(self, spec, region):
        shapes = self.top.shapes(self.layout.layer(*spec))
        shapes.clear()
        shapes.insert(region)

    def texts(self, spec):
        shapes = self.top.shapes(self.layout.layer(*spec))
        return [s for s in shapes.each() if s.is_text()]

    def gates(self, facts) -> list:
        return list((self.region(facts["poly"]) & self.region(facts["diff"])).each())

    def ring(self, spec) -> db.Polygon:
        rings = [p for p in self.region(spec).each() if p.holes() > 0]
        assert len(rings) == 1, f"{len(rings)} ring polygons on {spec}"
        return rings[0]

    def write(self, path) -> Path:
        self.layout.write(str(path))
        return path


def hole(polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


# -----------------------------------------------------------------------------
# Clean cell
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_clean_cell_passes(clean, kit):
    rc, out = rule(kit, clean[kit])
    assert rc == 0, out
    assert re.search(r"PASS, gates outn (\d+) and outp \1 ", out), out
    assert "ring closed on vdd" in out, out


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------

def cut_ring(cell, facts, *slots):
    """Slots, each an x and a width, across the bottom side of the tap ring."""
    ring = cell.ring(facts["tap"])
    box = ring.bbox()
    cuts = db.Region()
    for x, width in slots:
        cuts.insert(db.Box(x, box.bottom - 10, x + width, box.center().y))
    cell.replace(facts["tap"], cell.region(facts["tap"]) - (cuts & db.Region(ring)))


@pytest.mark.parametrize("kit", KITS)
def test_ring_with_one_grid_gap_fails(clean, kit, tmp_path):
    facts = KITS[kit]
    cell = Cell(clean[kit])
    cut_ring(cell, facts, (cell.ring(facts["tap"]).bbox().center().x // GAP * GAP, GAP))
    result = rule(kit, cell.write(tmp_path / "gap.gds"))
    assert_fails(result, 1, "ring: no closed guard ring", "open, its ends 5 nm apart")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("narrow", ["left", "right"])
def test_ring_with_two_gaps_names_the_narrower(clean, kit, narrow, tmp_path):
    facts = KITS[kit]
    cell = Cell(clean[kit])
    box = cell.ring(facts["tap"]).bbox()
    left = (box.left + box.width() // 3) // GAP * GAP
    right = (box.right - box.width() // 3) // GAP * GAP
    gaps = {"left": (left, GAP), "right": (right, 10 * GAP)}
    if narrow == "right":
        gaps = {"left": (left, 10 * GAP), "right": (right, GAP)}
    cut_ring(cell, facts, *gaps.values())
    rc, out = rule(kit, cell.write(tmp_path / "gaps.gds"))
    assert_fails((rc, out), 1, "open, its ends 5 nm apart")
    x = float(re.search(r"apart, at \((-?[\d.]+),", out).group(1))
    assert x == pytest.approx(gaps[narrow][0] * cell.layout.dbu, abs=0.01), out


@pytest.mark.parametrize("kit", ["sky130"])
def test_ring_without_implant_fails(clean, kit, tmp_path):
    cell = Cell(clean[kit])
    cell.layout.delete_layer(cell.layout.layer(93, 44))
    result = rule(kit, cell.write(tmp_path / "no_nsdm.gds"))
    assert_fails(result, 1, "ring: guard ring tap lacks the n+ implant")


@pytest.mark.parametrize("kit", KITS)
def test_ring_on_another_net_fails(clean, kit, tmp_path):
    """Ties of the dummies cut from the ring, which is relabelled vbias, while
    the dummies keep vdd on labels of their own."""
    facts = KITS[kit]
    cell = Cell(clean[kit])
    wells = [t for spec in facts["labels"] for t in cell.texts(spec) if t.text_string == "vdd"]
    assert len(wells) == 1
    wells[0].text_string = "vbias"

    inside = hole(cell.ring(facts["tap"]))
    band = inside - inside.sized(-BAND)
    ties = 0
    for spec in facts["ring"]:
        cut = (cell.region(spec) - band).merged()
        cell.replace(spec, cut)
        for piece in cut.inside(inside).interacting(band.sized(1)).each():
            end = (db.Region(piece) & band.sized(10)).bbox().center()
            cell.top.shapes(cell.layout.layer(*facts["tie_label"])).insert(
                db.Text("vdd", db.Trans(db.Vector(end))))
            ties += 1
    assert ties >= 2

    rc, out = rule(kit, cell.write(tmp_path / "vbias.gds"))
    assert_fails((rc, out), 1, "ring: closed guard ring around the pair is on net 'vbias', "
                               "not on the well net 'vdd'")
    assert "dummy:" not in out and "gate:" not in out, out


@pytest.mark.parametrize("kit", KITS)
def test_floating_ring_fails(clean, kit, tmp_path):
    facts = KITS[kit]
    cell = Cell(clean[kit])
    ring = db.Region(cell.ring(facts["tap"]))
    cell.replace(facts["contact"], cell.region(facts["contact"]).not_interacting(ring))
    result = rule(kit, cell.write(tmp_path / "floating.gds"))
    assert_fails(result, 1, "ring: closed guard ring around the pair is on net '$")


# -----------------------------------------------------------------------------
# Dummies
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(clean, kit, end, tmp_path):
    facts = KITS[kit]
    cell = Cell(clean[kit])
    gates = cell.gates(facts)
    bottom = min(g.bbox().bottom for g in gates)
    row = [g for g in gates if g.bbox().bottom == bottom]
    if end == "left":
        dummy = min(row, key=lambda g: g.bbox().left)
    else:
        dummy = max(row, key=lambda g: g.bbox().right)
    cell.replace(facts["poly"], cell.region(facts["poly"]).not_interacting(db.Region(dummy)))
    result = rule(kit, cell.write(tmp_path / f"no_{end}_dummy.gds"))
    assert_fails(result, 1, f"has no dummy at its {end} end")


# -----------------------------------------------------------------------------
# Common centroid
# -----------------------------------------------------------------------------

def swapped(plan, move):
    """One row plan in which the A finger nearest the row's middle that can
    move one place in the given direction swaps places with its B neighbour.
    Swaps at the middle leave A fingers at both row ends, as in the plans
    that the generators are drawn for."""
    text = plan.rows[0]
    pattern = "AB" if move == "right" else "BA"
    places = [i for i in range(len(text) - 1) if text[i:i + 2] == pattern]
    i = min(places, key=lambda i: abs(2 * i + 2 - len(text)))
    return centroid.Plan(plan.nf, (text[:i] + pattern[::-1] + text[i + 2:],))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("move", [None, "left", "right"])
def test_centroid_one_finger_off_fails(kit, move, tmp_path, monkeypatch):
    """The SKY130 generator stacks two rows only when their islands match.
    A swap in one row breaks that, and the same swap in both rows cancels, so
    both kits draw all fingers in one row here.  Without a swap it passes."""
    original = centroid.plan

    def plan(nf, rows=None):
        single = original(nf, 1)
        return single if move is None else swapped(single, move)

    monkeypatch.setattr(centroid, "plan", plan)
    generator = importlib.import_module(KITS[kit]["generator"])
    out = tmp_path / "swapped.gds"
    assert generator.main([str(design(kit, tmp_path)), "-o", str(out)]) == 0

    rc, text = rule(kit, out)
    if move is None:
        assert rc == 0, text
        return
    assert_fails((rc, text), 1, "centroid: centroids of 'outn' and 'outp' are")
    assert "ring:" not in text and "dummy:" not in text, text
    dx = float(re.search(r"dx (-?[\d.]+) nm", text).group(1))
    assert (dx > 0) == (move == "right"), text
    if kit == "sky130":
        # by hand: neighbouring A and B gates sit on two islands, 2 * (75 half
        # gate + 55 to the contact + 170 contact + 40 diffusion past it) + 270
        # island space = 950 nm apart, so the swap parts the centroids by
        # 2 * 950 / nf nm
        assert abs(dx) == pytest.approx(2 * 950 / fingers(kit), rel=0.03), text


# -----------------------------------------------------------------------------
# Layouts the rule cannot judge
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_unreadable_gds_fails(kit, tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"this is not a GDS stream\n")
    assert_fails(rule(kit, path), 2, "cannot decide: cannot read GDS")


@pytest.mark.parametrize("kit", KITS)
def test_missing_cell_fails(clean, kit, tmp_path):
    cell = Cell(clean[kit])
    cell.top.name = "xpair_old"
    result = rule(kit, cell.write(tmp_path / "renamed.gds"))
    assert_fails(result, 2, "cannot decide: cell xpair is missing")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", ["vdd", "outp"])
def test_missing_label_fails(clean, kit, name, tmp_path):
    facts = KITS[kit]
    cell = Cell(clean[kit])
    doomed = [t for spec in facts["labels"] for t in cell.texts(spec) if t.text_string == name]
    assert doomed
    for text in doomed:
        text.delete()
    result = rule(kit, cell.write(tmp_path / f"no_{name}.gds"))
    assert_fails(result, 2, f"cannot decide: label '{name}' is missing")


@pytest.mark.parametrize("kit", KITS)
def test_missing_layer_fails(clean, kit, tmp_path):
    cell = Cell(clean[kit])
    cell.layout.delete_layer(cell.layout.layer(*KITS[kit]["nwell"]))
    result = rule(kit, cell.write(tmp_path / "no_nwell.gds"))
    assert_fails(result, 2, "cannot decide: layer nwell")


# -----------------------------------------------------------------------------
# Planted fault
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_guard_ring_fault_fails_the_rule(clean, kit, tmp_path):
    path = tmp_path / "xpair.gds"
    path.write_bytes(clean[kit].read_bytes())
    proc = subprocess.run([sys.executable, str(FAULT), "--kit", kit, str(path)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert_fails(rule(kit, path), 1, "no closed guard ring")
