#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py    planted and8 netlists and SDCs for the discipline check
# ----------------------------------------------------------------------------

import argparse
import copy
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/discipline/make_cases.py"


# ------------------------------------------------------------------ the routed and8

# Ports, wires and cells in the order and form of the flow's 6_final.v.
PORTS = [("CK", "input", None), ("Y", "output", None), ("YN", "output", None), ("A", "input", (6, 0))]
WIRES = [("one", None), ("level1", (3, 0)), ("level2", (1, 0))]
CELLS = [
    ("clINV_2", "u_inv",  {"A": "Y", "Y": "YN"}),
    ("clDAND2", "u_l1_0", {"A": "A[0]", "B": "A[1]", "CK": "CK", "Y": "level1[0]"}),
    ("clDAND2", "u_l1_1", {"A": "A[2]", "B": "A[3]", "CK": "CK", "Y": "level1[1]"}),
    ("clDAND2", "u_l1_2", {"A": "A[4]", "B": "A[5]", "CK": "CK", "Y": "level1[2]"}),
    ("clDAND2", "u_l1_3", {"A": "A[6]", "B": "one", "CK": "CK", "Y": "level1[3]"}),
    ("clDAND2", "u_l2_0", {"A": "level1[0]", "B": "level1[1]", "CK": "CK", "Y": "level2[0]"}),
    ("clDAND2", "u_l2_1", {"A": "level1[2]", "B": "level1[3]", "CK": "CK", "Y": "level2[1]"}),
    ("clDAND2", "u_l3_0", {"A": "level2[0]", "B": "level2[1]", "CK": "CK", "Y": "Y"}),
    ("clTIE",   "u_tie",  {"HI": "one"}),
]


class Block:

    def __init__(self):
        self.ports = copy.deepcopy(PORTS)
        self.wires = copy.deepcopy(WIRES)
        self.cells = copy.deepcopy(CELLS)
        self.assigns = []

    def cell(self, name):
        for _, instance, pins in self.cells:
            if instance == name:
                return pins
        raise KeyError(name)

    def add(self, cell, name, pins, wires=()):
        self.wires.extend((wire, None) for wire in wires)
        self.cells.append((cell, name, pins))

    def text(self):
        names = [name for name, _, _ in self.ports]
        lines = [f"module and8 ({names[0]},", *[f"    {name}," for name in names[1:-1]],
                 f"    {names[-1]});"]
        for name, direction, width in self.ports:
            lines.append(f" {direction} {f'[{width[0]}:{width[1]}] ' if width else ''}{name};")
        lines.append("")
        for name, width in self.wires:
            lines.append(f" wire {f'[{width[0]}:{width[1]}] ' if width else ''}{name};")
        lines.append("")
        for cell, instance, pins in self.cells:
            connections = [f".{pin}({net})" for pin, net in sorted(pins.items())]
            lines.append(f" {cell} {instance} ({connections[0]}" + ("," if len(connections) > 1 else ");"))
            for number, connection in enumerate(connections[1:], 2):
                lines.append(f"    {connection}" + ("," if number < len(connections) else ");"))
        for left, right in self.assigns:
            lines.append(f" assign {left} = {right};")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ netlist cases

def inverter_between(block):
    block.add("clINV_2", "u_mid", {"A": "level1[0]", "Y": "level1_n"}, ["level1_n"])
    block.cell("u_l2_0")["A"] = "level1_n"
    return "clINV_2 u_mid between u_l1_0/Y and u_l2_0/A"


def _register(block, clock):
    block.add("sg13g2_dfrbp_1", "u_reg", {"CLK": clock, "D": "A[0]", "RESET_B": "one",
                                          "Q": "held", "Q_N": "held_n"}, ["held", "held_n"])
    block.add("clINV_2", "u_qn", {"A": "held_n"})
    block.cell("u_l1_0")["A"] = "held"


REGISTER_NOTE = ("The kit's sg13g2_dfrbp_1 u_reg takes A[0] and drives u_l1_0/A. Its Q_N "
                 "drives the clINV_2 u_qn, so that the kit's 1 fF min_capacitance on Q_N is met.")


def register_rise(block):
    _register(block, "CK")
    return f"{REGISTER_NOTE} Its CLK is CK, so it launches on the CK rise"


def register_fall(block):
    block.add("clINV_2", "u_ckn", {"A": "CK", "Y": "ck_n"}, ["ck_n"])
    _register(block, "ck_n")
    return f"{REGISTER_NOTE} Its CLK is CK inverted by clINV_2 u_ckn, so it launches on the CK fall"


