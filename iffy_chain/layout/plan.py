"""Wiring plans: a row cell's wires in stick form, compiled to shapes without any search.

A plan is source, kept by hand beside its circuit module. It holds a style line and one entry a net:

    style grid
    M     gate MP7 p3 ; m1 MP6+1 n0 ; m1 MP6+1 p0 ; m1 MP7 p3 ; m2 p3 MP6+1..MP7 ; m2 MP6+1 n0..p0
          via MP6+1 n0 ; via MP6+1 p0 ; via MP7 p3

An entry may go on over lines that start with white space. Items:

| Item | Meaning |
|---|---|
| `m1 TRACK COL..COL` | Metal1 along a track; `m1 COL TRACK..TRACK` up a column; `m1 COL TRACK` one point |
| `m2 ...` | the same on Metal2 |
| `via COL TRACK [FORM]` | Via1 with its Metal1 pad and Metal2 landing |
| `gate DEVICE TRACK` | the gate contact of the device's column on the track |
| `spot COL TRACK [FORM]` | an output pin's access: the Via1 pad drawn, the via and its landing kept free for the block's router |
| `band COL TRACK DIRECTION [FORM]` | an input pin's access, with a Metal2 lane from it to the cell edge (up, down or both) kept free |

COL is a device's gate column and a slot offset (MP6, MP6+1, MN9-2); a slot is half a gate pitch. TRACK is a
height in the gap: n0 is the NMOS contact row and nK lies K half Metal1 pitches above it, p0 is the PMOS contact
row and pK lies K below it.

The style says how wires become rectangles. In `grid` every track is a grid height and a wire is drawn point by
point, neighbouring points of one net joined; vias are square. In `trunk` a wire is one rectangle, a Metal2 wire
reaches past each end as far as a via landing, a via's FORM (upright or flat) gives the long side of its
enclosure, and a gate contact outside its range sits at the nearest height it may, on a Metal1 stub from the
track.

The compiler holds every entry to the rules that the drafting routers search under, and stops at the first
failure with the net and the place.
"""

import re
from dataclasses import dataclass

from .board import EDGE, M1, M2, LayoutError, Shape, heights, track_step

RAILS = ("VDD", "VSS")
LANE = 3  # index of a band's lane among its access shapes
STYLES = ("grid", "trunk")
DIRECTIONS = ("up", "down", "both")
FORMS = ("upright", "flat")
TRACK = re.compile(r"^([np])(\d+)$")
COLUMN = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)([+-]\d+)?$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class PlanError(LayoutError):
    pass


@dataclass(frozen=True)
class Item:
    net: str
    kind: str  # m1, m2, via, gate, spot or band
    words: tuple  # the item's words after its kind
    text: str
    line: int


@dataclass
class Plan:
    source: str
    style: str
    entries: dict  # net -> [Item], in the plan's order


def parse(text, source):
    """The plan's entries, read but not yet resolved against a placement; a line that cannot be read fails."""
    style, entries, net = None, {}, None

    def fail(number, message):
        raise PlanError(f"{source}:{number}: {message}")

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        if line[0].isspace():
            if net is None:
                fail(number, f"items with no net before them: '{line.strip()}'")
            body = line.strip()
        else:
            words = line.split(None, 1)
            if words[0] == "style":
                if style is not None or entries:
                    fail(number, "the style is given once, before the first net")
                if len(words) != 2 or words[1].strip() not in STYLES:
                    fail(number, f"style must be one of {', '.join(STYLES)}: '{line}'")
                style = words[1].strip()
                continue
            net = words[0]
            if not NET.match(net):
                fail(number, f"cannot read '{line}': '{net}' is not a net name")
            if net in entries:
                fail(number, f"net {net} has a second entry")
            entries[net] = []
            body = words[1] if len(words) > 1 else ""
        if not body.strip():
            continue
        for part in body.split(";"):
            words = part.split()
            if not words:
                fail(number, f"cannot read '{line.strip()}': an empty item")
            kind = words[0]
            if kind not in ("m1", "m2", "via", "gate", "spot", "band"):
                fail(number, f"cannot read '{part.strip()}': no item '{kind}'")
            entries[net].append(Item(net, kind, tuple(words[1:]), part.strip(), number))
    if style is None:
        raise PlanError(f"{source}: no style line")
    for net, items in entries.items():
        if not items:
            raise PlanError(f"{source}: net {net} has no items")
    return Plan(source, style, entries)


