"""Row cell generator: PMOS over NMOS in one row, wired in the gap between the strips from the cell's wiring plan.

The build's path is placement, the plan compiler, repairs and drawing; it never searches. The drafting routers
(layout/drafting) propose plans offline and are not imported here."""

from dataclasses import dataclass, field

from .. import tech
from . import plan, repairs
from .board import EDGE, M1, M2, Board, Channel, LayoutError, Shape, Terminal
from .geometry import Rect, merged
from .placement import RAILS, place
from .rules import row as row_rules

@dataclass
class Drawing:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)  # (layer, Rect, net or None)
    pins: dict = field(default_factory=dict)  # port -> list of Metal1 Rects
    labels: dict = field(default_factory=dict)  # port -> (x, y)
    obstructions: dict = field(default_factory=dict)  # layer -> list of Rects
    gate_area: dict = field(default_factory=dict)  # net -> drawn gate area, nm2
    diffusion_area: dict = field(default_factory=dict)  # net -> drawn source and drain area, nm2

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, rect, net))


def gate_range(x, activ, rules, reach=None, part=None):
    """Lowest and highest centre of a gate contact on column x: clear of every Activ by Cnt.e (cut) and
    Gat.d (poly pad), and on its own device's side of reach for a lone or split gate."""
    rule = rules.rule
    cut = rule["Cnt_a"]
    pad = cut + 2 * rule["Cnt_d"]
    allowed = []
    for y in range(rules.n_row, rules.p_row + 1, 5):
        if reach is not None and (part == "p") != (y < reach):
            continue
        cut_rect, pad_rect = Rect.centred(x, y, cut, cut), Rect.centred(x, y, pad, pad)
        if all(cut_rect.distance(rect) >= rule["Cnt_e"] and pad_rect.distance(rect) >= rule["Gat_d"] for rect in activ):
            allowed.append(y)
    if not allowed:
        return None
    runs, start = [], allowed[0]
    for previous, y in zip(allowed, allowed[1:] + [None]):
        if y != previous + 5:
            runs.append((start, previous))
            start = y
    return max(runs, key=lambda run: run[1] - run[0])


def terminals(circuit, placement, rules):
    """Contacts of every net: diffusions on their rail-side row, gates anywhere their range allows."""
    found = {}
    half = rules.rule["Cnt_a"] // 2 + rules.rule["Cnt_c"]
    for diffusion in placement.diffusions:
        if not diffusion.contacted:
            continue
        row = rules.n_row if diffusion.strip == "n" else rules.p_row
        if not diffusion.low + half <= row <= diffusion.high - half:
            raise LayoutError(f"{circuit.name}: diffusion {diffusion.strip}{diffusion.slot} is too narrow for a contact")
        kind = "bottom" if diffusion.strip == "n" else "top"
        found.setdefault(diffusion.net, []).append(Terminal(diffusion.net, kind, placement.x(diffusion.slot), diffusion.slot,
                                                           diffusion.low + half, diffusion.high - half))
    activ = [rect for rect, _ in placement.activ]
    for column in placement.columns:
        x = placement.x(column.slot)
        if column.pmos and column.nmos and not column.split:
            parts = [("pn", column.pmos.gate, None)]
        else:
            parts = [(part, device.gate, edge) for part, device, edge in (
                ("p", column.pmos, column.pmos and rules.p_top - round(column.pmos.width * 1000)),
                ("n", column.nmos, column.nmos and rules.n_bottom + round(column.nmos.width * 1000))) if device]
        for part, net, reach in parts:
            span = gate_range(x, activ, rules, reach, part)
            if span is None:
                raise LayoutError(f"{circuit.name}: no room for a gate contact in slot {column.slot}")
            devices = tuple(device.name for device in (column.pmos, column.nmos) if device and device.gate == net)
            found.setdefault(net, []).append(Terminal(net, "gate", x, column.slot, *span, reach, devices))
    return found


