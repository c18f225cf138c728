"""Column placement of a row cell: device orientation, diffusion sharing and breaks."""

from dataclasses import dataclass, field

from .geometry import Rect
from .rules import row as row_rules

RAILS = ("VDD", "VSS")


@dataclass
class Diffusion:
    strip: str  # p or n
    slot: int
    net: str
    devices: list = field(default_factory=list)
    low: int = 0  # common Activ span of the devices that touch it
    high: int = 0
    contacted: bool = True


@dataclass
class GateColumn:
    slot: int
    pmos: object = None
    nmos: object = None

    @property
    def split(self):
        return self.pmos and self.nmos and self.pmos.gate != self.nmos.gate


@dataclass
class Placement:
    slots: int
    x0: int
    width: int
    columns: list
    diffusions: list
    activ: list  # (Rect, strip)
    orientation: dict  # device name -> (left net, right net)

    def x(self, slot):
        return self.x0 + slot * row_rules().slot


def ends(device, flipped):
    return (device.source, device.drain) if flipped else (device.drain, device.source)


def orient(columns):
    """Orientations that need the fewest diffusion breaks, and of those the ones that put a net's PMOS and
    NMOS ends in the same column most often, where a jumper joins them without crossing the gap; None in
    the plan forces a break."""
    choices = []
    for column in columns:
        if column is None:
            choices.append([None])
            continue
        pmos, nmos = column
        choices.append([(p, n) for p in ((False, True) if pmos else (None,)) for n in ((False, True) if nmos else (None,))])

    def breaks(left_column, left_state, right_column, right_state):
        if left_column is None or right_column is None:
            return 1
        count = 0
        for index in (0, 1):
            left, right = left_column[index], right_column[index]
            if left and right and ends(left, left_state[index])[1] != ends(right, right_state[index])[0]:
                count = 1
        return count

    def aligned(column, state):
        if column is None or not all(column):
            return 0
        pmos, nmos = (ends(device, flipped) for device, flipped in zip(column, state))
        return (pmos[0] == nmos[0]) + (pmos[1] == nmos[1])

    best = {state: ((0, -aligned(columns[0], state)), [state]) for state in choices[0]}
    for position in range(1, len(columns)):
        step = {}
        for state in choices[position]:
            options = []
            for previous, ((cost, matches), path) in best.items():
                options.append(((cost + breaks(columns[position - 1], previous, columns[position], state),
                                 matches - aligned(columns[position], state)), path + [state]))
            step[state] = min(options, key=lambda item: item[0])
        best = step
    return min(best.values(), key=lambda item: item[0])[1]


def place(circuit):
    rules = row_rules()
    plan = [None if entry is None else tuple(circuit.device(name) if name else None for name in entry) for entry in circuit.plan]
    states = orient(plan)
    columns, orientation = [], {}
    slot, previous = 0, None
    for entry, state in zip(plan, states):
        if entry is None:
            if previous is None and columns:
                slot += 2
            previous = None
            continue
        if previous is not None:
            if any(left and right and ends(left, previous[1][index])[1] != ends(right, state[index])[0]
                   for index, (left, right) in enumerate(zip(previous[0], entry))):
                slot += 2
        elif columns:
            slot += 2
        gate = slot + 1
        columns.append(GateColumn(gate, *entry))
        for device, flipped in zip(entry, state):
            if device:
                orientation[device.name] = ends(device, flipped)
        slot = gate + 1
        previous = (entry, state)
    slots = slot + 1

    # diffusions and Activ
    diffusions = {}
    for column in columns:
        for strip, device in (("p", column.pmos), ("n", column.nmos)):
            if not device:
                continue
            left, right = orientation[device.name]
            for side, net in ((column.slot - 1, left), (column.slot + 1, right)):
                found = diffusions.setdefault((strip, side), Diffusion(strip, side, net))
                if found.net != net:
                    raise ValueError(f"{circuit.name}: diffusion {strip}{side} holds {found.net} and {net}")
                found.devices.append(device)

    def span(strip, device):
        width = round(device.width * 1000)
        return (rules.n_bottom, rules.n_bottom + width) if strip == "n" else (rules.p_top - width, rules.p_top)

    for diffusion in diffusions.values():
        spans = [span(diffusion.strip, device) for device in diffusion.devices]
        diffusion.low, diffusion.high = max(low for low, _ in spans), min(high for _, high in spans)

    # a node inside one shared diffusion and nowhere else needs no contact
    uses = {}
    for diffusion in diffusions.values():
        uses[diffusion.net] = uses.get(diffusion.net, 0) + 1
    gates = {device.gate for device in circuit.devices}
    for diffusion in diffusions.values():
        alone = uses[diffusion.net] == 1 and diffusion.net not in gates and diffusion.net not in circuit.ports
        diffusion.contacted = not (alone and len(diffusion.devices) == 2)

    content = slots - 1
    width = -(-(content * rules.slot + 2 * (rules.end_extension + rules.rule["Act_b"] // 2)) // rules.site) * rules.site
    x0 = (width - content * rules.slot) // 2
    x0 -= x0 % 5
    placement = Placement(slots, x0, width, columns, sorted(diffusions.values(), key=lambda d: (d.strip, d.slot)), [], orientation)

    for column in columns:
        for strip, device in (("p", column.pmos), ("n", column.nmos)):
            if not device:
                continue
            low, high = span(strip, device)
            left = rules.shared_extension if len(diffusions[(strip, column.slot - 1)].devices) > 1 else rules.end_extension
            right = rules.shared_extension if len(diffusions[(strip, column.slot + 1)].devices) > 1 else rules.end_extension
            placement.activ.append((Rect(placement.x(column.slot - 1) - left, low, placement.x(column.slot + 1) + right, high), strip))
    return placement
