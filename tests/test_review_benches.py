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

NAMES = ["y_end_pct", "x_min_pct"]


# figure parser

def test_parser_reads_figures_and_skips_measure_lines():
    text = ("m_yend              =  1.200000e+00\n"
            "y_end_pct = 100\n"
            "x_min_pct = -7.1E-01\n")
    assert review.parse_figures(text, NAMES) == {"y_end_pct": 100.0,
                                                 "x_min_pct": -0.71}


@pytest.mark.parametrize("value", ["", "abc", "1.2.3", "nan", "inf", "12 %"])
def test_parser_refuses_garbled_figure(value):
    text = f"y_end_pct = {value}\nx_min_pct = 1\n"
    with pytest.raises(review.ReviewError):
        review.parse_figures(text, NAMES)


def test_parser_refuses_missing_figure():
    with pytest.raises(review.ReviewError, match="x_min_pct"):
        review.parse_figures("y_end_pct = 100\n", NAMES)


def test_parser_refuses_figure_printed_twice():
    text = "y_end_pct = 100\ny_end_pct = 99\nx_min_pct = 1\n"
    with pytest.raises(review.ReviewError, match="twice"):
        review.parse_figures(text, NAMES)


# ngspice error lines

@pytest.mark.parametrize("stdout, stderr", [
    ("", "Error: measure  m_yend  trig(TRIG) : out of interval\n"),
    (" meas tran m_yend find v(y) at=2n failed!\n", ""),
    ("    Simulation interrupted due to error!\n", ""),
    ("", "Error: &m_yend: no such variable.\n"),
    ("doAnalyses: TRAN:  Timestep too small\n", ""),
])
def test_error_line_fails(stdout, stderr):
    with pytest.raises(review.ReviewError):
        review.check_ngspice(stdout, stderr, 0)


def test_nonzero_exit_fails():
    with pytest.raises(review.ReviewError):
        review.check_ngspice("y_end_pct = 100\n", "", 1)


def test_warning_line_passes():
    review.check_ngspice("y_end_pct = 100\n",
                         "Warning : voltage source vck has non-increasing "
                         "PWL time points.\n", 0)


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


# schematic copy

def test_cdl_devices_become_subcircuit_calls():
    text = (".SUBCKT c A Y VDD VSS\n"
            "MN0 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1\n"
            ".ENDS c\n")
    lines = review.spice_from_cdl(text).splitlines()
    assert lines[1] == "XMN0 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1"


def test_cdl_without_devices_fails():
    with pytest.raises(review.ReviewError):
        review.spice_from_cdl(".SUBCKT c A Y\n.ENDS c\n")


# case 1 at tt

def test_case1_output_held_after_input_falls():
    run = review.run_deck(review.CASES["case1"], "tt")
    figures = run["figures"]

    assert figures["y_rise_ps"] < 150
    assert figures["y_end_pct"] >= review.FULL_PCT
    assert figures["y_min_pct"] >= review.FULL_PCT
    assert figures["x_end_pct"] <= review.DISCHARGED_PCT
    assert run["verdict"]["y_held"] == 1
