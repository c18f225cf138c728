"""SYNCGEN_X1 in the routed chain block: its clock leaf, its unbuffered SYNC nets and the pulse edges on the SPEF."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iffy_chain import report, spice, tech  # noqa: E402
from iffy_chain.characterise import decks  # noqa: E402
from iffy_chain.circuits import get  # noqa: E402
from iffy_chain.views import liberty  # noqa: E402

GENERATOR = "SYNCGEN_X1"
FLOPS = ("BSFF_X1",)
SYNC_PINS = ("SYNCA", "SYNCB")

# The hardened flops take SYNCA and SYNCB on pins of the same name. Until they exist the
# SYNC nets end at block ports.
SINK_CELLS = ("XSEUFF2_X1",)

CORNERS = ("typ", "slow")
LIMITS = ROOT / "signoff" / "iffy.limits.toml"
PENDING = ROOT / "signoff" / "pending"
COMMITTED = ROOT / "reports"
EXTRACTED = ROOT / "build" / "extracted" / f"{GENERATOR}.spice"

# The leaf is driven twice: by a ramp on the driver's output, and by the driver cell, from the kit's netlist, with
# that ramp on its input
DRIVES = ("ramp", "cell")
KIT_NETLIST = tech.stdcell("spice", "sg13g2_stdcell.spice")
SUPPLIES = {"VDD": "vdd", "VSS": "0"}

# Pending keys of this check: KEY_PREFIX t1_CORNER names T1 - T0 at that corner, t2_CORNER names T2 - T1
KEY_PREFIX = "iffy-chain:block:syncgen_"
QUANTITIES = ("t1", "t2")

# Time before the first clock edge, and the simulation step
LEAD = 0.2e-9
STEP = 2e-12


class LeafError(Exception):
    pass


# Design values

def design_values(path=LIMITS):
    """T1 - T0 and T2 - T1 of each corner in seconds, and the share either way that the pulse rows allow: the middle
    and half width of the rows syncgen_t1_CORNER and syncgen_t2_CORNER of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no limits file {path}")
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, AttributeError) as error:
        raise LeafError(f"cannot read {path}: {error}") from None
    values, shares = {}, set()
    for corner in CORNERS:
        pair = []
        for edge in QUANTITIES:
            row = rows.get(f"syncgen_{edge}_{corner}", {})
            low, high = row.get("min"), row.get("max")
            if row.get("unit") != "ps" or not all(isinstance(value, (int, float)) for value in (low, high)) or not 0 < low < high:
                raise LeafError(f"{path} has no row syncgen_{edge}_{corner} with a min and max in ps")
            middle = (low + high) / 2
            pair.append(middle * 1e-12)
            shares.add(round((high - low) / 2 / middle, 6))
        values[corner] = tuple(pair)
    if len(shares) != 1:
        raise LeafError(f"the pulse rows of {path} allow different shares: {sorted(shares)}")
    return values, shares.pop()


# Pending rows

PENDING_KEY = re.compile(r"[\w.*-]+(?::[\w.*-]+)+")


