# ----------------------------------------------------------------------------
# test_ngspice.py    bench runner: corners, netlists and figures
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from cladomo import ngspice

NAMES = ["y_end_pct", "x_min_pct"]
CASES = Path(__file__).resolve().parent / "cases" / "tie"


# figure parser

def test_parser_reads_figures_and_skips_measure_lines():
    text = ("m_yend              =  1.200000e+00\n"
            "y_end_pct = 100\n"
            "x_min_pct = -7.1E-01\n")
    assert ngspice.parse_figures(text, NAMES) == {"y_end_pct": 100.0,
                                                  "x_min_pct": -0.71}


@pytest.mark.parametrize("value", ["", "abc", "1.2.3", "nan", "inf", "12 %"])
def test_parser_refuses_garbled_figure(value):
    text = f"y_end_pct = {value}\nx_min_pct = 1\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_figures(text, NAMES)


def test_parser_refuses_missing_figure():
    with pytest.raises(ngspice.NgspiceError, match="x_min_pct"):
        ngspice.parse_figures("y_end_pct = 100\n", NAMES)


def test_parser_refuses_figure_printed_twice():
    text = "y_end_pct = 100\ny_end_pct = 99\nx_min_pct = 1\n"
    with pytest.raises(ngspice.NgspiceError, match="twice"):
        ngspice.parse_figures(text, NAMES)


# ngspice error lines

@pytest.mark.parametrize("stdout, stderr", [
    ("", "Error: measure  m_yend  trig(TRIG) : out of interval\n"),
    (" meas tran m_yend find v(y) at=2n failed!\n", ""),
    ("    Simulation interrupted due to error!\n", ""),
    ("", "Error: &m_yend: no such variable.\n"),
    ("doAnalyses: TRAN:  Timestep too small\n", ""),
    ("", "Error: unknown subckt: xdut.x1 hi vdd nokit_resistor\n"),
])
def test_error_line_fails(stdout, stderr):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_output(stdout, stderr, 0)


def test_nonzero_exit_fails():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_output("y_end_pct = 100\n", "", 1)


def test_warning_line_passes():
    ngspice.check_output("y_end_pct = 100\n",
                         "Warning : voltage source vck has non-increasing "
                         "PWL time points.\n", 0)


# corners

def test_corners_come_from_the_specification():
    known = ngspice.corners()
    assert (known["tt"].vdd, known["tt"].temp, known["tt"].section) == (1.20, 25, "mos_tt")
    assert (known["ss"].vdd, known["ss"].temp, known["ss"].section) == (1.08, 125, "mos_ss")


def test_unknown_corner_fails():
    with pytest.raises(ngspice.NgspiceError, match="nokit"):
        ngspice.corner("nokit")


@pytest.mark.parametrize("text", [
    "",
    "[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\n",
    "[[corner]\nname = \"typ\"\n",
    "[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\n",
])
def test_garbled_limits_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.corners(limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.corners(tmp_path / "limits.toml")


def test_corner_file_starts_with_the_library_line():
    lines = ngspice.corner_include(ngspice.corner("ss")).splitlines()
    assert lines[0].startswith(".lib ") and lines[0].endswith(" mos_ss")
    assert lines[1:] == [".param vdd=1.08", ".temp 125"]


# netlists

def test_cdl_devices_become_subcircuit_calls():
    text = (".SUBCKT c A Y VDD VSS\n"
            "MN0 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1\n"
            ".ENDS c\n")
    lines = ngspice.spice_from_cdl(text).splitlines()
    assert lines[1] == "XMN0 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1"


def test_cdl_without_devices_fails():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.spice_from_cdl(".SUBCKT c A Y\n.ENDS c\n")


def test_spice_netlist_is_taken_as_it_is():
    path = CASES / "clTIE_hi_weak.spice"
    assert ngspice.cell_netlist(path, "clTIE") == path.read_text()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.cell_netlist(tmp_path / "clTIE.spice", "clTIE")


def test_netlist_of_another_cell_fails():
    with pytest.raises(ngspice.NgspiceError, match="clINV_2"):
        ngspice.cell_netlist(CASES / "clTIE_hi_weak.spice", "clINV_2")


# deck copy

DECK = """clTIE test deck
* banner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../cells/clTIE.cdl
.INCLUDE corner.spi
.include clTIE.spice
.include shared.spi
XDUT HI LO VDD 0 clTIE
.end
"""


def test_deck_models_and_cell_are_replaced():
    lines = ngspice.bench_text(DECK, ["clTIE"]).splitlines()
    assert lines == ["clTIE test deck",
                     ".include corner.spi",
                     ".include clTIE.spice",
                     "* banner",
                     ".include shared.spi",
                     "XDUT HI LO VDD 0 clTIE",
                     ".end"]


def test_deck_keeps_includes_of_other_cells():
    lines = ngspice.bench_text(DECK, ["clINV_2"]).splitlines()
    assert ".include ../../cells/clTIE.cdl" in lines
    assert ".include clTIE.spice" in lines
    assert not any(line.startswith(".lib") for line in lines)


def test_deck_without_title_fails():
    with pytest.raises(ngspice.NgspiceError, match="title"):
        ngspice.bench_text("\n.end\n", ["clTIE"])


# environment

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.environment()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice"):
        ngspice.environment()


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="deck"):
        ngspice.run(tmp_path / "none.sp", {"clTIE": CASES / "clTIE_hi_weak.spice"},
                    "tt", tmp_path / "run", ["powerup_pct"])
