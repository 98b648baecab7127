# ----------------------------------------------------------------------------
# test_results.py    results page of the sign-off runs
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
from datetime import datetime, timezone
from pathlib import Path

import pytest

from cladomo import results

CASE = Path(__file__).resolve().parent / "cases" / "results" / "small"
TYP  = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


@pytest.fixture()
def case(tmp_path):
    folder = tmp_path / "small"
    shutil.copytree(CASE, folder)
    return folder


# The runs are kept out of a build/ folder, which git ignores
def page(folder, commit="abc1234"):
    return results.build_page(folder / "runs", folder / "signoff", commit)


def run_folder(folder):
    return folder / "runs" / "small"


def table_under(text, heading):
    """Body rows of the first table after a heading, each a dict by column."""
    lines = text[text.index(heading):].splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("|"))
    body = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        body.append([cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])])
    header, rows = body[0], body[2:]
    return {row[0]: dict(zip(header, row)) for row in rows}


def spec_table(folder):
    return table_under(page(folder), ".2 Specification")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def edit_report(folder, change):
    path = run_folder(folder) / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def spec_items(report):
    return report["checks"]["spec"]["items"]


# ------------------------------------------------------------------ statuses

def test_failing_row_shows_signoff_text(case):
    row = spec_table(case)["tap_leakage"]
    assert row["status"] == "failed: 31 pA (at most 10) at slow_1p08V_125C; 2 values from 12.5 to 31, 2 outside"


def test_open_and_met_rows(case):
    table = spec_table(case)
    assert table["hold_dand2"]["status"] == "open: the hold bench is not built yet"
    assert table["hold_dand2"][TYP] == table["hold_dand2"][SLOW] == "not measured"
    assert table["tie_powerup"]["status"] == "met"


def test_stretch_status_taken_from_table(case):
    assert spec_table(case)["droop_dpos (stretch)"]["status"] == "met (stretch)"
    edit(run_folder(case) / "spec" / "table.md", "met (stretch)", "missed (stretch)")
    assert spec_table(case)["droop_dpos (stretch)"]["status"] == "missed (stretch)"


def test_row_without_about_is_printed_by_name(case):
    row = spec_table(case)["droop_dpos (stretch)"]
    assert row["about"] == ""
    assert row["limit"] == "no limit"


def test_goals(case):
    goals = table_under(page(case), ".3 Goals")
    assert goals["clINV_2.area_um2"] == {"figure": "clINV_2.area_um2", "limit": "at most 6.4512",
                                         "value": "6.4512", "status": "met"}
    assert goals["clBUF_4.area_um2"]["value"] == "not measured"
    assert goals["clBUF_4.area_um2"]["status"] == "open: clBUF_4 is not built yet"


def test_checks_and_open_items(case):
    text = page(case)
    checks = table_under(text, ".4 Checks")
    assert [(name, row["status"], row["items"]) for name, row in checks.items()] == [
        ("lock", "pass", "2"), ("spec", "fail", "3"), ("goals", "open", "2")]
    open_items = table_under(text, ".5 Open items")
    assert {name: row["reason"] for name, row in open_items.items()} == {
        "spec": "the hold bench is not built yet", "goals": "clBUF_4 is not built yet"}
    assert "tap_leakage" not in text[text.index(".5 Open items"):]


# ------------------------------------------------------------------ corners

def test_each_corner_in_its_own_column(case):
    table = spec_table(case)
    assert (table["tap_leakage"][TYP], table["tap_leakage"][SLOW]) == ("12.5", "31")
    assert (table["tie_powerup"][TYP], table["tie_powerup"][SLOW]) == ("99.777, 99.701", "99.653, 99.582")


def test_swapped_values_swap_columns(case):
    values = run_folder(case) / "spec" / "values.csv"
    edit(values, f"tap_leakage,{TYP},12.5", f"tap_leakage,{TYP},31.0")
    edit(values, f"tap_leakage,{SLOW},31.0", f"tap_leakage,{SLOW},12.5")
    table = spec_table(case)
    assert (table["tap_leakage"][TYP], table["tap_leakage"][SLOW]) == ("31", "12.5")


def test_corner_order_of_values_does_not_matter(case):
    before = page(case)
    values = run_folder(case) / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    lines.sort(key=lambda line: line.split(",")[1].startswith(TYP))
    assert lines[0].split(",")[1].startswith(SLOW)
    values.write_text("\n".join([header, *lines]) + "\n")
    assert page(case) == before


@pytest.mark.parametrize("entry, unit, words", [
    ({"max": 10}, "pA", "at most 10 pA"),
    ({"min": 95}, "% of VDD", "at least 95 % of VDD"),
    ({"min": 0.6, "max": 1.0}, "V", "0.6 to 1 V"),
    ({"max": 0.5}, "", "at most 0.5"),
    ({}, "pA", "no limit"),
])
def test_limit_words(entry, unit, words):
    assert results.limit(entry, unit) == words


# ------------------------------------------------------------------ run

def test_commit_and_date(case):
    stamp = datetime(2026, 3, 4, 5, 6, tzinfo=timezone.utc).timestamp()
    os.utime(run_folder(case) / "report.json", (stamp, stamp))
    run = table_under(page(case, commit="f136ac5"), ".1 Run")
    assert run["commit"]["value"] == "f136ac5"
    assert run["date"]["value"] == "2026-03-04 05:06 UTC"
    assert run["signoff"]["value"] == "1.6c"
    assert run["verdict"]["value"] == "FAIL"


def test_corners_listed(case):
    corners = table_under(page(case), "The corners of the run")
    assert corners[SLOW] == {"corner": SLOW, "process": "ss", "vdd (V)": "1.08", "temp (C)": "125"}


