# =============================================================================
# proof.py  --  the equation core held against independent numbers
# =============================================================================
"""Three proofs: the paper's worked example, Q_eff against ngspice AC on an
ideal tank, and the two noise-figure estimators against ngspice .noise on a
single transistor of each kit, with gamma from the kit's gm/ID table.  Each
ngspice run has its own folder."""

from __future__ import annotations

import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import bench, equations, gmid, kits, postlayout

# worked example of section V of the Q-enhanced filter paper
PAPER = dict(p1db_dbm=-6.6, gamma_p=1.0, q_eff=36.4, q0=20.0, pdc_w=15e-3,
             dr_db=153.4, fom_db=141.4)

# ideal tank of the Q_eff proof
TANK_L = 2e-9
TANK_F0 = 2.44e9
Q_POINTS = (36.4, 25.0)
Q_TOLERANCE = 0.05
AC_POINTS = 40001


class ProofError(RuntimeError):
    """A proof whose simulation gave no usable figure."""


# -----------------------------------------------------------------------------
# Paper example
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class PaperRow:
    reading: str
    dr_db: float
    fom_db: float

    @property
    def dr_diff_db(self) -> float:
        return self.dr_db - PAPER["dr_db"]

    @property
    def fom_diff_db(self) -> float:
        return self.fom_db - PAPER["fom_db"]


def paper() -> list[PaperRow]:
    p = 10.0 ** (PAPER["p1db_dbm"] / 10.0) * 1e-3
    rows = []
    for reading in equations.READINGS:
        dr = equations.dynamic_range(p, PAPER["gamma_p"], PAPER["q_eff"], PAPER["q0"],
                                     reading=reading)
        rows.append(PaperRow(reading, equations.db(dr),
                             equations.db(equations.fom(dr, PAPER["pdc_w"]))))
    return rows


def closest(rows: list[PaperRow]) -> PaperRow:
    """The reading nearest the paper's figures, DR and FOM together."""
    if not rows:
        raise ProofError("no reading to compare")
    return min(rows, key=lambda r: abs(r.dr_diff_db) + abs(r.fom_diff_db))


# -----------------------------------------------------------------------------
# Q_eff against an ideal tank
# -----------------------------------------------------------------------------

def q_eff_sim(q0: float, q_target: float, workdir: Path) -> float:
    """Q_eff of an ideal RLC tank with a VCCS negative conductance."""
    gmn_rp = equations.gmn_rp_for(q0, q_target)
    c_f = 1.0 / ((2.0 * math.pi * TANK_F0) ** 2 * TANK_L)
    _, rp = equations.tank(TANK_L, c_f, q0)
    span = 4.0 * TANK_F0 / q_target
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "q_eff.spice"
    deck.write_text(bench.render("proof_q_eff.spice.j2", rp=rp, l_h=TANK_L, c_f=c_f,
                                 gmn=gmn_rp / rp, points=AC_POINTS,
                                 f_start=TANK_F0 - span, f_stop=TANK_F0 + span))
    log = bench.ngspice(deck, workdir)
    return postlayout.figures(log, ["q_eff"])["q_eff"]


# -----------------------------------------------------------------------------
# Noise figure against .noise on a single transistor
# -----------------------------------------------------------------------------

NF_F = 2.44e9
NF_RS = 50.0
NF_RP = 800.0                   # tank loss beside the drain
NF_TOLERANCE = 0.30             # on the excess noise factor F - 1
NF_TEMP_C = 27.0
NF_CORNER = "tt"                # gm/ID table that gives gamma
GMID_DIR = bench.ROOT / "build" / "gmid"

# device, size, gate bias and L of each kit's case: 12 fingers of 8 um, near 25 mS
NF_CASES = {
    "sky130": ("sky130_fd_pr__nfet_01v8", "W=96 L=0.15 nf=12", 0.78, 0.15),
    "ihp-sg13g2": ("sg13_lv_nmos", "w=96u l=0.13u ng=12", 0.57, 0.13),
}


@dataclass(frozen=True)
class NfCase:
    kit: str
    id_ma: float
    gm_ms: float
    f_sim: float
    f_tank: float
    f_transversal: float
    gamma: float

    @staticmethod
    def error(f_est: float, f_sim: float) -> float:
        """Relative error of the excess noise factor."""
        return (f_est - 1.0) / (f_sim - 1.0) - 1.0

    @property
    def tank_error(self) -> float:
        return self.error(self.f_tank, self.f_sim)

    @property
    def transversal_error(self) -> float:
        return self.error(self.f_transversal, self.f_sim)


def nf_gamma(kit_name: str, tables: Path = GMID_DIR) -> float:
    """gamma of the kit's case from its tt gm/ID table, at the case's VGS, L
    and VDS = vdd; the table is swept first if it is not built yet."""
    kit = kits.get(kit_name)
    if kit.name not in NF_CASES:
        raise ProofError(f"no single-transistor case for kit {kit.name}")
    device, _, vgs, l_um = NF_CASES[kit.name]
    folder = Path(tables) / kit.name
    try:
        gmid.build(kit.name, folder, devices=[device], corners=[NF_CORNER], log=lambda line: None)
        table = gmid.table(folder, kit.name, device, NF_CORNER)
        return table.point(l_um, vgs, table.vdd).gamma
    except (gmid.GmidError, gmid.SweepError) as err:
        raise ProofError(f"no gamma for {kit.name}: {err}") from None


