# =============================================================================
# test_spiral_floor.py  --  every spiral's series R against its DC floor
# =============================================================================
"""The stated rule of the spiral model: R at each corner of the
specification is at least the DC resistance of the winding and underpass at
that corner's temperature and resistor corner.

The design points' spirals are run in ngspice in the form the filter
benches simulate (the committed inductor2 model on SG13G2, the generated
subcircuit on SKY130), and the DC resistance that ngspice reads is held
against the floor from the kit's sheet resistance."""

import json
import os
import subprocess
from pathlib import Path

import pytest

from qfilter import netlist, postlayout, spiral

ROOT = Path(__file__).resolve().parent.parent
KITS = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}
MODEL = ROOT / "models" / "inductor2.spice"


def design_spirals(kit):
    design = json.loads((ROOT / "design" / kit / "sizes.json").read_text())
    return design["spirals"]


def dc_ohms(tmp_path, kit, coils, temp, rscale):
    """DC resistance of each spiral from ngspice: 1 mA through it, one
    instance per spiral, at the corner's temperature and spiral_rscale."""
    kit_name = KITS[kit]
    lines = [f"* DC resistance of the {kit} design point's spirals",
             f".param spiral_rscale={rscale}", ".param spiral_cscale=1.0", f".temp {temp}"]
    if kit_name == "ihp-sg13g2":
        lines.append(f'.include "{MODEL}"')
    names = []
    for i, coil in enumerate(coils):
        n = coil["name"]
        names.append(n)
        if kit_name == "ihp-sg13g2":
            p = coil["inductor2"]
            lines.append(f"X{i} a{i} 0 0 inductor2 w={p['w_um']}u s={p['s_um']}u "
                         f"d={p['d_um']}u nr_r={p['nr_r']} post=0")
        else:
            mdl = spiral.model(kit_name, netlist.spiral_geometry(kit_name, coil))
            lines.append(spiral.spice(mdl, "pre", f"sp_{n}").rstrip())
            lines.append(f"X{i} a{i} 0 0 sp_{n}")
        lines.append(f"I{i} 0 a{i} dc 1m")
    lines += [".control", "op"]
    lines += [f"let r_{n} = v(a{i}) / 1m" for i, n in enumerate(names)]
    lines += ["print " + " ".join(f"r_{n}" for n in names), "quit", ".endc", ".end"]
    deck = tmp_path / f"floor_{kit}_{temp:g}.spice"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert out.returncode == 0, out.stderr
    values = postlayout.figures(out.stdout, [f"r_{n}" for n in names])
    return {n: values[f"r_{n}"] for n in names}


@pytest.mark.parametrize("kit", sorted(KITS))
def test_design_spirals_hold_the_dc_floor(tmp_path, kit):
    kit_name = KITS[kit]
    coils = design_spirals(kit)
    assert [c["name"] for c in coils] == ["tank", "balun_series", "balun_shunt"]
    short = []
    for name, temp, res, rscale in spiral.floor_corners(kit_name):
        read = dc_ohms(tmp_path, kit, coils, temp, rscale)
        for coil in coils:
            mdl = spiral.model(kit_name, netlist.spiral_geometry(kit_name, coil))
            floor = mdl.r_dc_at(temp, res)
            if read[coil["name"]] < floor * (1.0 - 1e-6):
                short.append(f"{coil['name']} at {name}: {read[coil['name']]:.4f} ohm "
                             f"under its floor {floor:.4f} ohm")
    assert not short, "; ".join(short)


# -----------------------------------------------------------------------------
# The floor in the model
# -----------------------------------------------------------------------------

SG_NARROW = spiral.Geometry("octagonal", 2.0, 4.0, 2.1, 160.0 + 2 * 2 * 4.0 + 2 * 2.1)
SKY_WIDE = spiral.Geometry("square", 3.0, 14.0, 2.0, 200.0)


def test_floor_factor_is_the_greatest_over_the_corners():
    # SG13G2: wcs 14.5/11 over 1.15 = 1.14625, bcs 7.5/11 over 0.85 = 0.80214
    corners = [("a", 27.0, "typical", 1.0), ("b", 85.0, "wcs", 1.15), ("c", -40.0, "bcs", 0.85)]
    assert spiral.floor_factor("ihp-sg13g2", corners) == pytest.approx(1.146245, rel=1e-5)
    assert spiral.floor_factor("ihp-sg13g2", corners[::-1]) == pytest.approx(1.146245, rel=1e-5)
    # with a high rscale at wcs the typical corner is the greatest
    corners = [("b", 85.0, "wcs", 1.5), ("a", 27.0, "typical", 1.0)]
    assert spiral.floor_factor("ihp-sg13g2", corners) == pytest.approx(1.0)
    assert spiral.floor_factor("ihp-sg13g2", corners[::-1]) == pytest.approx(1.0)


