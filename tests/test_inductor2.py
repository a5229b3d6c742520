# =============================================================================
# test_inductor2.py  --  SG13G2 inductor2 model, cell file and generator
# =============================================================================

import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from qfilter import cells, postlayout, spiral

ROOT = Path(__file__).resolve().parent.parent
CELL_FILE = ROOT / "layout" / "spiral_tank_sg13g2.json"
CELL = json.loads(CELL_FILE.read_text())
MODEL = ROOT / "models" / "inductor2.spice"


def ac(tmp_path, post, cscale, rscale=1.0, temp=27):
    """L, Q and shunt C at port LA of the committed model, from ngspice."""
    deck = tmp_path / f"ind_{post}_{cscale}_{rscale}_{temp}.spice"
    deck.write_text(f"""* inductor2 at 2.44 GHz
.include "{MODEL}"
.param spiral_rscale={rscale}
.param spiral_cscale={cscale}
.temp {temp}
X1 a b 0 inductor2 w=8u s=2.1u d=125u nr_r=3 post={post}
Va a 0 dc 0 ac 1
Vb b 0 dc 0
.control
ac lin 1 2.44e9 2.44e9
let l_nh = imag(1 / vb#branch) / (2 * pi * 2.44e9) * 1e9
let q = imag(1 / vb#branch) / real(1 / vb#branch)
let c_ff = imag(-(va#branch + vb#branch)) / (2 * pi * 2.44e9) * 1e15
print l_nh q c_ff
quit
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return postlayout.figures(out.stdout, ["l_nh", "q", "c_ff"])


@pytest.fixture(scope="module")
def geometry_model():
    cell = cells.load(CELL_FILE)
    return spiral.model(cell.kit, cell.geometry)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def test_committed_model_is_the_generated_one():
    assert MODEL.read_text() == spiral.inductor2_spice("ihp-sg13g2")


def test_model_l_equals_spiral_py(tmp_path, geometry_model):
    values = ac(tmp_path, post=0, cscale=1.0)
    assert values["l_nh"] == pytest.approx(geometry_model.l_h * 1e9, rel=1e-4)
    assert values["q"] == pytest.approx(12.0, rel=1e-4)


def test_hand_calculation_of_the_cell(geometry_model):
    # d_out = 125 + 2*3*8 + 2*2*2.1 = 181.4 um, d_avg 153.2 um, rho 0.18407
    # 2.25 * 1.25664e-6 * 9 * 153.2e-6 = 3.8985e-9; 1 + 3.55 * 0.18407 = 1.65345
    # L = 2.3578 nH
    assert geometry_model.geometry.d_out_um == pytest.approx(181.4)
    assert geometry_model.l_h == pytest.approx(2.3578e-9, rel=0.02)


def test_pre_form_carries_shunt_c(tmp_path, geometry_model):
    values = ac(tmp_path, post=0, cscale=1.0)
    assert values["c_ff"] == pytest.approx(0.5 * geometry_model.c_f * 1e15, rel=1e-4)


def test_post_form_carries_only_the_corner_shift(tmp_path, geometry_model):
    assert abs(ac(tmp_path, post=1, cscale=1.0)["c_ff"]) < 1e-6
    shifted = ac(tmp_path, post=1, cscale=0.9)["c_ff"]
    assert shifted == pytest.approx(-0.05 * geometry_model.c_f * 1e15, rel=1e-4)


def test_corner_moves_q(tmp_path, geometry_model):
    hot = ac(tmp_path, post=1, cscale=1.0, rscale=1.15, temp=85)["q"]
    assert hot == pytest.approx(geometry_model.q(85, 1.15), rel=1e-3)
    assert hot < 12.0


@pytest.mark.parametrize("corner, temp, rscale, res", [
    ("tt", 27, 1.00, "typical"), ("ss_hot", 85, 1.15, "wcs"), ("ff_cold", -40, 0.85, "bcs")])
def test_series_r_not_below_dc_resistance(geometry_model, corner, temp, rscale, res):
    assert geometry_model.r_ohm(temp, rscale) >= geometry_model.r_dc_at(temp, res)


# -----------------------------------------------------------------------------
# Cell file
# -----------------------------------------------------------------------------

def with_pcell(**values):
    record = copy.deepcopy(CELL)
    record["inductor2"].update(values)
    return record


@pytest.mark.parametrize("record, word", [
    (with_pcell(w_um=1.99), "w_um 1.99"),
    (with_pcell(s_um=2.09), "s_um 2.09"),
    (with_pcell(nr_r=0), "nr_r"),
    (with_pcell(nr_r=2.5), "nr_r"),
    (with_pcell(nr_r="3"), "nr_r"),
    (with_pcell(d_um=-125), "d_um"),
    (with_pcell(d_um=125.005), "grid"),
    (dict(CELL, kit="nokit"), "nokit"),
    (dict(CELL, kit="sky130"), "not of sky130"),
    ({k: v for k, v in CELL.items() if k != "tap_um"}, "tap_um is missing"),
])
def test_bad_cell(record, word):
    with pytest.raises(cells.CellError, match=word):
        cells.inductor_cell(record)


def test_limits_just_met():
    cell = cells.inductor_cell(with_pcell(w_um=2.0, s_um=2.1, nr_r=1))
    assert (cell.w_um, cell.s_um, cell.nr_r) == (2.0, 2.1, 1)


# -----------------------------------------------------------------------------
# Generator (KLayout with the kit's PCells)
# -----------------------------------------------------------------------------

def generate(tmp_path, record):
    source = tmp_path / "cell.json"
    source.write_text(json.dumps(record))
    out = tmp_path / "out" / "spiral_tank.gds"
    env = dict(os.environ,
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    proc = subprocess.run(["klayout", "-zz", "-rd", f"cell_file={source}", "-rd", f"out={out}",
                           "-r", str(ROOT / "layout" / "spiral_tank_sg13g2.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    return proc, out


@pytest.mark.parametrize("record, word", [
    (with_pcell(d_um=100), "d_um 100 is under the PCell's minimum"),
    (with_pcell(w_um=1.5), "w_um 1.5"),
    (with_pcell(nr_r=0), "nr_r"),
    (dict(CELL, kit="nokit"), "nokit"),
])
def test_generator_refuses(tmp_path, record, word):
    proc, out = generate(tmp_path, record)
    assert proc.returncode == 2
    assert word in proc.stderr
    assert not out.exists()


def test_generator_draws_labels_and_split_point(tmp_path):
    import klayout.db as db
    proc, out = generate(tmp_path, CELL)
    assert proc.returncode == 0, proc.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("spiral_tank")
    found = {}
    for spec in ((126, 25), (8, 25), (63, 0)):
        it = top.begin_shapes_rec(layout.layer(*spec))
        while not it.at_end():
            if it.shape().is_text():
                found[it.shape().text.string] = (it.trans() * it.shape().text.trans).disp
            it.next()
    assert {"LA", "LB", "vss", "spiral_mid"} <= set(found)
    # the outer turn's top bar: y = 30 + 8 + (125 + 4 * 10.11) + 4 = 207.44 um
    assert found["spiral_mid"].x == 0
    assert found["spiral_mid"].y * layout.dbu == pytest.approx(207.44, abs=0.01)
