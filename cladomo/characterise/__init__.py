# ----------------------------------------------------------------------------
# __init__.py    characteriser of the Cladomo cells
# ----------------------------------------------------------------------------

import json
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from cladomo import ngspice, template
from cladomo.cells import registry
from cladomo.characterise import cells as cellplans
from cladomo.characterise import liberty
from cladomo.characterise.settings import ROOT, load

WORK = ROOT / "build" / "char"
OUT = ROOT / "build" / "lib"


class CharacteriseError(RuntimeError):
    """A characterisation that failed; no Liberty file is written."""


def area(name, template_path=template.DEFAULT):
    data = template.read(template_path)
    sites = registry.find(name).sites
    return round(sites * data["site"]["width"] * data["site"]["height"], 6)


def cores():
    """Cores this process may run on, which taskset and CI runners can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _run_task(plan, task):
    start = time.monotonic()
    task.work(task)
    task.seconds = time.monotonic() - start
    return plan, task


def characterise(names, processes, settings_path=None, out=OUT, work=WORK, workers=None, root=ROOT):
    """Characterises the cells at the corners of the given processes and writes one
    Liberty file a corner. Returns the report."""
    settings = load(settings_path) if settings_path else load()
    corners = [ngspice.corner(process) for process in processes]
    workers = workers or cores()
    work, out = Path(work), Path(out)
    if work.exists():
        shutil.rmtree(work)

    plans = []
    for corner in corners:
        for name in names:
            plans.append(cellplans.plan(settings, name, corner, work, root=root, area=area(name)))

    start = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_task, plan, task): (plan, task) for plan in plans for task in plan.tasks}
        for future in as_completed(futures):
            plan, task = futures[future]
            try:
                future.result()
            except Exception as failure:
                failures.append(f"{plan.cell} at {plan.corner.name}, {task.name}: {failure}")
    wall = time.monotonic() - start
    if failures:
        raise CharacteriseError("characterisation failed:\n  " + "\n  ".join(sorted(failures)))

    written = []
    max_transition, max_capacitance = cellplans.library_limits(settings, names)
    for corner in corners:
        models = [cellplans.model(plan) for plan in plans if plan.corner is corner]
        library = liberty.Library(settings.library_name(corner.name), corner.vdd, corner.temp,
                                  settings.delay * 100, settings.slew_low * 100, settings.slew_high * 100,
                                  models, max_transition, max_capacitance)
        text = liberty.text(library)
        out.mkdir(parents=True, exist_ok=True)
        path = out / f"{library.name}.lib"
        partial = path.with_suffix(".lib.partial")
        partial.write_text(text)
        partial.replace(path)
        written.append(str(path))

    report = {
        "workers": workers,
        "wall_seconds": round(wall, 1),
        "libraries": written,
        "cells": {
            f"{plan.cell}/{plan.corner.name}": {
                "runs": sum(task.runs for task in plan.tasks),
                "task_seconds": round(sum(task.seconds for task in plan.tasks), 1),
                "tasks": {task.name: {"runs": task.runs, "seconds": round(task.seconds, 2)}
                          for task in plan.tasks},
                "choices": plan.choices,
                "thresholds_v": {str(key[1]): value for key, value in plan.results.items()
                                 if key[0] == "threshold"},
            } for plan in plans},
    }
    work.mkdir(parents=True, exist_ok=True)
    (work / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    return report
