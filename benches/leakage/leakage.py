#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leakage.py    VDD to VSS leakage of a cell without logic
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# signoff starts the command from the project's root as a script, so the
# package is found through the root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cladomo import ngspice  # noqa: E402

FIGURE = "leak_pa"
DECK = "leakage.sp"
LOG = "stdout.txt"
SUPPLY = "VDD"
GROUND = "VSS"
SUPPLY_TOLERANCE_V = 1e-6

# Resistors that signoff's extraction adds, by name: each ties a net that is
# no port to node 0, and any other value means the extraction has changed.
SUBSTRATE_RESISTORS = [
    (re.compile(r"^rfloat\d+$", re.IGNORECASE), 1e15),
    (re.compile(r"^rsubstrate$", re.IGNORECASE), 1e-3),
]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?$",
                   re.IGNORECASE)

JUNCTION_NOTE = ("note: the kit has no model of the NWell junction, so the figure "
                 "covers only MOS and resistive paths from VDD to VSS")


class LeakageError(Exception):
    """The run could not be set up, ngspice failed, or a figure is unusable."""


@dataclass
class Element:
    number: int
    text: str
    tokens: list

    @property
    def name(self):
        return self.tokens[0]

    def where(self, path):
        return f"{path}:{self.number}: {self.text}"


@dataclass
class Account:
    cell: str
    ports: list
    capacitors: int = 0
    substrate_resistors: int = 0
    problems: list = field(default_factory=list)


# ------------------------------------------------------------------ netlist account

def spice_value(text):
    match = VALUE.match(text)
    if not match:
        return None
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return number if math.isfinite(number) else None


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                joined.append([number, stripped])
            else:
                joined[-1][1] += " " + stripped[1:].strip()
            continue
        joined.append([number, stripped])
    return [Element(number, line, line.split()) for number, line in joined]


def substrate_resistor(element, ports):
    if len(element.tokens) != 4:
        return False
    _, first, second, value = element.tokens
    nets = {first.lower(), second.lower()}
    if "0" not in nets or len(nets) != 2:
        return False
    other = (nets - {"0"}).pop()
    if other in ports:
        return False
    for pattern, expected in SUBSTRATE_RESISTORS:
        if pattern.match(element.name):
            found = spice_value(value)
            return found is not None and math.isclose(found, expected, rel_tol=1e-9)
    return False


def device_kind(element):
    letter = element.name[0].lower()
    if letter == "m":
        return "MOS transistor"
    if letter == "d":
        return "diode"
    if letter == "x":
        names = [token for token in element.tokens[1:] if "=" not in token]
        model = names[-1].lower() if names else "no model"
        if "mos" in model:
            return f"MOS transistor ({model})"
        if "dio" in model or "dant" in model:
            return f"diode ({model})"
        return f"subcircuit instance ({model})"
    return "unknown element"


def subcircuits(path):
    """The netlist's subcircuits by lower-case name, and the lines outside them."""
    found = {}
    inside = None
    stray = []
    elements = logical_lines(path.read_text(errors="replace"))
    for element in elements:
        keyword = element.tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None or len(element.tokens) < 2:
                stray.append(f"{element.where(path)}  (unexpected .subckt line)")
                continue
            inside = element.tokens[1]
            found[inside.lower()] = (inside, element.tokens[2:], [])
        elif keyword == ".ends":
            if inside is None:
                stray.append(f"{element.where(path)}  (.ends outside a subcircuit)")
            inside = None
        elif keyword == ".end":
            continue
        elif keyword.startswith("."):
            stray.append(f"{element.where(path)}  (control line in a cell netlist)")
        elif inside is None:
            stray.append(f"{element.where(path)}  (element outside a subcircuit)")
        else:
            found[inside.lower()][2].append(element)
    if inside is not None:
        stray.append(f"{path}: subcircuit {inside} has no .ends")
    return found, stray


def account_cell(path, name, ports, members):
    result = Account(name, ports)
    if sorted(port.upper() for port in ports) != sorted([SUPPLY, GROUND]):
        result.problems.append(f"{path}: {name} has ports {' '.join(ports)}, "
                               f"not exactly {SUPPLY} and {GROUND}")
    if not members:
        result.problems.append(f"{path}: {name} holds no element, so the extraction "
                               "is suspect")

    port_nets = {port.lower() for port in ports}
    for element in members:
        letter = element.name[0].lower()
        if letter == "c":
            if len(element.tokens) == 4 and spice_value(element.tokens[3]) is not None:
                result.capacitors += 1
            else:
                result.problems.append(f"{element.where(path)}  (capacitor not read)")
        elif letter == "r":
            if substrate_resistor(element, port_nets):
                result.substrate_resistors += 1
            elif {token.lower() for token in element.tokens[1:3]} <= port_nets | {"0"}:
                result.problems.append(f"{element.where(path)}  (resistor between "
                                       "supply nets)")
            else:
                result.problems.append(f"{element.where(path)}  (resistor that the "
                                       "extraction does not add)")
        else:
            result.problems.append(f"{element.where(path)}  ({device_kind(element)} "
                                   "not accounted for)")
    return result