class Frame:
    """Names of the plan against one placement: columns by device, tracks by contact row."""

    def __init__(self, circuit, placement, channel, style, source):
        self.circuit, self.placement, self.channel, self.style, self.source = circuit, placement, channel, style, source
        self.rules = channel.rules
        self.step = track_step(self.rules)
        self.grid = heights(channel)
        self.slot_of = {}
        for column in placement.columns:
            for device in (column.pmos, column.nmos):
                if device:
                    self.slot_of[device.name] = column.slot

    def slot(self, word, item):
        found = COLUMN.match(word)
        if not found or TRACK.match(word):
            raise self.error(item, f"'{word}' is not a column")
        device, offset = found.group(1), int(found.group(2) or 0)
        if device not in self.slot_of:
            raise self.error(item, f"no device {device} in {self.circuit.name}")
        slot = self.slot_of[device] + offset
        if not -1 <= slot <= self.placement.slots:
            raise self.error(item, f"column {word} lies outside the cell")
        return slot

    def height(self, word, item):
        found = TRACK.match(word)
        if not found:
            raise self.error(item, f"'{word}' is not a track")
        row, count = found.group(1), int(found.group(2))
        y = self.channel.n_row + count * self.step if row == "n" else self.channel.p_row - count * self.step
        if not self.channel.n_row <= y <= self.channel.p_row:
            raise self.error(item, f"track {word} lies outside the gap")
        if self.style == "grid" and y not in self.grid:
            raise self.error(item, f"track {word} is not a grid height")
        return y

    def error(self, item, message):
        return PlanError(f"{self.circuit.name}: {self.source}:{item.line}: net {item.net}: '{item.text}': {message}")


def track_name(y, channel):
    """nK or pK for a height, from the nearer contact row; None off the tracks."""
    step = track_step(channel.rules)
    names = []
    if (y - channel.n_row) % step == 0 and y >= channel.n_row:
        names.append((y - channel.n_row, f"n{(y - channel.n_row) // step}"))
    if (channel.p_row - y) % step == 0 and y <= channel.p_row:
        names.append((channel.p_row - y, f"p{(channel.p_row - y) // step}"))
    return min(names)[1] if names else None


def compile(plan, circuit, placement, channel, board, terminals):
    """Adds every planned shape to the board, or stops at the first rule that an entry breaks, and gives each
    pin's access pads. terminals maps each net to the contacts that its wires must join (rowcell.terminals)."""
    frame = Frame(circuit, placement, channel, plan.style, plan.source)
    signals = [net for net in terminals if net not in RAILS]
    for net, items in plan.entries.items():
        where = f"{circuit.name}: {plan.source}:{items[0].line}"
        if net in RAILS:
            raise PlanError(f"{where}: the rail {net} is drawn by the generator and takes no entry")
        if net not in circuit.nets:
            raise PlanError(f"{where}: net {net} is not a net of {circuit.name}")
        if net not in terminals:
            raise PlanError(f"{where}: net {net} has no contact to wire")
    for net in signals:
        if net not in plan.entries:
            raise PlanError(f"{circuit.name}: {plan.source}: net {net} of {circuit.name} has no entry")

    pads = {}
    for net, items in plan.entries.items():
        drawn, access = [], []
        seen = set()
        for item in items:
            shapes = (grid_shapes if plan.style == "grid" else trunk_shapes)(frame, item, terminals[net])
            if plan.style == "grid":
                # a point that two wires name is drawn once
                shapes = [(layer, shape) for layer, shape in shapes if (layer, shape.rect) not in seen]
                seen.update((layer, shape.rect) for layer, shape in shapes)
            (access if item.kind in ("spot", "band") else drawn).append((item, shapes))
        if plan.style == "grid":
            drawn.append((None, grid_edges(frame, net, items)))
        for item, shapes in drawn:
            for layer, shape in shapes:
                place(frame, board, item, net, layer, shape)
        for item, shapes in access:
            for index, (layer, shape) in enumerate(shapes):
                place(frame, board, item, net, layer, shape, access=True, lane=index == LANE)
            pads.setdefault(net, []).append(shapes[0][1].rect)
        joined(frame, board, net, items, terminals[net])

    for port in (*circuit.inputs, *circuit.outputs):
        kind = "band" if port in circuit.inputs else "spot"
        if not any(item.kind == kind for item in plan.entries.get(port, ())):
            raise PlanError(f"{circuit.name}: {plan.source}: pin {port} has no {kind} for the block's Via1")
    return pads


