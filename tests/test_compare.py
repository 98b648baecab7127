# ----------------------------------------------------------------------------
# test_compare.py    ratios of own cells to the kit's
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from cladomo import compare

CASES = Path(__file__).parent / "cases" / "liberty"
TYP = "typ_1p20V_25C"


def run(capsys, *args):
    code = compare.main(["--corner", TYP, *args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def case(name):
    return str(CASES / name)


# Own values over kit values at the points that both grids hold. Own clINV_2
# also holds load 0.05 and the kit slew 0.174, which neither side shares.
INV2_OWN_OVER_KIT = [
    0.02 / 0.04, 0.06 / 0.10, 0.03 / 0.05, 0.0905 / 0.12,
    0.01 / 0.02, 0.05 / 0.08, 0.04 / 0.05, 0.08 / 0.10,
]
DAND2_OWN_OVER_KIT = [0.06 / 0.10, 0.09 / 0.12, 0.08 / 0.11, 0.12 / 0.15]

EXPECTED = {
    "inv2_delay_ratio":    sum(INV2_OWN_OVER_KIT) / 8,
    "dand2_delay_ratio":   sum(DAND2_OWN_OVER_KIT) / 4,
    "inv2_leakage_ratio":  100 / 125,
    "dand2_leakage_ratio": 90 / 150,
    "inv2_area_ratio":     6.4512 / 7.2576,
    "dand2_area_ratio":    8.064 / 10.08,
}


# ------------------------------------------------------------------ figures

def test_ratios_of_known_tables(capsys):
    code, out, err = run(capsys, "--lib", case("own_typ.lib"), "--kit", case("kit_typ.lib"))
    assert code == 0, err
    result = figures(out)
    assert list(result) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, rel=1e-5), name


def test_mean_of_ratios_is_not_the_ratio_of_means(capsys):
    code, out, _ = run(capsys, "--lib", case("own_typ.lib"), "--kit", case("kit_typ.lib"))
    own = [0.02, 0.06, 0.03, 0.0905, 0.01, 0.05, 0.04, 0.08]
    kit = [0.04, 0.10, 0.05, 0.12, 0.02, 0.08, 0.05, 0.10]
    ratio_of_means = sum(own) / sum(kit)
    result = figures(out)["inv2_delay_ratio"]
    assert abs(result - ratio_of_means) > 0.01
    assert result == pytest.approx(EXPECTED["inv2_delay_ratio"], rel=1e-5)


def test_units_and_transposed_tables_give_the_same_ratios(capsys):
    code, out, err = run(capsys, "--lib", case("own_typ.lib"), "--kit", case("kit_units_typ.lib"))
    assert code == 0, err
    result = figures(out)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, rel=1e-5), name


def test_swapped_values_give_the_other_ratios(capsys):
    code, out, err = run(capsys, "--lib", case("own_swapped_typ.lib"),
                         "--kit", case("kit_swapped_typ.lib"))
    assert code == 0, err
    result = figures(out)
    inv2 = sum(1 / ratio for ratio in INV2_OWN_OVER_KIT) / 8
    dand2 = sum(1 / ratio for ratio in DAND2_OWN_OVER_KIT) / 4
    assert result["inv2_delay_ratio"] == pytest.approx(inv2, rel=1e-5)
    assert result["dand2_delay_ratio"] == pytest.approx(dand2, rel=1e-5)
    assert result["inv2_leakage_ratio"] == pytest.approx(125 / 100, rel=1e-5)
    assert result["dand2_leakage_ratio"] == pytest.approx(150 / 90, rel=1e-5)
    assert result["inv2_area_ratio"] == pytest.approx(7.2576 / 6.4512, rel=1e-5)
    assert result["dand2_area_ratio"] == pytest.approx(10.08 / 8.064, rel=1e-5)

    # The inverse of a mean of ratios is not the mean of the inverses.
    assert abs(result["inv2_delay_ratio"] - 1 / EXPECTED["inv2_delay_ratio"]) > 0.01


