# ----------------------------------------------------------------------------
# test_tie_bench.py    clTIE power-up deck and its hand cross-check
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from cladomo import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tie"
POWERUP_DECK = ROOT / "benches" / "tie" / "tie_powerup.sp"
RON_DECK = ROOT / "benches" / "tie" / "tie_ron.sp"
SCHEMATIC = ROOT / "cells" / "clTIE.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "clTIE.spice"

FIGURES = ["powerup_pct", "hi_pct", "lo_pct"]
LIMIT_PCT = 95.0
LOAD_A = 1e-6
CROSS_TOLERANCE = 0.05


def powerup(netlist, corner, folder, deck=POWERUP_DECK):
    return ngspice.run(deck, {"clTIE": netlist}, corner, folder, FIGURES)


# clTIE and the first cross-coupled pair

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_holds_both_levels(tmp_path, corner):
    assert powerup(SCHEMATIC, corner, tmp_path).figures["powerup_pct"] >= LIMIT_PCT


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cross_coupled_pair_fails(tmp_path, corner):
    run = powerup(CASES / "clTIE_cross_coupled.cdl", corner, tmp_path)
    figures = run.figures

    assert figures["powerup_pct"] < LIMIT_PCT
    assert figures["hi_pct"] * run.corner.vdd / 100 < 1e-3
    assert figures["lo_pct"] > 99


# pick of the lower level, resistor stand-ins at tt

@pytest.mark.parametrize("netlist, hi_ohm, lo_ohm, weak", [
    ("clTIE_hi_weak.spice", 120e3, 24e3, "HI"),
    ("clTIE_lo_weak.spice", 24e3, 60e3, "LO"),
])
def test_deck_picks_the_lower_level(tmp_path, netlist, hi_ohm, lo_ohm, weak):
    load_ohm = ngspice.corner("tt").vdd / LOAD_A
    hi_pct = 100 * load_ohm / (load_ohm + hi_ohm)
    lo_pct = 100 * lo_ohm / (load_ohm + lo_ohm)
    expected = hi_pct if weak == "HI" else 100 - lo_pct
    assert expected == min(hi_pct, 100 - lo_pct)

    figures = powerup(CASES / netlist, "tt", tmp_path).figures
    assert figures["hi_pct"] == pytest.approx(hi_pct, rel=1e-4)
    assert figures["lo_pct"] == pytest.approx(lo_pct, rel=1e-4)
    assert figures["powerup_pct"] == pytest.approx(expected, rel=1e-4)


# runs that must fail

def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="powerup_pct"):
        powerup(SCHEMATIC, "tt", tmp_path, deck=CASES / "garbled_figure.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        powerup(CASES / "clTIE_absent.spice", "tt", tmp_path)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="ngspice"):
        powerup(CASES / "clTIE_unknown_device.spice", "tt", tmp_path)


# hand cross-check on the extracted netlist

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_levels_match_the_output_resistance(tmp_path, corner):
    # A missing extraction fails here through the runner, never a skip.
    resistance = ngspice.run(RON_DECK, {"clTIE": EXTRACTED}, corner, tmp_path / "ron",
                             ["hi_ron_ohm", "lo_ron_ohm"]).figures
    run = powerup(EXTRACTED, corner, tmp_path / "powerup")
    vdd = run.corner.vdd

    hi_drop = vdd * (100 - run.figures["hi_pct"]) / 100
    lo_level = vdd * run.figures["lo_pct"] / 100
    assert hi_drop == pytest.approx(LOAD_A * resistance["hi_ron_ohm"], rel=CROSS_TOLERANCE)
    assert lo_level == pytest.approx(LOAD_A * resistance["lo_ron_ohm"], rel=CROSS_TOLERANCE)