def place(frame, board, item, net, layer, shape, access=False, lane=False):
    """Adds one shape after its spacing check. An access via's landing keeps clear of the pin's own Metal2 too,
    and its lane of every other net's; the block's router may leave the landing either way."""
    ignore = (net,) if lane else ()
    other = board.conflict(layer, shape.rect, shape.net, ignore=ignore)
    if other is not None:
        text = f"'{item.text}'" if item else "a wire between neighbouring points"
        line = f":{item.line}" if item else ""
        if access and other.net == net:
            what = f"pin {net}'s access via is on its own {layer}"
        elif other.net == net:
            rule = {"Via1": "V1.b", "Cont": "Cnt.b"}.get(layer, "the spacing")
            what = f"two {layer} of net {net} stand closer than {rule}"
        else:
            what = f"{layer} is too close to {describe(other.net)}"
        raise PlanError(f"{frame.circuit.name}: {frame.source}{line}: net {net}: {text} at {um_rect(shape.rect)}: {what}")
    board.add(layer, shape.rect, shape.net, shape.wide, shape.virtual)


def describe(net):
    if net == EDGE:
        return "the cell edge"
    if net.startswith("<access "):
        return f"pin {net[8:-1]}'s access via or lane"
    return f"net {net}"


def um_rect(rect):
    return f"({rect.x0 / 1000:g}, {rect.y0 / 1000:g}; {rect.x1 / 1000:g}, {rect.y1 / 1000:g}) um"


# items to points

def points(frame, item):
    """The (slot, y) points of a wire item, in order along it."""
    words = item.words
    if len(words) == 2:
        first, second = words
        if TRACK.match(first) and ".." in second:
            y = frame.height(first, item)
            low, high = sorted(frame.slot(word, item) for word in split_span(second, item, frame))
            return [(slot, y) for slot in range(low, high + 1)]
        if ".." in second:
            slot = frame.slot(first, item)
            low, high = sorted(frame.height(word, item) for word in split_span(second, item, frame))
            if frame.style == "grid":
                return [(slot, y) for y in frame.grid if low <= y <= high]
            return [(slot, low), (slot, high)]
        return [(frame.slot(first, item), frame.height(second, item))]
    raise frame.error(item, "a wire is TRACK COL..COL, COL TRACK..TRACK or COL TRACK")


def split_span(word, item, frame):
    parts = word.split("..")
    if len(parts) != 2 or not all(parts):
        raise frame.error(item, f"cannot read the span '{word}'")
    return parts


