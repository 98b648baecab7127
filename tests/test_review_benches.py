# ----------------------------------------------------------------------------
# test_review_benches.py    review deck runner and its picks
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "review" / "run_review.py"
spec = importlib.util.spec_from_file_location("run_review", RUNNER)
review = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review)


# scan picks

def case3_figures(x_pct):
    figures = {}
    for low in review.LOW_PS:
        figures[f"x_pct_t{low}"] = x_pct.get(low, 100.0)
        figures[f"x_on_pct_t{low}"] = 110.0
        figures[f"y_min_pct_t{low}"] = 0.0
        figures[f"y_next_pct_t{low}"] = 0.0
    return figures


def test_precharge_just_short_of_limit():
    short = {low: 50.0 for low in review.LOW_PS if low < 60}
    verdict = review.case3_verdict(case3_figures({**short, 60: 94.99}))
    assert verdict["min_low_ps"] == 70
    verdict = review.case3_verdict(case3_figures({**short, 60: 95.0}))
    assert verdict["min_low_ps"] == 60


def test_shortest_settled_skips_a_dip_in_both_orders():
    rising = {40: True, 50: False, 60: True, 70: True}
    falling = dict(reversed(list(rising.items())))
    assert review.shortest_settled(rising) == 60
    assert review.shortest_settled(falling) == 60
    assert review.shortest_settled({40: False, 50: True, 60: True}) == 50
    assert review.shortest_settled({60: True, 50: True, 40: False}) == 50


def test_shortest_settled_fails_when_the_longest_fails():
    with pytest.raises(review.ReviewError):
        review.shortest_settled({40: True, 50: False})
    with pytest.raises(review.ReviewError):
        review.shortest_settled({})


def case4_figures(points):
    figures = {}
    for lead in review.LEAD_PS:
        y_max, x_min = points.get(lead, (100.0, 0.0))
        figures[f"y_max_pct_l{lead}"] = y_max
        figures[f"x_min_pct_l{lead}"] = x_min
        figures[f"y_peak_pct_l{lead}"] = y_max
    return figures


@pytest.mark.parametrize("point, expected", [
    ((89.99, 0.0), 260),
    ((90.0, 0.0), 250),
    ((100.0, 10.01), 260),
    ((100.0, 10.0), 250),
])
def test_late_rise_limits(point, expected):
    early = {lead: (0.0, 100.0) for lead in review.LEAD_PS if lead < 250}
    verdict = review.case4_verdict(case4_figures({**early, 250: point}))
    assert verdict["min_lead_ps"] == expected


# case 1 at tt

def test_case1_output_held_after_input_falls():
    run = review.run_deck(review.CASES["case1"], "tt")
    figures = run["figures"]

    assert figures["y_rise_ps"] < 150
    assert figures["y_end_pct"] >= review.FULL_PCT
    assert figures["y_min_pct"] >= review.FULL_PCT
    assert figures["x_end_pct"] <= review.DISCHARGED_PCT
    assert run["verdict"]["y_held"] == 1
