# ----------------------------------------------------------------------------
# test_tie_bench.py    clTIE power-up deck and its hand cross-check
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cladomo import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tie"
POWERUP_DECK = ROOT / "benches" / "tie" / "tie_powerup.sp"
RON_DECK = ROOT / "benches" / "tie" / "tie_ron.sp"
SCHEMATIC = ROOT / "cells" / "clTIE.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "clTIE.spice"
HAND_BENCH = ROOT / "benches" / "tie" / "tie_bench.py"

_spec = importlib.util.spec_from_file_location("tie_bench", HAND_BENCH)
tie_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tie_bench)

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


# hand run through make tie-bench

def hand_run(*arguments):
    return subprocess.run([sys.executable, str(HAND_BENCH), *arguments], cwd=ROOT, capture_output=True, text=True)


def test_hand_run_prints_the_figures(tmp_path):
    done = hand_run("--corner", "tt", "--netlist", str(SCHEMATIC), "--work", str(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = ngspice.parse_figures(done.stdout, FIGURES)
    assert figures["powerup_pct"] >= LIMIT_PCT
    assert done.stdout.startswith("clTIE at typ_1p20V_25C")
    assert (tmp_path / "typ_1p20V_25C" / "tie_powerup.sp").is_file()


@pytest.mark.parametrize("name", ["tt", "typ_1p20V_25C"])
def test_corner_by_name_or_process(name):
    assert tie_bench.find_corner(name) == ngspice.corner("tt")


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "nokit"], "no corner nokit in .* \\(known: typ_1p20V_25C \\(tt\\), slow_1p08V_125C \\(ss\\)\\)"),
    (["--corner", "ff"], "no corner ff in"),
    (["--netlist", "tests/cases/tie/clTIE_absent.spice"], "clTIE: netlist .* is missing"),
], ids=["unknown corner", "process without a corner", "missing netlist"])
def test_hand_run_fails(tmp_path, arguments, words):
    done = hand_run(*arguments, "--work", str(tmp_path))
    assert done.returncode == 1 and done.stdout == ""
    assert re.search(f"tie-bench: error: {words}", done.stderr), done.stderr


def test_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname = typ\n")
    with pytest.raises(ngspice.NgspiceError, match="unreadable corner"):
        tie_bench.find_corner("tt", limits)


@pytest.mark.parametrize("given, corner", [([], "typ_1p20V_25C"), (["CORNER=ss"], "ss")])
def test_make_target_passes_the_corner(given, corner):
    done = subprocess.run(["make", "-n", "-o", "extract", "tie-bench", *given], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    words = " ".join(done.stdout.replace("\\\n", " ").split())
    assert f"benches/tie/tie_bench.py --corner {corner} --netlist build/extracted/clTIE.spice" in words
