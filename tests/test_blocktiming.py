# ----------------------------------------------------------------------------
# test_blocktiming.py    block timing report: parser, OpenSTA runs, hand check
# ----------------------------------------------------------------------------

import dataclasses
import functools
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
LIB_DIR = ROOT / "build" / "lib"
TYP = blocktiming.CORNERS[0]

HAND_BOUND = 0.10
SLOW_CK_PERIOD = 1.6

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
    assert len(timing.paths) == 8 and len(timing.unconstrained) == 4
    assert timing.endpoint_names() == {"Y", "u_a/A", "u_b/A"}
    assert [(limit.check, limit.pin, limit.slack) for limit in timing.limits] == \
        [("max slew", "u_a/A", 0.5408), ("max capacitance", "u_b/Y", 0.096)]
    assert [(pulse.pin, pulse.sense, pulse.slack) for pulse in timing.pulses] == \
        [("u_a/CK", "low", 0.505), ("u_b/CK", "low", 0.5051)]
    assert [item.pin for item in timing.clock_pins] == ["u_a/CK", "u_b/CK"]
    assert [(limit.pin, limit.value) for limit in timing.clock_slews] == \
        [("u_a/CK", 0.0203), ("u_b/CK", 0.0202)]
    assert timing.caps == {"CK": {"rise": 0.174, "fall": 0.174}}
    assert blocktiming.problems(timing) == [] and blocktiming.input_problems(timing) == []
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
    ("finished endpoints=3 paths=8", "finished endpoints=3 paths=9", "counts 9 paths"),
    ("finished endpoints=3 paths=8", "finished endpoints=4 paths=8", "counts 4 endpoints"),
    ("clock name=CK period=1.500000", "clock name=CK period=inf", "not a finite"),
    ("timing version=3.1.0", "timing  version=3.1.0 version=3.1.0", "garbled field"),
])
def test_garbled_line_fails(old, new, message):
    text = small_text()
    assert old in text
    with pytest.raises(BlockTimingError, match=message):
        blocktiming.parse(text.replace(old, new, 1))


@pytest.mark.parametrize("section", ["paths", "unconstrained", "limits", "pulse", "clock_pins",
                                     "clock_slew", "clock_caps", "annotation"])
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
    text = small_text()
    assert "unconstrained analysis=min endpoint=u_b/A edge=rise\n" in text
    text = text.replace("unconstrained analysis=min endpoint=u_b/A edge=rise\n", "")
    with pytest.raises(BlockTimingError, match="u_b/A min rise has neither"):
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


@pytest.mark.parametrize("analysis, edge, capture, name", [
    ("max", "fall", "rise", "setup (setup_rising)"),
    ("max", "fall", "fall", "setup (setup_falling)"),
    ("max", "rise", "fall", "late rise (setup_falling)"),
    ("min", "fall", "rise", "hold (hold_rising)"),
    ("min", "fall", "fall", "hold (hold_falling)"),
    ("min", "rise", "fall", "hold (hold_falling)"),
])
def test_cell_check_is_named_by_analysis_and_edge(analysis, edge, capture, name):
    path = next(path for path in blocktiming.parse(small_text()).paths if path.check == "cell")
    changed = dataclasses.replace(path, analysis=analysis, edge=edge, capture=capture)
    assert blocktiming.check_name(changed) == name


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


# ------------------------------------------------------------------ CK constraints, parsed

def with_pulse_slack(text, pin, slack):
    """Output text with one pin's low time moved so that its pulse width slack is the one given."""
    row = re.compile(rf"^\| {re.escape(pin)} \(low\)(\s+)(\S+)(\s+)\S+(\s+)\S+ \(\w+\)$", re.M)
    match = row.search(text)
    required = float(match.group(2))
    state = "MET" if slack >= 0 else "VIOLATED"
    return text.replace(match.group(0), f"| {pin} (low){match.group(1)}{match.group(2)}"
                                         f"{match.group(3)}{required + slack:.6f}{match.group(4)}"
                                         f"{slack:.6f} ({state})")


