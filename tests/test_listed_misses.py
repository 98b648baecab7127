# ----------------------------------------------------------------------------
# test_listed_misses.py    every expected failure has its pending row
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import listed_misses

ROOT = Path(__file__).resolve().parents[1]
TESTS = Path(__file__).resolve().parent


def collected():
    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "listed_misses",
                             "-p", "no:cacheprovider", str(TESTS)],
                            cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [
                                str(TESTS), os.environ.get("PYTHONPATH")]))})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return listed_misses.parse_listing(result.stdout)


def test_every_expected_failure_and_its_row_stand_together():
    misses = collected()
    assert misses, "no expected failure was collected"
    rows = listed_misses.pending_rows(ROOT / "signoff" / "pending")
    assert listed_misses.problems(misses, rows) == []


# ------------------------------------------------------------------ the check itself

ROWS = {"test:one": "why", "test:two": "why", "review:case1": "not a test row"}


def test_matching_failures_and_rows_pass():
    misses = [("a.py::x", True, "listed miss (test:one): why"), ("b.py::y[1]", True, "listed miss (test:two): w")]
    assert listed_misses.problems(misses, ROWS) == []
    assert listed_misses.problems(list(reversed(misses)), ROWS) == []


@pytest.mark.parametrize("miss, message", [
    (("a.py::x", False, "listed miss (test:one): why"), "must be strict"),
    (("a.py::x", True, "listed miss (test:three): why"), "has no row test:three"),
    (("a.py::x", True, "listed miss test:one: why"), "does not read"),
    (("a.py::x", True, "listed miss (test:one):"), "does not read"),
    (("a.py::x", True, ""), "does not read"),
])
def test_a_failure_just_past_the_rules_is_reported(miss, message):
    found = listed_misses.problems([miss, ("b.py::y", True, "listed miss (test:two): w")], ROWS)
    assert any(message in line for line in found), found


def test_a_row_without_its_failure_is_reported():
    found = listed_misses.problems([("a.py::x", True, "listed miss (test:one): why")], ROWS)
    assert found == ["signoff/pending row test:two names no expected failure"]


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ntest:one     why it is open\nreview:case1 shown\n")
    assert listed_misses.pending_rows(path) == {"test:one": "why it is open", "review:case1": "shown"}


@pytest.mark.parametrize("text, message", [
    ("test:one\n", "has no reason"),
    ("test:one  why\ntest:one  again\n", "given twice"),
])
def test_garbled_pending_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        listed_misses.pending_rows(path)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        listed_misses.pending_rows(tmp_path / "pending")


def test_listing_is_parsed():
    text = 'tests/a.py::x\nlisted-miss: {"nodeid": "a.py::x", "strict": true, "reason": "r"}\n3 tests collected\n'
    assert listed_misses.parse_listing(text) == [("a.py::x", True, "r")]
