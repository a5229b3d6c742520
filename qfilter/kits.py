# =============================================================================
# kits.py  --  per-kit facts for the two processes
# =============================================================================
"""Device names, supplies, layers and spiral-metal data of each kit.

Sheet resistances, temperature coefficients and capacitances are copied
from the kit files named beside each value, so that the spiral model and
the layout generators read one table.
"""

from __future__ import annotations

from dataclasses import dataclass, field


class KitError(ValueError):
    """An unknown kit name or a kit fact that is not recorded yet."""


# -----------------------------------------------------------------------------
# Data classes
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SpiralMetal:
    """Top metal used for spiral windings, with its underpass metal."""

    layer: str                  # name in the kit's layer map
    underpass: str
    rsh_ohm: float              # typical sheet resistance, ohm/sq
    rsh_corner_ohm: dict        # sheet resistance at each res corner
    underpass_rsh_ohm: float
    tc1: float | None           # 1/K, None where the kit gives no figure
    tc2: float | None           # 1/K^2
    area_cap_af_um2: float      # to substrate, per area
    edge_cap_af_um: float       # to substrate, per length of edge
    q0: float | None            # stated Q0 at the design frequency, 27 C
    min_width_um: float
    min_space_um: float


@dataclass(frozen=True)
class Kit:
    name: str
    vdd: float
    nmos: str
    pmos: str
    mim: str
    spiral: SpiralMetal
    layers: dict = field(default_factory=dict)
    marker_device: str | None = None
    spice_lib: str = ""                 # typical transistor models, {pdk_root} filled in
    spiceinit: str | None = None        # the kit's .spiceinit, beside every deck
    spice_env: dict = field(default_factory=dict)
    filter: "FilterFacts | None" = None


@dataclass(frozen=True)
class FilterFacts:
    """Devices and constants that the filter's sizer and schematic use."""

    l_min_um: float             # shortest L of the RF devices
    l_long_um: float            # fine-Q triode devices
    finger_um: float            # drawn finger width of wide devices, as in the gm/ID tables
    avt_n_mv_um: float          # Pelgrom threshold coefficient, one device
    avt_p_mv_um: float
    mim_af_um2: float           # MIM density, typical
    mim_scale: dict             # MIM density at each cap corner
    mim_min_um: float           # smallest MIM side
    res_ohm_sq: float           # bias resistor body, typical
    res_width_um: float
    res_scale: dict             # resistor at each corner's res setting and temperature
    abeta_n_um: float = 0.0     # current-factor coefficient, one device (fraction um)
    abeta_p_um: float = 0.0
    sigma_w_nm: float = 0.0     # absolute width and length mismatch, one device
    sigma_l_nm: float = 0.0
    finger_range_um: tuple = (0.0, 0.0)   # finger widths that the kit's models cover


# -----------------------------------------------------------------------------
# SKY130
# -----------------------------------------------------------------------------

# rsh, tc1, tc2: sky130_fd_pr__model__r+c.model.spice and r+c/res_*.spice
# (rm5, tc1rm5, tc2rm5, rm4); caps: parameters/typical.spice (cm5f, cm5fsw).
# Q0 7 is the stated figure for a met5 spiral at 2.44 GHz; it keeps the
# series resistance above the DC winding resistance at every corner.
SKY130 = Kit(
    name="sky130",
    vdd=1.8,
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    mim="sky130_fd_pr__cap_mim_m3_1",
    spiral=SpiralMetal(
        layer="met5",
        underpass="met4",
        rsh_ohm=0.0285,
        rsh_corner_ohm={"low": 0.02339, "typical": 0.0285, "high": 0.0358},
        underpass_rsh_ohm=0.047,
        tc1=3.5e-3,
        tc2=-7.5e-7,
        area_cap_af_um2=6.48,
        edge_cap_af_um=78.5,
        q0=7.0,
        min_width_um=1.6,
        min_space_um=1.6,
    ),
    layers={
        "met4": (71, 20),
        "met4_label": (71, 5),
        "via4": (71, 44),
        "met5": (72, 20),
        "met5_label": (72, 5),
        "met5_res": (72, 13),
    },
    marker_device="sky130_fd_pr__res_generic_m5",
    spice_lib=".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
    # Fingers are 4 um wide, inside the 3 to 5 um bin of both devices at L 0.15 um,
    # so that a wide device's fingers (w/nf just under 4 um) fall in the bin of
    # the gm/ID tables; 2 um fingers gave the input devices over 300 fingers each.
    # The models' bins cover fingers of 0.42 (pfet_01v8; nfet_01v8 0.36) to
    # 100 um.  avt: sw_mm_vth0 of models_global.spice; MIM: sw_cap_mim_ca of
    # parameters_cap_*.spice; res_high_po: sw_sky130_fd_pr__res_high_po_rs.
    # The corner scales were read off ngspice runs of a 10 x 10 um MIM and a
    # 1.41 x 30 um res_high_po at each corner's setting and temperature.
    filter=FilterFacts(
        l_min_um=0.15, l_long_um=0.5, finger_um=4.0, finger_range_um=(0.42, 100.0),
        avt_n_mv_um=3.356, avt_p_mv_um=5.856,
        mim_af_um2=2000.0, mim_scale={"nom": 1.0, "high": 1.136, "low": 0.873},
        mim_min_um=2.0,
        res_ohm_sq=325.0, res_width_um=1.41,
        res_scale={"tt": 1.0, "ss_hot": 1.166, "ff_cold": 0.836},
    ),
)