def with_clock_slew(text, pin, slew):
    """Output text with the slew of one CK pin changed, and its slack with it."""
    block = re.compile(rf"\| Pin {re.escape(pin)} \^\n\| max slew    (\S+)\n\| slew        \S+\n"
                       r"\| -+\n\| Slack       \S+ \(\w+\)\n")
    match = block.search(text.split("section clock_slew\n")[1])
    limit = float(match.group(1))
    slack = limit - slew
    new = (f"| Pin {pin} ^\n| max slew    {match.group(1)}\n| slew        {slew:.6f}\n"
           f"| --------------------\n| Slack       {slack:.6f} "
           f"({'MET' if slack >= 0 else 'VIOLATED'})\n")
    head, tail = text.split("section clock_slew\n")
    return head + "section clock_slew\n" + tail.replace(match.group(0), new)


def clock_slew_blocks(text):
    head, rest = text.split("section clock_slew\n| max slew\n| \n")
    body, tail = rest.split("| \nsection clock_caps\n")
    blocks = re.split(r"(?m)^(?=\| Pin )", body)
    return head + "section clock_slew\n| max slew\n| \n", [block for block in blocks if block], \
        "| \nsection clock_caps\n" + tail


def test_late_rise_is_apart_from_setup():
    timing = blocktiming.read(SMALL)
    assert (timing.worst("max").endpoint, timing.worst("max").edge) == ("Y", "rise")
    late = timing.worst_late_rise()
    assert (late.endpoint, late.edge, late.slack) == ("u_b/A", "rise", 0.53)
    assert blocktiming.check_name(late) == "late rise (setup_falling)"


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_worst_late_rise_in_both_orders(order):
    head, blocks, tail = path_blocks(small_text())
    if order == "reversed":
        blocks = blocks[::-1]
    assert blocktiming.parse(head + "".join(blocks) + tail).worst_late_rise().endpoint == "u_b/A"


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_worst_pulse_width_in_both_orders(order):
    text = small_text()
    rows = [line for line in text.splitlines(keepends=True) if "/CK (low)" in line]
    assert len(rows) == 2
    if order == "reversed":
        text = text.replace(rows[0] + rows[1], rows[1] + rows[0])
    timing = blocktiming.parse(text)
    assert [pulse.pin for pulse in timing.pulses][0] == ("u_a/CK" if order == "file" else "u_b/CK")
    assert blocktiming.worst_pulse(timing).pin == "u_a/CK"


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_worst_clock_slew_in_both_orders(order):
    head, blocks, tail = clock_slew_blocks(small_text())
    assert len(blocks) == 2
    if order == "reversed":
        blocks = blocks[::-1]
    timing = blocktiming.parse(head + "".join(blocks) + tail)
    assert blocktiming.worst_clock_slew(timing).pin == "u_a/CK"
    assert blocktiming.cap_check(timing).pin == "u_a/CK"


@pytest.mark.parametrize("slack, fails", [(-0.0001, True), (0.0, False)])
def test_late_rise_just_past_zero_fails(slack, fails):
    timing = blocktiming.parse(with_slack(small_text(), "max", "u_b/A", "rise", slack))
    found = blocktiming.problems(timing)
    assert bool(found) is fails
    if fails:
        assert found == [f"{TYP}: worst late rise slack -0.000100 ns at u_b/A (rise) from u_a/Y"]


@pytest.mark.parametrize("slack, fails", [(-0.0001, True), (0.0, False)])
def test_pulse_width_just_past_zero_fails(slack, fails):
    timing = blocktiming.parse(with_pulse_slack(small_text(), "u_b/CK", slack))
    found = blocktiming.problems(timing)
    assert bool(found) is fails
    if fails:
        assert found == [f"{TYP}: minimum CK low at u_b/CK is 0.244900 ns against 0.245000 ns, "
                         "1 CK pin(s) short"]


