# ----------------------------------------------------------------------------
# test_verilog.py    Verilog models read back against their Liberty
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from cladomo import libparse, verilog
from cladomo.cells import registry

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
BUILT = ROOT / "build" / "lib" / "cladomo_typ_1p20V_25C.lib"
OWN = CASES / "own_typ.lib"
FORMS = CASES / "verilog_forms_typ.lib"
OWN_CELLS = ["clINV_2", "clDAND2", "clTIE", "clTAP", "clFILL_1"]
FORM_CELLS = ["clXNOR2", "clAOI21", "clSAMPLE"]

PATH = re.compile(
    r"^\s*\((?:(?P<edge>posedge|negedge) )?(?P<source>\w+) => "
    r"(?:\((?P<edge_output>\w+) : [^)]+\)|(?P<output>\w+))\) = "
    r"(?:\((?P<rise>-?\d+), (?P<fall>-?\d+)\)|(?P<single>-?\d+));"
    r"\s*// (?P<kind>\w+) (?P<tables>[\w, ]+) at (?P<point>.+)$")
CHECK = re.compile(
    r"^\s*\$setuphold\((?P<reference_edge>posedge|negedge) (?P<reference>\w+), "
    r"(?P<data_edge>posedge|negedge) (?P<data>\w+), (?P<setup>-?\d+), (?P<hold>-?\d+)\);"
    r"\s*// (?P<note>.+)$")
LATE_RISE = re.compile(
    r"^\s*\$setup\(posedge (?P<data>\w+), negedge (?P<reference>\w+), (?P<limit>-?\d+)\);"
    r"\s*// (?P<note>.+)$")
WIDTH = re.compile(
    r"^\s*\$width\(negedge (?P<pin>\w+), (?P<limit>-?\d+)\);\s*// min_pulse_width_low of (?P=pin)$")
NOCHANGE = re.compile(
    r"^\s*\$nochange\(posedge (?P<reference>\w+), negedge (?P<data>\w+), 0, 0\);"
    r"\s*// no fall of (?P=data) while (?P=reference) is high$")
SPECIFY_LINE = re.compile(r"^\s*(\(|\$)")


def expected_ps(value, unit_seconds):
    exact = Decimal(repr(value)) * Decimal(repr(unit_seconds)) / Decimal("1e-12")
    return int(exact.quantize(Decimal(1), rounding=ROUND_HALF_UP))


def stated_entry(table):
    """The entry that the banner states: second point of each index, or the only one."""
    first = min(1, len(table.index_1) - 1) if table.index_1 else 0
    second = min(1, len(table.index_2) - 1) if table.index_2 else 0
    return first, second


def point_text(table, first, second):
    return [f"{table.index_1[first]:g}"] + ([f"{table.index_2[second]:g}"] if table.index_2 else [])


@pytest.fixture()
def written(tmp_path):
    def write(library, cells):
        verilog.write(library, tmp_path, cells)
        return {cell: (tmp_path / f"{cell}.v").read_text() for cell in cells}
    return write


# ------------------------------------------------------------------ read back

