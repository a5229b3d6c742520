# =============================================================================
# test_xpair_sg13g2.py  --  SG13G2 cross-coupled pair generator
# =============================================================================

import collections
import importlib
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT      = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "xpair_sg13g2.py"
DESIGN    = ROOT / "design" / "sg13g2" / "sizes.json"
NF        = json.loads(DESIGN.read_text())["devices"]["cross"]["nf"]

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from qfilter import centroid                                    # noqa: E402

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
TEXTS   = {METAL1: (8, 25), METAL2: (10, 25)}
PORTS   = ["outn", "outp", "sa", "sb", "vdd"]
LETTERS = {"outn": "A", "outp": "B", "vdd": "D"}     # side of a finger by its gate's net


def design(nf=NF, **changes):
    """The committed design point with the pair's finger count set."""
    point = json.loads(DESIGN.read_text())
    point["devices"]["cross"]["nf"] = nf
    point.update(changes)
    return point


def run(tmp_path, record):
    source = tmp_path / "sizes.json"
    if record is not None:
        source.write_text(record if isinstance(record, str) else json.dumps(record))
    out = tmp_path / "out" / "xpair.gds"
    proc = subprocess.run([sys.executable, str(GENERATOR), str(source), "-o", str(out)],
                          capture_output=True, text=True)
    return proc, out


def draw_plan(tmp_path, monkeypatch, rows, nf=NF):
    """Exit code of the generator run in this process on a plan of its own,
    and the GDS it was asked to write."""
    monkeypatch.setattr(centroid, "plan", lambda count, rows_=None: centroid.Plan(count, rows))
    generator = importlib.import_module("xpair_sg13g2")
    source = tmp_path / "sizes.json"
    source.write_text(json.dumps(design(nf)))
    out = tmp_path / "out" / "xpair.gds"
    return generator.main([str(source), "-o", str(out)]), out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec)))


class Nets:
    """Connectivity through the kit's contact layers, nets named by the port
    labels."""

    def __init__(self, layout):
        top = layout.top_cell()
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {spec: l2n.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")
                  for spec in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2)}
        sd = layers[ACTIV] - layers[GATPOLY]
        l2n.register(sd, "sd")
        for layer in (sd, layers[GATPOLY], layers[CONT], layers[METAL1], layers[VIA1],
                      layers[METAL2]):
            l2n.connect(layer)
        for lower, upper in ((layers[GATPOLY], layers[CONT]), (sd, layers[CONT]),
                             (layers[CONT], layers[METAL1]), (layers[METAL1], layers[VIA1]),
                             (layers[VIA1], layers[METAL2])):
            l2n.connect(lower, upper)
        for metal, text in TEXTS.items():
            l2n.connect(layers[metal],
                        l2n.make_text_layer(layout.layer(*text), f"{text[0]}_{text[1]}"))
        l2n.extract_netlist()
        self.l2n, self.layers, self.sd = l2n, layers, sd
        self.circuit = next(l2n.netlist().each_circuit())

    def __call__(self, layer, point):
        net = self.l2n.probe_net(self.sd if layer == ACTIV else self.layers[layer], point)
        return net.name if net is not None else None

    def names(self):
        return sorted(net.name for net in self.circuit.each_net() if net.name)

    def diffusion(self, name):
        """Source and drain area of a net, nm2."""
        net = self.circuit.net_by_name(name)
        return self.l2n.shapes_of_net(net, self.sd, True).area()


def gates(layout):
    return sorted((region(layout, GATPOLY) & region(layout, ACTIV)).each(),
                  key=lambda p: p.bbox().center().x)


def rows_of(layout, nets):
    """Each row of fingers as A, B and D, read by their gates' nets, top row
    first."""
    rows = collections.defaultdict(list)
    for p in gates(layout):
        rows[p.bbox().bottom].append(LETTERS.get(nets(GATPOLY, p.bbox().center()), "?"))
    return tuple("".join(rows[y]) for y in sorted(rows, reverse=True))


# -----------------------------------------------------------------------------
# Bad design points and plans
# -----------------------------------------------------------------------------

def no_cross():
    point = design()
    del point["devices"]["cross"]
    return point


@pytest.mark.parametrize("record, words", [
    (no_cross(),              ["devices.cross"]),
    (design(nf=9),            ["finger count 9"]),
    (design(nf=1),            ["finger count 1"]),
    (design(nf=0),            ["finger count 0"]),
    (design(kit="nokit"),     ["'nokit'"]),
    ('{"kit": "ihp-sg13g2",', ["sizes.json", "not JSON"]),
    (None,                    ["sizes.json", "cannot read"]),
], ids=["no_cross", "nf_9", "nf_1", "nf_0", "kit", "garbled", "missing"])
def test_bad_design_point(tmp_path, record, words):
    proc, out = run(tmp_path, record)
    assert proc.returncode != 0
    for word in words:
        assert word in proc.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir())


