# ----------------------------------------------------------------------------
# test_characterise_decks.py    input drives of the written characterisation decks
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from contextlib import ExitStack
from pathlib import Path
from unittest import mock

import pytest

import cladomo
from cladomo import ngspice
from cladomo.characterise import arcs, cells, deck
from cladomo.characterise.settings import load

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CELLS = ("clINV_2", "clDAND2")
BUILDERS = ("switching", "late_input", "quiet", "setup_trial", "late_rise_trial", "min_low_trial")

# Set by the planted-fault runs, which load the package of a patched copy.
UNDER_TEST = "CLADOMO_UNDER_TEST"

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
COMPOSE = re.compile(r"^compose ([a-z][a-z0-9_]*)_all values((?: \S+)+)$")
LET = re.compile(r"^let ([a-z][a-z0-9_]*) = ([a-z][a-z0-9_]*)_all(\[\$point\])?$")
PWL = re.compile(r"^alter @(v[a-z0-9_]+)\[pwl\] = \[ (.+) \]$")
LOAD = re.compile(r"^alter c[a-z0-9_]+ = [a-z0-9_]+_load$")


class DeckTextError(ValueError):
    """A deck whose input drives cannot be read back."""


# ------------------------------------------------------------------ deck reader

def _number(text, where):
    if not NUMBER.match(text):
        raise DeckTextError(f"{where}: {text!r} is not a number")
    return float(text)


def _written(value):
    return float(f"{value:.{deck.PRECISION}g}")