# -----------------------------------------------------------------------------
# IHP SG13G2
# -----------------------------------------------------------------------------

# rsh and tc1: SG13G2 Process Specification, section 2.13 (RSTM2 7.5, 11 and
# 14.5 mohm/sq; TC1RSTM2 3800 ppm/K; RSTM1 18 mohm/sq); no tc2 is given.
# Caps: the kit's Magic extraction deck (defaultareacap and defaultperimeter
# of metal7).  Width and space minima are those of the inductor2 PCell.
# Q0 12 is the stated figure for a TopMetal2 spiral at 2.44 GHz.
SG13G2 = Kit(
    name="ihp-sg13g2",
    vdd=1.2,
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    mim="cap_cmim",
    spiral=SpiralMetal(
        layer="TopMetal2",
        underpass="TopMetal1",
        rsh_ohm=0.011,
        rsh_corner_ohm={"bcs": 0.0075, "typical": 0.011, "wcs": 0.0145},
        underpass_rsh_ohm=0.018,
        tc1=3.8e-3,
        tc2=0.0,
        area_cap_af_um2=3.233,
        edge_cap_af_um=31.175,
        q0=12.0,
        min_width_um=2.0,
        min_space_um=2.1,
    ),
    layers={
        "Metal1": (8, 0),
        "Metal1_label": (8, 25),
        "TopMetal1": (126, 0),
        "TopMetal1_pin": (126, 2),
        "TopMetal1_label": (126, 25),
        "TopVia2": (133, 0),
        "TopMetal2": (134, 0),
        "IND": (27, 0),
        "TEXT": (63, 0),
    },
    spice_lib=".lib cornerMOSlv.lib mos_tt",
    spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    spice_env={"PDK": "ihp-sg13g2"},
    # avt, abeta, sigma_w and sigma_l: sg13g2_lv_*_delvto_mm, _factuo_mm,
    # _dw_mm and _dl_mm of sg13g2_moslv_mismatch.lib; MIM:
    # cap_carea of cornerCAP.lib; rppd: the kit's 260 ohm/sq.  The corner
    # scales of rppd were read off ngspice runs at each corner's setting and
    # temperature.  Fingers are 5 um wide, as in the gm/ID tables; the kit's
    # device parameters allow 0.15 to 10 um a finger (sg13g2_tech.json).
    filter=FilterFacts(
        l_min_um=0.13, l_long_um=0.5, finger_um=5.0, finger_range_um=(0.15, 10.0),
        avt_n_mv_um=3.9, avt_p_mv_um=2.2, abeta_n_um=0.005, abeta_p_um=0.0033,
        sigma_w_nm=4.0, sigma_l_nm=2.0,
        mim_af_um2=1500.0, mim_scale={"typ": 1.0, "wcs": 1.1, "bcs": 0.9},
        mim_min_um=2.0,
        res_ohm_sq=260.0, res_width_um=1.0,
        res_scale={"tt": 1.0, "ss_hot": 1.107, "ff_cold": 0.897},
    ),
)


KITS = {"sky130": SKY130, "ihp-sg13g2": SG13G2, "sg13g2": SG13G2}


def get(name: str) -> Kit:
    """Return the kit named `name`, or raise KitError naming it."""
    if not isinstance(name, str) or name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r}; known kits: {known}")
    return KITS[name]
