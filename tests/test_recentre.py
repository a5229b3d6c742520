# =============================================================================
# test_recentre.py  --  centre check and re-tuning on a model tank
# =============================================================================

import math

import pytest

from qfilter import filterbench, recentre
from qfilter.recentre import F0, TOLERANCE_HZ, Setting

VDD = 1.8


class ModelTank:
    """Centre of an LC tank whose capacitance grows by c_fc a frequency code
    and by c_vt a volt of vt (a negative c_vt turns the sense round)."""

    def __init__(self, f_bare=2.52e9, c0=2.0e-12, c_fc=80e-15, c_vt=35e-15):
        self.f_bare, self.c0, self.c_fc, self.c_vt = f_bare, c0, c_fc, c_vt
        self.calls = []

    def centre(self, setting: Setting) -> float:
        added = self.c_fc * setting.fcode + self.c_vt * setting.vt
        return self.f_bare / math.sqrt(1.0 + added / self.c0)

    def __call__(self, setting: Setting):
        self.calls.append(setting)
        return self.centre(setting), 25.0


# -----------------------------------------------------------------------------
# Limits and schedule
# -----------------------------------------------------------------------------

def test_tolerance_is_a_tenth_of_the_bandwidth():
    assert TOLERANCE_HZ == pytest.approx(F0 / 25 / 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_off_centre_just_past_the_limit(sign):
    assert recentre.off_centre(F0 + sign * 1.01 * TOLERANCE_HZ)
    assert not recentre.off_centre(F0 + sign * 0.99 * TOLERANCE_HZ)


def test_plan_after_ready():
    plan = recentre.plan_after(2e-6, Setting(3, 0.5))
    assert plan.t_en_off == pytest.approx(2e-6 + 256 / F0)
    assert plan.t_en_off < plan.t_switch < plan.t_en_on
    assert plan.t_en_on - plan.t_en_off == pytest.approx(recentre.T_EN_LOW)


def test_schedule_without_plan_keeps_en_high():
    values = recentre.schedule_parameters(Setting(5, 0.7), None)
    assert values["recentre"] == 0
    assert values["t_en_off"] > 1e-3 and values["t_en_on"] > 1e-3
    assert [values[f"wake_fc{k}"] for k in range(4)] == [1, 0, 1, 0]
    assert [values[f"re_fc{k}"] for k in range(4)] == [1, 0, 1, 0]


def test_schedule_with_plan_sets_the_second_setting():
    plan = recentre.plan_after(1e-6, Setting(10, 1.2))
    values = recentre.schedule_parameters(Setting(5, 0.7), plan)
    assert values["recentre"] == 1
    assert values["wake_vt"] == 0.7 and values["re_vt"] == 1.2
    assert [values[f"re_fc{k}"] for k in range(4)] == [0, 1, 0, 1]
    assert values["t_en_on"] == plan.t_en_on


# -----------------------------------------------------------------------------
# Re-tuning
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("f_bare, c_vt", [(2.47e9, 35e-15), (2.43e9, -35e-15)])
def test_retune_on_the_same_code(f_bare, c_vt):
    # vt alone brings the centre in, in either sense of the varactor
    tank = ModelTank(f_bare=f_bare, c_fc=80e-15, c_vt=c_vt)
    start = Setting(0, 0.0)
    assert recentre.off_centre(tank.centre(start))
    setting, f = recentre.retune(tank, start, tank.centre(start), VDD)
    assert setting.fcode == 0
    assert abs(f - F0) <= 0.5 * TOLERANCE_HZ
    assert f == pytest.approx(tank.centre(setting))


def test_retune_moves_the_code_up_for_less_frequency():
    tank = ModelTank()
    start = Setting(0, 0.9)
    setting, f = recentre.retune(tank, start, tank.centre(start), VDD)
    assert setting.fcode == 1
    assert abs(f - F0) <= 0.5 * TOLERANCE_HZ


def test_retune_moves_the_code_down_for_more_frequency():
    tank = ModelTank(f_bare=2.52e9)
    start = Setting(3, 0.9)
    assert tank.centre(start) < F0 - TOLERANCE_HZ
    setting, f = recentre.retune(tank, start, tank.centre(start), VDD)
    assert setting.fcode < 3
    assert abs(f - F0) <= 0.5 * TOLERANCE_HZ


def test_retune_out_of_reach():
    tank = ModelTank(f_bare=2.60e9, c_fc=1e-15, c_vt=1e-15)
    start = Setting(0, 0.9)
    with pytest.raises(recentre.CentreError, match="no setting brings"):
        recentre.retune(tank, start, tank.centre(start), VDD)
    # each end of vt on the start code and on every code tried after it
    assert len(tank.calls) == 2 * (recentre.FCODE_MOVES + 1)


def test_retune_stops_at_the_top_code():
    tank = ModelTank(f_bare=2.60e9, c_fc=1e-15, c_vt=1e-15)
    start = Setting(filterbench.TOP_CODE, 0.9)
    with pytest.raises(recentre.CentreError):
        recentre.retune(tank, start, tank.centre(start), VDD)
    assert {s.fcode for s in tank.calls} == {filterbench.TOP_CODE}


def test_retune_keeps_the_nearest_of_unequal_ends():
    # both orders of two ends that lie on one side of F0
    for c_vt in (1e-15, -1e-15):
        tank = ModelTank(f_bare=F0 + 0.4 * TOLERANCE_HZ, c_fc=200e-15, c_vt=c_vt)
        start = Setting(0, 0.9)
        setting, f = recentre.retune(tank, start, F0 + 2 * TOLERANCE_HZ, VDD)
        nearest = min((0.0, VDD), key=lambda vt: abs(tank.centre(Setting(0, vt)) - F0))
        assert setting == Setting(0, nearest)


class MeasuredTank:
    """Centres of the SG13G2 filter at ff_cold and code 2, from the sizer's AC
    checks on frequency codes 14 and 15 (build/sizer/sg13g2/centre, run 12),
    taken straight between the points: on code 14 the centre rises with vt
    to 0.72 V and then falls, so it is not monotonic in vt."""

    POINTS = {14: [(0.0, 2.449301e9), (0.2237773, 2.454819e9), (0.4928132, 2.457423e9),
                   (0.7216272, 2.458372e9), (0.8935722, 2.457222e9), (0.9536728, 2.446411e9),
                   (1.32, 2.394437e9)],
              15: [(0.0, 2.434199e9), (1.32, 2.380379e9)]}

    def __init__(self):
        self.calls = []

    def centre(self, setting: Setting) -> float:
        pts = self.POINTS[setting.fcode]
        for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
            if v0 <= setting.vt <= v1:
                return f0 + (setting.vt - v0) * (f1 - f0) / (v1 - v0)
        raise AssertionError(f"vt {setting.vt} outside the points")

    def __call__(self, setting: Setting):
        self.calls.append(setting)
        return self.centre(setting), 100.0


@pytest.mark.parametrize("aim", [0.5 * TOLERANCE_HZ, 0.2 * TOLERANCE_HZ])
def test_retune_closes_in_on_a_centre_not_monotonic_in_vt(aim):
    # plain false position kept the end at 0 V and stopped 6.4 MHz high on
    # code 14, so the start (code 15, 5.8 MHz low) stood as the best
    tank = MeasuredTank()
    start = Setting(15, 0.0)
    setting, f = recentre.retune(tank, start, tank.centre(start), 1.32, aim=aim)
    assert setting.fcode == 14 and 0.9536 < setting.vt < 1.32
    assert abs(f - F0) <= aim
    assert len(tank.calls) <= 4 + recentre.VT_STEPS
