#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_review.py    runs the second review's clDAND2 decks
# ----------------------------------------------------------------------------

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
CELL_CDL = ROOT / "cells" / "clDAND2.cdl"
BUILD = ROOT / "build" / "review"
MAX_JOBS = 2

# The runner is started as a script from any folder, so the package is found
# through the project's root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cladomo import ngspice  # noqa: E402

# thresholds, percent of VDD
FULL_PCT = 90.0
DISCHARGED_PCT = 10.0
PRECHARGED_PCT = 95.0
FELL_PCT = 50.0

# scans, the same lists as the decks' while loops
LOW_PS = list(range(20, 301, 10))
LEAD_PS = list(range(0, 301, 10))
SHOWN_LOW_PS = (20, 40, 60, 100)
SHOWN_LEAD_PS = (0, 20, 40, 80)


class ReviewError(ngspice.NgspiceError):
    pass


@dataclass
class Case:
    name: str
    deck: str
    corners: tuple
    figures: list = field(default_factory=list)


def case1_figures():
    return ["y_rise_ps", "y_afall_pct", "y_end_pct", "y_min_pct",
            "x_min_pct", "x_end_pct"]


def case3_figures():
    return [f"{kind}_t{low}" for low in LOW_PS
            for kind in ("x_pct", "x_on_pct", "y_min_pct", "y_next_pct")]


def case4_figures():
    return [f"{kind}_l{lead}" for lead in LEAD_PS
            for kind in ("y_max_pct", "x_min_pct", "y_peak_pct")]


CASES = {
    "case1": Case("case1", "case1_input_fall.sp", ("tt",), case1_figures()),
    "case2": None,
    "case3": Case("case3", "case3_short_precharge.sp", ("tt", "ss"),
                  case3_figures()),
    "case4": Case("case4", "case4_late_rise.sp", ("ss",), case4_figures()),
}
NOT_BUILT = {"case2": "not built yet (clDSOP)"}


# scan picks

def shortest_settled(passes):
    """Shortest scan value from which every longer value passes."""
    if not passes:
        raise ReviewError("empty scan")
    ordered = sorted(passes.items())
    if not ordered[-1][1]:
        raise ReviewError(f"longest scan value {ordered[-1][0]} does not pass")
    settled = ordered[-1][0]
    for value, passed in reversed(ordered):
        if not passed:
            break
        settled = value
    return settled


def case1_verdict(figures):
    held = (figures["y_end_pct"] >= FULL_PCT
            and figures["x_end_pct"] <= DISCHARGED_PCT)
    return {"y_held": int(held)}


def case3_verdict(figures):
    precharged = {low: figures[f"x_pct_t{low}"] >= PRECHARGED_PCT
                  for low in LOW_PS}
    fell = {low: figures[f"y_min_pct_t{low}"] < FELL_PCT for low in LOW_PS}
    fell_short = [low for low in LOW_PS if fell[low] and not precharged[low]]
    return {
        "min_low_ps": shortest_settled(precharged),
        "fell_not_precharged_ps": fell_short,
        "fell": {low: int(fell[low]) for low in LOW_PS},
    }


def case4_verdict(figures):
    evaluated = {
        lead: (figures[f"y_max_pct_l{lead}"] >= FULL_PCT
               and figures[f"x_min_pct_l{lead}"] <= DISCHARGED_PCT)
        for lead in LEAD_PS
    }
    return {
        "min_lead_ps": shortest_settled(evaluated),
        "evaluated": {lead: int(evaluated[lead]) for lead in LEAD_PS},
    }


VERDICTS = {"case1": case1_verdict, "case3": case3_verdict,
            "case4": case4_verdict}


# runs

def run_deck(case, corner, build=BUILD):
    run = ngspice.run(BENCHES / case.deck, {"clDAND2": CELL_CDL}, corner,
                      build / case.name / corner, case.figures)
    verdict = VERDICTS[case.name](run.figures)
    return {"case": case.name, "corner": corner, "deck": case.deck,
            "folder": str(run.folder), "seconds": run.seconds,
            "figures": run.figures, "verdict": verdict}


# summary lines

def summary(run):
    figures, verdict = run["figures"], run["verdict"]
    head = f"{run['case']:<6} {run['corner']:<3} {run['seconds']:6.1f} s  "
    if run["case"] == "case1":
        names = case1_figures()
        body = "  ".join(f"{name}={figures[name]:.1f}" for name in names)
        return head + body + f"  y_held={verdict['y_held']}"
    if run["case"] == "case3":
        early = ",".join(str(low) for low in verdict["fell_not_precharged_ps"])
        parts = [f"min_low_ps={verdict['min_low_ps']}",
                 f"y_fell_x_short_ps={early or 'none'}"]
        for low in SHOWN_LOW_PS:
            parts.append(f"t{low}: x={figures[f'x_pct_t{low}']:.1f}%"
                         f" x_on={figures[f'x_on_pct_t{low}']:.1f}%"
                         f" y_fell={verdict['fell'][low]}")
        return head + "  ".join(parts)
    parts = [f"min_lead_ps={verdict['min_lead_ps']}"]
    for lead in SHOWN_LEAD_PS:
        parts.append(f"l{lead}: y_max={figures[f'y_max_pct_l{lead}']:.1f}%"
                     f" x_min={figures[f'x_min_pct_l{lead}']:.1f}%"
                     f" ok={verdict['evaluated'][lead]}")
    return head + "  ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)

    unknown = [name for name in args.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown case: {', '.join(unknown)}")
    jobs = max(1, min(args.jobs, MAX_JOBS))

    runs = [(CASES[name], corner) for name in args.cases if CASES[name]
            for corner in CASES[name].corners]
    start = time.monotonic()
    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, case, corner, args.build):
                   (case.name, corner) for case, corner in runs}
        for future, (name, corner) in futures.items():
            try:
                results[(name, corner)] = future.result()
            except ngspice.NgspiceError as error:
                results[(name, corner)] = error
                failed = True

    for name in args.cases:
        if CASES[name] is None:
            print(f"{name:<6} --  {NOT_BUILT[name]}")
            continue
        for corner in CASES[name].corners:
            run = results[(name, corner)]
            if isinstance(run, ngspice.NgspiceError):
                print(f"{name:<6} {corner:<3} FAIL  {run}")
            else:
                print(summary(run))
    wall = time.monotonic() - start
    print(f"wall time {wall:.1f} s, {jobs} jobs")

    args.build.mkdir(parents=True, exist_ok=True)
    record = [run for run in results.values() if isinstance(run, dict)]
    (args.build / "results.json").write_text(json.dumps(record, indent=1))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
