"""A router's result printed as a wiring plan: a first draft, to be edited by hand and committed as source."""

from .. import rowcell
from ..board import heights
from ..placement import RAILS
from ..plan import track_name
from . import channel as channel_router
from . import grid as grid_router

WIDTH = 110  # characters a plan line holds before its entry goes on to the next line
NEAR = 6  # slots within which a point is named after a device of its own net


class Namer:
    """Plan names of grid points: columns after a device of the net where one is near, tracks after a contact row."""

    def __init__(self, circuit, placement, channel):
        self.placement, self.channel = placement, channel
        self.columns = []  # (slot, device, nets of the device)
        for column in placement.columns:
            for device in (column.pmos, column.nmos):
                if device:
                    self.columns.append((column.slot, device.name, {device.gate, device.drain, device.source}))

    def column(self, slot, net):
        def rank(entry):
            offset = slot - entry[0]
            return abs(offset), offset < 0
        own = [entry for entry in self.columns if net in entry[2] and abs(slot - entry[0]) <= NEAR]
        device_slot, name, _ = min(own or self.columns, key=rank)
        offset = slot - device_slot
        return name if offset == 0 else f"{name}{offset:+d}"

    def track(self, y):
        name = track_name(y, self.channel)
        if name is None:
            raise channel_router.RouteError(f"height {y} nm lies on no track")
        return name

    def slot(self, x):
        slot, rest = divmod(x - self.placement.x0, self.channel.slot)
        if rest:
            raise channel_router.RouteError(f"x = {x} nm lies on no column")
        return slot


def runs(points):
    """Maximal horizontal and vertical runs of two points or more, and the points in neither."""
    found, covered = [], set()
    for across in (0, 1):
        lines = {}
        for point in points:
            lines.setdefault(point[1 - across], []).append(point[across])
        for fixed, values in sorted(lines.items()):
            values.sort()
            start = values[0]
            for previous, value in zip(values, values[1:] + [None]):
                if value != previous + 1:
                    if previous > start:
                        run = [(v, fixed) if across == 0 else (fixed, v) for v in range(start, previous + 1)]
                        found.append((across, run))
                        covered.update(run)
                    start = value
    singles = sorted(set(points) - covered)
    return found, singles


def grid_items(namer, net, resources, terminals, ys):
    items = []
    for resource in resources:
        if resource[0] == "gate":
            slot, y = resource[1] - 1, ys[resource[2]]
            x = namer.placement.x(slot)
            reach = resource[3] if len(resource) > 3 else None
            terminal = next(t for t in terminals if t.kind == "gate" and t.x == x and t.reach == reach)
            items.append(f"gate {terminal.devices[0]} {namer.track(y)}")
    for kind in ("m1", "m2"):
        points = [(resource[1] - 1, resource[2]) for resource in resources if resource[0] == kind]
        if not points:
            continue
        found, singles = runs(points)
        for across, run in found:
            if across == 0:
                (first, j), (last, _) = run[0], run[-1]
                items.append(f"{kind} {namer.track(ys[j])} {namer.column(first, net)}..{namer.column(last, net)}")
            else:
                (slot, low), (_, high) = run[0], run[-1]
                items.append(f"{kind} {namer.column(slot, net)} {namer.track(ys[low])}..{namer.track(ys[high])}")
        items += [f"{kind} {namer.column(slot, net)} {namer.track(ys[j])}" for slot, j in singles]
    for resource in resources:
        kind = resource[0]
        if kind in ("via", "spot", "band"):
            words = [kind, namer.column(resource[1] - 1, net), namer.track(ys[resource[2]]), *resource[3:]]
            items.append(" ".join(words))
    return items


def trunk_items(namer, net, option, terminals):
    rule = namer.channel.rules
    half1, half2 = rule["M1_a"] // 2, rule["M2_a"] // 2
    landing = rule["V1_a"] // 2 + rule["M2_c1"]
    rows = (namer.channel.n_row, namer.channel.p_row)
    items = []

    def column(x):
        return namer.column(namer.slot(x), net)

    for key, shapes in option.parts:
        if key[1] == "gate":
            _, _, x, height, trunk = key
            terminal = next(t for t in terminals if t.kind == "gate" and t.x == x and t.low <= height <= t.high)
            items.append(f"gate {terminal.devices[0]} {namer.track(trunk)}")
        elif key[1] == "turn":
            _, _, x, low, high = key
            items.append(f"m1 {column(x)} {namer.track(low)}..{namer.track(high)}")
        elif key[1] == "access":
            pad, cut = shapes[0][1].rect, shapes[1][1].rect
            x, y = (cut.x0 + cut.x1) // 2, (cut.y0 + cut.y1) // 2
            form = "upright" if pad.height > pad.width else "flat"
            if len(shapes) > 3:
                items.append(f"band {column(x)} {namer.track(y)} both {form}")
            else:
                items.append(f"spot {column(x)} {namer.track(y)} {form}")
        else:
            _, layer, a, b, c = key
            wire = shapes[-1][1].rect
            extend, half = (half1, half1) if layer == "Metal1" else (landing, half2)
            along = wire.y0 == c - half and wire.y1 == c + half and wire.x0 == a - extend and wire.x1 == b + extend
            if along:
                if layer == "Metal2":
                    items += [f"via {column(a)} {namer.track(c)} flat", f"via {column(b)} {namer.track(c)} flat"]
                items.append(f"{'m1' if layer == 'Metal1' else 'm2'} {namer.track(c)} {column(a)}..{column(b)}")
            else:
                if b not in rows:
                    raise channel_router.RouteError(f"net {net}: part {key} is neither a trunk nor a branch")
                if layer == "Metal2":
                    items += [f"via {column(a)} {namer.track(b)} upright", f"via {column(a)} {namer.track(c)} upright"]
                items.append(f"{'m1' if layer == 'Metal1' else 'm2'} {column(a)} {namer.track(b)}..{namer.track(c)}")
    return list(dict.fromkeys(items))


def draft(circuit, router=None, seed=grid_router.SEED, rounds=grid_router.ROUNDS, header=()):
    """The plan text that a router proposes for the circuit."""
    router = router or circuit.router
    _, placement, channel, nets, board = rowcell.prepare(circuit)
    signals = {net: found for net, found in nets.items() if net not in RAILS}
    namer = Namer(circuit, placement, channel)
    if router == "grid":
        ports = [*circuit.inputs, *circuit.outputs]
        nodes = grid_router.route(channel, placement, board, signals, ports, circuit.inputs, seed, rounds)
        ys = heights(channel)
        entries = {net: grid_items(namer, net, nodes[net], signals[net], ys) for net in signals}
        style = "grid"
    elif router == "channel":
        choice = channel_router.route(circuit, channel, board, signals)
        entries = {net: trunk_items(namer, net, choice[net], signals[net]) for net in signals}
        style = "trunk"
    else:
        raise channel_router.RouteError(f"no router '{router}'; there are grid and channel")
    return text(entries, style, header)


def text(entries, style, header=()):
    width = max(len(net) for net in entries) + 2
    lines = [*(f"# {line}" if line else "#" for line in header), f"style {style}", ""]
    for net, items in entries.items():
        line = net.ljust(width)
        for index, item in enumerate(items):
            piece = item if index == 0 else f" ; {item}"
            if index and len(line) + len(piece) > WIDTH:
                lines.append(line)
                line = " " * width + item
            else:
                line += piece
        lines.append(line)
    return "\n".join(lines) + "\n"