def register_fall_direct(block):
    block.add("caseDFF_FALL", "u_reg", {"CLK": "CK", "D": "A[0]", "Q": "held"}, ["held"])
    block.cell("u_l1_0")["A"] = "held"
    return ("caseDFF_FALL u_reg (clocked on !CLK, tests/cases/discipline/buffers.lib) "
            "takes A[0] on the CK fall and drives u_l1_0/A")


def register_reset(block):
    block.ports.append(("RN", "input", None))
    block.add("clINV_2", "u_ckn", {"A": "CK", "Y": "ck_n"}, ["ck_n"])
    _register(block, "ck_n")
    block.cell("u_reg")["RESET_B"] = "RN"
    return (f"{REGISTER_NOTE} Its CLK is CK inverted by clINV_2 u_ckn, and its RESET_B "
            "comes from the new port RN")


def swapped(block):
    pins = block.cell("u_l1_0")
    pins["A"], pins["CK"] = pins["CK"], pins["A"]
    return "u_l1_0 has its CK and A pins swapped, CK on A[0] and A on CK"


def _buffered(block, inverting):
    block.add("caseBUF", "u_ck_0", {"A": "CK", "X": "ck_0"}, ["ck_0"])
    block.add("caseBUF_N" if inverting == "clock" else "caseBUF", "u_ck_1", {"A": "ck_0", "X": "ck_1"},
              ["ck_1"])
    for _, name, pins in block.cells:
        if pins.get("CK") == "CK":
            pins["CK"] = "ck_1"
    block.add("caseBUF", "u_in_0", {"A": "A[0]", "X": "in_0"}, ["in_0"])
    block.add("caseBUF", "u_in_1", {"A": "in_0", "X": "in_1"}, ["in_1"])
    block.cell("u_l1_0")["A"] = "in_1"
    block.add("caseBUF", "u_mid_0", {"A": "level1[1]", "X": "mid_0"}, ["mid_0"])
    block.add("caseBUF_N" if inverting == "data" else "caseBUF", "u_mid_1", {"A": "mid_0", "X": "mid_1"},
              ["mid_1"])
    block.cell("u_l2_0")["B"] = "mid_1"


BUFFER_NOTE = ("Two buffers (tests/cases/discipline/buffers.lib) lie on CK (u_ck_0, u_ck_1), "
               "on A[0] to u_l1_0/A (u_in_0, u_in_1) and on u_l1_1/Y to u_l2_0/B (u_mid_0, u_mid_1)")


def buffers(block):
    _buffered(block, None)
    return f"{BUFFER_NOTE}, all caseBUF"


def buffer_inverting_data(block):
    _buffered(block, "data")
    return f"{BUFFER_NOTE}. u_mid_1 is the inverting caseBUF_N"


def buffer_inverting_clock(block):
    _buffered(block, "clock")
    return f"{BUFFER_NOTE}. u_ck_1 is the inverting caseBUF_N"


def two_clocks(block):
    block.ports.insert(1, ("CK2", "input", None))
    block.cell("u_l1_3")["CK"] = "CK2"
    return "u_l1_3 is clocked by the new port CK2 and drives u_l2_1/B of CK"


def latch(block):
    block.add("sg13g2_dlhq_1", "u_latch", {"D": "A[0]", "GATE": "CK", "Q": "held"}, ["held"])
    block.cell("u_l1_0")["A"] = "held"
    return "the kit's latch sg13g2_dlhq_1 u_latch, open while CK is high, drives u_l1_0/A"


def static_and(block):
    block.add("sg13g2_and2_1", "u_and", {"A": "level1[0]", "B": "level1[1]", "X": "both"}, ["both"])
    block.cell("u_l2_0")["A"] = "both"
    return "the kit's sg13g2_and2_1 u_and of u_l1_0/Y and u_l1_1/Y drives u_l2_0/A"


def undriven(block):
    block.wires.append(("loose", None))
    block.cell("u_l2_0")["A"] = "loose"
    return "u_l2_0/A is on the wire loose, which nothing drives"


def two_drivers(block):
    block.cell("u_l1_1")["Y"] = "level1[0]"
    return "u_l1_0/Y and u_l1_1/Y both drive level1[0], and level1[1] is left without a driver"


def constant(block):
    block.wires.append(("high", None))
    block.assigns.append(("high", "1'b1"))
    block.cell("u_l1_3")["B"] = "high"
    return "u_l1_3/B is on the wire high, set to 1'b1 by an assign instead of clTIE"


