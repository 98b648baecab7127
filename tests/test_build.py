# ----------------------------------------------------------------------------
# test_build.py    cell build from the registry
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from cladomo.cells import build, registry
from cladomo.primitives.draw import PrimitiveError

ROOT = Path(__file__).resolve().parent.parent


def written(folder):
    return sorted(path.name for path in Path(folder).rglob("*")) if Path(folder).exists() else []


# ------------------------------------------------------------------ cells

@pytest.mark.parametrize("entry", registry.CELLS, ids=lambda entry: entry.name)
def test_cell_width_and_frame(kit, row, entry):
    layout = build.draw(entry.name, kit, row)
    cell = layout.cell(entry.name)
    boundary = cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary", "boundary")))
    digital = cell.bbox_per_layer(layout.layer(*kit.layer("DigiBnd")))
    assert boundary == digital
    assert boundary.width() * layout.dbu == pytest.approx(entry.sites * row.site_width)
    assert boundary.height() * layout.dbu == pytest.approx(row.height)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*kit.layer("Metal1", "text"))).each()}
    assert {"VDD", "VSS"} <= labels


def test_unknown_cell_is_refused(kit, row):
    with pytest.raises(registry.RegistryError, match="clNAND9 is not a registered cell"):
        build.draw("clNAND9", kit, row)


# ------------------------------------------------------------------ command line

def test_default_writes_every_registered_cell(tmp_path):
    assert build.main(["--out", str(tmp_path)]) == 0
    assert written(tmp_path) == sorted(f"{name}.gds" for name in registry.names())


def test_rebuild_is_byte_equal(tmp_path):
    names = ["clTAP", "clFILL_2"]
    assert build.main(["--out", str(tmp_path / "first"), *names]) == 0
    assert build.main(["--out", str(tmp_path / "second"), *names]) == 0
    for name in names:
        assert (tmp_path / "first" / f"{name}.gds").read_bytes() == (tmp_path / "second" / f"{name}.gds").read_bytes()


def test_unknown_name_writes_nothing(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path / "gds"), "clTAP", "clNAND9", "clNOR7"]) == 1
    error = capsys.readouterr().err
    assert "build: error: clNAND9 clNOR7 are not registered" in error
    assert written(tmp_path) == []


def test_unknown_name_on_the_command_line_writes_nothing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cladomo.cells.build", "--out", str(tmp_path / "gds"),
                           "clTAP", "clNAND9"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "clNAND9 is not registered" in done.stderr and done.stdout == ""
    assert written(tmp_path) == []


def test_missing_template_writes_nothing(tmp_path, capsys):
    missing = tmp_path / "none.toml"
    assert build.main(["--out", str(tmp_path / "gds"), "--template", str(missing), "clTAP"]) == 1
    assert f"template file {missing} is missing" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_generator_refusal_writes_nothing(tmp_path, capsys, monkeypatch):
    def refuse(canvas, sites):
        raise PrimitiveError("clTIE: planted refusal")

    monkeypatch.setitem(registry.BY_NAME, "clTIE", registry.Cell("clTIE", refuse, 4, "tie"))
    assert build.main(["--out", str(tmp_path / "gds"), "clTAP", "clTIE"]) == 1
    assert "build: error: clTIE: planted refusal" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_repeated_name_is_written_once(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "clTAP", "clTAP"]) == 0
    assert capsys.readouterr().out.count("clTAP.gds") == 1
    assert written(tmp_path) == ["clTAP.gds"]
