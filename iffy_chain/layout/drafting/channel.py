"""Channel router for row cells, a drafting tool: its result is printed as a wiring plan and never drawn directly.

Every signal net gets one horizontal Metal1 trunk at a height chosen for it, with branches down from its
PMOS contacts and up from its NMOS contacts, and its gate contacts sitting on the trunk. A branch on
Metal2 leaves the gap's Metal1 free but for a via pad on the trunk, so that other trunks can pass the
column on either side. The heights and layers are found by a constraint search over every net at once.
"""

from dataclasses import dataclass
from itertools import product

from ..board import M1, M2, Board, LayoutError, Shape
from ..geometry import Rect, nm

NODES = 200_000  # search steps before a cell is given up
SPOTS = 3  # via spots offered on each route of a pin


class RouteError(LayoutError):
    pass


def _bound(rects):
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects), max(r.y1 for r in rects))


def _apart(space, first, second):
    """True where no shape of one part comes within its layer's spacing of a shape of the other."""
    for layer, (box, rects) in first.items():
        if layer not in second:
            continue
        other_box, others = second[layer]
        gap = space[layer]
        if box.distance(other_box) >= gap:
            continue
        for one in rects:
            for two in others:
                dx = max(two.x0 - one.x1, one.x0 - two.x1, 0)
                dy = max(two.y0 - one.y1, one.y0 - two.y1, 0)
                if dx * dx + dy * dy < gap * gap:
                    return False
    return True


@dataclass
class Candidate:
    """One route of a net, made of parts (trunk pieces, branches, contacts, vias) that other routes share."""
    net: str
    y: int
    parts: list  # (key, shapes)

    @property
    def shapes(self):
        return [shape for _, shapes in self.parts for shape in shapes]

    @property
    def box(self):
        rects = [shape.rect for _, shape in self.shapes]
        if not rects:
            return None
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box


def candidates(channel, net, terminals, port=False, pinned=None):
    """Every way to route one net: the trunk's height, the layer of its branches from each strip, and which
    stretches of the trunk hop on Metal2. A pin's trunk may also run on past its contacts."""
    bottoms = [t for t in terminals if t.kind == "bottom"]
    tops = [t for t in terminals if t.kind == "top"]
    gates = [t for t in terminals if t.kind == "gate"]
    xs = sorted({t.x for t in terminals})
    found, seen = [], set()

    # a net of one strip may stay on its contact row, hopping over other nets' contacts on Metal2
    if not gates and not port and not (bottoms and tops) and pinned is None:
        row = channel.n_row if bottoms else channel.p_row
        for layers in product((M1, M2), repeat=len(xs) - 1):
            parts = [channel.piece(net, layer, left, right, row) for left, right, layer in zip(xs, xs[1:], layers)]
            found.append(Candidate(net, row, parts))

    heights = [pinned] if pinned is not None else list(channel.tracks)
    reaches = [(0, 0)]
    if port:
        slot = channel.slot
        reaches += [(-2 * slot, 0), (-slot, 0), (0, slot), (0, 2 * slot)]
    styles = [(lower, upper) for lower in ((M1, M2) if bottoms else (M1,)) for upper in ((M1, M2) if tops else (M1,))]

    def add(y, level, trunks):
        """Routes whose terminals meet the trunk at level(terminal), with the given trunk layouts."""
        # a gate whose contact cannot sit on the trunk gets it at the nearest height it may, on a stub
        parts = []
        for gate in gates:
            trunk = level(gate)
            height = min(max(trunk, gate.low), gate.high)
            shapes = channel.gate_contact(gate.x, height, net, gate.reach)
            if height != trunk:
                shapes.append(channel.m1(gate.x, trunk, gate.x, height, net))
            parts.append(((net, "gate", gate.x, height, trunk), shapes))

        # branches of a strip on Metal2 leave the gap's Metal1 free but for a via pad on the trunk
        for lower, upper in styles:
            if (lower == M2 and min(level(t) for t in bottoms) - channel.n_row < 2 * channel.slot) or \
                    (upper == M2 and channel.p_row - max(level(t) for t in tops) < 2 * channel.slot):
                continue
            branches = [channel.branch(net, t.x, channel.n_row, level(t), lower) for t in bottoms]
            branches += [channel.branch(net, t.x, channel.p_row, level(t), upper) for t in tops]
            for trunk in trunks(lower == upper == M1):
                option = Candidate(net, y, parts + branches + trunk)
                shape = frozenset(shape.rect for _, shape in option.shapes)
                if shape not in seen:
                    seen.add(shape)
                    found.append(option)

    for y, (left, right) in product(heights, reaches):
        ends = sorted({xs[0] + left, xs[-1] + right} | set(xs))
        if not (0 < ends[0] and ends[-1] < channel.width):
            continue

        def straight(plain, ends=ends, y=y):
            layouts = hops(ends, xs, channel.slot) if plain else [(M1,) * (len(ends) - 1)]
            return [[channel.piece(net, layer, a, b, y) for a, b, layer in zip(ends, ends[1:], layers)] for layers in layouts]
        add(y, lambda terminal, y=y: y, straight)

    # a dogleg: the trunk changes height at one of the net's inner columns, by up to three heights
    if len(xs) >= 3 and pinned is None:
        for turn, (index, first) in product(xs[1:-1], enumerate(heights)):
            for second in heights[max(0, index - 3):index + 4]:
                if second == first:
                    continue
                low, high = min(first, second), max(first, second)

                def level(terminal, turn=turn, first=first, second=second, low=low, high=high):
                    if terminal.x != turn:
                        return first if terminal.x < turn else second
                    return {"bottom": low, "top": high}.get(terminal.kind, first)
                pieces = [channel.piece(net, M1, xs[0], turn, first), channel.piece(net, M1, turn, xs[-1], second),
                          ((net, "turn", turn, low, high), [channel.m1(turn, low, turn, high, net)])]
                add(first, level, lambda plain, pieces=pieces: [pieces])
    return found


