# ----------------------------------------------------------------------------
# test_tapcheck.py    the own tie check of clTAP
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cladomo import tapcheck
from cladomo import template as templatefile
from cladomo.cells import build

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture()
def tap(kit, row, tmp_path):
    layout = build.draw("clTAP", kit, row)
    return layout, layout.cell("clTAP"), tmp_path / "clTAP.gds"


def save(layout, path):
    layout.write(str(path))
    return path


def tie_cuts(layout, cell, kit, tie):
    """Contacts over the ptap (below the NWell edge) or the ntap (above it)."""
    cont = layout.layer(*kit.layer("Cont"))
    edge = templatefile.load(tech=kit).nwell_edge / layout.dbu
    return [shape for shape in cell.shapes(cont).each()
            if (shape.bbox().center().y < edge) == (tie == "ptap")]


def test_built_tap_is_tied(kit, tap):
    layout, cell, path = tap
    assert tapcheck.tie_faults(save(layout, path), "clTAP", kit) == []


@pytest.mark.parametrize("tie", ["ptap", "ntap"])
def test_tie_without_contacts_fails(kit, tap, tie):
    layout, cell, path = tap
    cuts = tie_cuts(layout, cell, kit, tie)
    assert cuts
    for shape in cuts:
        cell.shapes(layout.layer(*kit.layer("Cont"))).erase(shape)
    faults = tapcheck.tie_faults(save(layout, path), "clTAP", kit)
    assert len(faults) == 1 and tie in faults[0] and "no contact" in faults[0]


@pytest.mark.parametrize("tie, fit", [("ptap", 2), ("ntap", 6)])
def test_one_contact_fewer_than_fit_fails(kit, tap, tie, fit):
    layout, cell, path = tap
    cuts = tie_cuts(layout, cell, kit, tie)
    assert len(cuts) == fit
    cell.shapes(layout.layer(*kit.layer("Cont"))).erase(cuts[-1])
    faults = tapcheck.tie_faults(save(layout, path), "clTAP", kit)
    found = fit - 1
    assert len(faults) == 1, faults
    assert f"the {tie} at" in faults[0]
    assert f"holds {found} contact{'s' if found > 1 else ''} where {fit} fit" in faults[0]


def widen_ptap(layout, cell, kit, step):
    """Activ and pSD of the ptap carried further right by a number of nm."""
    ptap = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("Activ"))).each()
            if shape.bbox().top < templatefile.load(tech=kit).nwell_edge / layout.dbu]
    assert len(ptap) == 1
    right = ptap[0].right
    for name in ("Activ", "pSD"):
        cell.shapes(layout.layer(*kit.layer(name))).insert(
            db.Box(right - 10, ptap[0].bottom, right + step, ptap[0].top))


@pytest.mark.parametrize("step, faults", [(45, []), (50, ["holds 2 contacts where 4 fit"])])
def test_ptap_wide_enough_for_a_second_column_must_hold_it(kit, tap, step, faults):
    # The built ptap is 0.59 um wide, and a second column needs 0.64 um.
    layout, cell, path = tap
    widen_ptap(layout, cell, kit, step)
    found = tapcheck.tie_faults(save(layout, path), "clTAP", kit)
    assert len(found) == len(faults), found
    for fault, words in zip(found, faults):
        assert "the ptap at" in fault and words in fault


@pytest.mark.parametrize("length, count", [(295, 0), (300, 1), (635, 1), (640, 2), (975, 2), (980, 3)])
def test_contacts_in_a_row_at_the_limits(kit, length, count):
    size, space, enclosure = (round(kit.rule(name) * 1000) for name in ("Cnt.a", "Cnt.b", "Cnt.c"))
    assert tapcheck.in_a_row(length, size, space, enclosure) == count