def alias(block):
    block.wires.append(("first", None))
    block.assigns.append(("first", "A[0]"))
    block.cell("u_l1_0")["A"] = "first"
    return "u_l1_0/A is on the wire first, joined to the port A[0] by an assign"


def unconnected(block):
    block.cell("u_l1_0")["A"] = ""
    return "u_l1_0/A is left open"


def unknown_pin(block):
    block.cell("u_l1_0")["C"] = "A[0]"
    return "u_l1_0 connects a pin C, which clDAND2 does not have"


def clocked_cell(block):
    block.add("caseCLOCKED_AND2", "u_odd", {"A": "A[0]", "CK": "CK", "Y": "odd"}, ["odd"])
    return ("caseCLOCKED_AND2 u_odd (tests/cases/discipline/buffers.lib), whose clock pin has no "
            "rising_edge arc, is added on A[0]")


def no_domino(block):
    block.cells = [cell for cell in block.cells if cell[0] != "clDAND2"]
    block.cell("u_inv")["A"] = "A[0]"
    return "every clDAND2 is removed, so the netlist holds no domino cell"


NETLISTS = [
    ("inverter_between",       inverter_between),
    ("register_rise",          register_rise),
    ("register_fall",          register_fall),
    ("register_fall_direct",   register_fall_direct),
    ("register_reset",         register_reset),
    ("swapped",                swapped),
    ("buffers",                buffers),
    ("buffer_inverting_data",  buffer_inverting_data),
    ("buffer_inverting_clock", buffer_inverting_clock),
    ("two_clocks",             two_clocks),
    ("latch",                  latch),
    ("static_and",             static_and),
    ("undriven",               undriven),
    ("two_drivers",            two_drivers),
    ("constant",               constant),
    ("alias",                  alias),
    ("unconnected",            unconnected),
    ("unknown_pin",            unknown_pin),
    ("clocked_cell",           clocked_cell),
    ("no_domino",              no_domino),
]

# Each garbled netlist is the and8 text with one edit.
GARBLED_NETLISTS = [
    ("garbled", "u_l1_0 connects its first pin by position",
     " clDAND2 u_l1_0 (.A(A[0]),", " clDAND2 u_l1_0 (A[0],"),
    ("truncated", "the file ends before endmodule", "endmodule\n", ""),
    ("behavioural", "a reg is declared beside the wires", " wire one;\n", " wire one;\n reg held;\n"),
]

# A second module after the and8, which a design name must pass over.
SPARE_MODULE = ("two_modules", "a module spare of one clINV_2 follows the and8",
                "module spare (A, Y);\n input A;\n output Y;\n\n clINV_2 u_spare (.A(A),\n    .Y(Y));\nendmodule\n")

# buffers.lib with its last closing brace cut off
GARBLED_LIBRARY = ("garbled", "buffers.lib without the brace that closes the library")


# ------------------------------------------------------------------ SDC cases

# and8.sdc at the 2 ns period of the second review's case 1.
SDC = """\
set period     2.00
set port_slew  0.02
set data_slew  0.10
set in_delay   0.20
set out_delay  0.10
set out_load   0.005

create_clock -name CK -period $period [get_ports CK]
set_propagated_clock [get_clocks CK]
set_input_transition $port_slew [get_ports CK]

set inputs [get_ports {A[*]}]
set_input_delay  -clock CK -clock_fall $in_delay  $inputs
set_input_transition $data_slew $inputs
set_output_delay -clock CK -clock_fall $out_delay [get_ports {Y YN}]
set_load $out_load [get_ports {Y YN}]
"""

FORMS = """\
set period 2.00 ; set half [expr {$period / 2}]
# the clock, with its waveform given
create_clock -name "CK" -period ${period} \\
    -waveform [list 0 $half] [get_ports {CK}]
set_input_delay [expr {$half / 5}] -clock [get_clocks {CK}] -clock_fall [all_inputs -no_clocks]
set_output_delay 0.1 -clock [get_clocks CK] -clock_fall [get_ports {Y YN}]
"""

