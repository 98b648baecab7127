# ----------------------------------------------------------------------------
# listed_misses.py    strict expected failures against signoff/pending
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

REASON = re.compile(r"^listed miss \((test:[A-Za-z0-9_.-]+)\): \S.*$")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
PREFIX = "test:"
MARK = "listed-miss: "


def pending_rows(path):
    """Keys and reasons of a pending file; a row without a reason is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: row {line.strip()!r} has no reason")
        key = match.group(1)
        if key in rows:
            raise ValueError(f"{path}:{number}: key {key} is given twice")
        rows[key] = match.group(2)
    return rows


def problems(misses, rows):
    """Each strict expected failure needs a test: row, and each test: row a failure."""
    found = []
    named = set()
    for nodeid, strict, reason in misses:
        match = REASON.match(reason or "")
        if not strict:
            found.append(f"{nodeid}: an expected failure must be strict")
        if not match:
            found.append(f"{nodeid}: reason {reason!r} does not read 'listed miss (test:KEY): why'")
            continue
        named.add(match.group(1))
        if match.group(1) not in rows:
            found.append(f"{nodeid}: signoff/pending has no row {match.group(1)}")
    for key in sorted(rows):
        if key.startswith(PREFIX) and key not in named:
            found.append(f"signoff/pending row {key} names no expected failure")
    return found


def parse_listing(text):
    """The lines that the plugin below prints during collection."""
    misses = []
    for line in text.splitlines():
        if line.startswith(MARK):
            record = json.loads(line[len(MARK):])
            misses.append((record["nodeid"], record["strict"], record["reason"]))
    return misses


# ------------------------------------------------------------------ plugin

def pytest_collection_modifyitems(session, config, items):
    for item in items:
        marker = item.get_closest_marker("xfail")
        if marker is None:
            continue
        record = {"nodeid": item.nodeid, "strict": bool(marker.kwargs.get("strict", False)),
                  "reason": marker.kwargs.get("reason", "")}
        print(MARK + json.dumps(record))