def test_tap_that_is_no_rectangle_cannot_be_judged(kit, tap):
    layout, cell, path = tap
    ntap = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("Activ"))).each()
            if shape.bbox().bottom > templatefile.load(tech=kit).nwell_edge / layout.dbu]
    notch = db.Box(ntap[0].left, ntap[0].top - 10, ntap[0].left + 200, ntap[0].top + 100)
    cell.shapes(layout.layer(*kit.layer("Activ"))).insert(notch)
    with pytest.raises(tapcheck.TapCheckError, match="the ntap at .* is not a rectangle"):
        tapcheck.tie_faults(save(layout, path), "clTAP", kit)


def test_strap_cut_from_the_rail_fails(kit, tap):
    layout, cell, path = tap
    metal = layout.layer(*kit.layer("Metal1"))
    region = db.Region(cell.shapes(metal)) - db.Region(db.Box(0, 130, 960, 215))
    cell.shapes(metal).clear()
    cell.shapes(metal).insert(region)
    faults = tapcheck.tie_faults(save(layout, path), "clTAP", kit)
    assert any("does not reach the VSS rail" in fault for fault in faults)


def test_cell_without_ties_fails(kit, tmp_path):
    layout = build.draw("clFILL_2", kit, templatefile.load(tech=kit))
    path = save(layout, tmp_path / "clFILL_2.gds")
    assert tapcheck.tie_faults(path, "clFILL_2", kit) == ["clFILL_2 has no ptap", "clFILL_2 has no ntap"]


def test_missing_garbled_and_wrong_cell_fail(kit, tap, tmp_path):
    with pytest.raises(tapcheck.TapCheckError, match="missing"):
        tapcheck.tie_faults(tmp_path / "none.gds", "clTAP", kit)
    foreign = tmp_path / "foreign.gds"
    foreign.write_bytes(b"not a stream file")
    with pytest.raises(tapcheck.TapCheckError, match="not a GDS stream"):
        tapcheck.tie_faults(foreign, "clTAP", kit)
    layout, cell, path = tap
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(save(layout, path).read_bytes()[:200])
    with pytest.raises(tapcheck.TapCheckError, match="is garbled"):
        tapcheck.tie_faults(truncated, "clTAP", kit)
    with pytest.raises(tapcheck.TapCheckError, match="no cell"):
        tapcheck.tie_faults(save(layout, path), "clNONE", kit)


def test_missing_rail_label_fails(kit, tap):
    layout, cell, path = tap
    text = layout.layer(*kit.layer("Metal1", "text"))
    for shape in list(cell.shapes(text).each()):
        if shape.text.string == "VSS":
            cell.shapes(text).erase(shape)
    with pytest.raises(tapcheck.TapCheckError, match="no VSS label"):
        tapcheck.tie_faults(save(layout, path), "clTAP", kit)


def test_command_exit_codes(kit, tap, tmp_path, capsys):
    layout, cell, path = tap
    assert tapcheck.main([str(save(layout, path))]) == 0
    assert tapcheck.main([str(tmp_path / "none.gds")]) == 2
    cell.shapes(layout.layer(*kit.layer("Cont"))).erase(tie_cuts(layout, cell, kit, "ptap")[0])
    capsys.readouterr()
    assert tapcheck.main([str(save(layout, path))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "tapcheck: 1 tie faults"


# ------------------------------------------------------------------ planted generator fault

def test_tap_with_one_ptap_contact_is_caught(tmp_path):
    copy = tmp_path / "project"
    for folder in ("cladomo", "template"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / "tap_one_ptap_contact.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    env = dict(os.environ, PYTHONPATH=str(copy))
    gds = tmp_path / "gds"
    done = subprocess.run([sys.executable, "-m", "cladomo.cells.build", "--out", str(gds),
                           "--template", "template/cladomo_row.toml", "clTAP"],
                          cwd=copy, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run([sys.executable, "-m", "cladomo.tapcheck", str(gds / "clTAP.gds")],
                          cwd=copy, env=env, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "the ptap at" in done.stdout and "holds 1 contact where 2 fit" in done.stdout
