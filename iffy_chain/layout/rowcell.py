"""Row cell generator: PMOS over NMOS in one row, routed on Metal1 and Metal2."""

import random
from dataclasses import dataclass, field

from .. import tech
from .geometry import Rect
from .placement import RAILS, place
from .router import EDGE, M1, M2, Board, Grid, RouteError, Router, Terminal
from .rules import row as row_rules

ORDERS = 40
ROUNDS = 40
PRESENT, GROWTH = 0.5, 1.4  # price of crossing another net, and its growth each round


@dataclass
class Drawing:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)  # (layer, Rect, net or None)
    pins: dict = field(default_factory=dict)  # port -> list of Metal1 Rects
    labels: dict = field(default_factory=dict)  # port -> (x, y)
    obstructions: dict = field(default_factory=dict)  # layer -> list of Rects

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, rect, net))


def terminals(circuit, placement, grid, rules):
    """Contact sites of every net: diffusions, gates and the rails."""
    found = {}
    activ = [rect for rect, _ in placement.activ]
    for diffusion in placement.diffusions:
        if not diffusion.contacted:
            continue
        column = diffusion.slot
        half = rules.rule["Cnt_a"] // 2 + rules.rule["Cnt_c"]
        rows = [index for index, y in enumerate(grid.ys) if diffusion.low + half <= y <= diffusion.high - half]
        if not rows:
            raise RouteError(f"{circuit.name}: diffusion {diffusion.strip}{diffusion.slot} is too narrow for a contact")
        found.setdefault(diffusion.net, []).append(
            Terminal(diffusion.net, "diffusion", [(column, row) for row in rows], (diffusion.strip, diffusion.slot)))
    for column in placement.columns:
        x = placement.x(column.slot)
        if column.pmos and column.nmos and not column.split:
            parts = [("pn", column.pmos.gate, None)]
        else:
            # a lone or split gate: its poly runs from its own device to its contact
            parts = [(part, device.gate, edge) for part, device, edge in (
                ("p", column.pmos, column.pmos and rules.p_top - round(column.pmos.width * 1000)),
                ("n", column.nmos, column.nmos and rules.n_bottom + round(column.nmos.width * 1000))) if device]
        for part, net, reach in parts:
            rows = []
            for index, y in enumerate(grid.ys):
                cut = Rect.centred(x, y, rules.rule["Cnt_a"], rules.rule["Cnt_a"])
                pad = cut.grow(rules.rule["Cnt_d"])
                if reach is not None and ((part == "p") != (y < reach)):
                    continue
                if all(cut.distance(rect) >= rules.rule["Cnt_e"] and pad.distance(rect) >= rules.rule["Gat_d"] for rect in activ):
                    rows.append(index)
            if not rows:
                raise RouteError(f"{circuit.name}: no room for a gate contact in slot {column.slot}")
            found.setdefault(net, []).append(
                Terminal(net, "gate", [(column.slot, row) for row in rows], ("gate", column.slot, part), reach=reach))
    for net, row in (("VSS", -1), ("VDD", len(grid.ys))):
        found.setdefault(net, []).insert(0, Terminal(net, "rail", [(column, row) for column in range(len(grid.xs))], ("rail", net)))
    return found


def order_nets(nets, circuit):
    signals = [net for net in nets if net not in RAILS]
    signals.sort(key=lambda net: (-len(nets[net]), net))
    return [net for net in RAILS if net in nets] + signals