def point(frame, item, count, forms=()):
    """COL TRACK and the words after them: count of them, any one of forms last in trunk style."""
    words = item.words
    needs_form = frame.style == "trunk" and forms
    if len(words) != 2 + count + bool(needs_form):
        shape = " ".join(["COL TRACK", *(["DIRECTION"] * count), *(["FORM"] if needs_form else [])])
        raise frame.error(item, f"{item.kind} takes {shape}")
    form = words[-1] if needs_form else None
    if needs_form and form not in forms:
        raise frame.error(item, f"the form must be one of {', '.join(forms)}")
    return frame.slot(words[0], item), frame.height(words[1], item), words[2:2 + count], form


def gate_terminal(frame, item, terminals):
    if len(item.words) != 2:
        raise frame.error(item, "gate takes DEVICE TRACK")
    device, track = item.words
    if device not in frame.slot_of:
        raise frame.error(item, f"no device {device} in {frame.circuit.name}")
    y = frame.height(track, item)
    found = [terminal for terminal in terminals if terminal.kind == "gate" and device in terminal.devices]
    if not found:
        raise frame.error(item, f"the gate of {device} is not on net {item.net}")
    return found[0], y


def access_shapes(frame, x, y, net, direction, upright):
    """Pad (drawn), via and landing (kept free), and for a band its lane to the cell edge."""
    channel = frame.channel
    keep = f"<access {net}>"
    if frame.style == "grid":
        pad, cut, landing = channel.square_via(x, y, net, virtual=True)
    else:
        pad, cut, landing = channel.via(x, y, net, upright, virtual=True)
    shapes = [pad, cut, (M2, Shape(landing[1].rect, keep, virtual=True))]
    if direction:
        low, high = {"up": (y, channel.height), "down": (0, y), "both": (0, channel.height)}[direction]
        shapes.append(channel.access_band(x, keep, low, high))
    return shapes


# shapes of each style

def grid_shapes(frame, item, terminals):
    channel = frame.channel
    x = frame.placement.x
    if item.kind in ("m1", "m2"):
        layer = M1 if item.kind == "m1" else M2
        return [channel.wire(layer, x(slot), y, x(slot), y, item.net) for slot, y in points(frame, item)]
    if item.kind == "via":
        slot, y, _, _ = point(frame, item, 0)
        return channel.square_via(x(slot), y, item.net)
    if item.kind == "gate":
        terminal, y = gate_terminal(frame, item, terminals)
        if not terminal.low <= y <= terminal.high:
            raise frame.error(item, f"the gate contact may sit from {terminal.low / 1000:g} to {terminal.high / 1000:g} um, "
                                    f"not at {y / 1000:g} um")
        return channel.gate_contact(terminal.x, y, item.net, terminal.reach)
    if item.kind == "spot":
        slot, y, _, _ = point(frame, item, 0)
        return access_shapes(frame, x(slot), y, item.net, None, None)
    slot, y, (direction,), _ = point(frame, item, 1)
    if direction not in DIRECTIONS:
        raise frame.error(item, f"the direction must be one of {', '.join(DIRECTIONS)}")
    return access_shapes(frame, x(slot), y, item.net, direction, None)


def grid_edges(frame, net, items):
    """Wires between neighbouring points of the net on each metal, whether or not one item holds both."""
    x = frame.placement.x
    above = dict(zip(frame.grid, frame.grid[1:]))
    found = []
    for kind, layer in (("m1", M1), ("m2", M2)):
        nodes = {point for item in items if item.kind == kind for point in points(frame, item)}
        for slot, y in sorted(nodes):
            for other in ((slot + 1, y), (slot, above.get(y))):
                if other in nodes:
                    found.append(frame.channel.wire(layer, x(slot), y, x(other[0]), other[1], net))
    return found


