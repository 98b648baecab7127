# ----------------------------------------------------------------------------
# test_blocktiming.py    block timing report: parser, OpenSTA runs, hand check
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import stat
import subprocess
from pathlib import Path

import pytest

from cladomo import blocktiming, libparse
from cladomo.blocktiming import BlockTimingError
from tests.test_input_capacitance import bilinear, capacitance_range

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "blocktiming"
SMALL = CASES / "small.out"

BLOCK = ROOT / "blocks" / "and8"
NETLIST = BLOCK / "and8.v"
SDC = BLOCK / "and8.sdc"
SCRIPT = BLOCK / "timing.tcl"
LIB_DIR = ROOT / "lib"
TYP = blocktiming.CORNERS[0]

HAND_BOUND = 0.10

# Wire capacitance of each and8 net in pF, unequal so that one path is the worst
NET_CAPS = {
    "CK":        0.0040,
    "A[0]":      0.0006,
    "A[1]":      0.0007,
    "A[2]":      0.0005,
    "A[3]":      0.0006,
    "A[4]":      0.0008,
    "A[5]":      0.0009,
    "A[6]":      0.0005,
    "one":       0.0003,
    "level1[0]": 0.0005,
    "level1[1]": 0.0006,
    "level1[2]": 0.0007,
    "level1[3]": 0.0025,
    "level2[0]": 0.0004,
    "level2[1]": 0.0018,
    "Y":         0.0060,
    "YN":        0.0030,
}


# ------------------------------------------------------------------ netlist and SPEF

