"""Grid router for row cells that the channel router cannot finish, a drafting tool: Metal1 and Metal2 on a grid
of slot columns and evenly spaced heights, every net routed as a tree and rerouted with negotiated congestion
until no two nets come within a spacing of each other. Its result is printed as a wiring plan."""

import heapq
import random
from itertools import count

from ..board import M1, M2, heights
from ..geometry import Rect
from .channel import RouteError

ROUNDS = 800  # rip-up and reroute passes before a cell is given up, unless the caller gives a count
COST = {"m1": 1.0, "m2": 1.3, "via": 4.0, "gate": 0.5, "spot": 2.0, "band": 2.0}
LAYER = {"m1": M1, "m2": M2}
CUTS = ("via", "spot", "band")
ACCESS = ("spot", "band")
SEED = 3  # order of the nets in each round after the first, unless the caller gives a seed
GROWTH = 1.1  # of the price of shared room, each round


class Grid:
    """Resources (kind, column, height) with their shapes, the nets each may carry, and which clash."""

    def __init__(self, channel, placement, board):
        self.channel, self.board, self.rules = channel, board, channel.rules
        self.xs = [placement.x(slot) for slot in range(-1, placement.slots + 1)]
        self.ys = heights(channel)
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.height = {y: index for index, y in enumerate(self.ys)}
        self.shape_cache, self.legal_cache, self.clash_cache, self.clash_sets, self.crowd_cache = {}, {}, {}, {}, {}
        self.cut = self.rules["V1_a"]

    def point(self, resource):
        _, i, j = resource[:3]
        return self.xs[i], self.ys[j]

    def shapes(self, resource, net="?"):
        """(layer, Shape) of a resource; the virtual ones keep room for the block's via and are never drawn."""
        key = (resource, net)
        if key in self.shape_cache:
            return self.shape_cache[key]
        kind = resource[0]
        x, y = self.point(resource)
        if kind in LAYER:
            found = [self.channel.wire(LAYER[kind], x, y, x, y, net)]
        elif kind in ("via", "spot", "band"):
            found = self.channel.square_via(x, y, net, virtual=kind != "via")
            if kind == "band":
                # the block's Metal2 leaves the pin's via upward or downward, out of the cell
                low, high = (y, self.channel.height) if resource[3] == "up" else (0, y)
                found.append(self.channel.access_band(x, f"<access {net}>", low, high))
        else:
            found = self.channel.gate_contact(x, y, net, resource[3] if len(resource) > 3 else None)
        self.shape_cache[key] = found
        return found

    def edge_shapes(self, first, second, net):
        (x0, y0), (x1, y1) = self.point(first), self.point(second)
        return [self.channel.wire(LAYER[first[0]], x0, y0, x1, y1, net)]

    def legal(self, resource, net):
        key = (resource, net)
        if key not in self.legal_cache:
            self.legal_cache[key] = self.board.all_clear(self.shapes(resource, net))
        return self.legal_cache[key]

    def edge_legal(self, first, second, net):
        key = (first, second, net)
        if key not in self.legal_cache:
            self.legal_cache[key] = self.board.all_clear(self.edge_shapes(first, second, net))
        return self.legal_cache[key]

    def crowds(self, resource, cuts):
        """Whether a Via1 here stands closer than the cut spacing to a cut of the net at another grid point."""
        near = self.crowding(resource[1], resource[2])
        return any((other[1], other[2]) in near for other in cuts)

    def crowding(self, i, j):
        """Grid points other than (i, j) whose Via1 would stand closer than the cut spacing to one at (i, j)."""
        if (i, j) not in self.crowd_cache:
            x, y = self.xs[i], self.ys[j]
            cut = Rect.centred(x, y, self.cut, self.cut)
            self.crowd_cache[(i, j)] = {
                (k, m) for k in range(max(0, i - 2), min(len(self.xs), i + 3)) for m in range(max(0, j - 3), min(len(self.ys), j + 4))
                if (k, m) != (i, j) and cut.distance(Rect.centred(self.xs[k], self.ys[m], self.cut, self.cut)) < self.rules["V1_b"]}
        return self.crowd_cache[(i, j)]

    def blocks_access(self, resource, own):
        """Whether the net's own Metal2 or Via1 and its pin's access via would clash, one being the resource and
        the other among own. The LEF gives all in-cell Metal2 as OBS, so the block's router treats the net's
        own Metal2 there like any other. A band's lane is left out here: the block's router can also leave
        the landing upward."""
        if resource[0] in ACCESS:
            return any(other[0] in ("m2", "via") and other in self.clash_set(("spot", *resource[1:3])) for other in own)
        if resource[0] in ("m2", "via"):
            return any(other[0] in ACCESS and resource in self.clash_set(("spot", *other[1:3])) for other in own)
        return False

    def clash_set(self, resource):
        if resource not in self.clash_sets:
            self.clash_sets[resource] = set(self.clashes(resource))
        return self.clash_sets[resource]

    def clashes(self, resource):
        """Resources that no other net may hold while this one is held: any shape within its layer's spacing."""
        if resource in self.clash_cache:
            return self.clash_cache[resource]
        mine = self.shapes(resource, "a")
        found = []
        for other in self.near(resource):
            if other == resource:
                continue
            theirs = self.shapes(other, "b")
            if any(layer == their_layer and self.board.too_close(layer, shape, their_shape)
                   for layer, shape in mine for their_layer, their_shape in theirs):
                found.append(other)
        self.clash_cache[resource] = found
        return found

    def near(self, resource):
        kind, i, j = resource[:3]
        # a band runs to the cell's edge and a gate contact's poly to its device, so every height is near them
        reach = len(self.ys) if kind in ("band", "gate") else 3
        for k in range(max(0, i - 2), min(len(self.xs), i + 3)):
            for m in range(len(self.ys)):
                # every band, because it runs to the cell's edge
                yield ("band", k, m, "up")
                yield ("band", k, m, "down")
                if abs(m - j) <= reach:
                    for kind in ("m1", "m2", "via", "spot"):
                        yield (kind, k, m)
                    yield from self.gates.get((k, m), ())