@pytest.mark.parametrize("slew, fails", [(0.1741, True), (0.174, False)])
def test_clock_slew_just_past_the_limit_fails(slew, fails):
    timing = blocktiming.parse(with_clock_slew(small_text(), "u_b/CK", slew))
    found = blocktiming.problems(timing)
    assert bool(found) is fails
    if fails:
        assert found == [f"{TYP}: CK slew at u_b/CK is 0.174100 ns against its limit of 0.174000 ns",
                         f"{TYP}: CK slew at u_b/CK is 0.174100 ns against the clock-path cap of "
                         "0.174000 ns"]


@pytest.mark.parametrize("cap, fails", [(0.0202, True), (0.0203, False)])
def test_clock_path_cap_just_past_the_slew_fails(cap, fails):
    text = small_text().replace("-clock_path 0.174000", f"-clock_path {cap:.6f}")
    found = blocktiming.problems(blocktiming.parse(text))
    assert bool(found) is fails
    if fails:
        assert found == [f"{TYP}: CK slew at u_a/CK is 0.020300 ns against the clock-path cap of "
                         "0.020200 ns"]


@pytest.mark.parametrize("limit, fails", [(0.1739, True), (0.174, False)])
def test_cap_looser_than_the_library_fails(limit, fails):
    timing = blocktiming.parse(small_text())
    timing.ck_slew_limit = limit
    found = blocktiming.problems(timing)
    assert bool(found) is fails
    if fails:
        assert found == [f"{TYP}: the clock-path cap of 0.174000 ns is looser than the library's "
                         "CK slew limit of 0.173900 ns"]


def test_rise_cap_alone_is_the_tighter():
    text = small_text().replace(
        "| set_max_transition -clock_path 0.174000 [get_clocks {CK}]",
        "| set_max_transition -clock_path -rise 0.020000 [get_clocks {CK}]\n"
        "| set_max_transition -clock_path -fall 0.174000 [get_clocks {CK}]")
    timing = blocktiming.parse(text)
    assert timing.cap("CK") == 0.02
    assert blocktiming.problems(timing)[0].endswith("against the clock-path cap of 0.020000 ns")


@pytest.mark.parametrize("old, new, message", [
    ("path analysis=max endpoint=u_b/A edge=rise", "path analysis=max endpoint=u_b/A edge=fall",
     None),
    ("| u_b/CK (low) ", "| u_b/CK (high)", "u_b/CK has no minimum CK low check"),
    ("| Pin u_b/CK ^", "| Pin u_b/Y ^",
     "u_b/CK has no slew limit check|u_b/Y is checked as a CK pin"),
    ("clock_pin pin=u_b/CK net=CK\n", "", "u_b/CK is checked as a CK pin but is not"),
    ("| set_max_transition -clock_path 0.174000 [get_clocks {CK}]\n", "",
     "clock CK has no clock-path slew cap on its rise and fall"),
    ("-clock_path 0.174000", "-clock_path -rise 0.174000", "clock CK has no clock-path slew cap on its fall"),
])
def test_missing_ck_check_is_refused(old, new, message):
    text = small_text()
    assert old in text
    if message is None:
        # u_b/A left with its fall check alone
        head, blocks, tail = path_blocks(text)
        blocks = [block for block in blocks if not block.startswith(old)]
        text = head + "".join(blocks) + tail.replace(
            "section limits", "unconstrained analysis=max endpoint=u_b/A edge=rise\nsection limits")
        text = text.replace("paths=8", "paths=7")
        message = "data pin u_b/A has no late-rise check"
    else:
        text = text.replace(old, new, 1)
    found = blocktiming.input_problems(blocktiming.parse(text))
    assert any(re.search(message, item) for item in found), found


