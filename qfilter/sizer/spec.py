# =============================================================================
# spec.py  --  specification, corners and shared constants
# =============================================================================
"""The specification copy's binding limits and corners, the constants that
every step of the sizer shares, and the design-point record (Choice, Plan)."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field

from .. import gmid, kits

F0 = 2.44e9
W0 = 2.0 * math.pi * F0
RS = 50.0
BITS = 4
CODES = 2 ** BITS
LOAD_F = 50e-15                  # input of the following stage, each output
F_BAND = (2.40e9, 2.48e9)

# stated margins
MARGIN = 0.20                    # on every limit, as a fraction of the limit or band
OSC_MARGIN = 0.10                # top code: G_active at least 1.10 G_loss, weakest corner
STABLE_MARGIN = 0.10             # code 0: G_active at most 0.90 G_loss, with mismatch
MISMATCH_SIGMA = 4.0             # sigma count of the pair mismatch on code 0
Q_TARGET = 25.0
Q_WINDOW_LOW = Q_TARGET * (1.0 + MARGIN)
# Bank rule tiers: the window's bottom, the top code's oscillation margin and
# code B's stability margin.  Where the loss spreads too far over the corners
# for the first tier, the bank rules take the first tier that works; the
# sizer's report names it, and the margins of q_cal, stable_code0 and
# oscillates_top read what was left.
BANK_TIERS = ((Q_WINDOW_LOW, OSC_MARGIN, STABLE_MARGIN),
              (Q_TARGET * 1.10, OSC_MARGIN, STABLE_MARGIN),
              (Q_TARGET * 1.10, 0.05, 0.05),
              (Q_TARGET * 1.05, 0.05, 0.05))
DEGENERATION = 0.1               # gm R of the fine-Q devices at vq_nom
START_TRICKLE_UM = (0.5, 20.0)   # start-up device, w and l

# bias rules
MIRROR_N = 10                    # input pair over reference diode
MIRROR_P = 20                    # bias output over core mirror
BIAS_P_DENSITY = 2e-6            # A per um of the bias mirror's PMOS at L 0.5 um
VARACTOR_FINGER_UM = 5.0         # finger width of the MOS varactor
BIAS_FOOT_UM = 40.0              # width of the switch at the foot of Rbias
CORE_K = 8                       # wide core device over narrow one
CORE_GMID_FRACTION = 0.6         # core gm/ID against the table's weak-inversion peak

# peak detector, gate short and input shunt
GATE_SHORT_OHM = 30.0            # channel resistance of the input gate short at tt
INPUT_SHUNT_OHM = 1.0            # channel resistance of the shunt from rfin to vss at tt
DET_UNIT_A = 0.5e-6              # quiescent current of each rectifier at tt
DET_L_UM = 0.5                   # length of the detector's NMOS and PMOS devices
DET_RECT_UM = 4.0                # rectifier and bias diode width
DET_RATIO = 1.25                 # reference over the rectifiers' quiescent current
DET_MIRROR_UM = 4.0              # PMOS mirror width
DET_COUPLE_F = 100e-15           # coupling capacitor on each tank side
DET_FILTER_F = 200e-15           # ripple filter on the mirror's gate
DET_DECOUPLE_F = 100e-15         # decoupling of the rectifiers' bias
DET_BIAS_OHM = 40e3              # bias resistor of each rectifier's gate
# input pair's drain, under its cascode
VDS_X = {"ihp-sg13g2": 0.25, "sky130": 0.35}
F_TOP_RATIO = 1.10               # top of the tuning range over 2.44 GHz, for the bank rules


class SizingError(RuntimeError):
    """A specification that the sizer cannot meet, or input it cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    res: str
    cap: str
    rscale: float
    cscale: float


BINDING = ("f_low", "f_high", "band_overlap", "q_cal", "nf", "nf_q", "p1db", "idd_on", "idd_off")


def specification(kit_name: str) -> tuple[dict, list[Corner]]:
    """Binding limits and corners of the kit's specification copy."""
    kit = kits.get(kit_name)
    path = gmid.limits_file(kit.name)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SizingError(f"cannot read the specification {path.name}: {err}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    limits = {}
    for name in BINDING:
        if name not in rows:
            raise SizingError(f"the specification {path.name} has no row {name}")
        limits[name] = (rows[name].get("min"), rows[name].get("max"))
    corners = []
    for entry in data.get("corner", []):
        params = entry.get("params", {})
        default = "typ" if kit.name == "ihp-sg13g2" else "nom"
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"]), entry.get("res", default),
                              entry.get("cap", default), float(params.get("spiral_rscale", 1.0)),
                              float(params.get("spiral_cscale", 1.0))))
    names = [c.name for c in corners]
    for need in ("tt", "ss_hot", "ff_cold"):
        if need not in names:
            raise SizingError(f"the specification {path.name} has no corner {need}")
    return limits, corners


@dataclass
class Choice:
    tank: int                    # index into the tank candidates
    gmid_p: float
    gmid_n: float
    n_balun: float


@dataclass
class Plan:
    """A design point with the model's numbers that led to it."""
    design: dict
    knobs: Choice
    derived: dict = field(default_factory=dict)
KB = 1.380649e-23
