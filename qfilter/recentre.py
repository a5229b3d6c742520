# =============================================================================
# recentre.py  --  centre check and re-tuning after calibration
# =============================================================================
"""After ready the wake and linearity benches take the centre of the held
filter from an AC analysis at the held code, which stands for the count of
COUNT_CYCLES tank cycles that the receiver makes once the code is held.
Where the centre lies more than a tenth of the bandwidth at Q_eff 25 from
2.44 GHz, retune() finds the frequency code and varactor voltage that bring
it back by further AC analyses at the held code, and the bench runs once
more: the first calibration repeats, en falls once the centre is counted,
the new setting is applied while en is low, and the filter calibrates
again.  t_ready still counts from the first rise of en."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import bench, filterbench

F0 = 2.44e9
TOLERANCE_HZ = F0 / 25.0 / 10.0          # a tenth of the bandwidth at Q_eff 25
COUNT_CYCLES = 256                       # tank cycles counted for the centre
T_COUNT = COUNT_CYCLES / F0              # from ready to the fall of en
T_EN_LOW = 200e-9                        # en low between the calibrations
T_SWITCH = 150e-9                        # new setting applied this long after en falls
FCODE_MOVES = 3                          # frequency codes tried on either side
VT_STEPS = 8                             # varactor voltages tried on one code
NEVER = 1.0                              # a time past the end of every run


class CentreError(ValueError):
    """A centre that the AC check cannot find or the retuning cannot reach."""


@dataclass(frozen=True)
class Setting:
    fcode: int
    vt: float

    def describe(self) -> str:
        return f"frequency code {self.fcode}, vt {self.vt:.4g} V"


@dataclass(frozen=True)
class Plan:
    """The second run's schedule: en falls at t_en_off and rises at t_en_on,
    and the new setting is applied at t_switch."""
    setting: Setting
    t_en_off: float
    t_switch: float
    t_en_on: float


def plan_after(t_ready: float, setting: Setting) -> Plan:
    """Schedule of a second calibration after a first one held at t_ready."""
    off = t_ready + T_COUNT
    return Plan(setting, off, off + T_SWITCH, off + T_EN_LOW)


def off_centre(f_hz: float) -> bool:
    return abs(f_hz - F0) > TOLERANCE_HZ


def schedule_parameters(first: Setting, plan: Plan | None) -> dict[str, float]:
    """The deck's values for the setting and the second run's schedule."""
    values = {"wake_vt": first.vt}
    for k in range(4):
        values[f"wake_fc{k}"] = (first.fcode >> k) & 1
    again = plan.setting if plan else first
    values.update(recentre=1 if plan else 0, t_en_off=plan.t_en_off if plan else NEVER,
                  t_en_on=plan.t_en_on if plan else NEVER,
                  t_switch=plan.t_switch if plan else 0.0, re_vt=again.vt)
    for k in range(4):
        values[f"re_fc{k}"] = (again.fcode >> k) & 1
    return values


# -----------------------------------------------------------------------------
# AC check at the held code
# -----------------------------------------------------------------------------

class Checker:
    """AC analyses of the held filter at one code and any setting."""

    def __init__(self, workdir: Path, includes: list[str], params: list[str], code: int,
                 vq_nom: float):
        self.workdir = workdir
        self.includes = includes
        self.params = [line for line in params
                       if not line.startswith((".param wake_fc", ".param wake_vt"))]
        self.params.append(f".param vq_nom = {vq_nom:.10g}")
        self.code = code
        self.runs = 0

    def __call__(self, setting: Setting) -> tuple[float, float]:
        """Centre frequency and -3 dB Q_eff at the setting."""
        params = self.params + [f".param wake_vt = {setting.vt:.10g}"]
        params += [f".param wake_fc{k} = {(setting.fcode >> k) & 1}" for k in range(4)]
        deck = self.workdir / "wake_ac.spice"
        deck.write_text(bench.render(
            "wake_ac.spice.j2", code=self.code,
            bits=[(self.code >> k) & 1 for k in range(4)], includes=self.includes,
            params=params))
        self.runs += 1
        values, missing = filterbench.read_figures(bench.ngspice(deck, self.workdir),
                                                   ["f_ac", "q_ac"])
        if missing:
            raise CentreError(f"the AC check at code {self.code}, {setting.describe()}, "
                              f"printed no {', '.join(missing)}")
        return values["f_ac"], values["q_ac"]


def retune(check, start: Setting, f_start: float, vdd: float,
           aim: float = 0.5 * TOLERANCE_HZ) -> tuple[Setting, float]:
    """The setting whose centre at the held code lies nearest F0, found by
    AC checks: on one frequency code the varactor voltage is found between
    the ends of its range by false position in its Illinois form, which
    halves the weight of an end kept twice, so that a centre that is not
    monotonic in vt (the SG13G2 varactor at ff_cold peaks near 0.7 V) still
    closes in; it stops once a centre lies within aim of F0.  Where F0 lies
    outside the code's range the code moves one step, up for less
    frequency, and so on."""
    best = (abs(f_start - F0), start, f_start)
    fcode = start.fcode
    for _ in range(FCODE_MOVES + 1):
        ends = []
        for vt in (0.0, vdd):
            f = check(Setting(fcode, vt))[0]
            ends.append((vt, f))
            best = min(best, (abs(f - F0), Setting(fcode, vt), f), key=lambda b: b[0])
        (v_a, f_a), (v_b, f_b) = ends
        if (f_a - F0) * (f_b - F0) <= 0:
            g_a, g_b = f_a - F0, f_b - F0
            kept = 0
            for _ in range(VT_STEPS):
                if best[0] <= aim or g_a == g_b:
                    break
                vt = v_a - g_a * (v_b - v_a) / (g_b - g_a)
                f = check(Setting(fcode, vt))[0]
                best = min(best, (abs(f - F0), Setting(fcode, vt), f), key=lambda b: b[0])
                g = f - F0
                if g * g_a > 0:
                    v_a, g_a = vt, g
                    if kept == 1:
                        g_b *= 0.5
                    kept = 1
                else:
                    v_b, g_b = vt, g
                    if kept == -1:
                        g_a *= 0.5
                    kept = -1
            break
        step = 1 if min(f_a, f_b) > F0 else -1
        if not 0 <= fcode + step <= filterbench.TOP_CODE:
            break
        fcode += step
    if off_centre(best[2]):
        raise CentreError(f"no setting brings the held centre within "
                          f"{TOLERANCE_HZ / 1e6:.2f} MHz of {F0 / 1e9:g} GHz: the nearest is "
                          f"{best[2] / 1e9:.4f} GHz at {best[1].describe()}")
    return best[1], best[2]


def describe_shift(f_hz: float) -> str:
    return f"{(f_hz - F0) / 1e6:+.2f} MHz from {F0 / 1e9:g} GHz"