def read_back(library_path, texts):
    """Every delay and limit of every file with the Liberty entry that it is."""
    library = libparse.read(library_path)
    unit = libparse.unit(library, "time_unit", "s")
    found = []
    for cell_name, text in texts.items():
        cell = libparse.cell(library, cell_name)
        inside = False
        for line in text.splitlines():
            if line.strip() == "specify":
                inside = True
                continue
            if line.strip() == "endspecify":
                inside = False
            if not inside or not SPECIFY_LINE.match(line):
                continue

            path = PATH.match(line)
            check = CHECK.match(line)
            late = LATE_RISE.match(line)
            width = WIDTH.match(line)
            if NOCHANGE.match(line):
                continue
            assert path or check or late or width, f"{cell_name}: unread specify line {line!r}"
            statement = line.split("//")[0].strip()
            if late:
                timings = [timing for timing in
                           libparse.timings(libparse.pin(cell, late["data"]), late["reference"],
                                            "setup_falling")
                           if timing.subgroups("rise_constraint")]
                assert len(timings) == 1, line
                table = libparse.table(timings[0], "rise_constraint")
                first, second = stated_entry(table)
                point = ", ".join(f"{value} {'ps' if unit == 1e-12 else 'ns'}"
                                  for value in point_text(table, first, second))
                assert late["note"] == f"setup_falling rise_constraint at {point}", line
                found.append((cell_name, statement, "setup_falling rise_constraint", first, second,
                              table.at(first, second), int(late["limit"])))
                assert int(late["limit"]) == expected_ps(table.at(first, second), unit), line
            elif width:
                pin = libparse.pin(cell, width["pin"])
                found.append((cell_name, statement, "min_pulse_width_low", 0, 0,
                              pin.number("min_pulse_width_low"), int(width["limit"])))
                assert int(width["limit"]) == expected_ps(pin.number("min_pulse_width_low"), unit), line
            elif path:
                output = path["output"] or path["edge_output"]
                kind = {"posedge": "rising_edge", "negedge": "falling_edge",
                        None: "combinational"}[path["edge"]]
                timing = libparse.timing(libparse.pin(cell, output), path["source"], kind)
                assert path["kind"] == kind
                if path["single"] is not None:
                    names = [name for name in ("cell_rise", "cell_fall") if timing.subgroups(name)]
                    assert len(names) == 1, line
                    written = [int(path["single"])]
                else:
                    names = ["cell_rise", "cell_fall"]
                    written = [int(path["rise"]), int(path["fall"])]
                assert path["tables"] == ", ".join(names)
                for name, value in zip(names, written):
                    table = libparse.table(timing, name)
                    first, second = stated_entry(table)
                    assert re.findall(r"[-\d.e]+(?= )", path["point"] + " ") == \
                        point_text(table, first, second), line
                    found.append((cell_name, statement, name, first, second,
                                  table.at(first, second), value))
                    assert value == expected_ps(table.at(first, second), unit), line
            else:
                edge = "rising" if check["reference_edge"] == "posedge" else "falling"
                name = "rise_constraint" if check["data_edge"] == "posedge" else "fall_constraint"
                for limit in ("setup", "hold"):
                    kind = f"{limit}_{edge}"
                    timings = [timing for timing in
                               libparse.timings(libparse.pin(cell, check["data"]),
                                                check["reference"], kind)
                               if timing.subgroups(name)]
                    if not timings:
                        assert int(check[limit]) == 0
                        assert f"no {limit} table, so 0" in check["note"]
                        continue
                    assert len(timings) == 1
                    table = libparse.table(timings[0], name)
                    first, second = stated_entry(table)
                    point = ", ".join(f"{value} {'ps' if unit == 1e-12 else 'ns'}"
                                      for value in point_text(table, first, second))
                    assert f"{kind} {name} at {point}" in check["note"], line
                    found.append((cell_name, statement, f"{kind} {name}",
                                  first, second, table.at(first, second), int(check[limit])))
                    assert int(check[limit]) == expected_ps(table.at(first, second), unit), line
    return found


def liberty_arcs(library_path, cells):
    """Count of delay tables, constraint tables and pulse widths that the files must hold."""
    library = libparse.read(library_path)
    count = 0
    for cell_name in cells:
        for _, pin in libparse.pins(libparse.cell(library, cell_name)):
            count += pin.attr("min_pulse_width_low") is not None
            for timing in pin.subgroups("timing"):
                names = ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint")
                count += sum(len(timing.subgroups(name)) *
                             len(libparse.related(timing)) for name in names)
    return count