def pending_keys(path=PENDING):
    """Keys of the rows in the pending list that name a figure of this check."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LeafError(f"cannot read the pending list {path}: {error}") from None
    known = {f"{KEY_PREFIX}{quantity}_{corner}" for quantity in QUANTITIES for corner in CORNERS}
    keys = set()
    for line, row in enumerate(text.splitlines(), 1):
        if not row.strip() or row.lstrip().startswith("#"):
            continue
        words = row.split(None, 1)
        if row[0].isspace() or len(words) != 2 or not PENDING_KEY.fullmatch(words[0]):
            raise LeafError(f"{path} line {line}: cannot read {row.strip()!r} as a key and its reason")
        key = words[0]
        if not key.startswith(KEY_PREFIX):
            continue
        if key not in known:
            raise LeafError(f"{path} line {line}: {key} names no figure of this check; it knows {', '.join(sorted(known))}")
        if key in keys:
            raise LeafError(f"{path} line {line}: {key} is listed twice")
        keys.add(key)
    return keys


# Routed netlist

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict  # pin -> net


@dataclass(frozen=True)
class Netlist:
    ports: dict  # port -> direction
    instances: dict  # name -> Instance

    def on_net(self, net):
        """(instance, pin) of every cell pin on the net."""
        return [(instance, pin) for instance in self.instances.values()
                for pin, joined in instance.pins.items() if joined == net]


VERILOG_TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[().,;\[\]:]|\S")
DIRECTIONS = ("input", "output", "inout")


def unescape(name):
    """One spelling for a name in Verilog (\\stage[0].flop_a ) and in SPEF (stage\\[0\\]\\.flop_a)."""
    return name.replace("\\", "")


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no routed netlist {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    tokens = VERILOG_TOKEN.findall(text)
    if tokens.count("module") != 1 or "endmodule" not in tokens:
        raise LeafError(f"{path} does not hold exactly one module")
    body = tokens[tokens.index("module"):tokens.index("endmodule")]
    statements, current = [], []
    for token in body:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise LeafError(f"{path}: the module ends without a semicolon")

    ports, instances = {}, {}
    for words in statements[1:]:
        if words[0] in DIRECTIONS:
            names = [unescape(word) for word in words[1:] if word != ","]
            if "[" in words or not names:
                raise LeafError(f"{path}: cannot read the port declaration {' '.join(words)!r}")
            for name in names:
                ports[name] = words[0]
        elif words[0] == "wire":
            if "[" in words:
                raise LeafError(f"{path}: cannot read the bus {' '.join(words)!r}")
        elif len(words) >= 4 and words[2] == "(" and words[-1] == ")":
            instance = Instance(unescape(words[1]), words[0], read_pins(words[3:-1], path, words[1]))
            instances[instance.name] = instance
        else:
            raise LeafError(f"{path}: cannot read {' '.join(words)!r}")
    return Netlist(ports, instances)


def read_pins(words, path, name):
    pins = {}
    at = 0
    while at < len(words):
        if words[at] == ",":
            at += 1
            continue
        if not (words[at] == "." and at + 3 < len(words) and words[at + 2] == "("):
            raise LeafError(f"{path}: cannot read the pins of {name}")
        pin = words[at + 1]
        if words[at + 3] == ")":
            at += 4
            continue
        if at + 4 >= len(words) or words[at + 4] != ")":
            raise LeafError(f"{path}: cannot read pin {pin} of {name}")
        pins[pin] = unescape(words[at + 3])
        at += 5
    return pins


@dataclass(frozen=True)
class Layout:
    """One generator in the routed block: its clock leaf with the flop clock pins on it, and the sinks of each SYNC net."""

    generator: str
    clock: str
    flops: tuple  # "instance:CLK"
    nets: dict  # SYNC pin -> net
    sinks: dict  # SYNC pin -> ("instance:PIN" or port, ...)


def layouts(netlist):
    generators = [instance for instance in netlist.instances.values() if instance.cell == GENERATOR]
    if not generators:
        raise LeafError(f"the routed netlist holds no {GENERATOR}")
    found = []
    for generator in generators:
        clock = generator.pins.get("CLK")
        if clock is None:
            raise LeafError(f"{generator.name}/CLK is on no net")
        flops = tuple(sorted(f"{instance.name}:{pin}" for instance, pin in netlist.on_net(clock)
                             if instance.cell in FLOPS and pin == "CLK"))
        if not flops:
            raise LeafError(f"{generator.name}/CLK is on {clock}, which drives no clock pin of {', '.join(FLOPS)}")
        nets, sinks = {}, {}
        for sync in SYNC_PINS:
            net = generator.pins.get(sync)
            if net is None:
                raise LeafError(f"{generator.name}/{sync} is on no net")
            ends = []
            for instance, pin in netlist.on_net(net):
                if instance is generator and pin == sync:
                    continue
                if instance.cell not in SINK_CELLS or pin not in SYNC_PINS:
                    raise LeafError(f"{sync} net {net} of {generator.name} reaches {instance.name}/{pin} "
                                    f"({instance.cell}), not a SYNC pin of {', '.join(SINK_CELLS)}")
                ends.append(f"{instance.name}:{pin}")
            if net in netlist.ports:
                if netlist.ports[net] != "output":
                    raise LeafError(f"{sync} net {net} of {generator.name} is on {netlist.ports[net]} port {net}")
                ends.append(net)
            if not ends:
                raise LeafError(f"{sync} net {net} of {generator.name} has no sink")
            nets[sync], sinks[sync] = net, tuple(sorted(ends))
        found.append(Layout(generator.name, clock, flops, nets, sinks))
    return found


# SPEF

@dataclass
class SpefNet:
    name: str
    connections: dict  # node -> direction (I, O or B)
    ports: set
    capacitors: list  # (node, other node or None, farads)
    resistors: list  # (node, node, ohms)


UNITS = {"S": 1.0, "NS": 1e-9, "PS": 1e-12, "F": 1.0, "PF": 1e-12, "FF": 1e-15, "OHM": 1.0, "KOHM": 1e3}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT", "*POWER_NETS", "*GROUND_NETS")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise LeafError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise LeafError(f"{where}: {word!r} is not a finite value of at least zero")
    return value


def read_spef(path):
    """{net: SpefNet} with nodes named as in the netlist (instance:PIN, port, or net:index for wire nodes)."""
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no SPEF {path}")
    names, nets, units = {}, {}, {}
    section, net, delimiter = None, None, ":"

    def node(word, line):
        if word.startswith("*"):
            key, joined, pin = word.partition(delimiter)
            if key not in names:
                raise LeafError(f"{path} line {line}: {key} is not in the name map")
            base = names[key]
        else:
            base, joined, pin = word.rpartition(delimiter) if delimiter in word else (word, "", "")
        return unescape(base) + (":" + pin if joined else "")

    for line, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        if keyword in HEADER:
            if keyword == "*DELIMITER" and len(words) == 2:
                delimiter = words[1]
            if keyword == "*T_UNIT" and (len(words) != 3 or words[2].upper() not in UNITS):
                raise LeafError(f"{path} line {line}: cannot read {text.strip()!r}")
            continue
        if keyword in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise LeafError(f"{path} line {line}: cannot read {text.strip()!r}")
            units[keyword] = number(words[1], f"{path} line {line}") * UNITS[words[2].upper()]
            continue
        if keyword in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            if keyword in ("*CONN", "*CAP", "*RES") and net is None:
                raise LeafError(f"{path} line {line}: {keyword} outside a net")
            section = keyword
            continue
        if keyword == "*D_NET":
            if net is not None or len(words) != 3:
                raise LeafError(f"{path} line {line}: cannot read {text.strip()!r}")
            name = unescape(names.get(words[1], words[1]))
            net = SpefNet(name, {}, set(), [], [])
            number(words[2], f"{path} line {line}")
            section = None
            continue
        if keyword == "*END":
            if net is None:
                raise LeafError(f"{path} line {line}: *END outside a net")
            nets[net.name] = net
            net, section = None, None
            continue
        if section == "*NAME_MAP" and net is None and len(words) == 2 and keyword.startswith("*"):
            names[keyword] = words[1]
        elif section == "*PORTS" and net is None and len(words) >= 2 and words[1] in ("I", "O", "B"):
            continue
        elif section == "*CONN" and keyword in ("*I", "*P") and len(words) >= 3 and words[2] in ("I", "O", "B"):
            joined = node(words[1], line)
            net.connections[joined] = words[2]
            if keyword == "*P":
                net.ports.add(joined)
        elif section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
            other = node(words[2], line) if len(words) == 4 else None
            net.capacitors.append((node(words[1], line), other, number(words[-1], f"{path} line {line}")))
        elif section == "*RES" and len(words) == 4 and words[0].isdigit():
            net.resistors.append((node(words[1], line), node(words[2], line), number(words[3], f"{path} line {line}")))
        else:
            raise LeafError(f"{path} line {line}: cannot read {text.strip()!r}")
    if net is not None:
        raise LeafError(f"{path}: net {net.name} has no *END")
    if set(units) != {"*C_UNIT", "*R_UNIT"}:
        raise LeafError(f"{path} gives no *C_UNIT or *R_UNIT")
    for found in nets.values():
        found.capacitors = [(a, b, value * units["*C_UNIT"]) for a, b, value in found.capacitors]
        found.resistors = [(a, b, value * units["*R_UNIT"]) for a, b, value in found.resistors]
    return nets


def spef_net(nets, name):
    if name not in nets:
        raise LeafError(f"the SPEF holds no net {name}")
    return nets[name]


def owns(net, node):
    return node in net.connections or node.startswith(net.name + ":")


# SDC of the routed block

@dataclass(frozen=True)
class Constraints:
    period: float
    transition: float
    loads: dict  # port -> farads


def read_sdc(path):
    """Clock period and transition and the port loads, in seconds and farads (the libraries' ns and pF)."""
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no SDC {path}")
    text = path.read_text()
    clocks = re.findall(r"^\s*create_clock\b.*-period\s+(\S+)", text, re.M)
    transitions = re.findall(r"^\s*set_clock_transition\s+(\S+)", text, re.M)
    if len(clocks) != 1 or len(transitions) != 1:
        raise LeafError(f"{path} must hold exactly one create_clock with a period and one set_clock_transition")
    loads = {}
    for value, names in re.findall(r"^\s*set_load\s+(?:-pin_load\s+)?(\S+)\s+\[get_ports\s+\{?([^}\]]*)\}?\]", text, re.M):
        for name in names.split():
            loads[name] = number(value, f"{path} set_load") * 1e-12
    period = number(clocks[0], f"{path} create_clock -period")
    transition = number(transitions[0], f"{path} set_clock_transition")
    # the deck's clock ramps must end before the next edge starts
    if not 0 < decks.ramp(transition) < period / 2:
        raise LeafError(f"{path}: a clock transition of {transitions[0]} ns does not fit a period of {clocks[0]} ns")
    return Constraints(period * 1e-9, transition * 1e-9, loads)


# Deck

@dataclass(frozen=True)
class Plan:
    deck: spice.Deck
    start: float  # the second clock edge leaves 0 V at its source
    reference: str  # result name of the driver output's half-VDD crossing after start
    flops: dict  # result name -> flop pin
    synca: dict  # result name -> sink
    syncb: dict
    drive: str = "ramp"


def pin_capacitance(libraries, cell, pin):
    for library in libraries:
        for group in library.all("cell"):
            if group.names == [cell]:
                for port in group.all("pin"):
                    if port.names == [pin] and "capacitance" in port.attributes:
                        return number(port.attributes["capacitance"], f"capacitance of {cell}/{pin}") * 1e-12
    raise LeafError(f"the Liberty gives no capacitance of {cell}/{pin}")


def kit_ports(cell, path=KIT_NETLIST):
    """Ports of a kit cell in the order of its subcircuit in the kit's netlist."""
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no kit netlist {path}")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", path.read_text())
    if found is None:
        raise LeafError(f"{path} has no subcircuit {cell}")
    return found[1].split()


