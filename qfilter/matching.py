# =============================================================================
# matching.py  --  Pelgrom offset of the filter's matched pairs
# =============================================================================
"""Input-referred offset of a matched pair from the kit's threshold mismatch.
Each kit gives a per-device threshold sigma of A_VT / sqrt(W L) (SKY130:
sw_mm_vth0 of models_global.spice; SG13G2: the delvto mismatch parameters of
sg13g2_moslv_mismatch.lib), so a pair's offset sigma is sqrt(2) times it.
The current-factor mismatch is left out; the xpair_offset bench holds this
figure against the kit's own mismatch models."""

from __future__ import annotations

import math

from . import kits

POLARITIES = ("n", "p")


class MatchingError(ValueError):
    """A pair whose offset cannot be stated."""


def pair_sigma_mv(kit_name: str, polarity: str, w_um: float, l_um: float) -> float:
    """Offset sigma in mV of a pair of devices of w_um by l_um each."""
    facts = kits.get(kit_name).filter
    if polarity not in POLARITIES:
        raise MatchingError(f"polarity must be n or p, got {polarity!r}")
    for name, value in (("w", w_um), ("l", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0.0:
            raise MatchingError(f"pair size {name} must be positive, got {value!r}")
    avt = facts.avt_p_mv_um if polarity == "p" else facts.avt_n_mv_um
    return avt * math.sqrt(2.0) / math.sqrt(w_um * l_um)


def cross_pair(design: dict) -> dict:
    """Offset figures of a design point's cross-coupled and input pairs, with
    the cross pair's drain current at the typical corner."""
    kit = design["kit"]
    dev = design["devices"]
    cross, inp = dev["cross"], dev["input"]
    return dict(cross_sigma_mv=round(pair_sigma_mv(kit, "p", cross["w"], cross["l"]), 4),
                input_sigma_mv=round(pair_sigma_mv(kit, "n", inp["w"], inp["l"]), 4))
