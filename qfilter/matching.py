# =============================================================================
# matching.py  --  input-referred offset of the filter's matched pairs
# =============================================================================
"""Offset of a matched pair from the kit's mismatch models.  Each device
carries a threshold step of A_VT / sqrt(W L), a current-factor step of
A_beta / sqrt(W L) and absolute steps of its width and length; the pair's
offset is sqrt(2) times the root sum of squares of the gate-voltage steps
that they cause at equal drain current.  The current factor, width and
length reach the gate through ID/gm, dVGS/dW and dVGS/dL, which probe()
reads off a nominal ngspice operating point.

The coefficients are the kit's own: SKY130 sw_mm_vth0 of models_global.spice
(its pfet_01v8 takes no other mismatch; its nfet_01v8 scales the threshold
step by the geometry factor of models_fet.spice), SG13G2 the delvto, factuo,
dw and dl mismatch parameters of sg13g2_moslv_mismatch.lib."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import gmid, kits

POLARITIES = ("n", "p")
STEP = 0.01                      # relative step of current, W and L in probe()


class MatchingError(ValueError):
    """A pair whose offset cannot be stated."""


@dataclass(frozen=True)
class Sensitivity:
    """Gate-voltage steps of one device at fixed drain current."""
    id_over_gm_v: float          # VGS step for a unit relative current-factor step
    dv_dw_v_um: float
    dv_dl_v_um: float


THRESHOLD_ONLY = Sensitivity(0.0, 0.0, 0.0)


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0.0:
        raise MatchingError(f"pair size {name} must be positive, got {value!r}")
    return float(value)


def _geometry(kit_name: str, polarity: str, w_um: float, l_um: float) -> float:
    """Scale of the threshold step that the kit's model adds with geometry."""
    if kit_name == "sky130" and polarity == "n":
        return ((0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965)
                * (0.001 * 56 / (w_um * l_um) + 0.999))
    return 1.0


def pair_sigma_mv(kit_name: str, polarity: str, w_um: float, l_um: float,
                  sens: Sensitivity = THRESHOLD_ONLY, instances: int = 1) -> float:
    """Offset sigma in mV of a pair of devices of w_um by l_um each, each
    simulated as `instances` parallel devices.  The kit applies its width and
    length steps to every instance, so the length term averages over the
    fingers of a drawn device (one instance a finger after extraction) and
    the width term adds up over them; a schematic device is one instance."""
    facts = kits.get(kit_name).filter
    if polarity not in POLARITIES:
        raise MatchingError(f"polarity must be n or p, got {polarity!r}")
    w_um, l_um = _positive("w", w_um), _positive("l", l_um)
    if isinstance(instances, bool) or not isinstance(instances, int) or instances < 1:
        raise MatchingError(f"instance count must be a whole number of at least 1, "
                            f"got {instances!r}")
    area = math.sqrt(w_um * l_um)
    spread = math.sqrt(instances)
    avt = facts.avt_p_mv_um if polarity == "p" else facts.avt_n_mv_um
    abeta = facts.abeta_p_um if polarity == "p" else facts.abeta_n_um
    terms_mv = (avt * _geometry(kit_name, polarity, w_um, l_um) / area,
                1e3 * sens.id_over_gm_v * abeta / area,
                1e3 * sens.dv_dw_v_um * facts.sigma_w_nm * 1e-3 * spread,
                1e3 * sens.dv_dl_v_um * facts.sigma_l_nm * 1e-3 / spread)
    return math.sqrt(2.0 * sum(t * t for t in terms_mv))


# -----------------------------------------------------------------------------
# Nominal operating point
# -----------------------------------------------------------------------------

def _size(kit: kits.Kit, w_um: float, l_um: float, nf: int) -> str:
    if kit.name == "sky130":
        return f"W={w_um:.6g} L={l_um:.6g} nf={nf}"
    return f"w={w_um:.6g}u l={l_um:.6g}u ng={nf}"


