"""SG13G2 kit access: paths, layers, design rules and corners."""

import json
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(*parts, kit=KIT):
    """A file or folder of the kit, which must exist."""
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root()}")
    path = path.joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def rule_table_path(kit=KIT):
    return kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json", kit=kit)


@lru_cache(maxsize=None)
def rules(kit=KIT):
    """The kit's rule values by name (M1_a, Cnt_b, ...), in um."""
    path = rule_table_path(kit)
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"cannot read rule table {path}: {error}") from None
    return table


def rule(name, kit=KIT):
    table = rules(kit)
    if name not in table:
        raise KitError(f"rule {name} is not in the kit's rule table")
    return float(table[name])


# Layers by the kit's layer and datatype; names as in the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "prBoundary": (189, 4),
}

IHP_LAYER_NAMES = {
    "Activ": "Activdrawing", "GatPoly": "GatPolydrawing", "Cont": "Contdrawing",
    "Metal1": "Metal1drawing", "Metal1.pin": "Metal1pin", "Metal1.text": "Metal1text",
    "Via1": "Via1drawing", "Metal2": "Metal2drawing", "Metal2.pin": "Metal2pin",
    "Metal2.text": "Metal2text", "NWell": "NWelldrawing", "pSD": "pSDdrawing",
    "prBoundary": "prBoundaryboundary",
}


def plugin_layers():
    """ihp-gdsfactory's layer map, {name: (layer, datatype)}, from the plugin's LAYER.

    Importing the plugin brings gdsfactory and sax with it, which takes half a minute here, so only the GDS
    writer asks for it."""
    try:
        from ihp.tech import LAYER
    except ImportError as error:
        raise KitError(f"ihp-gdsfactory is not installed ({error}); make setup installs it") from None
    return {member.name: tuple(int(value) for value in member) for member in LAYER}


def layer_map():
    """Layers from ihp-gdsfactory where it names them, else our own table."""
    table = plugin_layers()
    return {name: table.get(IHP_LAYER_NAMES[name], number) for name, number in LAYERS.items()}


# Row cells
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
GRID = 0.005


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty_name(self):
        return f"iffy_{self.name}"


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25.0),
    "slow": Corner("slow", "ss", 1.08, 125.0),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def model_lines(corner_):
    folder = kit_path("libs.tech", "ngspice", "models")
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner_.process}"]


def osdi_files():
    return sorted(kit_path("libs.tech", "ngspice", "osdi").glob("*.osdi"))


def stdcell(*parts):
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


@lru_cache(maxsize=None)
def rail_width():
    """Width of the Metal1 supply rails, read from the kit's inverter in its LEF."""
    text = stdcell("lef", "sg13g2_stdcell.lef").read_text()
    found = re.search(r"MACRO sg13g2_inv_1\b.*?PIN VSS.*?RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.S)
    if not found:
        raise KitError("no VSS rail found for sg13g2_inv_1 in the kit's LEF")
    low, high = float(found[2]), float(found[4])
    return round(high - low, 3)


@lru_cache(maxsize=None)
def kit_well_edges():
    """Lower edge of NWell and of the PMOS pSD in the kit's inverter, so that our cells line up with it."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    cell = layout.cell("sg13g2_inv_1")
    if cell is None:
        raise KitError("sg13g2_inv_1 is missing from the kit's GDS")
    edges = []
    for name in ("NWell", "pSD"):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        tops = [polygon.bbox() for polygon in region.each() if polygon.bbox().top > 3000]
        if not tops:
            raise KitError(f"no {name} found in sg13g2_inv_1")
        edges.append(tops[0].bottom)
    return tuple(edges)