def driver_lines(driver, netlist, spice_node, source, kit=KIT_NETLIST):
    """The leaf driver's kit cell on its own output node, with the clock source on its one input."""
    if ":" not in driver:
        raise LeafError(f"the clock leaf is driven by port {driver}, not by a cell")
    name, pin = driver.rsplit(":", 1)
    if name not in netlist.instances:
        raise LeafError(f"the SPEF names the leaf driver {name}, which is not in the routed netlist")
    cell = netlist.instances[name].cell
    ports = kit_ports(cell, kit)
    if pin not in ports:
        raise LeafError(f"{cell} has no port {pin}")
    inputs = [port for port in ports if port != pin and port not in SUPPLIES]
    if len(inputs) != 1:
        raise LeafError(f"the leaf driver {name} ({cell}) has the inputs {', '.join(inputs) or 'none'}; one is needed")
    nodes = {pin: spice_node(driver), inputs[0]: "driver_input", **SUPPLIES}
    return [f'.include "{kit}"', f"vclk driver_input 0 {source}",
            f"xdriver {' '.join(nodes[port] for port in ports)} {cell}"]


def plan(layout, nets, netlist, cell_netlist, libraries, constraints, corner, drive="ramp", kit=KIT_NETLIST):
    """The deck of one generator at one corner: the routed RC of its clock leaf and SYNC nets around the extracted
    cell, the leaf driven by a ramp on the driver's output or by the driver cell."""
    if drive not in DRIVES:
        raise LeafError(f"unknown drive {drive}; known: {', '.join(DRIVES)}")
    nodes, merged = {}, {}

    def root(name):
        while name in merged:
            name = merged[name]
        return name

    def spice_node(name):
        name = root(name)
        if name not in nodes:
            nodes[name] = f"n{len(nodes) + 1}"
        return nodes[name]

    lines = [f'.include "{cell_netlist.path}"', "vdd vdd 0 {vdd}", *decks.SIMULATOR.splitlines()]
    pins = {"VDD": "vdd", "VSS": "0"}

    def network(net, label):
        # A resistor of zero ohms joins its two nodes into one
        for a, b, value in net.resistors:
            if value == 0 and root(a) != root(b):
                merged[root(b)] = root(a)
        lines.append(f"* {label} net {net.name}")
        for index, (a, b, value) in enumerate(net.resistors):
            if value > 0:
                lines.append(f"r{label}{index} {spice_node(a)} {spice_node(b)} {decks.number(value)}")
        for index, (a, b, value) in enumerate(net.capacitors):
            if value == 0:
                continue
            # Coupling is put to ground at this net's own node, as if the other net were quiet
            own = a if b is None or owns(net, a) else b
            if not owns(net, own):
                raise LeafError(f"net {net.name} has a capacitor on {a} and {b}, neither of them its own")
            lines.append(f"c{label}{index} {spice_node(own)} 0 {decks.number(value)}")

    def sink_load(name, label):
        if ":" in name:
            instance, pin = name.rsplit(":", 1)
            if instance not in netlist.instances:
                raise LeafError(f"the SPEF names {instance}, which is not in the routed netlist")
            value = pin_capacitance(libraries, netlist.instances[instance].cell, pin)
        elif name in constraints.loads:
            value = constraints.loads[name]
        else:
            raise LeafError(f"the SDC sets no load on port {name}")
        lines.append(f"cload_{label} {spice_node(name)} 0 {decks.number(value)}")

    # clock leaf
    leaf = spef_net(nets, layout.clock)
    drivers = [node for node, direction in leaf.connections.items()
               if (direction == "O") != (node in leaf.ports)]
    if len(drivers) != 1:
        raise LeafError(f"clock leaf {leaf.name} has {len(drivers)} drivers in the SPEF")
    generator_clock = f"{layout.generator}:CLK"
    for name in (generator_clock, *layout.flops):
        if name not in leaf.connections:
            raise LeafError(f"the SPEF net {leaf.name} does not reach {name}")
    network(leaf, "clock")
    for index, name in enumerate(sorted(set(leaf.connections) - {drivers[0], generator_clock})):
        sink_load(name, f"leaf{index}")
    pins["CLK"] = spice_node(generator_clock)

    # SYNC nets
    for sync in SYNC_PINS:
        net = spef_net(nets, layout.nets[sync])
        own = f"{layout.generator}:{sync}"
        for name in (own, *layout.sinks[sync]):
            if name not in net.connections:
                raise LeafError(f"the SPEF net {net.name} does not reach {name}")
        network(net, sync.lower())
        for index, name in enumerate(layout.sinks[sync]):
            sink_load(name, f"{sync.lower()}{index}")
        pins[sync] = spice_node(own)

    # two rising clock edges; the second is measured, from a settled generator
    length = decks.ramp(constraints.transition)
    high = constraints.period / 2
    start = LEAD + constraints.period
    points = [(0, 0), (LEAD, 0), (LEAD + length, corner.vdd), (LEAD + high, corner.vdd),
              (LEAD + high + length, 0), (start, 0), (start + length, corner.vdd)]
    if drive == "ramp":
        lines.append(f"vclk {spice_node(drivers[0])} 0 {decks.pwl(points)}")
    else:
        lines += driver_lines(drivers[0], netlist, spice_node, decks.pwl(points), kit)
    lines.append(decks.instance(cell_netlist, "generator", pins))

    # half-VDD crossings after the second edge, and the fall before each SYNC rise
    half = decks.number(corner.vdd * decks.DELAY_THRESHOLD)
    after = f"td={decks.number(start)}"
    control = [".control", f"tran {decks.number(STEP)} {decks.number(start + high)} 0 {decks.number(STEP)}",
               f"meas tran driver when v({spice_node(drivers[0])})={half} rise=1 {after}"]
    names, results = {"flops": {}, "synca": {}, "syncb": {}}, ["driver"]
    for group, sinks in (("flops", layout.flops), ("synca", layout.sinks["SYNCA"]), ("syncb", layout.sinks["SYNCB"])):
        for index, name in enumerate(sinks):
            result = f"{group}_{index}"
            names[group][result] = name
            control.append(f"meas tran {result} when v({spice_node(name)})={half} rise=1 {after}")
            results.append(result)
            if group != "flops":
                control.append(f"meas tran {result}_fall when v({spice_node(name)})={half} fall=1 {after}")
                results.append(f"{result}_fall")
    control += ["quit", ".endc"]
    deck = spice.Deck(GENERATOR, corner, f"leaf_{re.sub(r'[^A-Za-z0-9]+', '_', layout.generator)}_{drive}",
                      "\n".join([*lines, *control]), tuple(results))
    return Plan(deck, start, "driver", names["flops"], names["synca"], names["syncb"], drive)


