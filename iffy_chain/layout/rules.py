"""Rule values in nanometres, by the kit's rule names, and the row geometry derived from them."""

from dataclasses import dataclass
from functools import lru_cache

from .. import tech
from .geometry import nm

NAMES = [
    "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "NW_c", "NW_d", "NW_e",
    "pSD_a", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
]

# Metal2 is ruled by the kit's general metal entries
ALIASES = {"M2_a": "Mn_a", "M2_b": "Mn_b", "M2_c": "Mn_c", "M2_c1": "Vn_c1", "M2_d": "Mn_d"}


def even(value):
    return value + value % 2


@dataclass(frozen=True)
class Row:
    rule: dict
    height: int
    site: int
    rail: int
    slot: int  # gate column to contact column
    end_extension: int  # Activ past a contact column at a strip end
    shared_extension: int  # Activ past a shared contact column
    tap_half: int
    n_bottom: int
    p_top: int
    n_row: int  # contact rows at the rail side of each strip, where every device can be contacted
    p_row: int
    tracks: tuple  # trunk heights, bottom to top
    pin_clearance: int  # least distance from in-cell Metal2 to an input pin's via column

    def area(self, layer):
        return {"Metal1": self.rule["M1_d"] * 1000, "Metal2": self.rule["M2_d"] * 1000}[layer]


@lru_cache(maxsize=None)
def row():
    rule = {name: nm(tech.rule(name)) for name in NAMES}
    rule |= {name: nm(tech.rule(kit_name)) for name, kit_name in ALIASES.items()}
    height, site, rail = nm(tech.ROW_HEIGHT), nm(tech.SITE_WIDTH), nm(tech.rail_width())
    contact, gate = rule["Cnt_a"], rule["Gat_a"]
    slot = gate // 2 + rule["Cnt_f"] + contact // 2
    slot += slot % 5 and 5 - slot % 5
    end_extension = contact // 2 + rule["Cnt_c"]
    inner = slot - gate // 2
    shared_extension = max(contact // 2, rule["Act_c"] - inner)
    if shared_extension > inner - rule["Gat_d"]:
        raise tech.KitError("no Activ extension at a shared contact column meets both Act.c and Gat.d")
    tap_half = contact // 2 + rule["Cnt_c"]

    # device strips from the tap implant and the gate spacing rules
    n_bottom = max(tap_half + rule["Act_b"], tap_half + rule["pSD_c1"] + max(rule["pSD_d"], rule["pSD_j"]))
    p_top = height - n_bottom
    if p_top + rule["Gat_c"] + rule["Gat_d"] > height - tap_half:
        raise tech.KitError("gate end cap reaches the well tap")

    # trunk heights: half a Metal1 pitch apart, counted from both contact rows, so that either row
    # keeps its full pitch to the trunks next to it
    n_row, p_row = n_bottom + end_extension, p_top - end_extension
    if n_row - rule["V1_c1"] - rule["V1_a"] // 2 - rail // 2 < rule["M1_e"]:
        raise tech.KitError("a via pad on the contact row is too close to the rail")
    step = (rule["M1_a"] + rule["M1_b"]) // 2
    tracks = {n_row + index * step for index in range((p_row - n_row) // step + 1)}
    tracks |= {p_row - index * step for index in range((p_row - n_row) // step + 1)}

    # Metal2 keeps the block's via landing (long side across) and its spacing clear of an input pin's column
    landing = rule["V1_a"] // 2 + rule["M2_c1"]
    pin_clearance = -(-(landing + rule["M2_b"]) // 10) * 10
    return Row(rule, height, site, rail, slot, end_extension, shared_extension, tap_half, n_bottom, p_top,
               n_row, p_row, tuple(sorted(tracks)), pin_clearance)