INSTANCE = re.compile(r"\b(\w+)\s+(\w+)\s*\(\s*(\.[^;]*?)\)\s*;", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")
PORT = re.compile(r"\b(input|output)\s+wire\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)")


def read_netlist(path):
    """Cells by instance, pins by net and port directions of a flat structural netlist."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    cells, nets, ports = {}, {}, {}
    for kind, name, body in INSTANCE.findall(text):
        cells[name] = kind
        for pin, net in CONNECTION.findall(body):
            if net:
                nets.setdefault(net, []).append(f"{name}/{pin}")
    for direction, high, low, name in PORT.findall(text):
        bits = [f"{name}[{bit}]" for bit in range(int(low), int(high) + 1)] if high else [name]
        for bit in bits:
            ports[bit] = direction
            nets.setdefault(bit, [])
    return cells, nets, ports


def pin_direction(library, cells, pin):
    instance, name = pin.split("/")
    return libparse.pin(libparse.cell(library, cells[instance]), name).attr("direction")


def write_spef(path, netlist, library, caps, skip=()):
    """A SPEF of lumped net capacitance behind 1 ohm branches, so that each load
    is the net capacitance plus the pin capacitance."""
    cells, nets, ports = netlist
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "and8"', '*DATE "none"', '*VENDOR "none"',
             '*PROGRAM "test_blocktiming"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{name} {'I' if direction == 'input' else 'O'}" for name, direction in ports.items()]
    for net, pins in nets.items():
        if net in skip:
            continue
        nodes = []
        if net in ports:
            nodes.append((net, f"*P {net} {'I' if ports[net] == 'input' else 'O'}",
                          ports[net] == "input"))
        for pin in pins:
            direction = pin_direction(library, cells, pin)
            node = pin.replace("/", ":")
            nodes.append((node, f"*I {node} {'O' if direction == 'output' else 'I'}",
                          direction == "output"))
        driver = next(node for node, _, drives in nodes if drives)
        lines += ["", f"*D_NET {net} {caps[net]:.6f}", "*CONN"]
        lines += [text for _, text, _ in nodes]
        lines += ["*CAP", f"1 {driver} {caps[net]:.6f}", "*RES"]
        lines += [f"{number} {driver} {node} 1" for number, (node, _, _) in
                  enumerate([item for item in nodes if item[0] != driver], start=1)]
        lines += ["*END"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def sdc_values(path):
    return {name: float(value) for name, value in
            re.findall(r"^set\s+(\w+)\s+([0-9.]+)\s*$", Path(path).read_text(), re.M)}


# ------------------------------------------------------------------ output text

def small_text():
    return SMALL.read_text()


def path_blocks(text):
    """Header, path blocks and tail of an output, split at each path line."""
    head, rest = text.split("section paths\n")
    body, tail = rest.split("section unconstrained\n")
    blocks = re.split(r"(?m)^(?=path )", body)
    return head + "section paths\n", [block for block in blocks if block], \
        "section unconstrained\n" + tail


def with_slack(text, analysis, endpoint, edge, slack):
    """Output text with one path's required time and slack moved to a new slack."""
    pattern = re.compile(rf"^path analysis={analysis} endpoint={re.escape(endpoint)} edge={edge} .*$",
                         re.M)
    line = pattern.search(text).group(0)
    arrival = float(re.search(r" arrival=(\S+)", line).group(1))
    required = arrival + slack if analysis == "max" else arrival - slack
    changed = re.sub(r" required=\S+", f" required={required:.6f}", line)
    changed = re.sub(r" slack=\S+", f" slack={slack:.6f}", changed)
    return text.replace(line, changed)


def with_limit_slack(text, check, slack):
    """Output text with one limit's value moved so that its slack is the one given."""
    block = re.search(rf"\| {check}\n\| \n\| Pin .*\n\| {check}\s+(\S+)\n\| (\w+)(\s+)\S+\n"
                      rf"\| -+\n\| Slack(\s+)\S+ \((MET|VIOLATED)\)\n", text)
    limit = float(block.group(1))
    old = block.group(0)
    value_line = re.search(r"\| (slew|capacitance)\s+\S+\n", old).group(0)
    new = old.replace(value_line, f"| {block.group(2)}{block.group(3)}{limit - slack:.6f}\n")
    new = re.sub(r"Slack(\s+)\S+ \(\w+\)",
                 lambda match: f"Slack{match.group(1)}{slack:.6f} "
                               f"({'MET' if slack >= 0 else 'VIOLATED'})", new)
    return text.replace(old, new)


ANNOTATED = """section annotation
floating pin=u_tie/LO
| Found 1 unannotated drivers.
|  u_tie/LO
| Found 0 partially unannotated drivers.
| 
finished"""


def annotated_text():
    text = small_text().replace("spef=none", "spef=read")
    return text.replace("section annotation\nnone\nfinished", ANNOTATED)


# ------------------------------------------------------------------ parser

def test_small_output_reads():
    timing = blocktiming.read(SMALL)
    assert (timing.version, timing.corner, timing.design, timing.spef) == \
        ("3.1.0", TYP, "pair", False)
    assert timing.clock.period == 1.5 and timing.clock.propagated
    assert len(timing.paths) == 6 and len(timing.unconstrained) == 6
    assert timing.endpoint_names() == {"Y", "u_a/A", "u_b/A"}
    assert [(limit.check, limit.pin, limit.slack) for limit in timing.limits] == \
        [("max slew", "u_a/A", 0.5408), ("max capacitance", "u_b/Y", 0.096)]
    assert blocktiming.problems(timing) == []
    assert blocktiming.levels(timing) == {"u_a": 1, "u_b": 2}


def test_hold_path_launched_a_period_later():
    timing = blocktiming.read(SMALL)
    path = next(path for path in timing.paths if path.analysis == "min" and path.edge == "rise")
    assert path.offset == pytest.approx(1.5)
    assert path.launch_time() == pytest.approx(1.5)
    assert path.capture_time(1.5) == pytest.approx(0.75)


@pytest.mark.parametrize("analysis", ["max", "min"])
@pytest.mark.parametrize("order", ["file", "reversed"])
def test_worst_slack_in_both_orders(analysis, order):
    head, blocks, tail = path_blocks(small_text())
    if order == "reversed":
        blocks = blocks[::-1]
    timing = blocktiming.parse(head + "".join(blocks) + tail)
    worst = timing.worst(analysis)
    expected = {"max": ("Y", "rise", 0.45), "min": ("Y", "fall", 0.18)}[analysis]
    assert (worst.endpoint, worst.edge, worst.slack) == expected


@pytest.mark.parametrize("analysis, endpoint, edge, name", [
    ("max", "u_b/A", "fall", "setup"),
    ("min", "Y", "fall", "hold"),
])
@pytest.mark.parametrize("slack, fails", [(-0.0001, True), (0.0, False)])
def test_slack_just_past_zero_fails(analysis, endpoint, edge, name, slack, fails):
    timing = blocktiming.parse(with_slack(small_text(), analysis, endpoint, edge, slack))
    found = blocktiming.problems(timing)
    assert timing.worst(analysis).endpoint == endpoint
    assert bool(found) is fails
    if fails:
        assert found == [f"{TYP}: worst {name} slack -0.000100 ns at {endpoint} ({edge}) "
                         f"from {timing.worst(analysis).startpoint}"]


@pytest.mark.parametrize("check", ["max slew", "max capacitance"])
@pytest.mark.parametrize("slack, fails", [(-0.0001, True), (0.0, False)])
def test_limit_just_past_zero_fails(check, slack, fails):
    timing = blocktiming.parse(with_limit_slack(small_text(), check, slack))
    found = blocktiming.problems(timing)
    assert bool(found) is fails
    if fails:
        assert len(found) == 1 and found[0].startswith(f"{TYP}: {check} at ")


@pytest.mark.parametrize("old, new, message", [
    (" slack=0.450000", " slack=x", "not a number"),
    (" slack=0.450000", " slack=0.460000", "does not follow"),
    (" slack=0.450000", "", "fields missing"),
    (" margin=0.100000\nlaunch", " margin=0.100000 extra=1\nlaunch", "unknown"),
    ("analysis=max endpoint=Y edge=rise", "analysis=max endpoint=Y edge=up", "not one of"),
    ("role=output_setup check=port capture_clock=CK capture=fall capture_edge=0.750000 "
     "capture_latency=0.000000 margin=0.100000\nlaunch pin=u_a/CK",
     "role=output_setup check=cell capture_clock=CK capture=fall capture_edge=0.750000 "
     "capture_latency=0.000000 margin=0.100000\nlaunch pin=u_a/CK", "not understood"),
    ("point pin=Y edge=rise arrival=0.200000", "point pin=Y edge=rise arrival=0.300000",
     "less whole periods"),
    ("point pin=u_a/Y edge=rise", "point pin=u_a/Z edge=rise", "starts at"),
    ("section unconstrained\n", "Warning: net A not found\nsection unconstrained\n",
     "expected section unconstrained"),
    ("| Slack       0.540800 (MET)", "| Slack       0.540800 (FINE)", "not understood"),
    ("| Slack       0.540800 (MET)", "| Slack       0.440800 (MET)", "does not follow"),
    ("| Slack       0.540800 (MET)", "| Slack       0.540800 (VIOLATED)", "does not follow"),
    ("| Pin u_a/A ^", "| Pin", "names no pin"),
    ("| slew        0.100000", "| slew        0.1x", "not understood"),
    ("| max capacitance\n", "| max fanout\n", "not understood"),
    ("section annotation\nnone", "section annotation\nnothing", "must read 'none'"),
    ("finished endpoints=3 paths=6", "finished endpoints=3 paths=7", "counts 7 paths"),
    ("finished endpoints=3 paths=6", "finished endpoints=4 paths=6", "counts 4 endpoints"),
    ("clock name=CK period=1.500000", "clock name=CK period=inf", "not a finite"),
    ("timing version=3.1.0", "timing  version=3.1.0 version=3.1.0", "garbled field"),
])
def test_garbled_line_fails(old, new, message):
    text = small_text()
    assert old in text
    with pytest.raises(BlockTimingError, match=message):
        blocktiming.parse(text.replace(old, new, 1))


@pytest.mark.parametrize("section", ["paths", "unconstrained", "limits", "annotation"])
def test_missing_section_fails(section):
    text = small_text()
    assert f"section {section}\n" in text
    with pytest.raises(BlockTimingError, match=f"section {section}|missing|not understood"):
        blocktiming.parse(text.replace(f"section {section}\n", "", 1))


@pytest.mark.parametrize("title", ["max slew", "max capacitance"])
def test_missing_limit_report_fails(title):
    text = small_text()
    start = text.index(f"| {title}\n")
    end = text.index("| \n| \n", start) if title == "max capacitance" else \
        text.index("| max capacitance")
    with pytest.raises(BlockTimingError, match=f"no {title} section"):
        blocktiming.parse(text[:start] + text[end:])


def test_no_paths_fails():
    head, blocks, tail = path_blocks(small_text())
    with pytest.raises(BlockTimingError, match="no timing path"):
        blocktiming.parse(head + tail)


def test_missing_unconstrained_line_fails():
    text = small_text().replace("unconstrained analysis=max endpoint=u_b/A edge=rise\n", "")
    with pytest.raises(BlockTimingError, match="u_b/A max rise has neither"):
        blocktiming.parse(text)


def test_unconstrained_line_beside_a_path_fails():
    text = small_text().replace("section limits", "unconstrained analysis=max endpoint=Y edge=rise\n"
                                                    "section limits")
    with pytest.raises(BlockTimingError, match="also has a path"):
        blocktiming.parse(text)


def test_missing_finish_line_fails():
    text = small_text()
    with pytest.raises(BlockTimingError, match="cut off"):
        blocktiming.parse(text[:text.index("finished")])


def test_cut_inside_paths_fails():
    text = small_text()
    with pytest.raises(BlockTimingError, match="cut off"):
        blocktiming.parse(text[:text.index("path analysis=min")])


def test_text_after_finish_line_fails():
    with pytest.raises(BlockTimingError, match="after the finished line"):
        blocktiming.parse(small_text() + "Error: late\n")


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(BlockTimingError, match="no such file"):
        blocktiming.read(tmp_path / "none.out")


def test_second_clock_fails():
    text = small_text().replace("section paths", "clock name=CK2 period=1.000000 rise=0.000000 "
                                                 "fall=0.500000 propagated=1\nsection paths")
    with pytest.raises(BlockTimingError, match="exactly one"):
        blocktiming.parse(text)


@pytest.mark.parametrize("analysis, capture, name", [
    ("max", "rise", "setup (setup_rising)"),
    ("max", "fall", "setup (setup_falling)"),
    ("min", "rise", "hold (hold_rising)"),
    ("min", "fall", "hold (hold_falling)"),
])
def test_cell_check_is_named_by_analysis_and_edge(analysis, capture, name):
    path = next(path for path in blocktiming.parse(small_text()).paths if path.check == "cell")
    assert blocktiming.check_name(dataclasses.replace(path, analysis=analysis, capture=capture)) == name


# ------------------------------------------------------------------ annotation

def test_open_driver_without_parasitics_is_accepted():
    timing = blocktiming.parse(annotated_text())
    assert timing.spef and timing.unannotated == ["u_tie/LO"] and timing.floating == ["u_tie/LO"]
    assert blocktiming.input_problems(timing) == []


def test_connected_driver_without_parasitics_is_refused():
    timing = blocktiming.parse(annotated_text().replace("floating pin=u_tie/LO\n", ""))
    assert blocktiming.input_problems(timing) == ["driver u_tie/LO has no parasitics in the SPEF"]


@pytest.mark.parametrize("old, new, message", [
    ("| Found 1 unannotated drivers.", "| Found 2 unannotated drivers.", "lists 1"),
    ("| Found 0 partially unannotated drivers.\n", "", "no count of partially"),
    ("|  u_tie/LO", "| u_tie/LO", "not understood"),
])
def test_garbled_annotation_fails(old, new, message):
    with pytest.raises(BlockTimingError, match=message):
        blocktiming.parse(annotated_text().replace(old, new, 1))


# ------------------------------------------------------------------ command, stand-in OpenSTA

def stand_in_sta(folder, text, code=0):
    """An executable that prints TEXT for the corner it is asked for, then exits with CODE."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(text)
    program = folder / "sta"
    program.write_text("#!/bin/sh\n"
                       f"sed \"s/corner={TYP}/corner=$CLADOMO_CORNER/\" {folder / 'output.txt'}\n"
                       f"exit {code}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return program


def run_main(tmp_path, program, *extra):
    output = tmp_path / "doc" / "pair_timing.md"
    argv = ["--lib-dir", str(LIB_DIR), "--netlist", str(NETLIST), "--sdc", str(SDC), "--no-spef",
            "--design", "pair", "--output", str(output), "--work", str(tmp_path / "work"),
            "--sta", str(program), *extra]
    return blocktiming.main(argv), output


def test_command_passes_and_writes_the_report(tmp_path, capsys):
    code, output = run_main(tmp_path, stand_in_sta(tmp_path / "bin", small_text()))
    assert code == 0, capsys.readouterr().err
    text = output.read_text()
    assert text.startswith("<!-- Generated by python3 -m cladomo.blocktiming")
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1. Run", "## 2. Clock", "## 3. Worst slack", "## 4. Checks by stage",
        "## 5. Worst setup path", "## 6. Endpoints", "## 7. Slew and capacitance limits"]
    assert "a period of 1.500 ns" in text
    assert f"| {TYP} | 450.0 | Y rise | 180.0 | Y fall |" in text


@pytest.mark.parametrize("slack, code", [(-0.0001, 1), (0.0, 0)])
def test_command_exit_follows_the_slack(tmp_path, capsys, slack, code):
    text = with_slack(small_text(), "max", "Y", "rise", slack)
    result, output = run_main(tmp_path, stand_in_sta(tmp_path / "bin", text))
    assert result == code
    assert output.is_file()
    if code:
        assert "worst setup slack -0.000100 ns at Y" in capsys.readouterr().err


def test_command_refuses_a_crash(tmp_path, capsys):
    output_dir = tmp_path / "doc"
    output_dir.mkdir()
    (output_dir / "pair_timing.md").write_text("stale report\n")
    code, output = run_main(tmp_path, stand_in_sta(tmp_path / "bin", small_text(), code=139))
    assert code == 1
    assert "exited with code 139" in capsys.readouterr().err
    assert not output.exists()


def test_command_refuses_a_cut_off_run(tmp_path, capsys):
    text = small_text()
    code, output = run_main(tmp_path, stand_in_sta(tmp_path / "bin", text[:text.index("section limits")]))
    assert code == 1
    assert "cut off" in capsys.readouterr().err
    assert not output.exists()


def test_command_refuses_a_missing_input(tmp_path, capsys):
    code, output = run_main(tmp_path, stand_in_sta(tmp_path / "bin", small_text()),
                            "--lib-dir", str(tmp_path / "nolib"))
    assert code == 1
    assert "does not exist" in capsys.readouterr().err


def test_command_refuses_a_missing_program(tmp_path, capsys):
    code, output = run_main(tmp_path, tmp_path / "none" / "sta")
    assert code == 1
    assert "not found" in capsys.readouterr().err


# ------------------------------------------------------------------ OpenSTA runs

@pytest.fixture(scope="module")
def and8(tmp_path_factory):
    """The command on the and8 netlist with a SPEF of stated net loads, both corners."""
    folder = tmp_path_factory.mktemp("and8")
    library = libparse.read(LIB_DIR / f"cladomo_{TYP}.lib")
    netlist = read_netlist(NETLIST)
    assert set(netlist[1]) == set(NET_CAPS)
    spef = write_spef(folder / "and8.spef", netlist, library, NET_CAPS)
    output = folder / "and8_timing.md"
    code = blocktiming.main(["--lib-dir", str(LIB_DIR), "--netlist", str(NETLIST), "--sdc", str(SDC),
                             "--spef", str(spef), "--output", str(output),
                             "--work", str(folder / "work")])
    assert code == 0
    timings = {corner: blocktiming.read(folder / "work" / f"{corner}.log")
               for corner in blocktiming.CORNERS}
    return {"folder": folder, "output": output, "timings": timings, "netlist": netlist,
            "library": library, "spef": spef}


def test_and8_runs_at_both_corners(and8):
    for corner, timing in and8["timings"].items():
        assert timing.corner == corner and timing.spef
        assert timing.endpoints == 16
        assert timing.floating == ["u_tie/LO"] and timing.unannotated == ["u_tie/LO"]
        assert blocktiming.problems(timing) == [] and blocktiming.input_problems(timing) == []
        assert blocktiming.levels(timing) == {
            "u_l1_0": 1, "u_l1_1": 1, "u_l1_2": 1, "u_l1_3": 1, "u_l2_0": 2, "u_l2_1": 2, "u_l3_0": 3}
    typical, slow = (and8["timings"][corner].worst("max") for corner in blocktiming.CORNERS)
    assert slow.arrival > typical.arrival


def test_and8_level_rise_has_no_check(and8):
    timing = and8["timings"][TYP]
    open_rise = {item.endpoint for item in timing.unconstrained
                 if item.analysis == "max" and item.edge == "rise"}
    data_pins = {name for name in timing.endpoint_names() if "/" in name}
    assert open_rise == data_pins
    text = and8["output"].read_text()
    assert "nothing bounds a level's evaluate arc inside the phase" in text
    assert "| level 2 to level 3 | rise | - | none | no check | - | - |" in text


def test_and8_output_checks_at_the_ck_fall(and8):
    timing = and8["timings"][TYP]
    for path in timing.paths:
        if path.check == "port":
            assert path.capture == "fall"
        else:
            assert (path.analysis, path.edge, path.capture, path.launch) == ("max", "fall", "rise", "fall")


def test_sta_missing_net_in_spef_fails(and8, tmp_path):
    spef = write_spef(tmp_path / "partial.spef", and8["netlist"], and8["library"], NET_CAPS,
                      skip=("level2[1]",))
    inputs = blocktiming.Inputs(LIB_DIR / f"cladomo_{TYP}.lib", NETLIST, SDC, spef, "and8", SCRIPT)
    timing = blocktiming.run_corner(TYP, inputs, tmp_path / "work")
    assert blocktiming.input_problems(timing) == ["driver u_l2_1/Y has no parasitics in the SPEF"]


def test_sta_tight_constraints_fail_every_check(tmp_path):
    inputs = blocktiming.Inputs(LIB_DIR / f"cladomo_{TYP}.lib", NETLIST, CASES / "and8_tight.sdc",
                                None, "and8", SCRIPT)
    found = blocktiming.problems(blocktiming.run_corner(TYP, inputs, tmp_path / "work"))
    kinds = [re.match(rf"{TYP}: (worst setup|worst hold|max slew|max capacitance)", item).group(1)
             for item in found]
    assert kinds == ["worst setup", "worst hold", "max slew", "max capacitance"]


def test_sta_garbled_sdc_fails(tmp_path):
    garbled = tmp_path / "garbled.sdc"
    garbled.write_text(SDC.read_text().replace("create_clock", "create_clok", 1))
    inputs = blocktiming.Inputs(LIB_DIR / f"cladomo_{TYP}.lib", NETLIST, garbled, None, "and8", SCRIPT)
    with pytest.raises(BlockTimingError, match="create_clok|exited with code"):
        blocktiming.run_corner(TYP, inputs, tmp_path / "work")


def test_script_refuses_a_missing_setting(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("CLADOMO_")}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "CLADOMO_LIBERTY is not set" in done.stdout + done.stderr
    assert "finished" not in done.stdout


# ------------------------------------------------------------------ hand calculation

def stage_delays(path, netlist, library, sdc):
    """Hand delays of each cell arc of a path from the Liberty tables, with the pin's
    transition worked out from the arc, and the load as net plus pin capacitance."""
    cells, nets, ports = netlist
    net_of = {pin: net for net, pins in nets.items() for pin in pins}
    slew = sdc["port_slew"]
    stops = [path.launch_pin] + path.points
    found = []
    for before, after in zip(stops, stops[1:]):
        instance = blocktiming.instance_of(before.pin)
        if instance is None or instance != blocktiming.instance_of(after.pin):
            assert after.edge == before.edge, f"wire {before.pin} to {after.pin} changes edge"
            continue

        cell = libparse.cell(library, cells[instance])
        source = libparse.pin(cell, before.pin.split("/")[1])
        output = libparse.pin(cell, after.pin.split("/")[1])
        if source.attr("clock") == "true":
            kind = "rising_edge" if before.edge == "rise" else "falling_edge"
            arc = libparse.timing(output, source.name, kind)
            edge = "rise" if kind == "rising_edge" else "fall"
        else:
            arc = libparse.timing(output, source.name, "combinational")
            same = arc.attr("timing_sense") == "positive_unate"
            edge = before.edge if same else ("fall" if before.edge == "rise" else "rise")
        assert after.edge == edge, f"{after.pin} reported {after.edge}, the arc gives {edge}"

        net = net_of[after.pin]
        load = NET_CAPS[net] + (sdc["out_load"] if ports.get(net) == "output" else 0.0)
        for pin in nets[net]:
            if pin != after.pin:
                group = libparse.pin(libparse.cell(library, cells[pin.split("/")[0]]), pin.split("/")[1])
                load += capacitance_range(group, f"{edge}_capacitance_range")[1]
        delay = bilinear(libparse.table(arc, f"cell_{edge}"), slew, load)
        slew = bilinear(libparse.table(arc, f"{edge}_transition"), slew, load)
        found.append((after.pin, delay, after.arrival - before.arrival))
    return found


def test_worst_setup_path_by_hand(and8):
    timing = and8["timings"][TYP]
    path = timing.worst("max")
    sdc = sdc_values(SDC)
    assert path.check == "port" and path.launch == "rise" and path.launch_pin is not None

    stages = stage_delays(path, and8["netlist"], and8["library"], sdc)
    assert len(stages) == 4
    for pin, hand, reported in stages:
        assert abs(reported - hand) <= HAND_BOUND * hand, (pin, hand, reported)

    arrival = sum(hand for _, hand, _ in stages)
    required = sdc["period"] / 2 - sdc["out_delay"]
    assert abs(path.arrival - arrival) <= HAND_BOUND * arrival, (arrival, path.arrival)
    assert path.required == pytest.approx(required, abs=1e-6)
    assert path.slack == pytest.approx(required - path.arrival, abs=2e-6)