# Edges and judgement

@dataclass(frozen=True)
class Edges:
    """Half-VDD crossings after the measured clock edge, in seconds from the edge at the leaf driver's output."""

    corner: str
    flops: dict  # flop pin -> T0
    synca: dict  # sink -> T1
    syncb: dict  # sink -> T2
    drive: str = "ramp"


def edges(plan_, results, corner):
    for group in (plan_.synca, plan_.syncb):
        for result, name in group.items():
            fall, rise = results[f"{result}_fall"], results[result]
            if not plan_.start < fall < rise:
                raise LeafError(f"{name} at {corner} does not fall and then rise after the clock edge")
    middle = results[plan_.reference]
    if not plan_.start < middle:
        raise LeafError(f"the leaf driver's output at {corner} does not rise after the clock edge")
    return Edges(corner, *({name: results[result] - middle for result, name in group.items()}
                           for group in (plan_.flops, plan_.synca, plan_.syncb)), plan_.drive)


def earliest_and_latest(times):
    if not times:
        raise LeafError("no crossing to choose from")
    ordered = sorted(times.items(), key=lambda item: (item[1], item[0]))
    return ordered[0], ordered[-1]


def far_sink(times):
    return earliest_and_latest(times)[1]


@dataclass(frozen=True)
class Figure:
    corner: str
    quantity: str  # t1 or t2
    edge: str
    value: float
    design: float
    share: float  # allowed either way

    @property
    def key(self):
        """The pending row that would list this figure as a miss."""
        return f"{KEY_PREFIX}{self.quantity}_{self.corner}"

    @property
    def difference(self):
        return self.value / self.design - 1

    @property
    def miss(self):
        return abs(self.difference) > self.share