def test_every_delay_is_its_stated_entry(written):
    texts = written(OWN, OWN_CELLS)
    found = read_back(OWN, texts)
    for cell, statement, table, first, second, liberty, value in found:
        print(f"{cell:8} {statement:45} {table:30} [{first}][{second}] "
              f"{liberty:g} ns -> {value} ps")
    assert len(found) == liberty_arcs(OWN, OWN_CELLS) == 2 + 6 + 3

    # Known entries, including the halves: 0.0905 ns and -0.0555 ns.
    values = {(cell, table, statement.split(" = ")[0]): value
              for cell, statement, table, _, _, _, value in found}
    assert values[("clINV_2", "cell_rise", "(A => Y)")] == 91
    assert values[("clINV_2", "cell_fall", "(A => Y)")] == 80
    assert values[("clDAND2", "cell_rise", "(posedge CK => (Y : 1'b1))")] == 120
    assert values[("clDAND2", "cell_fall", "(negedge CK => (Y : 1'b0))")] == 80
    assert values[("clDAND2", "cell_rise", "(B => Y)")] == 97
    setups = {statement: value for cell, statement, table, _, _, _, value in found
              if table == "setup_rising fall_constraint"}
    assert setups == {"$setuphold(posedge CK, negedge A, -49, 0);": -49,
                      "$setuphold(posedge CK, negedge B, -56, 0);": -56}

    # Late rise at the second point of both indices (0.1305 and 0.14149 ns), and
    # the minimum CK low of 0.2485 ns.
    late = {statement: value for cell, statement, table, _, _, _, value in found
            if table == "setup_falling rise_constraint"}
    assert late == {"$setup(posedge A, negedge CK, 131);": 131,
                    "$setup(posedge B, negedge CK, 141);": 141}
    assert values[("clDAND2", "min_pulse_width_low", "$width(negedge CK, 249);")] == 249


def test_forms_in_picosecond_units(written):
    texts = written(FORMS, FORM_CELLS)
    found = read_back(FORMS, texts)
    assert len(found) == liberty_arcs(FORMS, FORM_CELLS) == 4 + 2 + 3 + 2

    # 48.5 ps rounds up and 24.4999 ps down, for both related pins.
    xnor = sorted((table, value) for cell, _, table, _, _, _, value in found if cell == "clXNOR2")
    assert xnor == [("cell_fall", 24)] * 2 + [("cell_rise", 49)] * 2
    assert "$setuphold(posedge CK, posedge D, 31, 6);" in texts["clSAMPLE"]
    assert "$setuphold(posedge CK, negedge D, -42, 0);" in texts["clSAMPLE"]
    assert "(posedge CK => (Q : D & CK)) = (71, 81);" in texts["clSAMPLE"]
    assert "$setup(posedge D, negedge CK, 120);" in texts["clSAMPLE"]
    assert "$width(negedge CK, 151);" in texts["clSAMPLE"]


# ------------------------------------------------------------------ domino checks

def specify_lines(text):
    body = text.split("  specify\n")[1].split("  endspecify")[0]
    return [line.split("//")[0].strip() for line in body.splitlines()]


def test_domino_checks_of_each_input(written):
    lines = specify_lines(written(OWN, ["clDAND2"])["clDAND2"])
    checks = [line for line in lines if line.startswith("$")]
    assert checks == [
        "$setuphold(posedge CK, negedge A, -49, 0);",
        "$setup(posedge A, negedge CK, 131);",
        "$nochange(posedge CK, negedge A, 0, 0);",
        "$setuphold(posedge CK, negedge B, -56, 0);",
        "$setup(posedge B, negedge CK, 141);",
        "$nochange(posedge CK, negedge B, 0, 0);",
        "$width(negedge CK, 249);",
    ]


def test_static_cells_get_no_domino_checks(written):
    texts = written(OWN, ["clINV_2", "clTIE"])
    assert "$" not in texts["clINV_2"].split("specify")[1]
    forms = written(FORMS, ["clXNOR2", "clAOI21"])
    assert not any("$nochange" in text or "$width" in text for text in forms.values())


