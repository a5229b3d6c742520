# =============================================================================
# test_faults.py  --  design-point fault patches
# =============================================================================

import copy
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_patches",
                                              ROOT / "tests" / "faults" / "make_patches.py")
make_patches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_patches)

DESIGN = json.loads((ROOT / "design" / "sky130" / "sizes.json").read_text())


@pytest.mark.parametrize("nf, half", [(136, 68), (134, 68), (10, 6), (8, 4), (4, 2), (2, 2)])
def test_cross_half_keeps_an_even_count(nf, half):
    design = copy.deepcopy(DESIGN)
    design["devices"]["cross"].update(w=100.0, nf=nf)
    bad = make_patches.cross_half(design)["devices"]["cross"]
    assert bad["nf"] == half
    assert bad["w"] == 50.0
    assert design["devices"]["cross"]["nf"] == nf


@pytest.mark.parametrize("kit", make_patches.KITS)
@pytest.mark.parametrize("name", sorted(make_patches.FAULTS))
def test_committed_patch_follows_the_design_point(kit, name):
    committed = (ROOT / "tests" / "faults" / f"{name}_{kit}.patch").read_text()
    assert committed == make_patches.patch_text(kit, name)
    assert committed.startswith(f"deliberate test bug {name}")