@dataclass(frozen=True)
class Result:
    corner: str
    earliest: tuple  # (flop pin, T0)
    latest: tuple
    far_a: tuple  # (sink, T1)
    far_b: tuple  # (sink, T2)
    figures: list
    drive: str = "ramp"


def judge(found, design=None):
    values, share = design or design_values()
    earliest, latest = earliest_and_latest(found.flops)
    far_a, far_b = far_sink(found.synca), far_sink(found.syncb)
    first, second = values[found.corner]
    figures = [Figure(found.corner, "t1", "T1 - T0, latest flop", far_a[1] - latest[1], first, share),
               Figure(found.corner, "t1", "T1 - T0, earliest flop", far_a[1] - earliest[1], first, share),
               Figure(found.corner, "t2", "T2 - T1", far_b[1] - far_a[1], second, share)]
    return Result(found.corner, earliest, latest, far_a, far_b, figures, found.drive)


@dataclass(frozen=True)
class Verdict:
    unlisted: list  # (generator, Figure) of each miss that no pending row names
    stale: list  # pending keys under which no figure misses

    @property
    def failures(self):
        return ([f"{figure.corner} {generator} {figure.edge} misses and {figure.key} is not in the pending list"
                 for generator, figure in self.unlisted]
                + [f"{key} is in the pending list, but every figure it names is within its limits" for key in self.stale])


