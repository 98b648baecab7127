# ----------------------------------------------------------------------------
# results.py    results page of the sign-off runs
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SIZES         = ("area_um2", "width_um", "height_um")
BOUNDING_BOX  = "the bounding box of "


class ResultsError(Exception):
    """A report, table or configuration that the page cannot be written from."""


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------ configuration

def read(path, parse):
    try:
        return parse(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    except (OSError, ValueError, csv.Error) as error:
        raise ResultsError(f"{path} cannot be read: {error}") from None


def load_config(path, root, parents=()):
    """Corners, spec rows and goals of a configuration with its includes, limits files first."""
    if path.resolve() in parents:
        raise ResultsError(f"{path} includes itself")
    data = read(path, tomllib.loads)
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise ResultsError(f"{path}: include must be a path or a list of paths")
    parts = [load_config(root / os.path.expandvars(name), root, (*parents, path.resolve())) for name in include]
    parts.sort(key=lambda part: not part["locked"])
    own = {key: data.get(key, []) for key in ("corner", "spec", "goal")}
    for key, entries in own.items():
        if not isinstance(entries, list) or not all(isinstance(entry, dict) and entry for entry in entries):
            raise ResultsError(f"{path}: {key} must be an array of tables")
    whole = {"corner": [], "spec": [], "goal": [], "locked": path.name.endswith(".limits.toml")}

    # Merge, corners by name
    for part in parts + [own]:
        whole["locked"] |= part.get("locked", False)
        whole["spec"] += part["spec"]
        whole["goal"] += part["goal"]
        for corner in part["corner"]:
            earlier = next((entry for entry in whole["corner"] if entry.get("name") == corner.get("name")), None)
            if earlier is None:
                whole["corner"].append(dict(corner))
            else:
                earlier.update({key: value for key, value in corner.items() if key not in earlier})

    for kind, key in (("corner", "name"), ("spec", "name"), ("goal", "figure")):
        for entry in whole[kind]:
            if not isinstance(entry.get(key), str):
                raise ResultsError(f"{path}: a [[{kind}]] has no {key}")
            if not all(is_number(entry[bound]) for bound in ("min", "max") if bound in entry):
                raise ResultsError(f"{path}: a bound of {entry[key]} is not a number")
    return whole


def limit(entry, unit=""):
    low, high = entry.get("min"), entry.get("max")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:.7g} to {high:.7g}{unit}"
    if low is not None:
        return f"at least {low:.7g}{unit}"
    if high is not None:
        return f"at most {high:.7g}{unit}"
    return "no limit"


# ------------------------------------------------------------------ signoff outputs

def read_report(path):
    report = read(path, json.loads)
    if not isinstance(report, dict):
        raise ResultsError(f"{path} does not hold a report")
    for key in ("version", "verdict", "figures", "checks"):
        if key not in report:
            raise ResultsError(f"{path} has no {key} section")
    if not isinstance(report["checks"], dict):
        raise ResultsError(f"{path} has no checks section")
    for key in ("spec", "goals"):
        if key in report.get("not_run", []):
            raise ResultsError(f"{path} is of a run that left the {key} check out (verdict {report['verdict']})")
        if key not in report["checks"]:
            raise ResultsError(f"{path} has no {key} check in its checks section")
    return report


def table_cells(line):
    line = line.strip()
    if len(line) < 2 or not line.startswith("|") or not line.endswith("|"):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """The rows of signoff's spec/table.md, each a dict by column."""
    lines = [line for line in read(path, str.splitlines) if line.strip()]
    header = table_cells(lines[0]) if lines else None
    if not header or "Row" not in header or "Status" not in header:
        raise ResultsError(f"{path} has no header with Row and Status")
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise ResultsError(f"{path} has no rule under its header")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(header):
            raise ResultsError(f"{path} line {number} does not parse: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path, rows, corners):
    """Values of spec/values.csv, a list for each (row, corner) in the file's order."""
    values = {}
    lines = read(path, lambda text: list(csv.reader(io.StringIO(text, newline=""))))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")

    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ResultsError(f"{path} line {number} has {len(line)} columns, not {len(VALUES_HEADER)}")
        name, where, text = line[:3]
        if name not in rows:
            raise ResultsError(f"{path} line {number} names the row {name}, which no [[spec]] holds")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResultsError(f"{path} line {number} holds {text!r} where a number belongs")

        # A size row has one value from the drawing, which holds at every corner
        if where.startswith(BOUNDING_BOX) and rows[name]["figure"].endswith(SIZES):
            places = corners
        else:
            places = [re.split(r"[ ,]", where, maxsplit=1)[0]]
            if places[0] not in corners:
                raise ResultsError(f"{path} line {number} names the corner {places[0]!r}, which is not configured")
        for corner in places:
            values.setdefault((name, corner), []).append(value)
    return values


def item_status(item):
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return f"open: {item['pending']}"
    return f"failed: {item['text']}"


def items_of(report, check, names, kind):
    """The check's items by name, where each belongs to a configured entry or is signoff's own."""
    found = {}
    for item in report["checks"][check]["items"]:
        name = item["name"]
        base = name.rsplit("/", 1)[0] if name.endswith(("/schematic", "/min", "/max")) else name
        if base not in names and name not in ("run", "corners") and not name.startswith("pending/"):
            raise ResultsError(f"the {check} check has the item {name}, which no {kind} holds")
        found.setdefault(base, []).append(item)
    return found


# ------------------------------------------------------------------ page

def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]


