# =============================================================================
# test_proof.py  --  equation core against ngspice
# =============================================================================

import pytest

from qfilter import gmid, kits, proof


# -----------------------------------------------------------------------------
# Q_eff against an ideal tank
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target", proof.Q_POINTS)
def test_q_eff_against_ngspice(tmp_path, target):
    sim = proof.q_eff_sim(20.0, target, tmp_path)
    assert sim == pytest.approx(target, rel=proof.Q_TOLERANCE)


# -----------------------------------------------------------------------------
# Noise figure against .noise
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return {kit: proof.nf_case(kit, tmp_path_factory.mktemp(kit)) for kit in proof.NF_CASES}


def estimator_params():
    params = []
    for kit in proof.NF_CASES:
        for name in ("tank", "transversal"):
            marks = []
            if (kit, name) in proof.LISTED_MISSES:
                marks.append(pytest.mark.xfail(
                    reason="listed miss; see doc/equations.md", strict=False))
            params.append(pytest.param(kit, name, marks=marks, id=f"{kit}-{name}"))
    return params


@pytest.mark.parametrize("kit, name", estimator_params())
def test_nf_estimator_against_noise(cases, kit, name):
    case = cases[kit]
    error = case.tank_error if name == "tank" else case.transversal_error
    assert abs(error) <= proof.NF_TOLERANCE, f"{kit} {name}: F-1 off by {error * 100:+.1f} %"


def test_case_current_and_gm(cases):
    # the cases are sized for about 25 mS at under 3 mA
    for case in cases.values():
        assert 20.0 < case.gm_ms < 30.0
        assert 1.0 < case.id_ma < 3.0
        assert case.f_sim > 1.0


def test_gamma_from_the_tt_table(cases):
    for kit, case in cases.items():
        device, _, vgs, l_um = proof.NF_CASES[kit]
        table = gmid.table(proof.GMID_DIR / kit, kit, device, proof.NF_CORNER)
        assert case.gamma == pytest.approx(table.point(l_um, vgs, table.vdd).gamma, rel=1e-9)
        assert 0.5 < case.gamma < 3.0


def test_gamma_without_a_table(monkeypatch):
    def build(*args, **kwargs):
        raise gmid.SweepError("ngspice is not on PATH")

    monkeypatch.setattr(gmid, "build", build)
    with pytest.raises(proof.ProofError, match="no gamma for sky130: ngspice is not on PATH"):
        proof.nf_gamma("sky130")


def test_tolerance_catches_a_factor_of_two():
    assert proof.NfCase.error(1 + 2 * 0.8, 1.8) == pytest.approx(1.0)
    assert proof.NfCase.error(1 + 0.5 * 0.8, 1.8) == pytest.approx(-0.5)
    assert 1.0 > proof.NF_TOLERANCE and 0.5 > proof.NF_TOLERANCE


def test_unknown_kit(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        proof.nf_case("nokit", tmp_path)


def test_kit_without_a_case(tmp_path, monkeypatch):
    monkeypatch.setattr(proof, "NF_CASES", {"sky130": proof.NF_CASES["sky130"]})
    with pytest.raises(proof.ProofError, match="ihp-sg13g2"):
        proof.nf_case("ihp-sg13g2", tmp_path)


# -----------------------------------------------------------------------------
# Report verdicts, on stand-in figures
# -----------------------------------------------------------------------------

def fake(monkeypatch, f_sim, f_tank, f_trans, q_sim=None):
    def nf_case(kit, workdir):
        return proof.NfCase(kit, 2.5, 25.0, f_sim, f_tank, f_trans, 1.0)

    def q_eff_sim(q0, target, workdir):
        return target if q_sim is None else q_sim

    monkeypatch.setattr(proof, "nf_case", nf_case)
    monkeypatch.setattr(proof, "q_eff_sim", q_eff_sim)


def test_report_passes_within_tolerance(tmp_path, monkeypatch):
    fake(monkeypatch, 1.80, 1.85, 1.75)
    monkeypatch.setattr(proof, "LISTED_MISSES", {("sky130", "tank")})
    lines = []
    assert proof.report(tmp_path, lines.append) == 0
    assert any("listed miss now holds" in line for line in lines)


def test_report_fails_an_unlisted_miss(tmp_path, monkeypatch):
    fake(monkeypatch, 1.80, 2.80, 1.80)
    monkeypatch.setattr(proof, "LISTED_MISSES", set())
    assert proof.report(tmp_path, lambda line: None) == 1


def test_report_keeps_a_listed_miss(tmp_path, monkeypatch):
    fake(monkeypatch, 1.80, 2.80, 2.80)
    monkeypatch.setattr(proof, "NF_CASES", {"sky130": proof.NF_CASES["sky130"]})
    monkeypatch.setattr(proof, "LISTED_MISSES", {("sky130", "tank"), ("sky130", "transversal")})
    lines = []
    assert proof.report(tmp_path, lines.append) == 0
    assert sum("listed miss" in line for line in lines) == 2


def test_report_fails_q_eff_just_past_tolerance(tmp_path, monkeypatch):
    fake(monkeypatch, 1.80, 1.80, 1.80, q_sim=36.4 * 1.051)
    assert proof.report(tmp_path, lambda line: None) == 1
    fake(monkeypatch, 1.80, 1.80, 1.80, q_sim=36.4 * 1.049)
    monkeypatch.setattr(proof, "Q_POINTS", (36.4,))
    assert proof.report(tmp_path, lambda line: None) == 0