def account(path, cells):
    """Every element line of the netlist, judged against cells with no device.

    Returns an Account for each cell, in the order given, and the problems
    that belong to no cell.
    """
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"netlist {path} is missing")
    found, problems = subcircuits(path)

    wanted = {cell.lower() for cell in cells}
    for cell in cells:
        if cell.lower() not in found:
            raise LeakageError(f"netlist {path} does not define subcircuit {cell}")
    for key, (name, _, members) in found.items():
        if key not in wanted:
            problems.extend(f"{element.where(path)}  (element of {name}, which the "
                            "bench does not list)" for element in members)

    return [account_cell(path, *found[cell.lower()]) for cell in cells], problems


# ------------------------------------------------------------------ simulation

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise LeakageError(f"{name} is not set")
    return value


def deck_text(accounts, header, netlist, vdd):
    """One supply for each cell, so that each cell's current is read alone."""
    lines = [f"{' '.join(result.cell for result in accounts)} leakage from VDD to VSS",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "* cells, VSS at node 0"]
    for index, result in enumerate(accounts, start=1):
        nodes = [f"vdd{index}" if port.upper() == SUPPLY else "0" for port in result.ports]
        lines.append(f"XDUT{index} {' '.join(nodes)} {result.cell}")
        lines.append(f"VVDD{index} vdd{index} 0 DC {vdd!r}")
    lines += ["", ".control", "set num_threads=1", "op"]
    for index in range(1, len(accounts) + 1):
        lines += [f"let drawn{index} = -i(vvdd{index})",
                  f"let supply{index} = v(vdd{index})",
                  f'echo "drawn_a_{index} = $&drawn{index}"',
                  f'echo "supply_v_{index} = $&supply{index}"']
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def simulate(accounts, header, netlist, vdd, folder):
    """Operating point with VDD at the corner's voltage; each cell's current in pA."""
    if not Path(header).is_file():
        raise LeakageError(f"header {header} is missing")
    names = [f"{kind}_{index}" for index in range(1, len(accounts) + 1)
             for kind in ("drawn_a", "supply_v")]
    text = deck_text(accounts, Path(header).resolve(), Path(netlist).resolve(), vdd)
    try:
        figures = ngspice.run_written(text, DECK, folder, names)
    except ngspice.NgspiceError as failure:
        raise LeakageError(f"{failure} (see {folder / LOG})") from failure

    leaks = []
    for index, result in enumerate(accounts, start=1):
        supply = figures[f"supply_v_{index}"]
        if abs(supply - vdd) > SUPPLY_TOLERANCE_V:
            raise LeakageError(f"VDD of {result.cell} reads {supply} V, not {vdd} V "
                               f"(see {folder / LOG})")
        leaks.append(abs(figures[f"drawn_a_{index}"]) * 1e12)
    return leaks


# ------------------------------------------------------------------ command

def main(argv=None):
    parser = argparse.ArgumentParser(description="VDD to VSS leakage of cells "
                                     "without logic, run by signoff")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    label = " ".join(arguments.cells)

    try:
        folder = Path(setting("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise LeakageError(f"SIGNOFF_DIR {folder} is not a folder")
        header = setting("SIGNOFF_HEADER")
        netlist = setting("SIGNOFF_NETLIST")
        try:
            vdd = float(setting("SIGNOFF_VDD"))
        except ValueError as failure:
            raise LeakageError(f"SIGNOFF_VDD is not a number: {failure}") from failure
        if not math.isfinite(vdd) or vdd <= 0:
            raise LeakageError(f"SIGNOFF_VDD is {vdd}")
        accounts, problems = account(netlist, arguments.cells)
    except LeakageError as failure:
        print(f"leakage: {label}: {failure}", file=sys.stderr)
        return 1

    # A netlist with a problem is still simulated, so that its figures and the
    # problem lines stand side by side in the log. The exit code fails it.
    failures = []
    try:
        leaks = simulate(accounts, header, netlist, vdd, folder)
    except LeakageError as failure:
        failures.append(str(failure))
        leaks = []

    print(JUNCTION_NOTE)
    for index, result in enumerate(accounts):
        devices = "devices or lines not accounted for" if result.problems else "no device"
        print(f"{result.cell}: {result.capacitors} capacitors and "
              f"{result.substrate_resistors} substrate resistors accounted, {devices}")
        if leaks:
            print(f"{FIGURE} = {leaks[index]:.6g}")
        problems.extend(result.problems)

    failures.extend(problems)
    if failures:
        for line in failures:
            print(f"leakage: {label}: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
