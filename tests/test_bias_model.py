# =============================================================================
# test_bias_model.py  --  the sizer's bias model against ngspice
# =============================================================================

import json
from pathlib import Path

import pytest

from qfilter import kits, sizer
from qfilter.sizer import bias, checks, devices, spec

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gmid"
FOLDERS = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
DEVICE = {"sky130": "@m.xdut.x{}.msky130_fd_pr__{}fet_01v8[id]",
          "ihp-sg13g2": "@n.xdut.x{}.nsg13_lv_{}mos[ids]"}

needs_tables = pytest.mark.skipif(
    not all((BUILT / kit / ".done").exists() for kit in FOLDERS),
    reason="make builds the gm/ID tables first")

OP_DECK = """\
* bias of the committed design point at {corner}, Q code 0
{header}
{models}
{netlist}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vq0 qc0 0 0
Vq1 qc1 0 0
Vq2 qc2 0 0
Vq3 qc3 0 0
Vf0 fc0 0 0
Vf1 fc1 0 0
Vf2 fc2 0 0
Vf3 fc3 0 {{vdd}}
Vvq vq 0 {vq}
Vvt vt 0 0
Vgs gshort 0 0
Vrf rfin 0 0
Rdet det 0 1meg
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
Xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort qfilter
.control
set num_threads=1
op
let idd = -i(vdd)
let i_core = abs({core})
let i_side = abs({side})
print idd i_core i_side
.endc
.end
"""


@needs_tables
@pytest.mark.parametrize("kit", FOLDERS)
def test_bias_model_against_an_operating_point(tmp_path, kit):
    # the model before any correction by the check runs (iscale 1) on the
    # committed design point at tt: the core's current, each side's current
    # and the supply within 5 % of ngspice's operating point
    k = kits.get(kit)
    design = json.loads((ROOT / "design" / FOLDERS[kit] / "sizes.json").read_text())
    limits, corners = sizer.specification(kit)
    kc = sizer.tables(kit, BUILT / kit, [c for c in corners if c.name == "tt"])["tt"]
    kc.body = devices.body_effect(k, kc, tmp_path / "body")
    kc.i_start = devices.start_trickle(k, kc, tmp_path / "start")
    plan = spec.Plan(design, None, {})
    op = bias.operating(k, plan, kc)
    model = {"i_core": op.i_core, "i_side": op.i_side, "idd": bias._idd(k, plan, kc, op)}

    text, models = checks.dut(design)
    deck = OP_DECK.format(corner="tt", header=devices._header(k, kc.corner), models=models,
                          netlist=text, vq=design["controls"]["vq_nom"],
                          core=DEVICE[kit].format("mbn2", "n"),
                          side=DEVICE[kit].format("m1a", "n"))
    sim = devices._ngspice(k, deck, tmp_path / "op")
    for key, value in model.items():
        assert key in sim, key
        assert value == pytest.approx(sim[key], rel=0.05), key