def hops(ends, contacts, slot, most=2):
    """Layers of the trunk's stretches: Metal1, or a Metal2 hop of two slots or more between two of the net's
    own contacts, never two hops in a row, so that every hop has a Via1 at each end only."""
    found = []
    for layers in product((M1, M2), repeat=len(ends) - 1):
        chosen = [index for index, layer in enumerate(layers) if layer == M2]
        if len(chosen) > most or any(second == first + 1 for first, second in zip(chosen, chosen[1:])):
            continue
        if any(ends[index] not in contacts or ends[index + 1] not in contacts or ends[index + 1] - ends[index] < 2 * slot
               for index in chosen):
            continue
        found.append(layers)
    return found


def solve(board, options, limit=NODES):
    """One choice {net: Candidate} in which no two nets clash, by a search with forward checking that takes
    the net with the fewest options left first and, of its options, the one that rules out the fewest.
    RouteError names the net that ran out of room deepest in the search and the nets that took it."""
    nets = list(options)

    # parts first: each is checked against the board once and against other nets' parts once
    parts, blocked = {}, set()
    for net in nets:
        for option in options[net]:
            for key, shapes in option.parts:
                if key not in parts:
                    parts[key] = shapes
                    if not board.all_clear(shapes):
                        blocked.add(key)
    for net in nets:
        options[net] = [option for option in options[net] if not any(key in blocked for key, _ in option.parts)]
        if not options[net]:
            raise RouteError(f"net {net} has no route clear of the contacts and supply straps")

    every = [option for net in nets for option in options[net]]
    holders = {}
    for number, option in enumerate(every):
        for key, _ in option.parts:
            holders.setdefault(key, []).append(number)
    # each part's shapes by layer, with the layer's bounding box, for a quick test of two parts of two nets
    layered, boxes, bins = {}, {}, {}
    for key in holders:
        found = {}
        for layer, shape in parts[key]:
            found.setdefault(layer, []).append(shape.rect)
        layered[key] = {layer: (_bound(rects), rects) for layer, rects in found.items()}
        boxes[key] = _bound([box for box, _ in layered[key].values()])
        for cell in board.keys(boxes[key]):
            bins.setdefault(cell, []).append(key)
    # pairs of parts of two nets that clash
    clashing = {key: [] for key in holders}
    for key, box in boxes.items():
        near = {other for cell in board.keys(box, board.reach) for other in bins.get(cell, ())}
        for other in near:
            if other[0] <= key[0] or box.distance(boxes[other]) >= board.reach:
                continue
            if _apart(board.space, layered[key], layered[other]):
                continue
            clashing[key].append(other)
            clashing[other].append(key)

    def masks(numbers):
        """Each option's clashing options as a bit set, an option of number n at bit numbers[n]."""
        held = {key: sum(1 << numbers[number] for number in set(found)) for key, found in holders.items()}
        of_part = {}
        for key, others in clashing.items():
            mask = 0
            for other in others:
                mask |= held[other]
            of_part[key] = mask
        found = [0] * len(every)
        for number, option in enumerate(every):
            mask = 0
            for key, _ in option.parts:
                mask |= of_part[key]
            found[numbers[number]] = mask
        return found

    # each net's options, fewest clashes first; renumbered so that a net's options lie in that order in the bits
    against = masks(range(len(every)))
    order = []
    for net in nets:
        order += sorted((number for number, option in enumerate(every) if option.net == net),
                        key=lambda number: (against[number].bit_count(), every[number].y or 0))
    numbers = [0] * len(every)
    for bit, number in enumerate(order):
        numbers[number] = bit
    against = masks(numbers)
    every = [every[number] for number in order]
    start = {net: 0 for net in nets}
    for bit, option in enumerate(every):
        start[option.net] |= 1 << bit
    steps, deepest = 0, (-1, None, ())

    # forward checking with conflict-directed backjumping: a net whose options all run out hands back the
    # nets that took them, and the search goes back to the latest of those rather than to the last net
    def search(chosen, domains, takers):
        nonlocal steps, deepest
        if len(chosen) == len(nets):
            return chosen, set()
        net = min((net for net in nets if net not in chosen), key=lambda net: (domains[net].bit_count(), nets.index(net)))
        blame = set(takers[net])
        left = domains[net]
        while left:
            lowest = left & -left
            left ^= lowest
            number = lowest.bit_length() - 1
            steps += 1
            if steps > limit:
                return None, set()
            narrowed, took, clear = {}, {}, ~against[number]
            for other in nets:
                if other in chosen or other == net:
                    continue
                narrowed[other] = domains[other] & clear
                took[other] = takers[other] | {net} if narrowed[other] != domains[other] else takers[other]
                if not narrowed[other]:
                    if len(chosen) >= deepest[0]:
                        deepest = (len(chosen), other, (*chosen, net))
                    blame |= takers[other]
                    break
            else:
                found, conflict = search({**chosen, net: number}, narrowed, took)
                if found:
                    return found, set()
                if steps > limit:
                    return None, set()
                if net not in conflict:
                    return None, conflict
                blame |= conflict - {net}
        return None, blame

    found, _ = search({}, start, {net: frozenset() for net in nets})
    if found:
        return {net: every[number] for net, number in found.items()}
    _, starved, placed = deepest
    ending = f"no route found in {limit} search steps" if steps > limit else "no route found"
    raise RouteError(f"{ending}; net {starved} ran out of room beside {', '.join(placed)}")