def fixed_shapes(channel, nets, rules):
    """What every route shares: rails, cell sides, contacts on the diffusions and supply straps."""
    rule = rules.rule
    width, height = channel.width, channel.height
    shapes = []
    for y, net in ((0, "VSS"), (height, "VDD")):
        shapes.append((M1, Shape(Rect(0, y - rules.rail // 2, width, y + rules.rail // 2), net, wide=True)))
    # signal metal stays half a spacing inside the cell's sides
    for layer, space in ((M1, rule["M1_b"]), (M2, rule["M2_b"])):
        shapes.append((layer, Shape(Rect(-space // 2 - space, 0, -space // 2, height), EDGE)))
        shapes.append((layer, Shape(Rect(width + space // 2, 0, width + space // 2 + space, height), EDGE)))
    for net, found in nets.items():
        for terminal in found:
            if terminal.kind == "gate":
                continue
            row = channel.n_row if terminal.kind == "bottom" else channel.p_row
            shapes += channel.diffusion_contact(terminal.x, row, net)
            if net in RAILS:
                rail = 0 if net == "VSS" else height
                shapes.append(channel.m1(terminal.x, rail, terminal.x, row, net))
    return shapes


def prepare(circuit):
    """Placement, contacts and the board with the shapes that every wiring shares."""
    rules = row_rules()
    placement = place(circuit)
    channel = Channel(rules, placement.width)
    nets = terminals(circuit, placement, rules)
    board = Board(rules.rule)
    board.add_all(fixed_shapes(channel, nets, rules))
    return rules, placement, channel, nets, board


def draw(circuit, wiring=None):
    """The cell drawn from a wiring plan: the text given, or else the committed plan beside the circuit module."""
    rules, placement, channel, nets, board = prepare(circuit)
    if wiring is None:
        if circuit.wiring is None or not circuit.wiring.is_file():
            raise LayoutError(f"{circuit.name} has no wiring plan{f' ({circuit.wiring})' if circuit.wiring else ''}")
        wiring, source = circuit.wiring.read_text(), circuit.wiring.name
    else:
        source = "plan"
    pads = plan.compile(plan.parse(wiring, source), circuit, placement, channel, board, nets)
    return finish(circuit, placement, board, rules, channel, nets, pads)


def finish(circuit, placement, board, rules, channel, nets, pads):
    repairs.fill_contacts(board, channel, nets)
    repairs.fill_notches(board, rules, circuit.name)
    repairs.fix_areas(board, rules, circuit.name)
    repairs.fill_notches(board, rules, circuit.name)
    return render(circuit, placement, board, rules, pads)


def render(circuit, placement, board, rules, pads):
    rule = rules.rule
    width, height = placement.width, rules.height
    drawing = Drawing(circuit.name, width, height)

    # wells, implants and taps
    nwell_low, implant_low = _boundary(placement, rules)
    drawing.add("NWell", Rect(-rule["NW_e"], nwell_low, width + rule["NW_e"], height + rules.tap_half + rule["NW_e"]))
    drawing.add("pSD", Rect(-rule["pSD_c1"], -rules.tap_half - rule["pSD_c1"], width + rule["pSD_c1"], rules.tap_half + rule["pSD_c1"]))
    drawing.add("pSD", Rect(-rule["pSD_c1"], implant_low, width + rule["pSD_c1"], height - rules.tap_half - rule["pSD_d1"]))
    for y, net in ((0, "VSS"), (height, "VDD")):
        drawing.add("Activ", Rect(0, y - rules.tap_half, width, y + rules.tap_half), net)
        drawing.add(M1, Rect(0, y - rules.rail // 2, width, y + rules.rail // 2), net)
        for site in range(width // rules.site):
            x = site * rules.site + rules.site // 2
            drawing.add("Cont", Rect.centred(x, y, rule["Cnt_a"], rule["Cnt_a"]), net)

    # devices; the poly from a lone or split gate to its contact is routed
    for rect, _ in placement.activ:
        drawing.add("Activ", rect)
    half = rule["Gat_a"] // 2
    for column in placement.columns:
        x = placement.x(column.slot)
        if column.pmos and column.nmos and not column.split:
            drawing.add("GatPoly", Rect(x - half, rules.n_bottom - rule["Gat_c"], x + half, rules.p_top + rule["Gat_c"]), column.pmos.gate)
            continue
        if column.pmos:
            edge = rules.p_top - round(column.pmos.width * 1000)
            drawing.add("GatPoly", Rect(x - half, edge, x + half, rules.p_top + rule["Gat_c"]), column.pmos.gate)
        if column.nmos:
            edge = rules.n_bottom + round(column.nmos.width * 1000)
            drawing.add("GatPoly", Rect(x - half, rules.n_bottom - rule["Gat_c"], x + half, edge), column.nmos.gate)

    # gate and diffusion area of every net, for the LEF's antenna figures
    for column in placement.columns:
        for device in (column.pmos, column.nmos):
            if device:
                drawing.gate_area[device.gate] = drawing.gate_area.get(device.gate, 0) + round(device.width * 1000) * rule["Gat_a"]
    poly = merged([rect for layer, rect, _ in drawing.shapes if layer == "GatPoly"])
    regions = list((merged([rect for rect, _ in placement.activ]) - poly).each())
    for diffusion in placement.diffusions:
        centre = db_point(placement.x(diffusion.slot), (diffusion.low + diffusion.high) // 2)
        found = [region for region in regions if region.inside(centre)]
        if len(found) != 1:
            raise LayoutError(f"{circuit.name}: no single diffusion region at slot {diffusion.slot}")
        drawing.diffusion_area[diffusion.net] = drawing.diffusion_area.get(diffusion.net, 0) + found[0].area()

    # routed shapes
    for layer, shapes in board.layers.items():
        for shape in shapes:
            if shape.net == EDGE or shape.virtual or (layer == M1 and shape.wide):
                continue
            drawing.add(layer, shape.rect, shape.net)

    # pins and labels
    for port in circuit.ports:
        if port in RAILS:
            y = 0 if port == "VSS" else height
            rail = Rect(0, y - rules.rail // 2, width, y + rules.rail // 2)
            drawing.pins[port] = [rail] + board.shapes(port, M1)
            drawing.labels[port] = (width // 2, y)
            continue
        rects = board.shapes(port, M1)
        if not rects:
            raise LayoutError(f"{circuit.name}: port {port} has no Metal1")
        drawing.pins[port] = rects
        # the largest piece, of equal ones the access pad and then the lowest leftmost
        anchor = max(rects, key=lambda rect: (rect.area, rect in pads.get(port, ()), -rect.y0, -rect.x0))
        drawing.labels[port] = ((anchor.x0 + anchor.x1) // 2, (anchor.y0 + anchor.y1) // 2)
    drawing.obstructions[M1] = [shape.rect for shape in board.layers[M1] if shape.net not in circuit.ports
                                and shape.net != EDGE and not shape.wide and not shape.virtual]
    drawing.obstructions[M2] = [shape.rect for shape in board.layers[M2] if shape.net != EDGE and not shape.virtual]
    return drawing


def db_point(x, y):
    import klayout.db as db
    return db.Point(x, y)


def _boundary(placement, rules):
    """NWell and PMOS implant edges: the kit's where the strips allow, else the nearest legal."""
    rule = rules.rule
    n_top = max(rect.y1 for rect, strip in placement.activ if strip == "n")
    p_bottom = min(rect.y0 for rect, strip in placement.activ if strip == "p")
    edges = []
    for kit_edge in tech.kit_well_edges():
        low = n_top + max(rule["NW_d"], rule["pSD_j"], rule["pSD_d"])
        high = p_bottom - max(rule["NW_c"], rule["pSD_i"], rule["pSD_c"])
        if low > high:
            raise LayoutError(f"strips too close for the well edge: {low} > {high}")
        edges.append(min(max(kit_edge, low), high))
    return edges
