# ----------------------------------------------------------------------------
# test_step_bound.py    transient step bounded by the output edge
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from cladomo import ngspice
from cladomo.characterise import arcs, cells, deck
from cladomo.characterise.settings import DEFAULT, SettingsError, load, ports

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "clDAND2.spice"
LINE = "steps_per_edge = 40\n"


# ------------------------------------------------------------------ settings

def test_steps_per_edge_is_read():
    assert load().steps_per_edge == 40


@pytest.mark.parametrize("new", ["", "steps_per_edge = 0\n", "steps_per_edge = 2.5\n",
                                 "steps_per_edge = true\n", 'steps_per_edge = "40"\n'])
def test_steps_per_edge_refused(tmp_path, new):
    text = DEFAULT.read_text()
    assert text.count(LINE) == 1
    path = tmp_path / "cladomo.toml"
    path.write_text(text.replace(LINE, new))
    with pytest.raises(SettingsError, match="steps_per_edge"):
        load(path)


# ------------------------------------------------------------------ longest step

def test_step_without_an_edge_is_unchanged():
    settings = load()
    assert settings.step(100e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert settings.step(100e-12, None) == settings.step(100e-12)
    assert settings.step(1e-9) == pytest.approx(10e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge, expected", [(24e-12, 1e-12), (180e-12, 5e-12)])
def test_step_takes_the_shorter_bound(edge, expected):
    # A 100 ps ramp alone gives 5 ps, a 24 ps edge 1 ps and a 180 ps edge 7.5 ps.
    assert load().step(100e-12, edge) == pytest.approx(expected, rel=1e-9, abs=0)


def test_longest_step_caps_a_slow_ramp_and_edge():
    assert load().step(1e-9, 0.6e-9) == pytest.approx(10e-12, rel=1e-9, abs=0)


# ------------------------------------------------------------------ timing job run twice

class Plan:
    def __init__(self, figures):
        self.settings = load()
        self.figures = figures
        self.labels = []

    def run(self, task, job, label):
        self.labels.append(label)
        return self.figures[len(self.labels) - 1]


def edge(delay, slew):
    return arcs.Edge(delay, slew, 0.0, 0.0)


def builder(steps, built):
    """A build whose points index steps and the canned results. Every call is
    kept in built."""
    def build(points, bounds):
        built.append((points, bounds))
        job = SimpleNamespace(longest_steps=[steps[point] for point in points])
        return job, lambda figures: [figures[point] for point in points]
    return build


def test_no_point_runs_again():
    built = []
    first = {0: edge(1e-10, 60e-12), 1: edge(1e-10, 300e-12)}
    plan = Plan([first])
    results = cells._timed(plan, None, builder([1.55e-12, 10e-12], built), [0, 1], "ck_table")
    assert plan.labels == ["ck_table"]
    assert built == [([0, 1], None)]
    assert results == [first[0], first[1]]


def test_short_edges_run_again_at_their_own_points():
    # Input steps of 1.55, 10, 10 and 10 ps; output edges of 50 and 300 ps
    # keep them, edges of 20 and 100 ps ask for 0.83 and 4.2 ps.
    built = []
    first = {0: edge(1e-10, 50e-12), 1: edge(2e-10, 20e-12), 2: edge(3e-10, 300e-12), 3: edge(4e-10, 100e-12)}
    second = {1: edge(2.5e-10, 18e-12), 3: edge(4.5e-10, 95e-12)}
    plan = Plan([first, second])
    results = cells._timed(plan, None, builder([1.55e-12, 10e-12, 10e-12, 10e-12], built), [0, 1, 2, 3], "a_y")
    assert plan.labels == ["a_y", "a_y_edges"]
    assert built[1] == ([1, 3], [20e-12, 100e-12])
    assert results == [first[0], second[1], first[2], second[3]]


@pytest.mark.parametrize("order", [1, -1])
def test_shorter_edge_of_a_pair_bounds_the_step(order):
    built = []
    first = {0: (edge(1e-10, 300e-12), edge(1e-10, 20e-12))[::order]}
    second = {0: (edge(2e-10, 300e-12), edge(2e-10, 18e-12))[::order]}
    plan = Plan([first, second])
    results = cells._timed(plan, None, builder([10e-12], built), [0], "ck_y")
    assert built[1] == ([0], [20e-12])
    assert results == [second[0]]


# ------------------------------------------------------------------ step independence in ngspice

def ck_arc(settings, folder, bounds):
    """Rise and fall of Y on CK at 174 ps and 1 fF with A and B high."""
    found = ports(NETLIST, "clDAND2")
    inputs = [port for port in found if port not in ("Y", "VDD", "VSS")]
    corner = ngspice.corner("tt")
    job, figures_of = arcs.switching(settings, "clDAND2", found, inputs, ["Y"], corner.vdd, "CK", "Y", True, True,
                                     [(0.174e-9, 1e-15, {"A": 1, "B": 1})], "clDAND2 CK to Y", bounds=bounds)
    return figures_of(deck.run(job, NETLIST, corner, folder))[0]


def test_bounded_step_leaves_no_step_error(tmp_path):
    settings = load()
    coarse = ck_arc(settings, tmp_path / "coarse", None)
    slew = min(figure.slew for figure in coarse)
    assert settings.step(settings.ramp(slew), slew) < settings.step(settings.ramp(0.174e-9))
    bounded = ck_arc(settings, tmp_path / "bounded", [slew])
    finer = ck_arc(dataclasses.replace(settings, steps_per_edge=80), tmp_path / "finer", [slew])

    for first, second in zip(bounded, finer):
        assert abs(first.slew - second.slew) < 0.1e-12
        assert abs(first.delay - second.delay) < 0.1e-12

    # The rise reads about 26.0 ps unbounded against 23.6 ps bounded.
    assert coarse[0].slew - bounded[0].slew > 1e-12