def probe_deck(kit: kits.Kit, device: str, polarity: str, w_um: float, l_um: float, nf: int,
               id_a: float, vdd: float, models: str) -> str:
    """Four diode-connected copies at the drain current: nominal, with the
    current, the width and the length each one STEP higher."""
    supply = f"Vs s 0 dc {vdd:g}\n" if polarity == "p" else ""
    rail, body = ("s", "s") if polarity == "p" else ("0", "0")
    lines = []
    cases = ((id_a, w_um, l_um), (id_a * (1 + STEP), w_um, l_um),
             (id_a, w_um * (1 + STEP), l_um), (id_a, w_um, l_um * (1 + STEP)))
    for k, (current, w, l) in enumerate(cases):
        if polarity == "p":
            lines.append(f"X{k} d{k} d{k} {rail} {body} {device} {_size(kit, w, l, nf)}")
            lines.append(f"I{k} d{k} 0 dc {current:.6g}")
        else:
            lines.append(f"X{k} d{k} d{k} {rail} {body} {device} {_size(kit, w, l, nf)}")
            lines.append(f"I{k} vdd d{k} dc {current:.6g}")
    feed = "" if polarity == "p" else f"Vdd vdd 0 dc {vdd:g}\n"
    sign = "v(s) - " if polarity == "p" else ""
    vgs = [f"let vgs{k} = {sign}v(d{k})" if polarity == "p" else f"let vgs{k} = v(d{k})"
           for k in range(4)]
    return f"""* matched pair probe of {device}, generated by python -m qfilter (qfilter/matching.py)
{models}
.temp 27
{supply}{feed}{chr(10).join(lines)}

.control
set num_threads=1
op
{chr(10).join(vgs)}
setplot new
let point = 0
let vgs0 = op1.vgs0
let vgs1 = op1.vgs1
let vgs2 = op1.vgs2
let vgs3 = op1.vgs3
settype notype point vgs0 vgs1 vgs2 vgs3
write run.raw point vgs0 vgs1 vgs2 vgs3
quit
.endc

.end
"""


def probe(kit_name: str, polarity: str, w_um: float, l_um: float, nf: int, id_a: float,
          folder) -> Sensitivity:
    """Sensitivities of one device at the typical corner and id_a of drain
    current, from one ngspice run in folder."""
    kit = kits.get(kit_name)
    if polarity not in POLARITIES:
        raise MatchingError(f"polarity must be n or p, got {polarity!r}")
    w_um, l_um, id_a = _positive("w", w_um), _positive("l", l_um), _positive("id", id_a)
    device = kit.pmos if polarity == "p" else kit.nmos
    corner = next(c for c in gmid.corners(kit.name) if c.name == "tt")
    deck = probe_deck(kit, device, polarity, w_um, l_um, nf, id_a, corner.vdd,
                      gmid._models(kit, corner, gmid._pdk_root()))
    v = gmid.run(kit, deck, Path(folder), ["vgs0", "vgs1", "vgs2", "vgs3"])
    vgs = [float(v[f"vgs{k}"][0]) for k in range(4)]
    return Sensitivity(id_over_gm_v=(vgs[1] - vgs[0]) / STEP,
                       dv_dw_v_um=(vgs[2] - vgs[0]) / (STEP * w_um),
                       dv_dl_v_um=(vgs[3] - vgs[0]) / (STEP * l_um))


def stated(design: dict, cross_id_a: float, input_id_a: float, folder) -> dict:
    """Offset figures of a design point's pairs at their drain currents at
    the typical corner: the cross-coupled pair as drawn, one instance a
    finger, and the input pair as its schematic simulates it, one instance."""
    kit = design["kit"]
    out = {}
    for name, polarity, current in (("cross", "p", cross_id_a), ("input", "n", input_id_a)):
        dev = design["devices"][name]
        sens = probe(kit, polarity, dev["w"], dev["l"], dev["nf"], current,
                     Path(folder) / name)
        instances = dev["nf"] if name == "cross" else 1
        figure = pair_sigma_mv(kit, polarity, dev["w"], dev["l"], sens, instances)
        out[f"{name}_sigma_mv"] = round(figure, 4)
        out[f"{name}_vt_sigma_mv"] = round(pair_sigma_mv(kit, polarity, dev["w"], dev["l"]), 4)
        out[f"{name}_id_over_gm_v"] = round(sens.id_over_gm_v, 5)
    return out
