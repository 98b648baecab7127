# ----------------------------------------------------------------------------
# test_tech.py    kit rule and layer loader
# ----------------------------------------------------------------------------

import json
import re
import shutil
from types import SimpleNamespace

import pytest

from cladomo import tech as techfile
from cladomo.tech import TechError

KIT = "ihp-sg13g2"


@pytest.fixture(scope="module")
def kit():
    return techfile.load(KIT)


@pytest.fixture
def copy(tmp_path):
    """The kit files the loader reads, copied into a PDK root of their own."""
    source = techfile.kit_root(KIT)
    files = {}
    for role, relative in techfile.KITS[KIT].items():
        target = tmp_path / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / relative, target)
        files[role] = target
    return SimpleNamespace(root=tmp_path, **files)


def load_error(copy):
    with pytest.raises(TechError) as caught:
        techfile.load(KIT, copy.root)
    return str(caught.value)


def rewrite_map_line(path, name, purpose, change):
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == name and words[1].startswith(purpose):
            words[3] = str(change(int(words[3])))
            line = "    ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ real kit

def test_real_kit_rules(kit):
    assert kit.kit == KIT
    assert kit.rule("M1.a") == 0.16
    assert kit.rule("M1_a") == kit.rule("M1.a")
    assert kit.grid == 0.005


def test_real_kit_layers(kit):
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("DigiBnd") == (16, 0)
    assert kit.layer("DigiBnd", "drawing") == (16, 0)


def test_rules_match_technology_file(kit):
    params = json.loads((kit.root / techfile.KITS[KIT]["rules"]).read_text())["techParams"]
    assert kit.rule("M1.a") == params["M1_a"]
    assert kit.rule("NW.c") == params["NW_c"]


def test_unknown_rule(kit):
    with pytest.raises(TechError, match="rule NoSuch.x is not in"):
        kit.rule("NoSuch.x")


def test_unknown_layer(kit):
    with pytest.raises(TechError, match="layer NoSuch.drawing is not in"):
        kit.layer("NoSuch")
    with pytest.raises(TechError, match="layer Metal1.nosuch is not in"):
        kit.layer("Metal1", "nosuch")


# ------------------------------------------------------------------ kit location

def test_unknown_kit():
    with pytest.raises(TechError, match="kit nokit is not known"):
        techfile.load("nokit")


def test_pdk_root_without_kit(tmp_path):
    with pytest.raises(TechError, match=f"kit {KIT} is not installed under {tmp_path}"):
        techfile.load(KIT, tmp_path)


def test_pdk_root_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="is not installed under"):
        techfile.load(KIT)


def test_copy_loads_as_the_kit(copy, kit):
    copied = techfile.load(KIT, copy.root)
    assert copied.root == copy.root / KIT
    assert copied.rules == kit.rules
    assert copied.layers == kit.layers


# ------------------------------------------------------------------ rules file

def test_missing_rules_file(copy):
    copy.rules.unlink()
    message = load_error(copy)
    assert "technology file" in message and "is missing" in message


def test_garbled_rules_file(copy):
    text = copy.rules.read_text()
    copy.rules.write_text(text[: len(text) // 2])
    assert "is garbled" in load_error(copy)


def test_rules_file_without_tech_params(copy):
    data = json.loads(copy.rules.read_text())
    del data["techParams"]
    copy.rules.write_text(json.dumps(data))
    message = load_error(copy)
    assert "is garbled" in message and "techParams" in message


@pytest.mark.parametrize("text, complaint", [
    ('{"techParams": [0.16]}', "techParams is not a table"),
    ('{"techParams": {"M1_a": "0.16", "grid": true}}', "holds no rule values"),
    ("[1, 2]", "is garbled"),
    ("null", "is garbled"),
])
def test_rules_file_of_wrong_shape(text, complaint, copy):
    copy.rules.write_text(text)
    assert complaint in load_error(copy)


# ------------------------------------------------------------------ layer files

@pytest.mark.parametrize("role", ["layers", "streams"])
def test_missing_layer_file(role, copy):
    getattr(copy, role).unlink()
    message = load_error(copy)
    assert "layer file" in message and "is missing" in message


def test_layer_properties_without_entries(copy):
    copy.layers.write_text("<?xml version=\"1.0\"?>\n<layer-properties>\n</layer-properties>\n")
    assert "no layer entries" in load_error(copy)


@pytest.mark.parametrize("line", [
    "Metal1           NET,SPNET                    8",
    "Metal1           NET,SPNET                    8                  x",
    "Metal1           NET,SPNET                    8                  0      9",
])
def test_garbled_layer_map_line(line, copy):
    with copy.streams.open("a") as stream:
        stream.write(line + "\n")
    assert "is garbled at: " + line in load_error(copy)


def test_layer_map_disagrees_with_properties(copy):
    rewrite_map_line(copy.streams, "Metal1", "NET", lambda datatype: datatype + 1)
    assert "Metal1.drawing is (8, 0) in sg13g2.lyp but (8, 1) in sg13g2.map" in load_error(copy)


def test_properties_disagree_with_layer_map(copy):
    text = copy.layers.read_text()
    text, count = re.subn(r"(<name>Metal1\.drawing</name>\s*<source>8/)0", r"\g<1>1", text)
    assert count == 1
    copy.layers.write_text(text)
    assert "Metal1.drawing is (8, 1) in sg13g2.lyp but (8, 0) in sg13g2.map" in load_error(copy)


# ------------------------------------------------------------------ checks the loader lacks

@pytest.mark.parametrize("role", ["rules", "layers", "streams"])
def test_kit_file_that_is_not_text(role, copy):
    path = getattr(copy, role)
    path.write_bytes(b"\xff\xfe" + path.read_bytes())
    load_error(copy)


def test_pin_datatype_disagreement(copy):
    rewrite_map_line(copy.streams, "Metal1", "PIN", lambda datatype: datatype + 1)
    load_error(copy)