def draw(circuit):
    rules = row_rules()
    rule = rules.rule
    placement = place(circuit)
    width, height = placement.width, rules.height
    xs = [placement.x(slot) for slot in range(placement.slots)]
    ys = list(rules.rows)
    grid = Grid(xs, ys, rule, 0, height)

    def fresh_board():
        board = Board(rule)
        for y in (0, height):
            board.add(M1, Rect(0, y - rules.rail // 2, width, y + rules.rail // 2), "VSS" if y == 0 else "VDD", wide=True)
        # keep signal metal half a spacing inside the cell's sides
        for layer, space in ((M1, rule["M1_b"]), (M2, rule["M2_b"])):
            board.add(layer, Rect(-space // 2 - space, 0, -space // 2, height), EDGE)
            board.add(layer, Rect(width + space // 2, 0, width + space // 2 + space, height), EDGE)
        return board

    # first every net in turn with no crossing, in a few orders; then by negotiation
    order, failures = order_nets(terminals(circuit, placement, grid, rules), circuit), {}
    for attempt in range(ORDERS + 1):
        sites = terminals(circuit, placement, grid, rules)
        router = Router(grid, fresh_board())
        router.sites = sites
        if attempt == ORDERS:
            negotiate(router, sites, order, circuit)
            for port in (*circuit.inputs, *circuit.outputs):
                if not reserve_access(router, port):
                    raise RouteError(f"{circuit.name}: pin {port} has no spot for a Via1 from above")
            break
        failed = in_turn(router, sites, order, circuit)
        if failed is None:
            break
        # a net that failed goes earlier, the more often it failed; ties in a shuffled order with a fixed seed
        failures[failed] = failures.get(failed, 0) + 1
        shuffled = order_nets(sites, circuit)
        random.Random(attempt).shuffle(shuffled)
        order = sorted(shuffled, key=lambda net: (net not in RAILS, -failures.get(net, 0)))

    fill_contacts(router, sites, rules)
    fill_notches(router, rules, circuit)
    fix_areas(router, rules, circuit)
    fill_notches(router, rules, circuit)
    return render(circuit, placement, router, grid, rules, width, height)


def in_turn(router, sites, order, circuit):
    """Routes the nets one by one, none crossing another, then a via spot on every pin; returns the
    first net that fails."""
    for net in order:
        try:
            router.connect(net, sites[net])
        except RouteError:
            return net
    for port in (*circuit.inputs, *circuit.outputs):
        if not reserve_access(router, port):
            return port
    return None


def negotiate(router, sites, order, circuit):
    """Routes every net, letting nets overlap at a price that grows with each round for the nets that
    keep clashing, until no two nets clash."""
    history, present = {}, PRESENT

    # supplies first and for good: a short strap from each diffusion to its rail
    for net in order:
        if net in RAILS:
            router.connect(net, sites[net])
            router.board.fix(net)
    routed = [net for net in order if net not in RAILS]
    for round_ in range(ROUNDS):
        for net in routed:
            router.rip(net)
        for net in routed:
            weights = {other: present * (1 + history.get(other, 0)) for other in sites}
            router.connect(net, sites[net], weights)
        clashing = router.clashes()
        if not clashing:
            return round_ + 1
        for net in clashing:
            history[net] = history.get(net, 0) + 1
        present *= GROWTH
        routed = sorted(routed, key=lambda net: (net not in RAILS, net not in clashing, -history.get(net, 0), order.index(net)))
    raise RouteError(f"{circuit.name}: nets still clash after {ROUNDS} rounds: {', '.join(sorted(clashing))}")


def reserve_access(router, port, spots_wanted=1):
    """Spots on a pin where the block's router can drop a Via1: a landing pad on Metal1, and
    the via and its Metal2 landing kept free of other nets. False where there is none."""
    board, grid = router.board, router.grid
    spots = []
    for layer, column, row in sorted(router.nodes.get(port, ())):
        if layer != M1 or not 0 <= row < len(grid.ys):
            continue
        shapes = grid.contact((column, row), "access")
        turned = (M1, Rect.centred(*grid.point(column, row), shapes[0][1].height, shapes[0][1].width))
        for pad in (shapes[0], turned):
            if board.all_clear([pad, *shapes[1:]], port):
                spots.append((min(column, len(grid.xs) - 1 - column), -abs(row - len(grid.ys) // 2), column, row, [pad, *shapes[1:]]))
                break
    taken = []
    for *_, shapes in sorted(spots):
        if len(taken) == spots_wanted:
            break
        if board.all_clear(shapes, port):
            board.add_all(shapes, port)
            taken.append(shapes)
    if taken:
        return True

    # none on the pin as routed: grow the pin to the nearest free spot
    every = [(column, row) for column in range(len(grid.xs)) for row in range(len(grid.ys))]
    return router.search(port, router.nodes[port], [Terminal(port, "access", every, ("access", port))]) is not None


def fill_contacts(router, sites, rules):
    """More contacts along each diffusion strap, every other row, where the board allows."""
    grid, board = router.grid, router.board
    for net, terminals_ in sites.items():
        for terminal in terminals_:
            if terminal.kind != "diffusion" or not terminal.placed:
                continue
            allowed = set(terminal.candidates)
            column, row = terminal.placed[0]
            for step in (-2, 2):
                current = row
                while (column, current + step) in allowed:
                    target = (column, current + step)
                    path = [(M1, column, current), (M1, column, current + step // 2), (M1, *target)]
                    shapes = [(M1, grid.wire(M1, a[1:], b[1:])) for a, b in zip(path, path[1:])]
                    shapes += grid.contact(target, "diffusion")
                    if not board.all_clear(shapes, net):
                        break
                    board.add_all(shapes, net)
                    router.cuts.append(("diffusion", target, net))
                    terminal.placed.append(target)
                    router.nodes[net].update(path)
                    current += step


def merged(rects):
    import klayout.db as db
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return region.merged()


def net_shapes(router, net, layer):
    return [shape.rect for shape in router.board.layers[layer] if shape.net == net and not shape.virtual]


def fix_areas(router, rules, circuit):
    """Grows Metal1 and Metal2 islands under the kit's minimum area, one grid step at a time."""
    for layer in (M1, M2):
        least = rules.area(layer)
        steps = ((0, 1), (0, -1)) if layer == M2 else ((0, 1), (0, -1), (1, 0), (-1, 0))
        for net in sorted(router.nodes):
            for _ in range(64):
                region = merged(net_shapes(router, net, layer))
                small = [polygon for polygon in region.each() if polygon.area() < least]
                if not small:
                    break
                if not any(_grow(router, net, layer, polygon, steps) or _stretch(router, net, layer, polygon, least)
                           for polygon in small):
                    raise RouteError(f"{circuit.name}: {layer} of net {net} stays under the minimum area at {[str(p.bbox()) for p in small]}")
            else:
                raise RouteError(f"{circuit.name}: {layer} of net {net} did not reach the minimum area")


def _grow(router, net, layer, polygon, steps):
    inside = sorted(state for state in router.nodes[net] if state[0] == layer and polygon.inside(_point(router.grid, state)))
    for state in inside:
        for step in steps:
            if router.extend(net, layer, state[1:], step):
                return True
    return False


def _stretch(router, net, layer, polygon, least):
    """Lengthens an island's narrow end by just what the area needs, where a grid step would collide."""
    box = polygon.bbox()
    short = least - polygon.area()
    for horizontal in (False, True):
        side = box.height() if horizontal else box.width()
        reach = -(-short // side)
        reach += -reach % 5
        for sign in (1, -1):
            if horizontal:
                rect = Rect(box.right, box.bottom, box.right + reach, box.top) if sign > 0 else \
                    Rect(box.left - reach, box.bottom, box.left, box.top)
            else:
                rect = Rect(box.left, box.top, box.right, box.top + reach) if sign > 0 else \
                    Rect(box.left, box.bottom - reach, box.right, box.bottom)
            if router.board.clear(layer, rect, net):
                router.board.add(layer, rect, net)
                return True
    return False


def _snap(value, direction):
    grid = round(tech.GRID * 1000)
    return value - value % grid if direction < 0 else value + (-value) % grid


def fill_notches(router, rules, circuit):
    """Same-net gaps narrower than the spacing rule are filled, then held to the other nets' spacing."""
    import klayout.db as db
    for layer, space in ((M1, rules.rule["M1_b"]), (M2, rules.rule["M2_b"])):
        for net in sorted(router.nodes):
            for _ in range(8):
                region = merged(net_shapes(router, net, layer))
                pairs = region.space_check(space, False, db.Metrics.Euclidian)
                if pairs.is_empty():
                    break
                for pair in pairs.each():
                    box = pair.bbox()
                    rect = Rect(_snap(box.left, -1), _snap(box.bottom, -1), _snap(box.right, 1), _snap(box.top, 1))
                    if not router.board.clear(layer, rect, net):
                        raise RouteError(f"{circuit.name}: a notch of net {net} on {layer} at {rect} cannot be filled")
                    router.board.add(layer, rect, net)
            else:
                raise RouteError(f"{circuit.name}: notches of net {net} on {layer} remain")


def _point(grid, state):
    import klayout.db as db
    x, y = grid.point(*state[1:])
    return db.Point(x, y)


def render(circuit, placement, router, grid, rules, width, height):
    rule = rules.rule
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

    # devices
    for rect, _ in placement.activ:
        drawing.add("Activ", rect)
    for column in placement.columns:
        x = placement.x(column.slot)
        half = rule["Gat_a"] // 2
        pads = sorted(grid.point(*node)[1] for kind, node, _ in router.cuts if kind == "gate" and node[0] == column.slot)
        reach = rule["Cnt_a"] // 2 + rule["Cnt_d"]
        if column.pmos and column.nmos and not column.split:
            drawing.add("GatPoly", Rect(x - half, rules.n_bottom - rule["Gat_c"], x + half, rules.p_top + rule["Gat_c"]), column.pmos.gate)
            continue
        if column.pmos:
            drawing.add("GatPoly", Rect(x - half, pads[-1] - reach, x + half, rules.p_top + rule["Gat_c"]), column.pmos.gate)
        if column.nmos:
            drawing.add("GatPoly", Rect(x - half, rules.n_bottom - rule["Gat_c"], x + half, pads[0] + reach), column.nmos.gate)

    # routed shapes
    for layer, shapes in router.board.layers.items():
        for shape in shapes:
            if shape.net == EDGE or shape.virtual or (layer == M1 and shape.wide):
                continue
            drawing.add(layer, shape.rect, shape.net)

    # pins and labels
    for port in circuit.ports:
        if port in RAILS:
            y = 0 if port == "VSS" else height
            rail = Rect(0, y - rules.rail // 2, width, y + rules.rail // 2)
            drawing.pins[port] = [rail] + [rect for rect in net_shapes(router, port, M1)]
            drawing.labels[port] = (width // 2, y)
            continue
        rects = net_shapes(router, port, M1)
        if not rects:
            raise RouteError(f"{circuit.name}: port {port} has no Metal1")
        drawing.pins[port] = rects
        anchor = max(rects, key=lambda r: r.area)
        drawing.labels[port] = ((anchor.x0 + anchor.x1) // 2, (anchor.y0 + anchor.y1) // 2)
    drawing.obstructions[M1] = [shape.rect for shape in router.board.layers[M1] if shape.net not in circuit.ports
                                and shape.net != EDGE and not shape.wide and not shape.virtual]
    drawing.obstructions[M2] = [shape.rect for shape in router.board.layers[M2] if shape.net != EDGE and not shape.virtual]
    return drawing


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
            raise RouteError(f"strips too close for the well edge: {low} > {high}")
        edges.append(min(max(kit_edge, low), high))
    return edges


def write_gds(drawing, path):
    import klayout.db as db
    layers = tech.layer_map()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.name)
    indexes = {}

    def index(name):
        if name not in indexes:
            number, datatype = layers[name]
            indexes[name] = layout.layer(number, datatype)
        return indexes[name]

    by_layer = {}
    for layer, rect, _ in drawing.shapes:
        by_layer.setdefault(layer, []).append(rect)
    for layer, rects in by_layer.items():
        region = merged(rects)
        top.shapes(index(layer)).insert(region)
    for port, rects in drawing.pins.items():
        region = merged(rects)
        top.shapes(index("Metal1.pin")).insert(region)
        x, y = drawing.labels[port]
        top.shapes(index("Metal1.text")).insert(db.Text(port, db.Trans(db.Vector(x, y))))
    top.shapes(index("prBoundary")).insert(db.Box(0, 0, drawing.width, drawing.height))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
