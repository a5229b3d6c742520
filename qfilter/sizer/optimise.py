# =============================================================================
# optimise.py  --  search over the choices
# =============================================================================
"""Deterministic Nelder-Mead searches from fixed starts over the tank
choices, scored by the smallest margin of the held rows."""

from __future__ import annotations

import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from scipy.optimize import minimize

from .. import gmid
from .spec import Choice, MARGIN, Plan, SizingError
from .predict import figures, margins
from .synthesis import synthesise


SEARCH_STARTS = ((8.0, 14.0, 2.5), (10.0, 18.0, 3.0), (6.0, 12.0, 2.0))
SEARCH_ITERATIONS = 60

KNOB_BOUNDS = {"gmid_p": (4.0, 16.0), "gmid_n": (4.0, 22.0), "n_balun": (0.8, 4.5)}
TANK_L_HALF = (0.6e-9, 3.0e-9)
TANK_CHOICES = 6


TANK_L_WINDOW = 0.10             # spirals within 10 % of a target L compete on Q


def tank_choices(candidates: list[dict]) -> list[int]:
    """A spread of tank spirals over the useful L: at each target L the
    spiral of the best model Q within TANK_L_WINDOW of it (the nearest L
    where none lies that close), then the nearest L, then the smallest
    outline.  The model's Q is the one held at the DC floor, so a narrow
    winding whose metal cannot reach the stated Q0 loses to a wider one."""
    useful = [i for i, c in enumerate(candidates)
              if TANK_L_HALF[0] <= 0.5 * c["l_h"] <= TANK_L_HALF[1]]
    if not useful:
        raise SizingError("no drawable spiral gives a useful tank inductance")
    targets = np.geomspace(TANK_L_HALF[0] * 2, TANK_L_HALF[1] * 2, TANK_CHOICES)
    picks = []
    for t in targets:
        near = [i for i in useful if abs(math.log(candidates[i]["l_h"] / t)) <= TANK_L_WINDOW]
        if near:
            best = min(near, key=lambda i: (-round(candidates[i]["model"].q0, 2),
                                            abs(math.log(candidates[i]["l_h"] / t)),
                                            candidates[i]["d_out"]))
        else:
            best = min(useful, key=lambda i: (abs(math.log(candidates[i]["l_h"] / t)),
                                              candidates[i]["d_out"]))
        if best not in picks:
            picks.append(best)
    return picks


# rows whose figure the sizer only estimates: printed with their margin and
# listed when unmet, but no reason to stop the search
ESTIMATED = ("p1db",)
# rows of the calibration, which ngspice's scan of the final design judges in
# place of the model (calibration_from_scan): the search still aims at their
# margins, but the model's figure does not stop the sizer
SCANNED = ("q_cal", "stable_code0", "oscillates_top", "backoff")


def _score(m: dict) -> float:
    """Smallest margin of the rows that the sizer holds, up to MARGIN,
    softened so that the search sees every row.  An estimated row pulls only
    while it is unmet, and only as weakly as the softening, so that the
    search never gives up a held row's margin for it."""
    held = np.array([v for k, v in m.items() if k not in ESTIMATED])
    worst = held.min()
    pull = sum(min(m[k], 0.0) for k in ESTIMATED)
    return -(min(worst, MARGIN) + 0.05 * np.clip(held, -1, 1).mean() + 0.05 * pull)


# The search's inputs, set before the worker processes fork, so that only the
# tank and the start travel to each worker
_SEARCH = {}


def _search_one(job: tuple[int, tuple]) -> tuple:
    """One Nelder-Mead search of one tank choice from one start; returns the
    result (or None) and the reasons of the points that failed."""
    tank, start = job
    kit_name, kcs, limits, tanks, baluns, extra_loss = _SEARCH["args"]
    names = list(KNOB_BOUNDS)
    failures = {}

    def unpack(x):
        vals = [min(max(v, KNOB_BOUNDS[k][0]), KNOB_BOUNDS[k][1]) for k, v in zip(names, x)]
        return Choice(tank, *vals)

    def evaluate(choice):
        try:
            plan = synthesise(kit_name, kcs, tanks, baluns, choice, extra_loss)
            fig = figures(kit_name, plan, kcs)
            return plan, fig, margins(fig, limits)
        except (SizingError, gmid.GmidError, ValueError, ZeroDivisionError) as err:
            failures[str(err)] = failures.get(str(err), 0) + 1
            return None

    def cost(x):
        result = evaluate(unpack(x))
        return 10.0 if result is None else _score(result[2])

    res = minimize(cost, np.array(start), method="Nelder-Mead",
                   options={"maxiter": SEARCH_ITERATIONS, "xatol": 0.05, "fatol": 1e-3})
    return evaluate(unpack(res.x)), failures


def search(kit_name: str, kcs: dict, limits: dict, tanks: list[dict], baluns: list[dict],
           extra_loss: dict | None = None, log=print, only: list[int] | None = None,
           jobs: int = 1) -> tuple[Plan, dict, dict]:
    """Best plan over the tank choices (or the given ones), each searched
    from fixed starts.  The searches run in `jobs` processes and are taken
    in their fixed order, so the result does not depend on the count.  The
    best score of each tank choice is kept in the plan's derived values as
    tank_scores."""
    tank_list = only if only is not None else tank_choices(tanks)
    work = [(tank, start) for tank in tank_list for start in SEARCH_STARTS]
    _SEARCH["args"] = (kit_name, kcs, limits, tanks, baluns, extra_loss)
    try:
        if jobs > 1:
            with ProcessPoolExecutor(min(jobs, len(work)),
                                     mp_context=multiprocessing.get_context("fork")) as pool:
                done = list(pool.map(_search_one, work))
        else:
            done = [_search_one(job) for job in work]
    finally:
        _SEARCH.clear()

    best = None
    scores = {}
    failures = {}
    for (tank, start), (result, failed) in zip(work, done):
        for reason, count in failed.items():
            failures[reason] = failures.get(reason, 0) + count
        if result is not None:
            score = _score(result[2])
            scores[tank] = min(score, scores.get(tank, math.inf))
            if best is None or score < best[0]:
                best = (score, result)
        # the same lines as a serial search prints, one after each tank choice
        if best is not None and start == SEARCH_STARTS[-1]:
            worst = min(best[1][2], key=best[1][2].get)
            log(f"sizer: tank L {tanks[tank]['l_h'] * 1e9:.2f} nH searched, best so far "
                f"{worst} margin {best[1][2][worst]:+.2f}")
    if best is None:
        common = max(failures, key=failures.get) if failures else "nothing was tried"
        raise SizingError(f"no design point could be evaluated; the commonest reason: {common}")
    best[1][0].derived["tank_scores"] = scores
    return best[1]