def nf_case(kit_name: str, workdir: Path, tables: Path = GMID_DIR) -> NfCase:
    """Simulate the kit's case and evaluate both estimators at its gm."""
    kit = kits.get(kit_name)
    if kit.name not in NF_CASES:
        raise ProofError(f"no single-transistor case for kit {kit.name}")
    device, size, vgs, _ = NF_CASES[kit.name]
    gamma = nf_gamma(kit.name, tables)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise ProofError("PDK_ROOT is not set")
    workdir.mkdir(parents=True, exist_ok=True)
    if kit.spiceinit:
        shutil.copyfile(Path(pdk_root) / kit.spiceinit, workdir / ".spiceinit")
    deck = workdir / "nf.spice"
    deck.write_text(bench.render(
        "proof_nf.spice.j2", device=device, size=size, vgs=vgs, vdd=kit.vdd,
        lib=kit.spice_lib.format(pdk_root=pdk_root), f_hz=NF_F, rs=NF_RS, rp=NF_RP,
        temp_c=NF_TEMP_C, temp_k=f"{NF_TEMP_C + 273.15:.2f}", k_b=equations.K_B))
    values = postlayout.figures(bench.ngspice(deck, workdir, kit.spice_env),
                                ["id_ma", "f_sim", "gm_ms"])
    gm = values["gm_ms"] * 1e-3
    w0 = 2.0 * math.pi * NF_F
    f_tank = equations.nf_tank(gm, NF_RS, gamma, NF_RP, differential=False)
    f_trans = equations.nf_transversal(gm, NF_RS, gamma, w0, w0, w0 / 10.0)
    return NfCase(kit.name, values["id_ma"], values["gm_ms"], values["f_sim"], f_tank, f_trans,
                  gamma)


# estimators known to miss, with the reason kept in doc/equations.md
LISTED_MISSES: set[tuple[str, str]] = set()


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(workdir: Path, out=print) -> int:
    """Run the three proofs, print them and return 1 on an unlisted miss."""
    status = 0
    out("Proof 1: worked example of section V of the Q-enhanced filter paper")
    out(f"  P1dB_out {PAPER['p1db_dbm']} dBm, gamma' {PAPER['gamma_p']:g}, Q_eff "
        f"{PAPER['q_eff']}, Q0 {PAPER['q0']:g}, Pdc {PAPER['pdc_w'] * 1e3:g} mW, T 290 K")
    out(f"  {'reading':<16} {'DR dB-Hz':>9} {'paper':>7} {'diff':>7}"
        f" {'FOM dB-Hz/mW':>13} {'paper':>7} {'diff':>7}")
    rows = paper()
    for r in rows:
        out(f"  {r.reading:<16} {r.dr_db:9.2f} {PAPER['dr_db']:7.1f} {r.dr_diff_db:+7.2f}"
            f" {r.fom_db:13.2f} {PAPER['fom_db']:7.1f} {r.fom_diff_db:+7.2f}")
    best = closest(rows)
    out(f"  closest: {best.reading}, DR {best.dr_diff_db:+.2f} dB, FOM {best.fom_diff_db:+.2f} dB "
        "(a comparison, not a gate)")

    out("Proof 2: Q_eff of equation (1) against ngspice AC on an ideal tank, Q0 20")
    for target in Q_POINTS:
        sim = q_eff_sim(20.0, target, workdir / f"q_eff_{target:g}")
        predicted = equations.q_eff(20.0, equations.gmn_rp_for(20.0, target))
        error = sim / predicted - 1.0
        ok = abs(error) <= Q_TOLERANCE
        status |= 0 if ok else 1
        out(f"  gmn*Rp {equations.gmn_rp_for(20.0, target):.4f}: equation {predicted:.2f}, "
            f"ngspice {sim:.3f}, error {error * 100:+.3f} % "
            f"({'pass' if ok else 'MISS'}, tolerance {Q_TOLERANCE * 100:g} %)")

    out(f"Proof 3: noise figure estimators against ngspice .noise, {NF_RS:g} ohm source, "
        f"{NF_F / 1e9:g} GHz, Rp {NF_RP:g} ohm, gamma from the {NF_CORNER} gm/ID table")
    out(f"  tolerance {NF_TOLERANCE * 100:g} % on F - 1")
    for kit_name in NF_CASES:
        case = nf_case(kit_name, workdir / f"nf_{kit_name}")
        out(f"  {kit_name}: ID {case.id_ma:.3f} mA, gm {case.gm_ms:.3f} mS, gamma "
            f"{case.gamma:.3f}, .noise F {case.f_sim:.4f} (NF {equations.db(case.f_sim):.2f} dB)")
        for name, value, error in (("tank", case.f_tank, case.tank_error),
                                   ("transversal", case.f_transversal, case.transversal_error)):
            ok = abs(error) <= NF_TOLERANCE
            listed = (kit_name, name) in LISTED_MISSES
            if ok:
                verdict = "pass" + (" (listed miss now holds)" if listed else "")
            else:
                verdict = "listed miss" if listed else "MISS"
                status |= 0 if listed else 1
            out(f"    {name:<12} F {value:.4f} (NF {equations.db(value):.2f} dB), "
                f"F - 1 off by {error * 100:+.1f} %: {verdict}")
    return status
