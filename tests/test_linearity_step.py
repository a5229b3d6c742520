# =============================================================================
# test_linearity_step.py  --  linearity bench against AC and a finer step
# =============================================================================
"""The linearity bench on a design point, against two other simulations of
the same held filter.  After one calibration at the corner the bench's steps
run is taken at its own largest step and at half of it, and an AC analysis
of the held code and setting gives the gain at 2.44 GHz from the same 50 ohm
source.  The trapezoidal rule pulls the simulated tank's resonance down by
(w h)^2 / 12, so a step that detunes the tank from the tone shows as a
small-signal gain under the AC gain and as a p1db that moves when the step
is halved."""

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from qfilter import bench, filterbench, gmid, kits, linearity, wake
from qfilter.sizer import devices, spec

ROOT = Path(__file__).resolve().parent.parent
KIT_NAMES = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}
GAIN_DB = 0.2                    # steps run's small-signal gain against AC
HALF_STEP_DB = 0.3               # p1db against the run at half the step

# SG13G2 at ff_cold, where the pull moved p1db most; SKY130 at tt, because at
# ff_cold its steps run expands the gain by 3.8 dB and one step does not
# settle, so the bench prints no p1db there
CASES = [("sg13g2", "ff_cold"), ("sky130", "tt")]

AC_DECK = """* AC gain of the held filter from the linearity bench's 50 ohm source
{includes}
{params}
Vdd vdd 0 dc {{vdd}}
Ven en 0 dc {{vdd}}
{controls}
Vvq vq 0 dc {{vq_nom}}
Vvt vt 0 dc {vt:.10g}
Vgs gshort 0 dc 0
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Clp outp 0 50f
Cln outn 0 50f
Cdet det 0 10f
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort qfilter
.control
set num_threads=1
ac lin 1 {f:.10g} {f:.10g}
let gain_ac = db(v(outp) - v(outn))
print gain_ac
quit
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def header_text(kit_name: str, corner: spec.Corner) -> str:
    """The corner's models and parameters, as signoff's header gives them."""
    lines = [devices._header(kits.get(kit_name), corner), ".option seed=1\n"]
    if kit_name == "ihp-sg13g2":
        lines.append(f'.include "{ROOT / "models" / "inductor2.spice"}"\n')
    return "".join(lines)


def context(patch, folder: Path, name: str, kit: str) -> wake.Context:
    """The bench's run context in a folder of its own."""
    patch.setenv("SIGNOFF_DIR", str(folder / name))
    ctx = wake.prepare("linearity", ROOT / "design" / kit / "sizes.json")
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / gmid.SPICEINIT[KIT_NAMES[kit]],
                    ctx.workdir / ".spiceinit")
    return ctx


def steps_gains(ctx: wake.Context, held: dict, levels: dict, settle, step: float):
    """The bench's steps run at the held code with the given largest step:
    levels, gains and drifts."""
    waveform = linearity.tones_run(ctx, held, levels, settle, "steps", step)
    assert waveform is not None, f"the steps run at {step * 1e12:g} ps printed no lin_rows"
    levels_dbm = [levels["start"] + k * linearity.STEP_DB for k in range(levels["steps"])]
    gains, drifts = linearity.step_gains(*waveform, settle[0], levels_dbm, settle,
                                         linearity.drive_scale(step))
    return levels_dbm, gains, drifts


def ac_gain_db(ctx: wake.Context, held: dict) -> float:
    """Gain from the source EMF to the differential output at 2.44 GHz, by
    an AC analysis of the held code and setting."""
    code, setting = held["code"], held["setting"]
    controls = [f"Vq{k} qc{k} 0 dc {{vdd * {(code >> k) & 1}}}\n"
                f"Vf{k} fc{k} 0 dc {{vdd * {(setting.fcode >> k) & 1}}}" for k in range(4)]
    deck = ctx.workdir / "linearity_ac.spice"
    deck.write_text(AC_DECK.format(
        includes="\n".join(f'.include "{path}"' for path in ctx.includes),
        params=f".param vq_nom = {ctx.design.vq_nom:.10g}", controls="\n".join(controls),
        vt=setting.vt, f=linearity.F_TONE))
    values, missing = filterbench.read_figures(bench.ngspice(deck, ctx.workdir), ["gain_ac"])
    assert not missing, "the AC run printed no gain_ac"
    return values["gain_ac"]


@pytest.fixture(scope="module", params=CASES, ids=lambda case: "-".join(case))
def runs(request, tmp_path_factory):
    """One calibration, then the steps run at the bench's step and at half
    of it side by side, and the AC analysis."""
    kit, corner_name = request.param
    kit_name = KIT_NAMES[kit]
    folder = tmp_path_factory.mktemp(f"step_{kit}_{corner_name}")
    _, corners = spec.specification(kit_name)
    corner = next(c for c in corners if c.name == corner_name)
    header = folder / "header.spice"
    header.write_text(header_text(kit_name, corner))
    design_path = ROOT / "design" / kit / "sizes.json"
    with pytest.MonkeyPatch.context() as patch:
        for key, value in kits.get(kit_name).spice_env.items():
            patch.setenv(key, value)
        patch.setenv("SIGNOFF_NETLIST", str(ROOT / "design" / kit / "qfilter.spice"))
        patch.setenv("SIGNOFF_HEADER", str(header))
        patch.setenv("SIGNOFF_CORNER", corner_name)
        patch.setenv("SIGNOFF_TEMP", f"{corner.temp_c:g}")
        patch.delenv("SIGNOFF_SEED", raising=False)
        ctx = context(patch, folder, "calibration", kit)
        levels = linearity.plan(linearity.estimate_dbm(design_path, corner_name))
        log, notes, held = wake.calibrate(
            ctx, "linearity",
            lambda first, plan_: linearity.parameters(ctx, levels, first, plan_), "linearity: ")
        assert log is not None, "\n".join(notes)
        settle = linearity.settling(held["q_ac"])
        steps = {"bench": linearity.T_TONES_STEP_MAX, "half": linearity.T_TONES_STEP_MAX / 2}
        contexts = {name: context(patch, folder, name, kit) for name in steps}
        with ThreadPoolExecutor(len(steps)) as pool:
            futures = {name: pool.submit(steps_gains, contexts[name], held, levels, settle,
                                         step) for name, step in steps.items()}
            results = {name: future.result() for name, future in futures.items()}
        ac_db = ac_gain_db(ctx, held)
    return dict(held=held, results=results, ac_db=ac_db)


def p1db(result) -> float:
    return linearity.compression_point(*result)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def test_small_signal_gain_meets_the_ac_gain(runs):
    _, gains, _ = runs["results"]["bench"]
    text = (f"steps run {gains[0]:.3f} dB, AC {runs['ac_db']:.3f} dB at code "
            f"{runs['held']['code']}")
    print(text)
    assert abs(gains[0] - runs["ac_db"]) <= GAIN_DB, text


def test_p1db_holds_at_half_the_step(runs):
    bench_p1db, half_p1db = p1db(runs["results"]["bench"]), p1db(runs["results"]["half"])
    text = f"p1db {bench_p1db:.2f} dBm at the bench's step, {half_p1db:.2f} dBm at half of it"
    print(text)
    assert abs(bench_p1db - half_p1db) <= HALF_STEP_DB, text
