# ----------------------------------------------------------------------------
# ngspice.py    runs a bench deck at one corner
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cladomo.limits.toml"
KIT = "ihp-sg13g2"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\bfatal\b",
        r"failed!",
        r"simulation interrupted",
        r"timestep too small",
        r"no such variable",
        r"could not find",
        r"no simulations run",
        r"incomplete or empty netlist",
    )
]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INCLUDE_LINE = re.compile(r"""^\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class NgspiceError(Exception):
    """A run could not be set up, ngspice failed, or a figure is unusable."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


@dataclass
class Run:
    deck: str
    corner: Corner
    folder: Path
    seconds: float
    figures: dict


# ------------------------------------------------------------------ corners

def corners(limits=LIMITS):
    """The specification's corners, by process name (tt, ss)."""
    limits = Path(limits)
    if not limits.is_file():
        raise NgspiceError(f"missing {limits}")
    try:
        entries = tomllib.loads(limits.read_text()).get("corner", [])
        found = {entry["process"]: Corner(entry["name"], entry["process"],
                                          float(entry["vdd"]), float(entry["temp"]))
                 for entry in entries}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as failure:
        raise NgspiceError(f"{limits}: unreadable corner: {failure}") from failure
    if not found:
        raise NgspiceError(f"{limits} has no corner")
    return found


def corner(process, limits=LIMITS):
    known = corners(limits)
    if process not in known:
        raise NgspiceError(f"no corner {process} in {limits} (known: {', '.join(known)})")
    return known[process]


CONDITION_TOLERANCE = 1e-6
RUN_SETTINGS = ("SIGNOFF_PROCESS", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def signoff_run(limits=LIMITS, names=RUN_SETTINGS):
    """The corner and the SIGNOFF_* settings of a command bench that signoff runs,
    checked against the specification's corner; the settings are returned by name."""
    values = {}
    for name in names:
        value = os.environ.get(name, "")
        if not value:
            raise NgspiceError(f"{name} is not set; signoff runs this bench")
        values[name] = value
    setting = corner(values["SIGNOFF_PROCESS"], limits)
    if values["SIGNOFF_CORNER"] != setting.name:
        raise NgspiceError(f"SIGNOFF_CORNER is {values['SIGNOFF_CORNER']}, the specification's "
                           f"{setting.process} corner is {setting.name}")
    for name, stated, unit in (("SIGNOFF_VDD", setting.vdd, "V"), ("SIGNOFF_TEMP", setting.temp, "C")):
        try:
            value = float(values[name])
        except ValueError:
            raise NgspiceError(f"{name} is not a number: {values[name]!r}") from None
        if not math.isfinite(value) or abs(value - stated) > CONDITION_TOLERANCE:
            raise NgspiceError(f"{name} is {values[name]} {unit}, corner {setting.name} states {stated:g} {unit}")
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise NgspiceError(f"SIGNOFF_DIR {values['SIGNOFF_DIR']} is not a folder")
    return setting, values


def corner_include(setting):
    # Keep comment lines out of this file. With a comment line ahead of the
    # .lib line, ngspice 45 loses the library section and the kit devices are
    # unknown.
    return (f".lib {MODELS} {setting.section}\n"
            f".param vdd={setting.vdd:g}\n"
            f".temp {setting.temp:g}\n")


# ------------------------------------------------------------------ netlists

def spice_from_cdl(text):
    """Kit devices are subcircuits in ngspice, so M instances become X."""
    lines = []
    devices = 0
    for line in text.splitlines():
        if line[:1] in ("M", "m"):
            line = "X" + line
            devices += 1
        lines.append(line)
    if devices == 0 or not SUBCKT_LINE.search(text):
        raise NgspiceError("no subcircuit with devices in the CDL schematic")
    return "\n".join(lines) + "\n"


def subcircuit_ports(path):
    """Ports of every subcircuit of a netlist file, by upper-case name.

    Continuation lines are joined, and parameters after the ports are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"netlist {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise NgspiceError(f"netlist {path} cannot be read ({failure})") from failure

    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])

    found = {}
    inside = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NgspiceError(f"{path}:{number}: .subckt inside subcircuit {inside}")
            if len(words) < 2:
                raise NgspiceError(f"{path}:{number}: .subckt without a name")
            inside = words[1]
            found[inside.upper()] = [word.upper() for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            if inside is None:
                raise NgspiceError(f"{path}:{number}: .ends outside a subcircuit")
            inside = None
    if inside is not None:
        raise NgspiceError(f"{path}: subcircuit {inside} has no .ends")
    return found


def cell_netlist(path, cell):
    """SPICE text of a CDL schematic or a SPICE netlist that defines the cell."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{cell}: netlist {path} is missing")
    text = path.read_text(errors="replace")
    if path.suffix.lower() == ".cdl":
        text = spice_from_cdl(text)
    names = [name.lower() for name in SUBCKT_LINE.findall(text)]
    if cell.lower() not in names:
        raise NgspiceError(f"{cell}: netlist {path} does not define subcircuit {cell}")
    return text


def bench_text(text, cells):
    """The deck with its own models and cell netlists swapped for the run's.

    Every .lib line and every .include of the kit, of corner.spi or of a file
    named after a cell is dropped, as signoff drops them.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise NgspiceError("the deck has no title line")
    stems = {cell.lower() for cell in cells}
    kept = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match:
            name = Path(match.group(2))
            if (match.group(1).lower() == "lib" or "/libs.tech/" in match.group(2)
                    or name.name.lower() == "corner.spi"
                    or name.stem.lower() in stems):
                continue
        kept.append(line)
    supplied = [".include corner.spi"] + [f".include {cell}.spice" for cell in cells]
    return "\n".join([lines[0], *supplied, *kept]) + "\n"


# ------------------------------------------------------------------ output checks

def check_output(stdout, stderr, returncode):
    if returncode != 0:
        raise NgspiceError(f"ngspice exited with code {returncode}")
    for line in (stdout + "\n" + stderr).splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise NgspiceError(f"ngspice error: {line.strip()}")


def parse_figures(text, names):
    """The named "name = number" figures, each printed exactly once."""
    wanted = set(names)
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in figures:
            raise NgspiceError(f"figure {name} printed twice")
        if not NUMBER.match(value):
            raise NgspiceError(f"figure {name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise NgspiceError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise NgspiceError(f"missing figures: {', '.join(missing[:5])}"
                           + (" ..." if len(missing) > 5 else ""))
    return figures


# ------------------------------------------------------------------ run folder

def environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"missing {spiceinit}")
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice not found")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK=KIT, OMP_NUM_THREADS="1")
    return program, spiceinit, env


def prepare(deck, netlists, setting, folder):
    deck = Path(deck)
    if not deck.is_file():
        raise NgspiceError(f"deck {deck} is missing")
    cells = {cell: cell_netlist(path, cell) for cell, path in netlists.items()}
    text = bench_text(deck.read_text(errors="replace"), list(cells))
    return _write_folder(text, deck.name, cells, setting, folder)


def _write_folder(text, name, cells, setting, folder):
    folder = Path(folder)
    _, spiceinit, _ = environment()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(text)
    (folder / "corner.spi").write_text(corner_include(setting))
    for cell, netlist in cells.items():
        (folder / f"{cell}.spice").write_text(netlist)
    return folder / name


def run(deck, netlists, setting, folder, figures):
    """Runs the deck in its own folder and returns its figures.

    netlists maps each cell that the deck instantiates to a CDL schematic or
    a SPICE netlist, and setting is a Corner or a process name.
    """
    if isinstance(setting, str):
        setting = corner(setting)
    copy = prepare(deck, netlists, setting, folder)
    return _execute(copy, str(deck), setting, figures)


def run_text(text, name, netlists, setting, folder, figures):
    """Runs a written deck that already includes corner.spi and CELL.spice."""
    if isinstance(setting, str):
        setting = corner(setting)
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise NgspiceError("the deck has no title line")
    cells = {cell: cell_netlist(path, cell) for cell, path in netlists.items()}
    copy = _write_folder(text, name, cells, setting, folder)
    return _execute(copy, name, setting, figures)


def _execute(copy, deck, setting, figures):
    found, seconds = _ngspice(copy, figures)
    return Run(deck, setting, copy.parent, round(seconds, 2), found)


def run_written(text, name, folder, figures):
    """Runs a deck that includes its own models and netlists, in a folder of its own.

    Only the kit's .spiceinit is added beside it. Returns the figures.
    """
    folder = Path(folder)
    _, spiceinit, _ = environment()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(text)
    return _ngspice(folder / name, figures)[0]


def _ngspice(copy, figures):
    program, _, env = environment()
    start = time.monotonic()
    try:
        result = subprocess.run([program, "-b", copy.name], cwd=copy.parent, env=env,
                                capture_output=True, text=True)
    except OSError as failure:
        raise NgspiceError(f"ngspice could not start: {failure}") from failure
    seconds = time.monotonic() - start
    (copy.parent / "stdout.txt").write_text(result.stdout)
    (copy.parent / "stderr.txt").write_text(result.stderr)

    check_output(result.stdout, result.stderr, result.returncode)
    return parse_figures(result.stdout, figures), seconds
