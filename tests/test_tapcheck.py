# ----------------------------------------------------------------------------
# test_tapcheck.py    the own tie check of clTAP
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from cladomo import tapcheck
from cladomo import template as templatefile
from cladomo.cells import build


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


def test_one_contact_left_is_still_tied(kit, tap):
    layout, cell, path = tap
    cuts = tie_cuts(layout, cell, kit, "ptap")
    for shape in cuts[1:]:
        cell.shapes(layout.layer(*kit.layer("Cont"))).erase(shape)
    assert tapcheck.tie_faults(save(layout, path), "clTAP", kit) == []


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


def test_command_exit_codes(kit, tap, tmp_path):
    layout, cell, path = tap
    assert tapcheck.main([str(save(layout, path))]) == 0
    assert tapcheck.main([str(tmp_path / "none.gds")]) == 2