def test_include_as_list(case):
    before = page(case)
    edit(case / "signoff" / "small.toml", 'include = "signoff/small.limits.toml"',
         'include = ["signoff/small.limits.toml"]')
    assert page(case) == before


def test_folder_without_report_is_passed_over(case):
    before = page(case)
    (case / "runs" / "small.extract" / "cells").mkdir(parents=True)
    assert page(case) == before


def test_main_writes_page(case, tmp_path):
    out = tmp_path / "doc" / "results.md"
    code = results.main(["--signoff", str(case / "runs"), "--configs", str(case / "signoff"),
                         "--commit", "abc1234", "--out", str(out)])
    assert code == 0
    assert out.read_text() == page(case)


def test_main_fails_without_page(case, tmp_path, capsys):
    out = tmp_path / "results.md"
    out.write_text("stale\n")
    (run_folder(case) / "spec" / "values.csv").unlink()
    code = results.main(["--signoff", str(case / "runs"), "--configs", str(case / "signoff"),
                         "--commit", "abc1234", "--out", str(out)])
    assert code != 0
    assert "values.csv is missing" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------ errors

def drop_report(folder):
    (run_folder(folder) / "report.json").unlink()


def garble_values(old, new):
    return lambda folder: edit(run_folder(folder) / "spec" / "values.csv", old, new)


def garble_table(old, new):
    return lambda folder: edit(run_folder(folder) / "spec" / "table.md", old, new)


def rename_item(check, old, new):
    def change(report):
        next(item for item in report["checks"][check]["items"] if item["name"] == old)["name"] = new
    return lambda folder: edit_report(folder, change)


GARBLES = {
    "no report":            (drop_report, "no report.json"),
    "no config":            (lambda folder: (folder / "signoff" / "small.toml").unlink(), "small.toml is missing"),
    "no limits":            (lambda folder: (folder / "signoff" / "small.limits.toml").unlink(),
                             "small.limits.toml is missing"),
    "no table":             (lambda folder: (run_folder(folder) / "spec" / "table.md").unlink(), "table.md is missing"),
    "no values":            (lambda folder: (run_folder(folder) / "spec" / "values.csv").unlink(),
                             "values.csv is missing"),
    "json":                 (lambda folder: edit(run_folder(folder) / "report.json", "}", ""),
                             "report.json cannot be read"),
    "toml":                 (lambda folder: edit(folder / "signoff" / "small.limits.toml", "max    = 10", "max = = 10"),
                             "small.limits.toml cannot be read"),
    "values header":        (garble_values("row,where,value", "row,corner,value"), "header"),
    "values columns":       (garble_values(f"{TYP},12.5,pA,layout", f"{TYP},12.5,pA"), "line 2 has 4 columns"),
    "values number":        (garble_values("12.5", "12.5x"), "line 2 holds '12.5x'"),
    "values nan":           (garble_values("12.5", "nan"), "line 2 holds 'nan'"),
    "values row":           (garble_values("tap_leakage,", "tap_leak,"), "names the row tap_leak"),
    "values corner":        (garble_values(f"{SLOW},31.0", "fast_1p32V_m40C,31.0"), "corner 'fast_1p32V_m40C'"),
    "spec item":            (rename_item("spec", "tie_powerup", "tie_power"), "item tie_power"),
    "binding row":          (lambda folder: edit_report(folder, lambda report: spec_items(report).pop()),
                             "binding row tie_powerup has no item"),
    "goal item":            (rename_item("goals", "clINV_2.area_um2", "clINV_4.area_um2"), "item clINV_4.area_um2"),
    "goal without item":    (lambda folder: edit_report(folder, lambda report: report["checks"]["goals"]["items"].pop()),
                             "goal clBUF_4.area_um2 has no item"),
    "item text":            (lambda folder: edit_report(folder, lambda report: spec_items(report)[0].pop("text")),
                             "does not hold what signoff writes"),
    "no checks":            (lambda folder: edit_report(folder, lambda report: report.pop("checks")), "no checks section"),
    "no spec":              (lambda folder: edit_report(folder, lambda report: report["checks"].pop("spec")),
                             "no spec check"),
    "no goals":             (lambda folder: edit_report(folder, lambda report: report["checks"].pop("goals")),
                             "no goals check"),
    "partial run":          (lambda folder: edit_report(folder, lambda report: (report["checks"].pop("spec"),
                                                                                 report["not_run"].append("spec"))),
                             "left the spec check out"),
    "no verdict":           (lambda folder: edit_report(folder, lambda report: report.pop("verdict")),
                             "no verdict section"),
    "table header":         (garble_table("| Row | Limit", "| Line | Limit"), "no header"),
    "table rule":           (garble_table("|---|", "| x |"), "no rule"),
    "table line":           (garble_table("| 12.5 | 31 | missed |", "| 12.5 | missed |"), "line 3 does not parse"),
    "table row count":      (garble_table("| droop_dpos | no limit | 12.1 | % of VDD | typ_1p20V_25C | 12.1 | 14.3 | met (stretch) |\n",
                                          ""), "has 3 rows"),
    "table row text":       (garble_table("| clTAP, VDD to VSS |", "| clTAP |"), "'clTAP' where the row tap_leakage"),
    "table row escape":     (garble_table(r"LO \| with", "LO | with"), "line 5 does not parse"),
}


@pytest.mark.parametrize("garble, message", GARBLES.values(), ids=GARBLES.keys())
def test_garbled_input_fails(case, garble, message):
    garble(case)
    with pytest.raises(results.ResultsError, match=re.escape(message)):
        page(case)


def test_empty_commit_fails(case):
    with pytest.raises(results.ResultsError, match="commit is empty"):
        page(case, commit=" ")