@pytest.mark.parametrize("old, new, message", [
    ("| u_a/CK (low)                            0.245000    0.750000    0.505000 (MET)",
     "| u_a/CK (low)                            0.245000    0.750000    0.505100 (MET)",
     "does not follow"),
    ("0.505000 (MET)", "0.505000 (VIOLATED)", "does not follow"),
    ("| u_a/CK (low)", "| u_a/CK low", "pulse width line not understood"),
    ("| Pin                                        Width       Width       Slack",
     "| Pin                                        Width       Slack", "header not understood"),
    ("| u_b/CK (low)", "| u_a/CK (low)", "gives u_a/CK low twice"),
    ("clock_pin pin=u_b/CK", "clock_pin pin=u_a/CK", "listed twice"),
    ("clock_pin pin=u_b/CK net=CK", "clock_pin pin=u_b/CK", "fields missing"),
    ("| Pin u_b/CK ^", "| Pin u_a/CK ^", "gives u_a/CK twice"),
    ("| Slack       0.153800 (MET)", "| Slack       0.153900 (MET)", "does not follow"),
    ("section clock_slew\n| max slew", "section clock_slew\n| max capacitance",
     "max capacitance line not understood"),
    ("-clock_path 0.174000", "-clock_path 0.17x", "not understood"),
    ("-clock_path 0.174000", "-clock_path 0.000000", "not a positive slew"),
    ("[get_clocks {CK}]", "[get_ports {CK}]", "not understood"),
    ("| set_max_transition -clock_path 0.174000 [get_clocks {CK}]",
     "| set_max_transition -clock_path 0.174000 [get_clocks {CK}]\n"
     "| set_max_transition -clock_path -rise 0.1 [get_clocks {CK}]", "two rise caps"),
])
def test_garbled_ck_report_fails(old, new, message):
    text = small_text()
    assert old in text
    with pytest.raises(BlockTimingError, match=message):
        blocktiming.parse(text.replace(old, new, 1))


def test_capacitance_in_the_ck_slew_report_fails():
    head, rest = small_text().split("section clock_slew\n")
    body, tail = rest.split("section clock_caps\n")
    body = body.replace("max slew", "max capacitance").replace("| slew       ", "| capacitance")
    with pytest.raises(BlockTimingError, match="CK slew report gives max capacitance"):
        blocktiming.parse(head + "section clock_slew\n" + body + "section clock_caps\n" + tail)


def test_pulse_width_header_without_rows_fails():
    text = small_text()
    rows = "".join(line for line in text.splitlines(keepends=True) if "/CK (low)" in line)
    with pytest.raises(BlockTimingError, match="names no pin"):
        blocktiming.parse(text.replace(rows, ""))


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
        "## 5. CK constraints", "## 6. Worst setup path", "## 7. Endpoints",
        "## 8. Slew and capacitance limits"]
    assert "a period of 1.500 ns" in text
    assert f"| {TYP} | 450.0 | Y rise | 180.0 | Y fall |" in text
    assert f"| {TYP} | late rise | u_b/A rise | 620.1 | 90.1 | 530.0 |" in text
    assert f"| {TYP} | minimum CK low | u_a/CK | 245.0 | 750.0 | 505.0 |" in text
    assert f"| {TYP} | clock-path cap | u_a/CK rise | 174.0 | 20.3 | 153.7 |" in text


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


def test_and8_level_rise_is_checked_by_the_late_rise(and8):
    sdc = sdc_values(SDC)
    period = sdc["period"]
    for corner, timing in and8["timings"].items():
        falls = {path.endpoint for path in timing.paths if path.check == "cell" and path.edge == "fall"}
        rises = [path for path in timing.paths if blocktiming.is_late_rise(path)]
        # every data pin but u_l1_3/B, which clTIE holds
        assert {path.endpoint for path in rises} == falls and len(falls) == 13
        for path in rises:
            # a port's rise reaches the deeper levels through the input-to-Y arcs
            from_port = path.start_instance() is None
            assert path.launch == ("fall" if from_port else "rise")
            assert path.capture_time(period) == pytest.approx(1.5 * period if from_port else period / 2)
            if from_port and len(path.points) == 2:
                # the port's own slew reaches the pin through a short wire
                limit = late_rise_limit(corner, sdc["data_slew"], sdc["port_slew"],
                                        pins=(path.endpoint.split("/")[1],))
                assert path.margin == pytest.approx(limit, abs=0.5e-3)
        assert sum(1 for path in rises if path.start_instance() is None and len(path.points) == 2) == 7
    text = and8["output"].read_text()
    assert "| level 2 to level 3 | rise | CK rise, 0.000 ns | CK fall, 0.750 ns | late rise " \
           "(setup_falling) |" in text