def access(board, channel, option, band=False, seen=None, most=SPOTS):
    """Spots on a pin's Metal1 where the block's router can drop a Via1, clear of what the board holds and
    of the route's own shapes, each in a column of its own: the pad to draw, and the via and its Metal2
    landing to keep free. With band, no Metal2 of the cell may come within the jumper clearance of the
    spot's column. seen keeps the board's answers for spots already tried."""
    seen = {} if seen is None else seen
    net = option.net
    keep = f"<access {net}>"
    step = channel.rules["M1_a"] // 2 + 5
    points = []
    for layer, shape in option.shapes:
        if layer != M1:
            continue
        rect = shape.rect
        if rect.width >= rect.height:
            y = (rect.y0 + rect.y1) // 2
            points += [(0, x, y) for x in range(rect.x0 + rect.height // 2, rect.x1 - rect.height // 2 + 1, step)]
        else:
            x = (rect.x0 + rect.x1) // 2
            points += [(1, x, y) for y in range(rect.y0 + rect.width // 2, rect.y1 - rect.width // 2 + 1, step)]
    middle = (option.box.x0 + option.box.x1) // 2
    own = Board(board.rules)
    own.add_all(option.shapes)

    # trunk before branches, its far ends first
    found, columns = [], set()
    for vertical, x, y in sorted(set(points), key=lambda point: (point[0], -abs(point[1] - middle), point)):
        if x in columns:
            continue
        for upright in (bool(vertical), not vertical):
            pad, cut, landing = channel.via(x, y, net, upright, virtual=True)
            shapes = [(M1, Shape(pad[1].rect, net)), cut, (M2, Shape(landing[1].rect, keep, virtual=True))]
            if band:
                shapes.append(channel.access_band(x, keep))
            spot = (net, x, y, upright, band)
            if spot not in seen:
                seen[spot] = board.all_clear(shapes)
            if seen[spot] and own.all_clear(shapes):
                found.append(shapes)
                columns.add(x)
                break
        if len(found) == most:
            break
    return found


def route(circuit, channel, board, nets):
    """{net: Candidate} for every signal net; nets maps a net to its terminals, rails left out."""
    ports = [*circuit.inputs, *circuit.outputs]
    pinned = {net: nm(height) for net, height in circuit.tracks.items()}
    options = {net: candidates(channel, net, found, net in ports, pinned.get(net)) for net, found in nets.items()}

    # each route of a pin carries its via spot, so that the search keeps the spots clear too
    seen = {}
    for port in ports:
        reachable = []
        for option in options[port]:
            for spot in access(board, channel, option, port in circuit.inputs, seen):
                reachable.append(Candidate(port, option.y, option.parts + [((port, "access", spot[0][1].rect), spot)]))
        if not reachable:
            raise RouteError(f"{circuit.name}: pin {port} has no spot for a Via1 from above on any of its routes")
        options[port] = reachable
    try:
        return solve(board, options)
    except RouteError as error:
        raise RouteError(f"{circuit.name}: {error}") from None