def test_every_data_input_of_the_built_library(tmp_path):
    # The built typical Liberty, so this follows the characteriser's own figures.
    cells = registry.names()
    verilog.write(BUILT, tmp_path, cells)
    texts = {name: (tmp_path / f"{name}.v").read_text() for name in cells}
    found = read_back(BUILT, texts)
    assert len(found) == liberty_arcs(BUILT, cells)
    lines = specify_lines(texts["clDAND2"])
    for data in ("A", "B"):
        assert f"$nochange(posedge CK, negedge {data}, 0, 0);" in lines
        assert sum(line.startswith(f"$setup(posedge {data}, negedge CK, ") for line in lines) == 1
    assert sum(line.startswith("$width(negedge CK, ") for line in lines) == 1


def garbled(tmp_path, old, new):
    text = OWN.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {OWN}"
    path = tmp_path / "garbled_typ.lib"
    path.write_text(text.replace(old, new))
    return path


LATE_RISE_B = '''      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (setup) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.15, 0.14, 0.13", "0.145, 0.14149, 0.14", "0.17, 0.16, 0.15");
        }
      }
'''


@pytest.mark.parametrize("old, new, words", [
    ("      min_pulse_width_low : 0.2485;\n", "",
     "domino cell clDAND2 has no min_pulse_width_low on CK"),
    (LATE_RISE_B, "", "domino cell clDAND2 has no setup_falling rise_constraint of B to CK"),
    (LATE_RISE_B, LATE_RISE_B.replace("rise_constraint", "fall_constraint"),
     "domino cell clDAND2 has no setup_falling rise_constraint of B to CK"),
    (LATE_RISE_B, LATE_RISE_B.replace('related_pin : "CK"', 'related_pin : "A"'),
     "domino cell clDAND2 has no setup_falling rise_constraint of B to CK"),
    ("min_pulse_width_low : 0.2485;", "min_pulse_width_low : 0.24B5;",
     "min_pulse_width_low is not a number: '0.24B5'"),
    ("min_pulse_width_low : 0.2485;", "min_pulse_width_low : ;", "attribute min_pulse_width_low has no value"),
    ('"0.145, 0.14149, 0.14"', '"0.145, O.14149, 0.14"', "holds 'O.14149', not a number"),
    ('"0.145, 0.14149, 0.14"', '"0.145, 0.14149"', "do not fit index_1 by index_2 (3 by 3)"),
    (LATE_RISE_B, LATE_RISE_B + LATE_RISE_B.replace("setup_falling", "hold_falling"),
     "hold_falling rise_constraint on domino input B has no Verilog form here"),
])
def test_domino_figure_missing_or_garbled(tmp_path, capsys, old, new, words):
    library = garbled(tmp_path, old, new)
    code = verilog.main(["--lib", str(library), "--out", str(tmp_path / "out"), "clINV_2", "clDAND2"])
    assert code == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------ module

def test_ports_in_liberty_order_without_supplies(written):
    texts = written(OWN, OWN_CELLS)
    ports = re.search(r"module clDAND2 \((.*?)\);", texts["clDAND2"], re.S).group(1)
    assert re.findall(r"(input|output)\s+(\w+)", ports) == [
        ("input", "A"), ("input", "B"), ("input", "CK"), ("output", "Y")]
    assert "VDD" not in texts["clDAND2"] and "VSS" not in texts["clDAND2"]


def test_functions(written):
    texts = written(OWN, OWN_CELLS)
    assert "assign Y = ~A;" in texts["clINV_2"]
    assert "assign Y = CK & A & B;" in texts["clDAND2"]
    assert "assign HI = 1'b1;" in texts["clTIE"] and "assign LO = 1'b0;" in texts["clTIE"]
    assert "specify" not in texts["clTIE"]
    forms = written(FORMS, FORM_CELLS)
    assert "assign Y = ~(A ^ B);" in forms["clXNOR2"]
    assert "assign Y = ~((A1 & A2) | B);" in forms["clAOI21"]