def verdict(results, keys):
    figures = [(generator, figure) for generator, result in results for figure in result.figures]
    unlisted = [(generator, figure) for generator, figure in figures if figure.miss and figure.key not in keys]
    missed = {figure.key for _, figure in figures if figure.miss}
    return Verdict(unlisted, sorted(set(keys) - missed))


# Report

def ps(value):
    return f"{value * 1e12:.1f}"


def shown(path):
    return report.shown(path, ROOT)


def describe():
    try:
        return report.revision(ROOT, dirty=True)
    except (report.ReportError, OSError) as error:
        raise LeafError(f"cannot name the revision: {error}") from None


def revision(path):
    """The revision that the report names; a committed report must come from a clean tree."""
    try:
        return report.refuse_dirty(describe(), path, COMMITTED, ROOT)
    except report.ReportError as error:
        raise LeafError(str(error)) from None


def result_cell(figure, keys):
    if not figure.miss:
        return "within"
    return f"miss, listed ({figure.key})" if figure.key in keys else "miss, not listed"


def markdown(found_layouts, results, constraints, keys, made):
    lines = [
        "<!-- generated by block/syncgen_leaf.py; do not edit -->",
        "# SYNCGEN_X1 on the clock leaf",
        "",
        made,
        "Each SYNCGEN_X1 must share its clock leaf net with the flops that it serves, and its SYNCA and SYNCB nets",
        "must reach their sinks with no cell between. Both hold in the routed netlist:",
        "",
        "| Generator | Clock leaf | Flop clock pins on the leaf | SYNCA sinks | SYNCB sinks |",
        "|---|---|---|---|---|",
    ]
    for layout in found_layouts:
        lines.append(f"| {layout.generator} | {layout.clock} | {', '.join(layout.flops)} | "
                     f"{', '.join(layout.sinks['SYNCA'])} | {', '.join(layout.sinks['SYNCB'])} |")
    lines += [
        "",
        "ngspice runs the extracted cell with the SPEF networks of the leaf and both SYNC nets, Liberty",
        "capacitances at the flop pins and the SDC load at the ports. The leaf is driven in two runs: by a ramp with",
        f"the SDC clock transition ({ps(constraints.transition)} ps) on the driver's output (ramp), and by the driver",
        "cell from the kit's netlist with that ramp on its input (cell). Times are taken at half VDD from the crossing",
        "of the driver's output, and T1 and T2 are read at the sink whose crossing is latest.",
        "",
        "| Corner | Drive | Generator | Earliest T0 (ps) | Latest T0 (ps) | Spread (ps) | Far SYNCA sink | Far SYNCB sink |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for generator, result in results:
        lines.append(f"| {result.corner} | {result.drive} | {generator} | {ps(result.earliest[1])} ({result.earliest[0]}) | "
                     f"{ps(result.latest[1])} ({result.latest[0]}) | {ps(result.latest[1] - result.earliest[1])} | "
                     f"{result.far_a[0]} | {result.far_b[0]} |")
    share = results[0][1].figures[0].share
    lines += [
        "",
        "The design value of each figure is the middle of its pulse row in the limits file, and a routed figure more",
        f"than {share:.0%} from it is a miss. A miss fails the check unless a row of the pending list names it",
        f"({KEY_PREFIX}t1_CORNER for T1 - T0, {KEY_PREFIX}t2_CORNER for T2 - T1).",
        "",
        "| Corner | Drive | Generator | Figure | Routed (ps) | Design value (ps) | Difference | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for generator, result in results:
        for figure in result.figures:
            lines.append(f"| {figure.corner} | {result.drive} | {generator} | {figure.edge} | {ps(figure.value)} | "
                         f"{ps(figure.design)} | {figure.difference:+.1%} | {result_cell(figure, keys)} |")
    judged = verdict(results, keys)
    figures = [figure for _, result in results for figure in result.figures]
    misses = sum(figure.miss for figure in figures)
    lines += ["", f"{misses} of {len(figures)} figures miss, {len(judged.unlisted)} of them without a pending row."]
    if judged.stale:
        lines += ["", "These pending rows name no figure that misses, so they must be removed:", ""]
        lines += [f"- {key}" for key in judged.stale]
    lines += ["", "The check fails." if judged.failures else "The check passes.", ""]
    return "\n".join(lines)


def unjudged(error, made):
    return "\n".join([
        "<!-- generated by block/syncgen_leaf.py; do not edit -->",
        "# SYNCGEN_X1 on the clock leaf",
        "",
        made,
        f"The check could not be made, so it fails: {error}.",
        "",
    ])


# Runs

def simulate(found, work):
    """One deck. A crossing that ngspice cannot find is named by its pin."""
    try:
        return spice.run(found.deck, work)
    except spice.SpiceError as error:
        failed = re.search(r"measure\s+(\w+)\b.*?(?:failed|out of interval)", str(error))
        if failed is None:
            raise
        result = failed[1].lower()
        base = result.removesuffix("_fall")
        corner = found.deck.corner.name
        if base in found.flops:
            raise LeafError(f"{found.flops[base]} at {corner} does not rise after the clock edge ({error})") from None
        name = {**found.synca, **found.syncb}.get(base)
        if name is None:
            raise
        sense = "fall" if result.endswith("_fall") else "rise"
        raise LeafError(f"{name} at {corner} does not fall and then rise after the clock edge, "
                        f"ngspice finds no {sense} ({error})") from None


def measure(block, lib_dir, extracted, corners=CORNERS, jobs=None, design=None, drives=DRIVES, kit=KIT_NETLIST):
    netlist = read_netlist(block / "6_final.v")
    found_layouts = layouts(netlist)
    nets = read_spef(block / "6_final.spef")
    constraints = read_sdc(block / "6_final.sdc")
    design = design or design_values()
    work = block / "syncgen"
    cell_netlist = decks.prepare(extracted, get(GENERATOR), work / "netlist")
    plans = []
    for name in corners:
        corner = tech.corner(name)
        libraries = [liberty.read(lib_dir / f"iffy_{name}.lib")]
        for layout in found_layouts:
            for drive in drives:
                plans.append((layout.generator, plan(layout, nets, netlist, cell_netlist, libraries, constraints, corner,
                                                     drive, kit)))
    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        outputs = list(pool.map(lambda item: simulate(item[1], work), plans))
    results = [(generator, judge(edges(found, output, found.deck.corner.name), design))
               for (generator, found), output in zip(plans, outputs)]
    return found_layouts, results, constraints


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", type=Path, default=ROOT / "build" / "block")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib")
    parser.add_argument("--lef-dir", type=Path, default=None, help="LEF folder that the flow read, named in the report")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the pulse rows")
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "syncgen_leaf.md")
    parser.add_argument("--command", default=None, help="command named in the report (default: this command line)")
    args = parser.parse_args(argv)
    command = args.command or report.command_line(__file__, argv, ROOT)

    # a committed report is refused before anything runs
    try:
        made = revision(args.report)
    except LeafError as error:
        print(f"syncgen_leaf.py: {error}", file=sys.stderr)
        return 1
    header = report.made_by(command, made, args.lib_dir, args.lef_dir, ROOT)

    args.report.parent.mkdir(parents=True, exist_ok=True)
    try:
        keys = pending_keys(args.pending)
        design = design_values(args.limits)
        found_layouts, results, constraints = measure(args.block, args.lib_dir, args.extracted, design=design)
        if revision(args.report) != made:
            raise LeafError(f"the revision changed from {made} during the run")
        text = markdown(found_layouts, results, constraints, keys, header)
    except (LeafError, spice.SpiceError, liberty.LibertyError, decks.NetlistError, tech.KitError) as error:
        args.report.write_text(unjudged(error, header))
        print(f"syncgen_leaf.py: {error}", file=sys.stderr)
        return 1

    args.report.write_text(text)
    for generator, result in results:
        for figure in result.figures:
            print(f"{figure.corner:5} {result.drive:5} {generator} {figure.edge:24} {ps(figure.value):>7} ps  "
                  f"design {ps(figure.design):>6} ps  {figure.difference:+.1%}  {result_cell(figure, keys)}")
        print(f"{result.corner:5} {result.drive:5} {generator} T0 spread {ps(result.latest[1] - result.earliest[1])} ps "
              f"({result.earliest[0]} to {result.latest[0]})")
    failures = verdict(results, keys).failures
    for failure in failures:
        print(f"syncgen_leaf.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