def test_and8_output_checks_at_the_ck_fall(and8):
    timing = and8["timings"][TYP]
    for path in timing.paths:
        if path.check == "port":
            assert path.capture == "fall"
        elif blocktiming.is_late_rise(path):
            assert path.analysis == "max"
        else:
            assert (path.analysis, path.edge, path.capture, path.launch) == ("max", "fall", "rise", "fall")


def test_and8_meets_its_minimum_ck_low(and8):
    sdc = sdc_values(SDC)
    for corner, timing in and8["timings"].items():
        required = dand2_pin(corner, "CK").number("min_pulse_width_low")
        assert sdc["period"] / 2 >= required
        assert len(timing.pulses) == 7
        for pulse in timing.pulses:
            assert pulse.sense == "low" and pulse.required == pytest.approx(required, abs=1e-6)
            assert pulse.actual == pytest.approx(sdc["period"] / 2, abs=1e-4) and pulse.met


def test_and8_checks_every_ck_pin(and8):
    for corner, timing in and8["timings"].items():
        limit = dand2_pin(corner, "CK").number("max_transition")
        pins = {item.pin for item in timing.clock_pins}
        assert pins == {f"{name}/CK" for name in blocktiming.levels(timing)}
        assert {item.pin for item in timing.clock_slews} == pins
        assert all(item.limit == pytest.approx(limit, abs=1e-6) for item in timing.clock_slews)
        assert timing.cap("CK") == pytest.approx(sdc_values(SDC)["ck_slew_limit"], abs=1e-6)
        assert timing.cap("CK") == pytest.approx(limit, abs=1e-6)


def test_sta_missing_net_in_spef_fails(and8, tmp_path):
    spef = write_spef(tmp_path / "partial.spef", and8["netlist"], and8["library"], NET_CAPS,
                      skip=("level2[1]",))
    inputs = blocktiming.Inputs(LIB_DIR / f"cladomo_{TYP}.lib", NETLIST, SDC, spef, "and8", SCRIPT)
    timing = blocktiming.run_corner(TYP, inputs, tmp_path / "work")
    assert blocktiming.input_problems(timing) == ["driver u_l2_1/Y has no parasitics in the SPEF"]


def test_sta_tight_constraints_fail_every_check(tmp_path):
    inputs = blocktiming.Inputs(LIB_DIR / f"cladomo_{TYP}.lib", NETLIST, CASES / "and8_tight.sdc",
                                None, "and8", SCRIPT)
    timing = blocktiming.run_corner(TYP, inputs, tmp_path / "work")
    assert blocktiming.input_problems(timing) == []
    kinds = [re.match(rf"{TYP}: (worst setup|worst late rise|worst hold|max slew|max capacitance|"
                      r"minimum CK low|CK slew at \S+ is \S+ ns against (its limit|the clock-path cap))",
                      item).group(1) for item in blocktiming.problems(timing)]
    assert kinds == ["worst setup", "worst late rise", "worst hold", "max slew", "max capacitance",
                     "minimum CK low"] + [f"CK slew at u_l1_0/CK is 0.300000 ns against {name}"
                                          for name in ("its limit", "the clock-path cap")]


# ------------------------------------------------------------------ planted CK cases

STEP = 0.001


@functools.lru_cache
def read_liberty(path):
    return libparse.read(path)


def dand2_pin(corner, name, folder=None):
    library = read_liberty((folder or LIB_DIR) / f"cladomo_{corner}.lib")
    return libparse.pin(libparse.cell(library, "clDAND2"), name)


