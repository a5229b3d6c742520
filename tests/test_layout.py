# =============================================================================
# test_layout.py  --  SKY130 lone spiral generator
# =============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "spiral_tank_sky130.py"
CELL = json.loads((ROOT / "layout" / "spiral_tank_sky130.json").read_text())

sys.path.insert(0, str(GENERATOR.parent))
import spiral_tank_sky130 as generator                          # noqa: E402


def run(tmp_path, record):
    source = tmp_path / "cell.json"
    source.write_text(json.dumps(record) if isinstance(record, dict) else record)
    out = tmp_path / "out" / "spiral_tank.gds"
    proc = subprocess.run([sys.executable, str(GENERATOR), str(source), "-o", str(out)],
                          capture_output=True, text=True)
    return proc, out


def region(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec)))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    proc, out = run(tmp_path_factory.mktemp("gds"), CELL)
    assert proc.returncode == 0, proc.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


# -----------------------------------------------------------------------------
# Drawn cell
# -----------------------------------------------------------------------------

def test_layers_and_size(drawn):
    top = drawn.top_cell()
    assert top.name == "spiral_tank"
    box = top.dbbox()
    assert box.height() == pytest.approx(200.0)
    assert region(drawn, (72, 20)).merged().count() == 2      # winding, lb pad
    assert region(drawn, (71, 20)).merged().count() == 1      # underpass
    assert region(drawn, (71, 44)).count() == 2 * 8 * 8      # two 8 x 8 via arrays


def test_port_labels_on_met5(drawn):
    texts = {}
    it = drawn.top_cell().begin_shapes_rec(drawn.layer(72, 5))
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            texts[shape.text.string] = shape.text.trans.disp
        it.next()
    assert sorted(texts) == ["la", "lb"]
    met5 = region(drawn, (72, 20))
    for point in texts.values():
        assert met5.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_marker_across_winding_at_midpoint(drawn):
    marker = region(drawn, (72, 13))
    assert marker.count() == 1
    box = marker.bbox().to_dtype(drawn.dbu)
    assert sorted([box.width(), box.height()]) == [2.0, 14.0]
    assert (marker - region(drawn, (72, 20))).is_empty()

    # half the centre-line length lies before the marker's centre
    from qfilter import cells
    points = generator.winding(cells.spiral_cell(CELL))
    total = sum(math.dist(p, q) for p, q in zip(points, points[1:]))
    centre = box.center()
    walked = 0.0
    for p, q in zip(points, points[1:]):
        seg = math.dist(p, q)
        on_x = p[0] == q[0] == pytest.approx(centre.x)
        on_y = p[1] == q[1] == pytest.approx(centre.y)
        if (on_x and min(p[1], q[1]) <= centre.y <= max(p[1], q[1])) or \
           (on_y and min(p[0], q[0]) <= centre.x <= max(p[0], q[0])):
            walked += math.hypot(centre.x - p[0], centre.y - p[1])
            break
        walked += seg
    assert walked == pytest.approx(0.5 * total, abs=0.01)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("record, word", [
    (dict(CELL, kit="nokit"), "nokit"),
    (dict(CELL, spiral=dict(CELL["spiral"], width_um=-14)), "width_um"),
    (dict(CELL, spiral=dict(CELL["spiral"], turns="three")), "turns"),
    (dict(CELL, spiral=dict(CELL["spiral"], shape="octagonal")), "octagonal"),
    (dict(CELL, spiral=dict(CELL["spiral"], width_um=14.003)), "grid"),
    (dict(CELL, spiral=dict(CELL["spiral"], space_um=1.59)), "space_um"),
    (dict(CELL, spiral=dict(CELL["spiral"], turns=2.5)), "whole"),
    (dict(CELL, marker_um=-2), "marker_um"),
    ({k: v for k, v in CELL.items() if k != "lead_um"}, "lead_um is missing"),
    ('{"kit": "sky130",', "not JSON"),
])
def test_bad_input_writes_nothing(tmp_path, record, word):
    proc, out = run(tmp_path, record)
    assert proc.returncode == 2
    assert word in proc.stderr
    assert not out.parent.exists() or list(out.parent.iterdir()) == []


def test_midpoint_at_a_corner_is_refused():
    # two turns, d_out 92: the midpoint lies 2a - 4.5 p = 78 - 72 = 6 um into a
    # segment, under the 7 + 1 um that the marker and the trace need
    from qfilter import cells
    record = dict(CELL, spiral=dict(CELL["spiral"], turns=2, d_out_um=92))
    with pytest.raises(generator.LayoutError, match="corner"):
        generator.draw(cells.spiral_cell(record))
