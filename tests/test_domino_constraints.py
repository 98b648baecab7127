# ----------------------------------------------------------------------------
# test_domino_constraints.py    late rise and minimum CK low of the characteriser
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from cladomo import libparse
from cladomo.characterise import arcs, cells, deck, liberty, search
from cladomo.characterise.settings import DEFAULT, SettingsError, load

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "lib").glob("*.lib"))
VDD = 1.2


def edited(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert old in text, old
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------ settings

def test_clock_slews_stop_at_the_limit():
    settings = load()
    assert settings.clock_slew_limit == pytest.approx(0.174e-9)
    assert settings.clock_slews("clock") == pytest.approx((0.0186e-9, 0.0966e-9, 0.174e-9))


@pytest.mark.parametrize("value, accepted", [("0.174", True), ("0.1741", False), ("0.2", False)])
def test_clock_slew_limit_must_be_a_grid_point(tmp_path, value, accepted):
    path = edited(tmp_path, "slew_limit_ns = 0.174", f"slew_limit_ns = {value}")
    if accepted:
        assert load(path).clock_slew_limit == pytest.approx(float(value) * 1e-9)
    else:
        with pytest.raises(SettingsError, match="is not a CK slew of grid clock"):
            load(path)


@pytest.mark.parametrize("old, new, message", [
    ("[clock]\nslew_limit_ns = 0.174", "[clock]\nslew_limit = 0.174", "slew_limit_ns must be a number"),
    ("first_bracket_ps = [-200.0, 600.0]", "first_bracket_ps = [600.0, -200.0]", "two rising numbers"),
    ("first_bracket_ps = [0.0, 640.0]", "first_bracket_ps = [0.0]", "two rising numbers"),
    ("output_pct       = 90.0", "output_pct       = 100.0", "must lie below 100"),
    ("within_pct       = 5.0", "within_pct       = -5.0", "must be positive"),
    ("steps            = 7\nfirst_bracket_ps = [0.0", "steps            = 0\nfirst_bracket_ps = [0.0",
     "steps must be a whole number"),
    ("[grid.late_rise]", "[grid.late_rising]", r"\[grid.late_rise\] needs slews_ns"),
])
def test_constraint_settings_refused(tmp_path, old, new, message):
    with pytest.raises(SettingsError, match=message):
        load(edited(tmp_path, old, new))


# ------------------------------------------------------------------ searching several points at once

def test_bisect_points_finds_each_limit():
    limits = [37e-12, 211e-12, -64e-12]
    found = search.bisect_points(lambda values: [value >= limit for value, limit in zip(values, limits)],
                                 [(-200e-12, 600e-12)] * 3, 7, "three points")
    for item, limit in zip(found, limits):
        low, high = item.bracket
        assert low < limit <= high == item.value
        assert high - low == pytest.approx(800e-12 / 2 ** 7)


@pytest.mark.parametrize("limit, message", [(600.001e-12, "fails at 600.0 ps, the safe end"),
                                            (-200e-12, "works at -200.0 ps, the unsafe end")])
def test_bisect_points_limit_just_past_a_bracket_end(limit, message):
    with pytest.raises(search.SearchError, match=message):
        search.bisect_points(lambda values: [value >= limit for value in values], [(-200e-12, 600e-12)], 7,
                             "one point")


def test_bisect_points_refuses_a_short_answer():
    with pytest.raises(search.SearchError, match="1 results for 2 points"):
        search.bisect_points(lambda values: [True], [(0.0, 1e-9)] * 2, 3, "two points")


# ------------------------------------------------------------------ written tables

@pytest.mark.parametrize("row", [[0.10e-9, 0.12e-9, 0.11e-9], [0.12e-9, 0.11e-9, 0.10e-9],
                                 [0.10e-9, 0.11e-9, 0.12e-9]])
def test_late_rise_row_is_written_as_its_greatest_in_any_order(row):
    timing = cells._late_rise_timing("CK", (0.0186e-9,), (0.0186e-9, 0.0966e-9, 0.174e-9), [row])
    assert timing.kind == "setup_falling"
    assert timing.tables["rise_constraint"].values == [[0.12e-9] * 3]
    assert timing.measured["rise_constraint"].values == [row]


@pytest.mark.parametrize("first, second", [([[0.10e-9, 0.13e-9]], [[0.12e-9, 0.11e-9]]),
                                           ([[0.12e-9, 0.11e-9]], [[0.10e-9, 0.13e-9]])])
def test_late_rise_takes_the_greatest_over_outputs_in_both_orders(first, second):
    plan = cells.Plan("clX", None, None, None, None, [], [], [], 0.0)
    results = {("late rise", "A", name): cells._late_rise_timing("CK", (0.0186e-9,), (0.0186e-9, 0.174e-9),
                                                                   values)
               for name, values in (("Y", first), ("Z", second))}
    merged = cells._latest_late_rise(plan, "A", results)
    assert merged.measured["rise_constraint"].values == [[0.12e-9, 0.13e-9]]
    assert merged.tables["rise_constraint"].values == [[0.13e-9, 0.13e-9]]


def test_late_rise_missing_fails():
    plan = cells.Plan("clX", type("Corner", (), {"name": "tt"})(), None, None, None, [], [], [], 0.0)
    with pytest.raises(cells.CellError, match="no late rise for A"):
        cells._latest_late_rise(plan, "A", {})


@pytest.mark.parametrize("value, accepted", [(0.0, True), (0.26e-9, True), (-1e-15, False)])
def test_min_pulse_width_low_is_written_unless_negative(value, accepted):
    pin = liberty.Pin("CK", "input", clock=True,
                      capacitance=liberty.Capacitance(1e-15, 1e-15, (1e-15, 1e-15), 1e-15, (1e-15, 1e-15)),
                      max_transition=0.174e-9, min_pulse_width_low=value)
    cell = liberty.Cell("clX", 1.0, pins=[pin], leakage=[("", 1e-12)])
    if not accepted:
        with pytest.raises(liberty.LibertyError, match="is negative"):
            liberty._cell_lines(cell)
        return
    lines = "\n".join(liberty._cell_lines(cell))
    assert "max_transition : 0.174;" in lines
    assert ("min_pulse_width_low : 0.26;" in lines) == (value > 0)


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.name)
def test_every_domino_clock_carries_the_new_constraints(path):
    library = libparse.read(path)
    cell = libparse.cell(library, "clDAND2")
    clock = libparse.pin(cell, "CK")
    assert clock.number("max_transition") == pytest.approx(0.174)
    assert 0 < clock.number("min_pulse_width_low") < 0.75
    for name in ("A", "B"):
        timing = libparse.timing(libparse.pin(cell, name), "CK", "setup_falling")
        written = libparse.table(timing, "rise_constraint")
        measured = libparse.measured(timing, "rise_constraint")
        assert written.index_2 == pytest.approx([0.0186, 0.0966, 0.174])
        for written_row, measured_row in zip(written.values, measured.values):
            assert written_row == [max(measured_row)] * len(measured_row)
            assert min(measured_row) > 0