def trunk_shapes(frame, item, terminals):
    channel = frame.channel
    x = frame.placement.x
    if item.kind == "m1":
        ends = points(frame, item)
        (x0, y0), (x1, y1) = (x(ends[0][0]), ends[0][1]), (x(ends[-1][0]), ends[-1][1])
        return [channel.m1(x0, y0, x1, y1, item.net)]
    if item.kind == "m2":
        ends = points(frame, item)
        if len(ends) < 2:
            raise frame.error(item, "a Metal2 jumper has two ends")
        (x0, y0), (x1, y1) = (x(ends[0][0]), ends[0][1]), (x(ends[-1][0]), ends[-1][1])
        return [channel.jumper(x0, y0, x1, y1, item.net)]
    if item.kind == "via":
        slot, y, _, form = point(frame, item, 0, FORMS)
        return channel.via(x(slot), y, item.net, upright=form == "upright")
    if item.kind == "gate":
        terminal, y = gate_terminal(frame, item, terminals)
        height = min(max(y, terminal.low), terminal.high)
        shapes = channel.gate_contact(terminal.x, height, item.net, terminal.reach)
        if height != y:
            shapes.append(channel.m1(terminal.x, y, terminal.x, height, item.net))
        return shapes
    if item.kind == "spot":
        slot, y, _, form = point(frame, item, 0, FORMS)
        return access_shapes(frame, x(slot), y, item.net, None, form == "upright")
    slot, y, (direction,), form = point(frame, item, 1, FORMS)
    if direction not in DIRECTIONS:
        raise frame.error(item, f"the direction must be one of {', '.join(DIRECTIONS)}")
    return access_shapes(frame, x(slot), y, item.net, direction, form == "upright")


# connection

def joined(frame, board, net, items, terminals):
    """Every terminal of the net and every drawn shape of it in one piece, through Metal1, Metal2, Via1 and the
    gate contacts' cuts."""
    shapes = [(layer, shape.rect) for layer in (M1, M2, "Via1", "Cont", "GatPoly") for shape in board.layers[layer]
              if shape.net == net and not (shape.virtual and layer != M1)]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    links = {M1: (M1, "Via1", "Cont"), M2: (M2, "Via1"), "GatPoly": ("GatPoly", "Cont")}
    for first, (layer, rect) in enumerate(shapes):
        for second in range(first):
            other_layer, other = shapes[second]
            if other_layer in links.get(layer, ()) or layer in links.get(other_layer, ()):
                if rect.touches(other) if layer == other_layer else rect.overlaps(other):
                    parent[root(first)] = root(second)

    pieces = []
    for terminal in terminals:
        if terminal.kind == "gate":
            found = [index for index, (layer, rect) in enumerate(shapes) if layer == "Cont"
                     and (rect.x0 + rect.x1) // 2 == terminal.x and terminal.low <= (rect.y0 + rect.y1) // 2 <= terminal.high]
        else:
            row = frame.channel.n_row if terminal.kind == "bottom" else frame.channel.p_row
            found = [index for index, (layer, rect) in enumerate(shapes) if layer == M1
                     and rect.x0 <= terminal.x <= rect.x1 and rect.y0 <= row <= rect.y1]
        if not found:
            raise PlanError(f"{frame.circuit.name}: {frame.source}: net {net} does not reach its "
                            f"{describe_terminal(terminal, frame)}")
        pieces.append((terminal, root(found[0])))
    first = pieces[0][1]
    for terminal, piece in pieces[1:]:
        if piece != first:
            raise PlanError(f"{frame.circuit.name}: {frame.source}: net {net} does not join its "
                            f"{describe_terminal(terminal, frame)} to its {describe_terminal(pieces[0][0], frame)}")
    for index, (layer, rect) in enumerate(shapes):
        if root(index) != first:
            raise PlanError(f"{frame.circuit.name}: {frame.source}: net {net} has {layer} at {um_rect(rect)} "
                            f"that joins none of its terminals")


def describe_terminal(terminal, frame):
    if terminal.kind == "gate":
        return f"gate contact in the column of {'/'.join(terminal.devices)}"
    strip = "NMOS" if terminal.kind == "bottom" else "PMOS"
    return f"{strip} diffusion at {terminal.x / 1000:g} um"