def spec_rows(name, config, report, folder, corners):
    rows = {row["name"]: row for row in config["spec"]}
    printed = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv", rows, corners)
    items = items_of(report, "spec", rows, "[[spec]] row")
    if len(printed) != len(config["spec"]):
        raise ResultsError(f"{name}: spec/table.md has {len(printed)} rows and the configuration {len(config['spec'])}")

    lines = []
    for row, line in zip(config["spec"], printed):
        if line["Row"] != (row.get("about") or row["name"]):
            raise ResultsError(f"{name}: spec/table.md prints {line['Row']!r} where the row {row['name']} stands")
        if row.get("stretch"):
            status = line["Status"]
        else:
            own = [item for item in items.get(row["name"], []) if item["name"] == row["name"]]
            if not own:
                raise ResultsError(f"{name}: the binding row {row['name']} has no item in the spec check")
            status = item_status(own[0])
        figures = [", ".join(f"{value:.5g}" for value in values.get((row["name"], corner), [])) or "not measured"
                   for corner in corners]
        lines.append([row["name"] + " (stretch)" * bool(row.get("stretch")), row.get("about", ""),
                      limit(row, row.get("unit", "")), *figures, status])
    return lines


def goal_rows(config, report):
    items = items_of(report, "goals", {goal["figure"] for goal in config["goal"]}, "[[goal]]")
    lines = []
    for goal in config["goal"]:
        figure = goal["figure"]
        value = report["figures"].get(figure)
        own = items.get(figure, [])
        if own:
            status = next((item_status(item) for item in own if item["status"] != "pass"), "met")
        elif "min" in goal or "max" in goal:
            raise ResultsError(f"the goal {figure} has no item in the goals check")
        else:
            status = "no bound"
        lines.append([figure, limit(goal), f"{value:.5g}" if is_number(value) else "not measured", status])
    return lines


def section(number, name, path, config, report, folder, commit):
    corners = [corner["name"] for corner in config["corner"]]
    date = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc)
    lines = [f"## {number}. {name}", "", f"### {number}.1 Run", "", "The run is identified below.", ""]
    lines += table(("item", "value"), [("configuration", path), ("signoff", report["version"]), ("commit", commit),
                                       ("date", date.strftime("%Y-%m-%d %H:%M UTC")), ("verdict", report["verdict"])])
    lines += ["", "The corners of the run are listed below.", ""]
    lines += table(("corner", "process", "vdd (V)", "temp (C)"),
                   [(corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')}", f"{corner.get('temp', '')}")
                    for corner in config["corner"]])
    if report.get("not_run"):
        lines += ["", "These checks were left out of the run: " + ", ".join(report["not_run"]) + "."]

    lines += ["", f"### {number}.2 Specification", "",
              "Each row of the specification is listed below with its figures at every corner. "
              "A stretch row is printed by signoff but gates nothing.", ""]
    lines += table(("row", "about", "limit", *corners, "status"), spec_rows(name, config, report, folder, corners))

    lines += ["", f"### {number}.3 Goals", ""]
    goals = goal_rows(config, report)
    if goals:
        lines += ["The goals of the configuration are listed below.", ""]
        lines += table(("figure", "limit", "value", "status"), goals)
    else:
        lines += ["The configuration sets no goals."]

    lines += ["", f"### {number}.4 Checks", "", "Each check of the run is listed below with its status and items.", ""]
    lines += table(("check", "status", "items"),
                   [(check, result["status"], len(result["items"])) for check, result in report["checks"].items()])

    lines += ["", f"### {number}.5 Open items", ""]
    open_items = [(check, item["name"], item["pending"]) for check, result in report["checks"].items()
                  for item in result["items"] if item["status"] != "pass" and "pending" in item]
    if open_items:
        lines += ["The items below fail and stand on the pending list with the reason given.", ""]
        lines += table(("check", "item", "reason"), open_items)
    else:
        lines += ["No item is open."]
    return lines + [""]


def build_page(signoff, configs, commit):
    if not commit.strip():
        raise ResultsError("the commit is empty; give the commit that the run was made on")
    folders = sorted(folder for folder in Path(signoff).glob("*") if (folder / "report.json").is_file())
    if not folders:
        raise ResultsError(f"there is no report.json in any folder of {signoff}")

    lines = ["<!-- Generated by python3 -m cladomo.results from the sign-off reports; do not edit. -->",
             "# Cladomo sign-off results", "",
             f"The results below were read from the reports that signoff left in {signoff}. "
             "Every status is that of signoff.", ""]
    for number, folder in enumerate(folders, 1):
        path = Path(configs) / f"{folder.name}.toml"
        config = load_config(path, Path(configs).parent)
        report = read_report(folder / "report.json")
        try:
            lines += section(number, folder.name, path, config, report, folder, commit.strip())
        except (KeyError, TypeError, AttributeError) as error:
            raise ResultsError(f"{folder / 'report.json'} does not hold what signoff writes ({error!r})") from None
    return "\n".join(lines)


# ------------------------------------------------------------------ command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.results",
                                     description="Markdown results page of the sign-off runs.")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the runs, one NAME/ each")
    parser.add_argument("--configs", default="signoff", help="folder of NAME.toml")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="build/doc/results.md")
    args = parser.parse_args(argv)

    # A stale page is removed first, so that a failed run leaves no page behind
    output = Path(args.out)
    output.unlink(missing_ok=True)
    try:
        text = build_page(args.signoff, args.configs, args.commit)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