# ------------------------------------------------------------------ CK waveform of the low phase

@pytest.mark.parametrize("low", [0.30e-9, 0.29e-9])
def test_low_phase_as_long_as_one_ramp_keeps_its_flat_bottom(low):
    ramp = 0.29e-9
    fall = 1e-9
    levels, edges, ramps = arcs.low_pulse(VDD, 0.2e-9, fall, fall + ramp / 2 + low - ramp / 2, ramp)
    assert levels == (0.0, VDD, 0.0, VDD)
    assert edges[2] >= fall + ramp
    assert ramps == (ramp, ramp, ramp)


@pytest.mark.parametrize("low", [0.28e-9, 0.1e-9, 0.0])
def test_short_low_phase_is_a_runt_with_its_low_time_kept(low):
    ramp = 0.29e-9
    fall = 1e-9
    levels, edges, ramps = arcs.low_pulse(VDD, 0.2e-9, fall, fall + low, ramp)
    turn, bottom = edges[2], levels[2]
    assert 0 < bottom < VDD
    assert bottom == pytest.approx(VDD * (1 - (turn - fall) / ramp))
    falling_half = fall + ramp / 2
    rising_half = turn + ramps[2] * (VDD / 2 - bottom) / (VDD - bottom)
    assert rising_half - falling_half == pytest.approx(low, abs=1e-18)


def test_low_phase_out_of_order_fails():
    with pytest.raises(arcs.ArcError, match="out of order"):
        arcs.low_pulse(VDD, 0.2e-9, 1e-9, 0.7e-9, 0.29e-9)


def test_runt_deck_keeps_one_ramp_an_edge():
    settings = load()
    points = [(0.174e-9, {"A": 1, "B": 0}, 0.1e-9), (0.174e-9, {"A": 0, "B": 0}, 0.4e-9)]
    job, figures_of = arcs.min_low_trial(settings, "clDAND2", ["A", "B", "CK", "Y", "VDD", "VSS"],
                                         ["A", "B", "CK"], ["Y"], VDD, "CK", ["X"], 1e-15, points, "low")
    text = deck.text(job)
    assert "meas tran node0 find v(xdut.x) at=$&ck_e3" in text
    clock = next(drive for drive in job.drives if drive.pin == "CK")
    assert clock.levels[0][2] > 0 and clock.levels[1][2] == 0
    with pytest.raises(arcs.ArcError, match="missing figure node0_1"):
        figures_of({"node0_0": 1.1})
    assert figures_of({"node0_0": 1.1, "node0_1": 1.0}) == [[1.1], [1.0]]


def test_late_rise_deck_places_the_pin_by_its_lead():
    settings = load()
    points = [(0.174e-9, 0.0186e-9, {"B": 1}, 0.15e-9), (0.6408e-9, 0.174e-9, {"B": 1}, -0.2e-9)]
    job, figures_of = arcs.late_rise_trial(settings, "clDAND2", ["A", "B", "CK", "Y", "VDD", "VSS"],
                                           ["A", "B", "CK"], ["Y"], VDD, "CK", "A", "Y", ["X"], 1e-15,
                                           points, "late")
    drives = {drive.pin: drive for drive in job.drives}
    for point, (slew, clock_slew, _, lead) in enumerate(points):
        clock_half = drives["CK"].edges[point][1] + settings.ramp(clock_slew) / 2
        pin_half = drives["A"].edges[point][0] + settings.ramp(slew) / 2
        assert clock_half - pin_half == pytest.approx(lead, abs=1e-18)
        assert drives["A"].edges[point][0] > drives["CK"].edges[point][0] + settings.ramp(clock_slew)
    deck.text(job)
    with pytest.raises(arcs.ArcError, match="missing figure node0_0"):
        figures_of({"out_0": 1.0, "out_1": 1.0})
