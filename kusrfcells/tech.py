"""SG13G2 layers, the design rules the generators use, and grid snapping.

Runs in both interpreters (KLayout's system Python and the project's venv),
so it uses the standard library only.
"""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

GRID = 0.005
KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(name=KIT_NAME):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({root})")
    return path


def klayout_tech(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "klayout" / "tech"


@lru_cache(maxsize=None)
def layer_map(name=KIT_NAME):
    """Layer and datatype of every 'Layer.purpose' in the kit's layer properties."""
    path = klayout_tech(name) / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties missing: {path}")
    text = path.read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        label = re.search(r"<name>\s*([\w]+\.[\w]+)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if label and source:
            layers.setdefault(label.group(1), (int(source.group(1)), int(source.group(2))))
    if "Metal1.drawing" not in layers:
        raise KitError(f"no Metal1.drawing in {path}")
    return layers


def layer(name):
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    key = name if "." in name else name + ".drawing"
    try:
        return layer_map()[key]
    except KeyError:
        raise KitError(f"unknown layer {name}") from None


@lru_cache(maxsize=None)
def _rules(name=KIT_NAME):
    path = klayout_tech(name) / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"rule values missing: {path}")
    return json.loads(path.read_text())["drc_rules"]


def rule(name):
    """A DRC value by its rule name, for example rule('M1.b')."""
    key = name.replace(".", "_")
    try:
        return float(_rules()[key])
    except KeyError:
        raise KitError(f"unknown rule {name}") from None


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