def late_rise_limit(corner, data_slew, ck_slew, pins=("A", "B")):
    """The longest late rise of clDAND2's given data pins at the given slews, from the Liberty."""
    return max(libparse.table(libparse.timing(dand2_pin(corner, name), "CK", "setup_falling"),
                              "rise_constraint").interpolated(data_slew, ck_slew)
               for name in pins)


def sdc_variant(folder, name, values=(), replace=(), extra=""):
    """The and8 SDC with some of its values and lines changed and lines added."""
    text = SDC.read_text()
    for key, value in values:
        text, count = re.subn(rf"^set {key}(\s+)\S+$", rf"set {key}\g<1>{value:.6f}", text, flags=re.M)
        assert count == 1, key
    for old, new in replace:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = Path(folder) / f"{name}.sdc"
    path.write_text(text + extra)
    return path


def liberty_variant(folder, corner, old, new):
    """A copy of the Liberty of one corner with one piece of text changed in clDAND2."""
    text = (LIB_DIR / f"cladomo_{corner}.lib").read_text()
    start = text.index("  cell (clDAND2) {")
    end = text.index("\n  cell (", start + 1)
    cell, count = re.subn(old, new, text[start:end], flags=re.S)
    assert count, old
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"cladomo_{corner}.lib").write_text(text[:start] + cell + text[end:])
    return folder


def run_planted(folder, corner, sdc, spef, lib_dir=None):
    inputs = blocktiming.Inputs((lib_dir or LIB_DIR) / f"cladomo_{corner}.lib", NETLIST, sdc, spef,
                                "and8", SCRIPT)
    timing = blocktiming.run_corner(corner, inputs, Path(folder) / "work")
    return timing, blocktiming.input_problems(timing), blocktiming.problems(timing)


@pytest.mark.parametrize("corner", blocktiming.CORNERS)
@pytest.mark.parametrize("side", ["past", "inside"])
def test_sta_ck_low_under_the_minimum_fails(and8, tmp_path, corner, side):
    required = dand2_pin(corner, "CK").number("min_pulse_width_low")
    low = required - STEP if side == "past" else required + STEP
    # the data ports, launched at the CK fall, must still settle inside the short low phase
    sdc = sdc_variant(tmp_path, "short_low", values=[("in_delay", low / 4)], replace=[(
        "create_clock -name CK -period $period [get_ports CK]",
        f"create_clock -name CK -period $period -waveform {{0 {sdc_values(SDC)['period'] - low:.6f}}} "
        "[get_ports CK]")])
    timing, trouble, found = run_planted(tmp_path, corner, sdc, and8["spef"])
    assert trouble == []
    pulse = blocktiming.worst_pulse(timing)
    assert pulse.required == pytest.approx(required, abs=1e-6)
    assert pulse.actual == pytest.approx(low, abs=0.2e-3)
    if side == "past":
        assert len(found) == 1
        assert found[0].startswith(f"{corner}: minimum CK low at ") and "7 CK pin(s) short" in found[0]
    else:
        assert found == []


@pytest.mark.parametrize("corner", blocktiming.CORNERS)
@pytest.mark.parametrize("side", ["past", "inside"])
def test_sta_late_input_rise_fails(and8, tmp_path, corner, side):
    values = sdc_values(SDC)
    limit = late_rise_limit(corner, values["data_slew"], values["port_slew"])
    delay = values["period"] - limit + (STEP if side == "past" else -STEP)
    # A port that rises this late reaches the next levels and the outputs too late
    # as well, and those paths would fail first, so they are cut here.
    sdc = sdc_variant(tmp_path, "late_rise", extra=(
        f"\nset_input_delay -clock CK -clock_fall -rise {delay:.6f} $inputs\n"
        "set_false_path -from $inputs -through [get_pins {u_l1_*/Y}]\n"))
    timing, trouble, found = run_planted(tmp_path, corner, sdc, and8["spef"])
    assert trouble == []
    late = timing.worst_late_rise()
    assert late.endpoint.startswith("u_l1_") and late.start_instance() is None
    assert late.capture_time(values["period"]) == \
        pytest.approx(1.5 * values["period"])
    assert late.slack == pytest.approx(-STEP if side == "past" else STEP, abs=0.3e-3)
    if side == "past":
        assert len(found) == 1 and found[0].startswith(f"{corner}: worst late rise slack -")
    else:
        assert found == []