class Net:
    def __init__(self, name, groups):
        self.name = name
        self.groups = groups  # terminal groups: each a list of resources, one of which the tree must hold
        self.nodes, self.edges = set(), set()


def route(channel, placement, board, nets, ports, inputs, seed=SEED, rounds=ROUNDS):
    """{net: resources} for every signal net. nets maps a net to its terminals; ports and inputs name the pins,
    each of which gets a Via1 spot for the block's router."""
    grid = Grid(channel, placement, board)
    grid.gates = {}
    jobs = []
    for net, terminals in nets.items():
        groups = []
        for terminal in terminals:
            i = grid.column[terminal.x]
            if terminal.kind == "gate":
                group = [("gate", i, j, terminal.reach) if terminal.reach is not None else ("gate", i, j)
                         for j, y in enumerate(grid.ys) if terminal.low <= y <= terminal.high]
                if not group:
                    raise RouteError(f"net {net}: no grid height for the gate contact in column {terminal.x}")
                for resource in group:
                    grid.gates.setdefault((i, resource[2]), []).append(resource)
            else:
                group = [("m1", i, grid.height[channel.n_row if terminal.kind == "bottom" else channel.p_row])]
            groups.append(group)
        jobs.append(Net(net, groups))

    # pin spots: an input's keeps every Metal2 of the cell clear of a band along its column
    for job in jobs:
        if job.name not in ports:
            continue
        columns = sorted({resource[1] for group in job.groups for resource in group})
        spots = [("spot", i, j) for i in range(columns[0], columns[-1] + 1) for j in range(len(grid.ys))]
        if job.name in inputs:
            spots = [("band", i, j, side) for _, i, j in spots for side in ("up", "down")]
        job.groups.append(spots)

    negotiate(grid, jobs, seed, rounds)
    return {job.name: sorted(job.nodes, key=repr) for job in jobs}


