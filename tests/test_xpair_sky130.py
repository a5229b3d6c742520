# =============================================================================
# test_xpair_sky130.py  --  SKY130 cross-coupled pair generator
# =============================================================================

import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "xpair_sky130.py"
DESIGN = json.loads((ROOT / "design" / "sky130" / "sizes.json").read_text())
NF = DESIGN["devices"]["cross"]["nf"]
ROWS = 2

PORTS = {"outp", "outn", "sa", "sb", "vdd"}
METALS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20),
          (70, 5): (70, 20), (71, 5): (71, 20)}


def run(tmp_path, design):
    source = tmp_path / "sizes.json"
    source.write_text(design if isinstance(design, str) else json.dumps(design))
    out = tmp_path / "out" / "xpair.gds"
    proc = subprocess.run([sys.executable, str(GENERATOR), str(source), "-o", str(out)],
                          capture_output=True, text=True)
    return proc, out


def changed(path, value):
    """The design point with one entry replaced, or deleted for None."""
    design = json.loads(json.dumps(DESIGN))
    *keys, last = path
    record = design
    for key in keys:
        record = record[key]
    if value is None:
        del record[last]
    else:
        record[last] = value
    return design


def region(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec)))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    proc, out = run(tmp_path_factory.mktemp("gds"), DESIGN)
    assert proc.returncode == 0, proc.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


@pytest.fixture(scope="module")
def nets(drawn):
    """Connectivity through the kit's contact layers, named by the port labels."""
    top = drawn.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(drawn, top, []))
    layers = {name: l2n.make_layer(drawn.layer(*spec), name) for name, spec in {
        "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
        "met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}.items()}
    sd = layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(sd, "sd")
    chain = [sd, layers["licon"], layers["li1"], layers["mcon"], layers["met1"],
             layers["via"], layers["met2"], layers["via2"], layers["met3"]]
    for layer in chain + [layers["tap"], layers["poly"]]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["tap"], layers["licon"])
    l2n.connect(layers["poly"], layers["licon"])
    for label, metal in ((68, 5), "met1"), ((69, 5), "met2"), ((70, 5), "met3"):
        text = l2n.make_text_layer(drawn.layer(*label), f"{metal}_label")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    def name(spec, polygon):
        point = polygon.decompose_convex()[0].bbox().center()
        net = l2n.probe_net(layers[spec], point.to_dtype(drawn.dbu))
        assert net is not None, f"nothing on {spec} at {point}"
        return net.name
    return name


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("design, named", [
    (changed(("devices", "cross"), None), "devices.cross"),
    (changed(("devices", "cross", "nf"), NF - 1), str(NF - 1)),
    (changed(("devices", "cross", "nf"), 0), "finger count 0"),
    (changed(("kit",), "nokit"), "nokit"),
    ('{"kit": "sky130", "devices": {"cross": ', "not JSON"),
], ids=["no_cross", "odd_nf", "zero_nf", "other_kit", "garbled"])
def test_bad_input_writes_nothing(tmp_path, design, named):
    proc, out = run(tmp_path, design)
    assert proc.returncode != 0
    assert named in proc.stderr
    assert not out.parent.exists()


def test_unreadable_design(tmp_path):
    missing = tmp_path / "absent.json"
    out = tmp_path / "out" / "xpair.gds"
    proc = subprocess.run([sys.executable, str(GENERATOR), str(missing), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert str(missing) in proc.stderr
    assert not out.parent.exists()


# -----------------------------------------------------------------------------
# Drawn cell
# -----------------------------------------------------------------------------

def test_top_cell(drawn):
    assert [cell.name for cell in drawn.top_cells()] == ["xpair"]


def test_port_labels_on_metal(drawn):
    found = {}
    for label, metal in METALS.items():
        shapes = region(drawn, metal)
        it = drawn.top_cell().begin_shapes_rec(drawn.layer(*label))
        while not it.at_end():
            if it.shape().is_text():
                text = it.shape().text.transformed(it.trans())
                point = db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1))
                assert shapes.interacting(point).count() == 1, f"{text.string} off its metal"
                found[text.string] = label
            it.next()
    assert set(found) == PORTS


def test_gates_per_side_and_dummies(drawn, nets):
    gates = (region(drawn, (66, 20)) & region(drawn, (65, 20))).merged()
    sides = Counter(nets("poly", gate) for gate in gates.each())
    assert sides == {"outn": NF, "outp": NF, "vdd": 2 * ROWS}

    # each dummy alone on its own diffusion, every terminal on vdd
    islands = region(drawn, (65, 20)).merged()
    sd = islands - region(drawn, (66, 20))
    for island in islands.each():
        inside = db.Region(island)
        gate_nets = {nets("poly", g) for g in (gates & inside).each()}
        if "vdd" in gate_nets:
            assert (gates & inside).count() == 1
            assert {nets("sd", s) for s in (sd & inside).each()} == {"vdd"}
        else:
            assert len(gate_nets) == 1


def test_closed_tap_ring_on_vdd(drawn, nets):
    ring = region(drawn, (65, 44)).merged()
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    assert (region(drawn, (65, 20)) - hole).is_empty()
    assert (ring - region(drawn, (93, 44))).is_empty()
    assert nets("tap", polygon) == "vdd"

    metal = region(drawn, (68, 20)).merged().interacting(ring)
    assert metal.count() == 1 and next(metal.each()).holes() == 1