def read_drives(text):
    """Supply, point count and the PWL corners of every input a point."""
    lines = [line.strip() for line in text.splitlines()[1:]]
    supply, nodes, points = None, None, None
    loads, sources, vectors, lets, corners = set(), set(), {}, {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == "vvdd":
            supply = _number(words[-1], "vvdd")
        elif head == "xdut":
            nodes = words[1:-1]
        elif head == "compose":
            match = COMPOSE.match(line)
            if not match:
                raise DeckTextError(f"unparsed line: {line}")
            vectors[match[1]] = [_number(value, match[1]) for value in match[2].split()]
        elif head == "let":
            match = LET.match(line)
            if match:
                lets[match[1]] = (match[2], bool(match[3]))
        elif head == "alter":
            match = PWL.match(line)
            if match:
                corners[match[1]] = match[2].split()
            elif not LOAD.match(line):
                raise DeckTextError(f"unparsed line: {line}")
        elif head == "foreach":
            if words[1:2] != ["point"] or not all(word.isdigit() for word in words[2:]):
                raise DeckTextError(f"unparsed line: {line}")
            points = len(words) - 2
        elif head.startswith("v") and len(words) >= 4 and words[2] == "0" and "pwl(" in line:
            sources.add((head, words[1]))
        elif head.startswith("c") and len(words) == 4 and words[2] == "0":
            loads.add(words[1])

    if supply is None or nodes is None or not points:
        raise DeckTextError("no supply, no xdut line or no point loop")
    inputs = [node for node in nodes if node not in ("vdd", "0") and node not in loads]
    if not inputs:
        raise DeckTextError("no input drive")

    def resolve(token, point, where):
        if not token.startswith("$&"):
            return _number(token, where)
        name = token[2:]
        if name not in lets:
            raise DeckTextError(f"{where}: {name} is never set in the point loop")
        vector, indexed = lets[name]
        if vector not in vectors:
            raise DeckTextError(f"{where}: no compose line for {vector}")
        values = vectors[vector]
        if len(values) != points or indexed != (points > 1):
            raise DeckTextError(f"{where}: {vector} does not hold one value a point")
        return values[point]

    drives = {}
    for node in inputs:
        source = f"v{node}"
        if (source, node) not in sources or source not in corners:
            raise DeckTextError(f"{node}: no PWL source with an alter line")
        tokens = corners[source]
        if len(tokens) % 2 or len(tokens) < 4:
            raise DeckTextError(f"{node}: the PWL holds {len(tokens)} values, not time and level pairs")
        drives[node] = [[(resolve(tokens[index], point, node), resolve(tokens[index + 1], point, node))
                         for index in range(0, len(tokens), 2)]
                        for point in range(points)]
    return supply, points, drives


# ------------------------------------------------------------------ deck check

def deck_faults(text, first_edge, switching):
    """Drives that leave a rail, and in a switching arc a first edge off the settings."""
    title = text.splitlines()[0] if text else ""
    supply, _, drives = read_drives(text)
    rails = (0.0, supply)
    faults = []
    for node, shapes in drives.items():
        for point, corners in enumerate(shapes):
            where = f"{title}: input {node} at point {point}"
            if corners[0][0] != 0.0:
                faults.append(f"{where} starts at {corners[0][0]:g} s, not 0 s")
            if corners[0][1] not in rails:
                faults.append(f"{where} starts at {corners[0][1]:g} V, not at a rail")
            for index, ((_, held), (time, level)) in enumerate(zip(corners, corners[1:]), start=1):
                if level not in rails and level != held and not runt_turn(corners, index):
                    faults.append(f"{where} holds {level:g} V at {time:g} s, not a rail")

            # Compared at the writer's precision, with no other tolerance.
            if switching and _written(corners[1][0]) != _written(first_edge):
                faults.append(f"{where} has its first edge at {corners[1][0]:g} s, "
                              f"not {first_edge:g} s as the settings give")
    return faults


def runt_turn(corners, index):
    """A level off the rails is a runt pulse's turn when the drive falls into it
    and rises out of it at once, with no hold."""
    if index + 2 >= len(corners) or index < 1:
        return False
    time, level = corners[index]
    return (corners[index + 1] == (time, level) and corners[index - 1][1] > level
            and corners[index + 2][1] > level and corners[index + 2][0] > time)


def settings_first_edge(root=ROOT):
    data = tomllib.loads((root / "char" / "cladomo.toml").read_text())
    return data["simulation"]["first_edge_ns"] * 1e-9


# ------------------------------------------------------------------ written decks

def fake_figures(job, clock):
    """Figures that let every task of a plan finish without ngspice."""
    if isinstance(job, deck.OperatingPoints):
        return {name: 1e-12 for name in job.figure_names()}
    drives = {drive.pin: drive for drive in job.drives}
    figures = {}
    for point in range(job.points):
        for measure in job.measures:
            name = f"{measure.name}_{point}"
            if measure.kind == "cross":
                part = measure.level / job.vdd
                figures[name] = 1e-9 + 1e-10 * (part if measure.direction == "rise" else 1 - part)
            elif measure.name.startswith("qin"):
                figures[name] = -1e-15 if measure.name.startswith("qin1") else 1e-15
            elif measure.name == "node":
                # Safe once the pin's 50% point leads the clock's.
                pin = drives[measure.start.split("_")[0].upper()]
                clock_drive = drives[clock]
                lead = clock_drive.edges[point][0] + clock_drive.ramps[point] / 2 \
                    - pin.edges[point][0] - pin.ramps[point] / 2
                figures[name] = job.vdd if lead >= 0 else 0.0
            elif measure.kind == "at":
                # Precharged once the low phase keeps a flat bottom.
                clock_drive = drives[clock]
                edges = clock_drive.edges[point]
                figures[name] = job.vdd if edges[2] - edges[1] >= 2 * clock_drive.ramp(point, 1) else 0.0
            elif job.title.split(", trial")[0].endswith(tuple(f"late rise of {pin}" for pin in drives)):
                # The pin rises in time when it leads the CK fall.
                pin = drives[measure.start.split("_")[0].upper()]
                clock_drive = drives[clock]
                lead = clock_drive.edges[point][1] + clock_drive.ramp(point, 1) / 2 \
                    - pin.edges[point][0] - pin.ramp(point, 0) / 2
                high = measure.name == "out"
                figures[name] = job.vdd if (lead >= 0) == high else 0.0
            else:
                figures[name] = 0.0
    return figures


def write_decks(name, folder):
    """Runs every task of the cell's plan at tt with deck writing in place of ngspice."""
    settings = load()
    clock = settings.cells[name].clock
    built = []

    def recorder(builder, kind):
        def build(*args, **kwargs):
            job, figures_of = builder(*args, **kwargs)
            built.append((job, kind))
            return job, figures_of
        return build

    written = []

    def run(task, job, label):
        if not isinstance(job, deck.OperatingPoints):
            path = folder / f"{label}.sp"
            path.write_text(deck.text(job))
            written.append((path, next((kind for made, kind in built if made is job), "unknown")))
        return fake_figures(job, clock)

    folder.mkdir(parents=True, exist_ok=True)
    plan = cells.plan(settings, name, ngspice.corner("tt"), folder, root=ROOT)
    plan.run = run
    plan.run_threshold = lambda task, output, node, clock: plan.corner.vdd / 2
    with ExitStack() as stack:
        for builder in BUILDERS:
            stack.enter_context(mock.patch.object(arcs, builder, recorder(getattr(arcs, builder), builder)))
        for task in plan.tasks:
            task.work(task)
    return written


def test_written_decks_hold_rails_and_the_first_edge(tmp_path):
    if os.environ.get(UNDER_TEST):
        assert Path(cladomo.__file__).resolve().is_relative_to(Path(os.environ[UNDER_TEST]).resolve())
    first_edge = settings_first_edge()
    faults = []
    for name in CELLS:
        written = write_decks(name, tmp_path / name)
        kinds = [kind for _, kind in written]
        assert "unknown" not in kinds and kinds.count("switching") >= 1, (name, kinds)
        for path, kind in written:
            faults += deck_faults(path.read_text(), first_edge, kind == "switching")
    assert not faults, f"{len(faults)} drive faults, the first:\n" + "\n".join(faults[:8])


# ------------------------------------------------------------------ the check's own cases

VDD = 1.2
FIRST = settings_first_edge()


def hand_job(levels=(0.0, VDD, 0.0), first=FIRST):
    """A clINV_2 switching deck of two points, A driven, B held low."""
    drives = [deck.Drive("A", [levels, (0.0, VDD, 0.0)], [(first, 2e-9), (FIRST, 2e-9)], [5e-11, 1e-10]),
              deck.Drive("B", [(0.0, 0.0, 0.0)] * 2, [(FIRST, 2e-9)] * 2, [5e-11, 1e-10])]
    job = deck.Job("clTEST A to Y", "clTEST", ["A", "B", "Y", "VDD", "VSS"], VDD, drives,
                   {"Y": [1e-15, 1e-15]}, [4e-9, 4e-9], [1e-12, 1e-12], {},
                   [deck.Measure("q1", "integ", "i(vvdd)", "a_e1", "tstop")])
    return deck.text(job)


def test_drives_at_the_rails_pass():
    assert deck_faults(hand_job(), FIRST, True) == []
    assert deck_faults(hand_job(levels=(VDD, 0.0, VDD)), FIRST, True) == []


@pytest.mark.parametrize("levels, words", [
    ((0.001, VDD, 0.0), "starts at 0.001 V, not at a rail"),
    ((-0.001, VDD, 0.0), "starts at -0.001 V, not at a rail"),
    ((0.0, VDD - 0.001, 0.0), "holds 1.199 V at"),
    ((VDD, 0.0, 0.001), "holds 0.001 V at"),
])
def test_drive_just_off_a_rail_fails(levels, words):
    faults = deck_faults(hand_job(levels=levels), FIRST, True)
    assert len(faults) == 1 and "input a at point 0" in faults[0] and words in faults[0], faults


def runt_job(levels, edges, ramps):
    """A deck of one point whose CK makes the given edges, A and B held low."""
    drives = [deck.Drive("CK", [levels], [edges], [ramps]),
              deck.Drive("A", [(0.0, 0.0)], [(FIRST,)], [5e-11]),
              deck.Drive("B", [(0.0, 0.0)], [(FIRST,)], [5e-11])]
    job = deck.Job("clTEST CK low", "clTEST", ["A", "B", "CK", "Y", "VDD", "VSS"], VDD, drives,
                   {"Y": [1e-15]}, [4e-9], [1e-12], {}, [deck.Measure("q1", "integ", "i(vvdd)", "ck_e1", "tstop")])
    return deck.text(job)


def test_runt_turn_off_the_rails_passes():
    levels, edges, ramps = arcs.low_pulse(VDD, FIRST, 1e-9, 1.05e-9, 0.29e-9)
    assert 0 < levels[2] < VDD
    assert deck_faults(runt_job(levels, edges, ramps), FIRST, False) == []


@pytest.mark.parametrize("levels, edges, ramps, words", [
    ((0.0, VDD, 0.3, VDD), (FIRST, 1e-9, 1.4e-9), (1e-10, 1e-10, 1e-10), "holds 0.3 V at"),
    ((0.0, 0.6, VDD, 0.0), (FIRST, 1e-9, 1.4e-9), (1e-10, 1e-10, 1e-10), "holds 0.6 V at"),
])
def test_level_off_the_rails_that_is_no_runt_turn_fails(levels, edges, ramps, words):
    faults = deck_faults(runt_job(levels, edges, ramps), FIRST, False)
    assert len(faults) == 1 and words in faults[0], faults


@pytest.mark.parametrize("shift", [1e-12, -1e-12])
def test_first_edge_one_picosecond_off_fails(shift):
    text = hand_job(first=FIRST + shift)
    faults = deck_faults(text, FIRST, True)
    assert len(faults) == 1 and "input a at point 0 has its first edge at" in faults[0], faults
    assert deck_faults(text, FIRST, False) == []


@pytest.mark.parametrize("old, new, words", [
    ("compose a_l0_all values 0 0\n", "", "no compose line for a_l0"),
    ("compose a_e1_all values 2e-10", "compose a_e1_all values 2e-10x", "not a number"),
    ("  let a_l1 = a_l1_all[$point]\n", "", "a_l1 is never set"),
    ("alter @va[pwl] = [ 0 $&a_l0", "alter @va[pwl] = [ 0 $&a_l0 0", "pairs"),
    ("alter @va[pwl] = [", "alter @va[pwl] [", "unparsed line"),
    ("va a 0 pwl(0 0 1 0)\n", "", "no PWL source"),
    ("  alter @vb[pwl]", "  * alter @vb[pwl]", "no PWL source with an alter line"),
    ("foreach point 0 1", "foreach point 0 one", "unparsed line"),
    ("vvdd vdd 0 1.2", "vsupply vdd 0 1.2", "no supply"),
])
def test_garbled_deck_fails(old, new, words):
    text = hand_job()
    assert old in text
    with pytest.raises(DeckTextError, match=re.escape(words)):
        deck_faults(text.replace(old, new, 1), FIRST, True)


# ------------------------------------------------------------------ planted characteriser faults

def patched_copy(tmp_path, patch):
    copy = tmp_path / "project"
    for folder in ("cladomo", "char", "template"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for path in ["pyproject.toml", "signoff/cladomo.limits.toml", "tests/test_characterise_decks.py"] + \
            [f"build/extracted/{name}.spice" for name in CELLS]:
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, copy / path)
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return copy


def check_copy(copy):
    env = dict(os.environ, PYTHONPATH=str(copy), **{UNDER_TEST: str(copy)})
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_characterise_decks.py::test_written_decks_hold_rails_and_the_first_edge"],
                          cwd=copy, env=env, capture_output=True, text=True, timeout=300)


def test_clean_copy_passes_the_deck_check(tmp_path):
    done = check_copy(patched_copy(tmp_path, None))
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch, words", [
    ("input_start_10mv.patch", "starts at 0.01 V, not at a rail"),
    ("first_edge_late.patch", "has its first edge at 4e-10 s, not 2e-10 s"),
])
def test_planted_characteriser_fault_is_caught(tmp_path, patch, words):
    done = check_copy(patched_copy(tmp_path, patch))
    assert done.returncode == 1 and words in done.stdout, done.stdout + done.stderr