@pytest.mark.parametrize("cell", ["clTAP", "clFILL_1"])
def test_cells_without_signals_are_empty_modules(written, cell):
    text = written(OWN, [cell])[cell]
    body = [line for line in text.splitlines() if line and not line.startswith("//")]
    assert body == ["`timescale 1ps/1ps", "`celldefine", f"module {cell};", "endmodule",
                    "`endcelldefine"]


def test_banner(written):
    text = written(OWN, ["clINV_2"])["clINV_2"]
    lines = text.splitlines()
    assert lines[0] == lines[2] == "// " + "-" * 76
    assert lines[1].startswith("// clINV_2.v ")
    banner = " ".join(lines[3:7])
    assert "Generated by cladomo.verilog from the typical Liberty" in banner
    assert "(own_typ.lib)" in banner
    assert "second point of index_1 and of index_2" in banner.replace("// ", "")


# ------------------------------------------------------------------ tools

TOOL_CASES = [pytest.param(cell, marks=pytest.mark.xfail(
                  strict=True, reason="listed miss (test:icarus_timing_checks): Icarus 13 warns 'Timing "
                                      "checks are not supported' on every $setuphold, $setup, $nochange "
                                      "and $width with -gspecify"))
              if cell == "clDAND2" else cell for cell in OWN_CELLS]

YOSYS_CASES = OWN_CELLS + ["forms"]


@pytest.mark.parametrize("cell", TOOL_CASES)
def test_icarus_reads_without_warning(tmp_path, cell):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    verilog.write(OWN, tmp_path, [cell])
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "out.vvp"),
                             str(tmp_path / f"{cell}.v")], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout + result.stderr == ""


@pytest.mark.parametrize("cell", YOSYS_CASES)
def test_yosys_reads_without_warning(tmp_path, cell):
    assert shutil.which("yosys"), "yosys is not on PATH"
    if cell == "forms":
        verilog.write(FORMS, tmp_path, FORM_CELLS)
        files = [str(tmp_path / f"{name}.v") for name in FORM_CELLS]
    else:
        verilog.write(OWN, tmp_path, [cell])
        files = [str(tmp_path / f"{cell}.v")]
    result = subprocess.run(["yosys", "-q", "-p", "read_verilog -specify " + " ".join(files)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout + result.stderr == ""


def test_yosys_keeps_late_rise_and_nochange(tmp_path):
    # Without its $width line, which Yosys cannot read, the model's other checks
    # must reach Yosys as timing rules with their limits.
    assert shutil.which("yosys"), "yosys is not on PATH"
    verilog.write(OWN, tmp_path, ["clDAND2"])
    model = tmp_path / "clDAND2.v"
    text = model.read_text()
    assert text.count("$width(") == 1
    model.write_text("\n".join(line for line in text.splitlines() if "$width(" not in line) + "\n")
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {model}; write_rtlil -selected -"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rules = [(kind, rtlil_integer(limit)) for kind, limit in re.findall(
        r'cell \$specrule \S+\n\s+parameter \\TYPE "(\$\w+)"\n\s+parameter signed \\T_LIMIT_MIN (\S+)',
        result.stdout)]
    assert sorted(rules) == sorted([("$setuphold", -49), ("$setuphold", -56), ("$setup", 131),
                                    ("$setup", 141), ("$nochange", 0), ("$nochange", 0)])


def rtlil_integer(text):
    """A decimal or a signed binary constant (32's1...1) of an RTLIL parameter."""
    match = re.fullmatch(r"(\d+)'s([01]+)", text)
    if not match:
        return int(text)
    value = int(match.group(2), 2)
    return value - (1 << int(match.group(1))) if match.group(2)[0] == "1" else value