def negotiate(grid, jobs, seed=SEED, rounds=ROUNDS):
    """PathFinder: route every net at the present price of each resource, raise the price of what is
    shared, and reroute the nets that share until none do."""
    total, own = {}, {job.name: {} for job in jobs}
    history = {}

    def mark(job, sign):
        for resource in job.nodes:
            for other in (resource, *grid.clashes(resource)):
                total[other] = total.get(other, 0) + sign
                own[job.name][other] = own[job.name].get(other, 0) + sign

    pressure = 0.5
    order, shuffle = list(jobs), random.Random(seed)
    involved = {job.name for job in jobs}
    for _ in range(rounds):
        for job in order:
            if job.name not in involved:
                continue
            mark(job, -1)
            job.nodes, job.edges = set(), set()
            tree(grid, job, lambda resource, name=job.name: total.get(resource, 0) - own[name].get(resource, 0),
                 history, pressure)
            mark(job, 1)
        shared = {resource for job in jobs for resource in job.nodes
                  if total.get(resource, 0) - own[job.name].get(resource, 0) > 0}
        if not shared:
            return
        involved = {job.name for job in jobs if job.nodes & shared}
        for resource in shared:
            history[resource] = history.get(resource, 0) + 1.0
        pressure *= GROWTH
        shuffle.shuffle(order)
    worst = sorted({job.name for job in jobs for resource in job.nodes
                    if total.get(resource, 0) - own[job.name].get(resource, 0) > 0})
    raise RouteError(f"no route found in {rounds} rounds; nets {', '.join(worst)} still share room")


def tree(grid, job, others, history, pressure):
    """Joins the net's terminal groups one at a time, each by the cheapest path from the tree so far; the
    first path starts from any member of a group, so that no gate height is fixed beforehand."""
    groups = [list(group) for group in job.groups]
    groups.sort(key=len)
    sources = set(groups.pop(0))
    while groups:
        targets = {resource: index for index, group in enumerate(groups) for resource in group}
        own = [resource for resource in job.nodes if resource[0] in (*CUTS, "m2")]
        path = cheapest(grid, job.name, sources, targets, others, history, pressure, own)
        if path is None:
            raise RouteError(f"net {job.name} cannot reach its terminals on the grid")
        job.nodes.update(path)
        job.edges.update(zip(path, path[1:]))
        groups.pop(targets[path[-1]])
        sources = job.nodes


def moves(grid, resource, net):
    kind, i, j = resource[:3]
    if kind in LAYER:
        for k, m in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
            if 0 <= k < len(grid.xs) and 0 <= m < len(grid.ys):
                step = (kind, k, m)
                if grid.legal(step, net) and grid.edge_legal(resource, step, net):
                    yield step
        if kind == "m1":
            yield from grid.gates.get((i, j), ())
            yield ("spot", i, j)
            yield ("band", i, j, "up")
            yield ("band", i, j, "down")
        yield ("via", i, j)
    elif kind == "via":
        yield ("m1", i, j)
        yield ("m2", i, j)
    else:
        yield ("m1", i, j)


def cheapest(grid, net, sources, targets, others, history, pressure, own=()):
    order = count()
    # sorted, because ties go by push order and a set's order changes with the string hash seed
    heap = [(0.0, next(order), resource, None) for resource in sorted(sources) if grid.legal(resource, net)]
    heapq.heapify(heap)
    came, done = {}, set()
    access = any(resource[0] in ACCESS for resource in own)
    while heap:
        cost, _, resource, parent = heapq.heappop(heap)
        if resource in done:
            continue
        done.add(resource)
        came[resource] = parent
        if resource in targets:
            path = [resource]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        for step in moves(grid, resource, net):
            if step in done or not grid.legal(step, net):
                continue
            kind = step[0]
            if kind in ("gate", "spot", "band") and step not in targets:
                continue
            if kind in CUTS or (kind == "m2" and access):
                mine = [*own, *own_on(came, resource)]
                if kind in CUTS and grid.crowds(step, [other for other in mine if other[0] in CUTS]):
                    continue
                if grid.blocks_access(step, mine):
                    continue
            price = (COST[kind] + history.get(step, 0)) * (1 + pressure * others(step))
            heapq.heappush(heap, (cost + price, next(order), step, resource))
    return None


def own_on(came, resource):
    found = []
    while resource is not None:
        if resource[0] in (*CUTS, "m2"):
            found.append(resource)
        resource = came[resource]
    return found