def test_narrow_spiral_is_held_at_the_floor():
    # the SG13G2 tank of the issue: w 4 um, 2 turns, d_in 160 um
    # d_out 180.2, d_avg 170.1, length 8 tan(pi/8) * 2 * 170.1 = 1127.3 um
    # underpass 0.5 * 20.2 + 4 = 14.1 um
    # rdc = (0.011 * 1127.3 + 0.018 * 14.1) / 4 = 3.1636 ohm
    m = spiral.model("ihp-sg13g2", SG_NARROW)
    assert m.r_dc_ohm == pytest.approx(3.1636, rel=1e-3)
    assert m.at_floor
    assert m.r0_ohm == pytest.approx(1.146245 * 3.1636, rel=1e-3)
    assert m.q0 < m.q0_stated == 12.0
    for temp, rscale, res in ((27, 1.0, "typical"), (85, 1.15, "wcs"), (-40, 0.85, "bcs")):
        assert m.r_ohm(temp, rscale) >= m.r_dc_at(temp, res) * (1 - 1e-9)


def test_floor_just_binding_and_just_not():
    # a stated Q0 just above the floor's Q is cut to it; just below stays
    m = spiral.model("sky130", SKY_WIDE)
    q_floor = 2 * 3.141592653589793 * 2.44e9 * m.l_h / (m.floor * m.r_dc_ohm)
    above = spiral.model("sky130", SKY_WIDE, q0=q_floor * 1.001)
    below = spiral.model("sky130", SKY_WIDE, q0=q_floor * 0.999)
    assert above.at_floor and above.q0 == pytest.approx(q_floor, rel=1e-9)
    assert not below.at_floor and below.q0 == q_floor * 0.999


def test_wide_spiral_keeps_its_stated_q0():
    m = spiral.model("sky130", SKY_WIDE)
    assert not m.at_floor
    assert m.q0 == m.q0_stated == 7.0


def test_spice_form_says_when_the_floor_sets_r0():
    text = spiral.spice(spiral.model("ihp-sg13g2", SG_NARROW), "pre", "sp")
    assert "times the DC resistance" in text
    text = spiral.spice(spiral.model("sky130", SKY_WIDE), "pre", "sp")
    assert "times the DC resistance" not in text


# a corner that gmid.corners reads, up to the field each case spoils
CORNER = "kit = 'sky130'\n[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.8\n"


@pytest.mark.parametrize("body, word", [
    ("kit = 'sky130'\n", r"no \[\[corner\]\]"),
    (CORNER + "temp = 27\nres = 'nokit'\n", "resistor corner 'nokit'"),
    (CORNER + "temp = 'hot'\n", "temp 'hot'"),
    (CORNER + "temp = 27\nparams = {spiral_rscale = 0}\n", "spiral_rscale 0"),
    ("[[corner]\nname = 'x'\n", "cannot read"),
])
def test_bad_specification_is_refused(tmp_path, body, word):
    path = tmp_path / "spec.limits.toml"
    path.write_text(body)
    with pytest.raises(spiral.SpiralError, match=word):
        spiral.floor_corners("sky130", path)


def test_missing_specification_is_refused(tmp_path):
    with pytest.raises(spiral.SpiralError, match="cannot read"):
        spiral.floor_corners("sky130", tmp_path / "none.toml")


# -----------------------------------------------------------------------------
# The sizer's choice of spirals on the model
# -----------------------------------------------------------------------------

def _candidate(l_nh, q0, d_out):
    class _M:
        pass
    m = _M()
    m.q0 = q0
    return dict(coil={"q": q0, "d": d_out}, model=m, l_h=l_nh * 1e-9, d_out=d_out)


@pytest.mark.parametrize("order", [1, -1])
def test_balun_spiral_of_better_q_is_chosen_in_either_order(order):
    from qfilter.sizer.tank import nearest_spiral
    found = [_candidate(2.00, 6.0, 150.0), _candidate(2.02, 7.0, 200.0)][::order]
    assert nearest_spiral(found, 2.0e-9)["coil"]["q"] == 7.0


@pytest.mark.parametrize("order", [1, -1])
def test_balun_spiral_of_equal_q_takes_the_smaller_outline(order):
    from qfilter.sizer.tank import nearest_spiral
    found = [_candidate(2.00, 7.0, 200.0), _candidate(2.02, 7.0, 150.0)][::order]
    assert nearest_spiral(found, 2.0e-9)["coil"]["d"] == 150.0


def test_balun_spiral_outside_three_percent_is_not_taken_for_its_q():
    from qfilter.sizer.tank import nearest_spiral
    found = [_candidate(2.00, 6.0, 150.0), _candidate(2.07, 7.0, 150.0)]
    assert nearest_spiral(found, 2.0e-9)["coil"]["q"] == 6.0


@pytest.mark.parametrize("order", [1, -1])
def test_tank_choice_of_better_q_within_the_window(order):
    from qfilter.sizer.optimise import tank_choices
    # the first target is 1.2 nH; 1.25 nH lies within 10 %, 1.40 nH does not
    found = [_candidate(1.20, 6.0, 150.0), _candidate(1.25, 12.0, 180.0),
             _candidate(1.40, 13.0, 120.0)][::order]
    first = tank_choices(found)[0]
    assert found[first]["coil"]["q"] == 12.0


def test_good_specification_gives_each_corner(tmp_path):
    path = tmp_path / "spec.limits.toml"
    path.write_text(CORNER + "temp = 85\nres = 'high'\nparams = {spiral_rscale = 1.15}\n"
                    "[[corner]]\nname = 'y'\nprocess = 'ff'\nvdd = 1.98\ntemp = -40\n")
    assert spiral.floor_corners("sky130", path) == [("x", 85.0, "high", 1.15),
                                                    ("y", -40.0, "typical", 1.0)]