@pytest.mark.parametrize("rows, words", [
    (("DABD", "DBAD", "DABD"), ["3 rows"]),
    (("DADBD", "DBAD"),        ["row 1", "'DADBD'"]),
    (("DABD", "BAD"),          ["row 2", "'BAD'"]),
    (("DACBD", "DBAD"),        ["row 1", "'DACBD'"]),
    (("DAABD", "DBAD"),        ["side A 3 fingers", "nf = 2"]),
], ids=["three_rows", "inner_dummy", "no_dummy", "letter", "count"])
def test_bad_plan_is_refused(tmp_path, monkeypatch, capsys, rows, words):
    rc, out = draw_plan(tmp_path, monkeypatch, rows, nf=2)
    assert rc != 0
    message = capsys.readouterr().err
    for word in words:
        assert word in message
    assert not out.parent.exists() or not any(out.parent.iterdir())


# -----------------------------------------------------------------------------
# Drawn cell
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    proc, out = run(tmp_path_factory.mktemp("gds"), design())
    assert proc.returncode == 0, proc.stderr
    return read(out)


@pytest.fixture(scope="module")
def nets(drawn):
    return Nets(drawn)


def test_top_cell(drawn):
    assert [cell.name for cell in drawn.top_cells()] == ["xpair"]


def test_port_labels_on_metal(drawn):
    found = {}
    for metal, text in TEXTS.items():
        shapes = region(drawn, metal)
        it = drawn.top_cell().begin_shapes_rec(drawn.layer(*text))
        while not it.at_end():
            if it.shape().is_text():
                point = it.shape().text.trans.disp.to_p()
                box = db.Region(db.Box(point, point).enlarged(1, 1))
                assert shapes.interacting(box).count() == 1, it.shape().text.string
                found[it.shape().text.string] = metal
            it.next()
    assert sorted(found) == PORTS


def test_every_net_is_one_port(nets):
    assert nets.names() == PORTS


def test_gates_per_side_and_dummies(drawn, nets):
    fingers = gates(drawn)
    sides = collections.Counter(nets(GATPOLY, p.bbox().center()) for p in fingers)
    assert sides == {"outn": NF, "outp": NF, "vdd": 4}

    # every finger w/nf wide (on the 5 nm grid) and 0.13 um long
    cross = json.loads(DESIGN.read_text())["devices"]["cross"]
    width = int(round(cross["w"] / cross["nf"] * 1000 / 5)) * 5
    for p in fingers:
        assert (p.bbox().width(), p.bbox().height()) == (130, width)


def test_both_rows_as_planned(drawn, nets):
    plan = centroid.plan(NF)
    assert rows_of(drawn, nets) == plan.rows
    # the committed point's 14 fingers a side, 7 a row: odd runs a row
    assert NF == 14
    assert plan.rows == ("DABBAABBAABBAABD", "DBAABBAABBAABBAD")


def test_both_sides_get_the_same_diffusion(nets):
    assert nets.diffusion("outp") == nets.diffusion("outn") > 0
    assert nets.diffusion("sa") == nets.diffusion("sb") > 0


def test_closed_tap_ring_on_vdd(drawn, nets):
    taps = ((region(drawn, ACTIV) & region(drawn, NWELL)) - region(drawn, PSD)
            - region(drawn, GATPOLY)).merged()
    assert taps.count() == 1
    ring = next(iter(taps.each()))
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (region(drawn, GATPOLY) & region(drawn, ACTIV) - hole).is_empty()
    assert nets(ACTIV, ring.bbox().p1 + db.Vector(10, 10)) == "vdd"

    # the Metal1 over it is closed as well
    metal = region(drawn, METAL1).merged()
    closed = [p for p in metal.each() if p.holes() and p.bbox() == ring.bbox()]
    assert len(closed) == 1
    assert nets(METAL1, ring.bbox().p1 + db.Vector(10, 10)) == "vdd"


def test_one_well(drawn):
    assert region(drawn, NWELL).merged().count() == 1


# -----------------------------------------------------------------------------
# One-row plans
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("body", ["ABBA", "BAAB"], ids=["a_ends", "b_ends"])
def test_one_row_plan(tmp_path, monkeypatch, body):
    """The one-row palindrome that the guard-rule tests draw, and the same
    with B at both ends, whose balance arms stand above the row."""
    text = centroid.DUMMY + body * (NF // 2) + centroid.DUMMY
    rc, out = draw_plan(tmp_path, monkeypatch, (text,))
    assert rc == 0
    layout = read(out)
    nets = Nets(layout)
    assert nets.names() == PORTS
    assert rows_of(layout, nets) == (text,)