SDCS = [
    ("block", "and8.sdc at a 2 ns period", SDC),
    ("port_rise", "A[3] is launched on the CK rise, set after the fall launch of every A",
     SDC + "set_input_delay -clock CK $in_delay [get_ports {A[3]}]\n"),
    ("port_rise_added", "A[3] gets a CK rise launch added to its CK fall launch",
     SDC + "set_input_delay -clock CK -add_delay $in_delay [get_ports {A[3]}]\n"),
    ("port_fall_replaces", "A[3] is first launched on the CK rise, then the fall launch of every A "
     "replaces it",
     SDC.replace("set inputs", "set_input_delay -clock CK $in_delay [get_ports {A[3]}]\nset inputs")),
    ("port_missing", "A[6] has no set_input_delay",
     SDC.replace("{A[*]}", "{A[0] A[1] A[2] A[3] A[4] A[5]}")),
    ("reset_rise", "the port RN is launched on the CK rise",
     SDC + "set_input_delay -clock CK $in_delay [get_ports RN]\n"),
    ("reset_fall", "the port RN is launched on the CK fall",
     SDC + "set_input_delay -clock CK -clock_fall $in_delay [get_ports RN]\n"),
    ("two_clocks", "a second clock CK2 on its own port, with the same period",
     SDC.replace("set_propagated_clock", "create_clock -name CK2 -period $period [get_ports CK2]\n"
                 "set_propagated_clock")),
    ("garbled", "the bracket of the input delay's port list is not closed",
     SDC.replace("set_input_delay  -clock CK -clock_fall $in_delay  $inputs",
                 "set_input_delay  -clock CK -clock_fall $in_delay  [get_ports {A[*]}")),
    ("unread", "the input delay is given relative to a reference pin, which the check does not read",
     SDC.replace("-clock_fall $in_delay  $inputs", "-clock_fall -reference_pin [get_ports CK] "
                 "$in_delay  $inputs")),
    ("no_clock", "the clock is virtual, so no port is a clock root",
     SDC.replace("[get_ports CK]\nset_propagated_clock", "\nset_propagated_clock")),
    ("no_clock_ideal", "the clock is virtual and ideal, so OpenSTA reads it without a warning and "
     "no port is a clock root",
     SDC.replace(" [get_ports CK]\nset_propagated_clock [get_clocks CK]\n", "\n")),
    ("forms", "the same launch edges written with other Tcl forms: a braced name, a quoted word, "
     "expr, get_clocks, all_inputs, a continued line, two commands on one line and the delay first",
     FORMS),
    ("undefined", "the input delays name the port list through a variable that is never set",
     SDC.replace("$in_delay  $inputs", "$in_delay  $data_ports")),
    ("generated", "a clock generated from CK at u_l1_0/Y, which the check does not read",
     SDC + "create_generated_clock -name CKD -source [get_ports CK] -divide_by 2 [get_pins u_l1_0/Y]\n"),
]


# ------------------------------------------------------------------ writer

def header(name, note, mark, source="the shape of the routed and8"):
    first = f"{mark} Generated by {GENERATOR} from {source}."
    return [first] + [f"{mark} {line}" for line in textwrap.wrap(f"{name}: {note}.", 76)]


def netlist_texts():
    texts = {}
    for name, edit in NETLISTS:
        block = Block()
        note = edit(block)
        texts[f"{name}.v"] = "\n".join(header(f"{name}.v", note, "//")) + "\n\n" + block.text()
    name, note, spare = SPARE_MODULE
    texts[f"{name}.v"] = "\n".join(header(f"{name}.v", note, "//")) + "\n\n" + Block().text() + "\n" + spare
    for name, note, old, new in GARBLED_NETLISTS:
        body = Block().text()
        assert body.count(old) == 1
        texts[f"{name}.v"] = "\n".join(header(f"{name}.v", note, "//")) + "\n\n" + body.replace(old, new)
    return texts


def library_texts():
    name, note = GARBLED_LIBRARY
    body = (HERE / "buffers.lib").read_text().rstrip()
    assert body.endswith("}")
    lines = header(f"{name}.lib", note, "  ", "buffers.lib")
    return {f"{name}.lib": "/*" + "\n".join(lines)[2:] + " */\n\n" + body[:-1]}


def sdc_texts():
    texts = {}
    for name, note, body in SDCS:
        texts[f"{name}.sdc"] = "\n".join(header(f"{name}.sdc", note, "#")) + "\n\n" + body
    return texts


def write(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    texts = {**netlist_texts(), **sdc_texts(), **library_texts()}
    for name, text in texts.items():
        (out / name).write_text(text)
    return sorted(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="planted netlists and SDCs of the discipline check")
    parser.add_argument("--out", default=str(HERE))
    arguments = parser.parse_args(argv)
    names = write(arguments.out)
    print(f"make_cases: wrote {len(names)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
