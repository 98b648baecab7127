# ----------------------------------------------------------------------------
# tech.py    kit rule values and layer numbers
# ----------------------------------------------------------------------------

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# ------------------------------------------------------------------ kit files

KITS = {
    "ihp-sg13g2": {
        "rules":  "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "streams": "libs.tech/klayout/tech/sg13g2.map",
    },
}


class TechError(Exception):
    """A kit file is missing, garbled or lacks a value the library needs."""


@dataclass
class Tech:
    kit: str
    root: Path
    rules: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)

    def rule(self, name):
        """A rule value in um, by its name in the layout rules (M1.a or M1_a)."""
        key = name.replace(".", "_")
        if key not in self.rules:
            raise TechError(f"rule {name} is not in the {self.kit} technology file")
        return self.rules[key]

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of a kit layer such as ('Metal1', 'pin')."""
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise TechError(f"layer {key} is not in the {self.kit} layer table")
        return self.layers[key]

    @property
    def grid(self):
        return self.rule("grid")


# ------------------------------------------------------------------ readers

def kit_root(kit, pdk_root=None):
    if kit not in KITS:
        raise TechError(f"kit {kit} is not known to Cladomo (known: {', '.join(KITS)})")
    base = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = base / kit
    if not root.is_dir():
        raise TechError(f"kit {kit} is not installed under {base}")
    return root


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"technology file {path} is missing")
    try:
        params = json.loads(path.read_text(encoding="utf-8"))["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError, UnicodeDecodeError) as error:
        raise TechError(f"technology file {path} is garbled: {error}") from error
    if not isinstance(params, dict):
        raise TechError(f"technology file {path} is garbled: techParams is not a table")
    rules = {}
    for key, value in params.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            rules[key] = float(value)
    if not rules:
        raise TechError(f"technology file {path} holds no rule values")
    return rules


LYP_ENTRY = re.compile(r"<name>\s*([\w]+)\.([\w]+)\s*</name>\s*<source>\s*(\d+)/(\d+)")


def read_layers(lyp_path, map_path):
    """Layer table from the layer properties file, checked against the stream map."""
    lyp_path, map_path = Path(lyp_path), Path(map_path)
    for path in (lyp_path, map_path):
        if not path.is_file():
            raise TechError(f"layer file {path} is missing")
    texts = {}
    for path in (lyp_path, map_path):
        try:
            texts[path] = path.read_text(encoding="utf-8")
        except UnicodeDecodeError as error:
            raise TechError(f"layer file {path} is garbled: {error}") from error
    layers = {}
    for name, purpose, number, datatype in LYP_ENTRY.findall(texts[lyp_path]):
        layers[f"{name}.{purpose}"] = (int(number), int(datatype))
    if not layers:
        raise TechError(f"layer file {lyp_path} is garbled: no layer entries")

    streams = {}
    for line in texts[map_path].splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
            raise TechError(f"layer map {map_path} is garbled at: {line.strip()}")
        purposes = words[1].split(",")
        if "NET" in purposes:
            streams[(words[0], "drawing")] = (int(words[2]), int(words[3]))
        elif purposes[0] == "PIN":
            streams[(words[0], "pin")] = (int(words[2]), int(words[3]))
    for (name, purpose), numbers in streams.items():
        drawn = layers.get(f"{name}.{purpose}")
        if drawn is not None and drawn != numbers:
            raise TechError(f"{name}.{purpose} is {drawn} in {lyp_path.name} but {numbers} in {map_path.name}")
    return layers


def load(kit="ihp-sg13g2", pdk_root=None):
    root = kit_root(kit, pdk_root)
    files = KITS[kit]
    rules = read_rules(root / files["rules"])
    layers = read_layers(root / files["layers"], root / files["streams"])
    return Tech(kit=kit, root=root, rules=rules, layers=layers)