@pytest.mark.parametrize("corner", blocktiming.CORNERS)
@pytest.mark.parametrize("side", ["past", "inside"])
def test_sta_slow_ck_fails(and8, tmp_path, corner, side):
    limit = dand2_pin(corner, "CK").number("max_transition")
    slew = limit + STEP if side == "past" else limit - STEP
    # With CK at the slew limit the evaluate chain misses a 1.5 ns period at
    # slow_1p08V_125C by about 12 ps, so the period is lengthened to leave the
    # slew checks alone.
    sdc = sdc_variant(tmp_path, "slow_ck", values=[("port_slew", slew), ("period", SLOW_CK_PERIOD)])
    timing, trouble, found = run_planted(tmp_path, corner, sdc, and8["spef"])
    assert trouble == []
    assert blocktiming.worst_clock_slew(timing).value == pytest.approx(slew, abs=0.5e-3)
    if side == "past":
        assert len(found) == 3 and all(re.search(r" at u_l\d_\d/CK ", item) for item in found)
        assert f"against its limit of {limit:.6f} ns" in found[1]
        assert f"against the clock-path cap of {limit:.6f} ns" in found[2]
    else:
        assert found == []


@pytest.mark.parametrize("side", ["past", "inside"])
def test_sta_clock_path_cap_alone_fails(and8, tmp_path, side):
    limit = dand2_pin(TYP, "CK").number("max_transition")
    loose = libparse.read(LIB_DIR / f"cladomo_{TYP}.lib").number("default_max_transition")
    assert loose > limit + 2 * STEP
    folder = liberty_variant(tmp_path / "lib", TYP,
                             r"(pin \(CK\) \{.*?max_transition : )[^;]+;", rf"\g<1>{loose};")
    slew = limit + STEP if side == "past" else limit - STEP
    sdc = sdc_variant(tmp_path, "slow_ck", values=[("port_slew", slew)])
    timing, trouble, found = run_planted(tmp_path, TYP, sdc, and8["spef"], folder)
    assert trouble == []
    # OpenSTA 3.1 holds the CK pins to the Liberty's limit alone
    assert all(item.limit == pytest.approx(loose, abs=1e-6) for item in timing.clock_slews)
    if side == "past":
        assert len(found) == 1 and f"against the clock-path cap of {limit:.6f} ns" in found[0]
    else:
        assert found == []


def test_sta_sdc_without_a_clock_path_cap_is_refused(and8, tmp_path):
    sdc = sdc_variant(tmp_path, "no_cap",
                      replace=[("set_max_transition -clock_path $ck_slew_limit [get_clocks CK]", "")])
    timing, trouble, found = run_planted(tmp_path, TYP, sdc, and8["spef"])
    assert trouble == ["clock CK has no clock-path slew cap on its rise and fall "
                       "(set_max_transition -clock_path)"]


@pytest.mark.parametrize("old, new, message", [
    (r"\n *min_pulse_width_low : [^;]+;", "", "has no minimum CK low check"),
    (r"(pin \(CK\) \{.*?)\n *max_transition : [^;]+;", r"\g<1>", "has no slew limit check"),
    (r"\n      timing \(\) \{\n        related_pin : \"CK\";\n        timing_type : setup_falling;"
     r".*?\n      \}", "", "has no late-rise check"),
])
def test_sta_liberty_without_a_ck_constraint_is_refused(and8, tmp_path, old, new, message):
    folder = liberty_variant(tmp_path / "lib", TYP, old, new)
    timing, trouble, found = run_planted(tmp_path, TYP, SDC, and8["spef"], folder)
    assert trouble and all(message in item for item in trouble), trouble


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