def test_icarus_edge_paths_delay_the_domino_output(tmp_path):
    verilog.write(OWN, tmp_path, ["clDAND2"])
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ps/1ps\n"
        "module bench;\n"
        "  reg CK = 0, A = 1, B = 1; wire Y;\n"
        "  clDAND2 dut (.A(A), .B(B), .CK(CK), .Y(Y));\n"
        "  always @(Y) $display(\"%0t %b\", $time, Y);\n"
        "  initial begin #1000 CK = 1; #1000 CK = 0; #1000 A = 0; #500 CK = 1;\n"
        "    #500 A = 1; #1000 $finish; end\n"
        "endmodule\n")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(bench),
                    str(tmp_path / "clDAND2.v")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                            check=True)
    events = [line.split() for line in result.stdout.splitlines() if "$finish" not in line]
    changes = [(int(time), value) for time, value in events]
    assert (1000 + 120, "1") in changes
    assert (2000 + 80, "0") in changes
    assert (4000 + 90, "1") in changes


# ------------------------------------------------------------------ refusals

@pytest.mark.parametrize("library, cell, words", [
    (OWN,                                  "clNAND2",       "no cell clNAND2"),
    (CASES / "own_missing_typ.lib",        "clDAND2",       "has no cell_rise or cell_fall table"),
    (CASES / "own_missing_typ.lib",        "clSETUP",       "has no rise_ or fall_constraint"),
    (CASES / "own_garbled_typ.lib",        "clINV_2",       "do not fit index_1 by index_2"),
    (CASES / "garbled/unclosed_group.lib", "clINV_2",       "is not closed"),
    (CASES / "none_typ.lib",               "clINV_2",       "no such file"),
    (CASES / "verilog_refused_typ.lib",    "clRECOVERY",    "recovery_rising on input R"),
    (CASES / "verilog_refused_typ.lib",    "clPULSE",       "min_pulse_width_high on CK"),
    (CASES / "verilog_refused_typ.lib",    "clTWO_CLOCKS",  "name the clock pins CK, CKB"),
    (CASES / "verilog_refused_typ.lib",    "clUNKNOWN_PIN", "names Z, which is not an input"),
    (CASES / "verilog_refused_typ.lib",    "clUNBALANCED",  "unbalanced parentheses"),
    (CASES / "verilog_refused_typ.lib",    "clNO_FUNCTION", "output Y has no function"),
    (CASES / "verilog_refused_typ.lib",    "clINOUT",       "direction inout"),
    (CASES / "verilog_refused_typ.lib",    "clTWO_SETUPS",  "two setup tables for D"),
    (CASES / "verilog_refused_typ.lib",    "clRELATED_OUTPUT", "related_pin Z of Y"),
])
def test_refusal(tmp_path, capsys, library, cell, words):
    code = verilog.main(["--lib", str(library), "--out", str(tmp_path / "out"), cell])
    captured = capsys.readouterr()
    assert code == 1
    assert words in captured.err
    assert not (tmp_path / "out").exists()


def test_one_refused_cell_writes_no_file(tmp_path, capsys):
    code = verilog.main(["--lib", str(CASES / "own_missing_typ.lib"), "--out", str(tmp_path),
                         "clINV_2", "clDAND2"])
    assert code == 1
    assert list(tmp_path.iterdir()) == []


def test_single_table_arc_of_a_static_cell(tmp_path):
    # clINV_2 of this case has cell_rise only, which the model takes for both edges.
    verilog.write(CASES / "own_missing_typ.lib", tmp_path, ["clINV_2"])
    text = (tmp_path / "clINV_2.v").read_text()
    assert "(A => Y) = 90;" in text


def test_width_is_kept_from_yosys_alone(tmp_path):
    verilog.write(OWN, tmp_path, ["clDAND2"])
    lines = (tmp_path / "clDAND2.v").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if "$width(" in line)
    assert lines[index - 1] == "`ifndef YOSYS" and lines[index + 1] == "`endif"
    assert sum("`ifndef" in line for line in lines) == 1