def test_against_the_kit_library_itself(capsys):
    code, out, err = run(capsys, "--lib", case("own_typ.lib"))
    assert code == 0, err
    result = figures(out)

    # sg13g2_inv_2 and sg13g2_and2_1 A to X at slews 0.0186 and 0.0966 ns
    # by loads 0.001 and 0.0468 (inverter) or 0.0234 pF (and2), typical file.
    inv2 = [0.02 / 0.0178818, 0.06 / 0.0843021, 0.03 / 0.0336635, 0.0905 / 0.126716,
            0.01 / 0.0173028, 0.05 / 0.0716669, 0.04 / 0.0342181, 0.08 / 0.117249]
    dand2 = [0.06 / 0.0662975, 0.09 / 0.135082, 0.08 / 0.0984872, 0.12 / 0.168245]
    assert result["inv2_delay_ratio"] == pytest.approx(sum(inv2) / 8, rel=1e-5)
    assert result["dand2_delay_ratio"] == pytest.approx(sum(dand2) / 4, rel=1e-5)
    assert result["inv2_leakage_ratio"] == pytest.approx(100 / 125.956, rel=1e-5)
    assert result["dand2_leakage_ratio"] == pytest.approx(90 / 137.61, rel=1e-5)
    assert result["inv2_area_ratio"] == pytest.approx(6.4512 / 7.2576, rel=1e-5)
    assert result["dand2_area_ratio"] == pytest.approx(8.064 / 9.072, rel=1e-5)


# ------------------------------------------------------------------ refusals

@pytest.mark.parametrize("args, words", [
    (["--lib", case("kit_typ.lib"), "--kit", case("own_typ.lib")],
     "no cell clINV_2"),
    (["--lib", case("own_typ.lib"), "--kit", case("own_typ.lib")],
     "no cell sg13g2_inv_2"),
    (["--lib", case("own_missing_typ.lib"), "--kit", case("kit_typ.lib")],
     "has no cell_fall table"),
    (["--lib", case("own_garbled_typ.lib"), "--kit", case("kit_typ.lib")],
     "own_garbled_typ.lib:33: values of cell_fall"),
    (["--lib", case("own_other_grid_typ.lib"), "--kit", case("kit_typ.lib")],
     "share no (slew, load) point"),
    (["--lib", case("own_wrong_voltage_typ.lib"), "--kit", case("kit_typ.lib")],
     "nom_voltage is 1.08, corner typ_1p20V_25C needs 1.2"),
    (["--lib", case("own_typ.lib"), "--kit", case("garbled/missing_semicolon.lib")],
     "missing_semicolon.lib:5: attribute area is not ended"),
    (["--lib", case("none_typ.lib"), "--kit", case("kit_typ.lib")],
     "none_typ.lib: no such file"),
])
def test_refusal(capsys, args, words):
    code, out, err = run(capsys, *args)
    assert code == 1
    assert out == ""
    assert words in err


def test_wrong_corner_fails(capsys):
    code = compare.main(["--corner", "slow_1p08V_125C",
                         "--lib", case("own_typ.lib"), "--kit", case("kit_typ.lib")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "is not of corner slow_1p08V_125C" in captured.err


def test_unknown_corner_fails(capsys):
    code = compare.main(["--corner", "nokit", "--lib", case("own_typ.lib")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "corner 'nokit' is not of the form" in captured.err


def test_corner_without_kit_file_fails(capsys):
    code = compare.main(["--corner", "typ_1p80V_25C", "--lib", case("own_typ.lib")])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "sg13g2_stdcell_typ_1p80V_25C.lib: no such file" in captured.err


def test_corner_conditions():
    assert compare.corner_conditions("typ_1p20V_25C") == (1.2, 25)
    assert compare.corner_conditions("slow_1p08V_125C") == (1.08, 125)
    assert compare.corner_conditions("fast_1p32V_m40C") == (1.32, -40)


def test_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "cladomo.compare", "--corner", TYP,
         "--lib", case("own_typ.lib"), "--kit", case("kit_typ.lib")],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dand2_area_ratio"] == pytest.approx(0.8)

    result = subprocess.run(
        [sys.executable, "-m", "cladomo.compare", "--corner", TYP,
         "--lib", case("own_garbled_typ.lib"), "--kit", case("kit_typ.lib")],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0 and result.stdout == ""
