"""Decks for delay, slew, energy, pin capacitance and leakage, and the reading of their results."""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from . import logic

# Thresholds as in the kit's own Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
SLEW_DERATE = 1.0

# The output must be within this share of a rail before the next input edge and at the end
SETTLED = 0.02

# Time from the operating point to the first input edge, and the wait after each edge, which grows with the load
LEAD = 0.1e-9
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 40e-12 / 1e-15
TAIL = 20e-12

# Input edge of the capacitance decks: the 70 ps slew at which reports/cells.md reads delay and energy,
# so that the cell's figures there are taken at one input edge
QUICK_SLEW = 70e-12

# Longest time step, kept at the smallest slew of the tables so that no input edge is stepped over
MAX_STEP = 20e-12

SIMULATOR = ".option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17"


class NetlistError(RuntimeError):
    pass


def ramp(slew):
    """How long a straight input edge lasts whose slew is measured between the library's thresholds."""
    return slew * SLEW_DERATE / (SLEW_UPPER - SLEW_LOWER)


def number(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple


def subckt_ports(text, name):
    """The ports of .subckt name, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return tuple(word for word in words[2:] if "=" not in word)
    return None


def prepare(source, circuit, folder):
    """A copy of the cell's netlist that ngspice can run. CDL devices (M lines on the kit's subcircuit models) become X lines."""
    source = Path(source)
    if not source.is_file():
        raise NetlistError(f"netlist of {circuit.name} not found: {source}")
    text = source.read_text(errors="replace")
    ports = subckt_ports(text, circuit.name)
    if ports is None:
        raise NetlistError(f"{source} has no .subckt {circuit.name}")
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in circuit.ports):
        raise NetlistError(f"{source}: .subckt {circuit.name} has ports {' '.join(ports)}; the schematic has {' '.join(circuit.ports)}")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and line[0] in "Mm" and any(re.fullmatch(r"sg13_(lv|hv)_[np]mos", word) for word in words):
            line = "X" + line
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{circuit.name}.spice"
    path.write_text(f"* {circuit.name} from {source}, device lines made ngspice subcircuit calls by iffy-chain "
                    "(iffy_chain/characterise/decks.py)\n" + "\n".join(lines) + "\n")
    return Netlist(path, circuit.name, ports)


def instance(netlist, name, nodes):
    """An X line with nodes given by port name, in the netlist's port order."""
    upper = {port.upper(): node for port, node in nodes.items()}
    return f"x{name} {' '.join(upper[port.upper()] for port in netlist.ports)} {netlist.name}"


def pwl(points):
    return "pwl(" + " ".join(f"{number(time)} {number(volts)}" for time, volts in points) + ")"


# Delay, slew and energy

@dataclass(frozen=True)
class Timeline:
    """A rising then a falling input edge, each crossing the delay threshold at its time."""

    slew: float
    settle: float = SETTLE

    @property
    def length(self):
        return ramp(self.slew)

    @property
    def rise(self):
        return LEAD + self.length / 2

    @property
    def fall(self):
        return self.rise + self.length + self.settle

    @property
    def last(self):
        return self.fall + self.length / 2 + self.settle

    @property
    def end(self):
        return self.last + TAIL

    def windows(self):
        """(start, stop) of each edge's energy window: from the start of its ramp to the start of the next one."""
        return (self.rise - self.length / 2, self.fall - self.length / 2), (self.fall - self.length / 2, self.last)

    def source(self, vdd):
        half = self.length / 2
        return pwl([(0, 0), (self.rise - half, 0), (self.rise + half, vdd), (self.fall - half, vdd), (self.fall + half, 0)])


def output_thresholds(vdd):
    return {"delay": DELAY_THRESHOLD * vdd, "lower": SLEW_LOWER * vdd, "upper": SLEW_UPPER * vdd}


def settle_for(loads):
    return SETTLE + SETTLE_PER_FARAD * max(loads)


# Loads up to this share one deck, and each heavier load gets a deck of its own, so that the light copies do not
# wait for the heavy ones to settle and no copy steps at the times of another's edges. At typ, BSFF_X1's CLK deck
# with five copies ran 16.9 s at a 1.5 ns slew, and the three light copies and the two heavy ones apart 12.6 s;
# SYNCGEN_X1's deck at 130 ps ran 15.9 s, and apart 10.6 s.
SHARED_LOAD = 12e-15


def load_groups(loads):
    """Indices of the loads that share a deck: the light ones together, then each heavier one alone."""
    if not loads:
        raise ValueError("no loads were given")
    light = tuple(k for k, load in enumerate(loads) if load <= SHARED_LOAD)
    return [light] * bool(light) + [(k,) for k, load in enumerate(loads) if load > SHARED_LOAD]


def by_group(loads, name):
    """(indices, loads, deck name) of each deck that the loads take; the name gains the first index where the loads
    take more than one deck."""
    for group in load_groups(loads):
        yield group, tuple(loads[k] for k in group), name if len(group) == len(loads) else f"{name}_load{group[0]}"


def timing_deck(netlist, circuit, corner, state, slew, loads, name, settle=None, open_load=None):
    """Copies of the cell, one for each load, whose related input rises and then falls with the given slew. The
    other outputs carry open_load (by default the lightest of loads).

    Side inputs at 1 hang on a source of their own, so that the charge coupled into their gates stays out of the
    supply's energy, as it does when signoff simulates the cell again."""
    vdd, timeline = corner.vdd, Timeline(slew, settle or settle_for(loads))
    levels = dict(state.levels)
    lines = [f'.include "{netlist.path}"', "vhigh high 0 {vdd}", *SIMULATOR.splitlines()]
    for k, load in enumerate(loads):
        nodes = {pin: "high" if level else "0" for pin, level in levels.items()}
        nodes |= {state.related: f"in{k}", "VDD": f"vdd{k}", "VSS": "0"}
        nodes |= {pin: f"out{k}" if pin == state.output else f"open{k}_{pin}" for pin in circuit.outputs}
        lines += [f"vdd{k} vdd{k} 0 {{vdd}}", f"vin{k} in{k} 0 {timeline.source(vdd)}", instance(netlist, k, nodes),
                  f"cload{k} out{k} 0 {number(load)}"]
        lines += [f"cload{k}_{pin} open{k}_{pin} 0 {number(open_load or min(loads))}" for pin in circuit.outputs if pin != state.output]
    step = min(timeline.length / 50, 2e-12 + timeline.length / 200)
    limit = max(step, MAX_STEP)
    control = [".control", f"tran {number(step)} {number(timeline.end)} 0 {number(limit)}"]
    threshold = output_thresholds(vdd)
    results = []
    for k in range(len(loads)):
        for input_edge, at, window in ((1, timeline.rise, timeline.windows()[0]), (0, timeline.fall, timeline.windows()[1])):
            output_edge = state.output_edge(input_edge)
            word = "rise" if output_edge else "fall"
            start = at - timeline.length / 2
            first, last = (threshold["lower"], threshold["upper"]) if output_edge else (threshold["upper"], threshold["lower"])
            control += [
                f"meas tran cell_{word}{k} trig v(in{k}) val={number(threshold['delay'])} {'rise' if input_edge else 'fall'}=1 "
                f"td={number(start)} targ v(out{k}) val={number(threshold['delay'])} {word}=1 td={number(start)}",
                f"meas tran {word}_transition{k} trig v(out{k}) val={number(first)} {word}=1 td={number(start)} "
                f"targ v(out{k}) val={number(last)} {word}=1 td={number(start)}",
                f"meas tran {word}_charge{k} integ i(vdd{k}) from={number(window[0])} to={number(window[1])}",
                f"meas tran {word}_standing{k} find i(vdd{k}) at={number(window[1])}",
                f"meas tran {word}_settled{k} find v(out{k}) at={number(window[1])}",
            ]
            results += [f"cell_{word}{k}", f"{word}_transition{k}", f"{word}_charge{k}", f"{word}_standing{k}", f"{word}_settled{k}"]
    deck = spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control, "quit", ".endc"]), tuple(results))
    return deck, timeline


class MeasureError(RuntimeError):
    pass


def read_timing(results, state, timeline, loads, vdd):
    """[{cell_rise, rise_transition, rise_energy, ...}] for each load, in seconds and joules.

    Energy is what the copy's supply delivers over the edge's window less its standing current; the load's CV2 is
    taken out of the output's rising edge, where the supply charges it."""
    found = []
    windows = dict(zip(("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise"), timeline.windows()))
    for k, load in enumerate(loads):
        row = {}
        for word in ("rise", "fall"):
            settled = results[f"{word}_settled{k}"]
            wanted = vdd if word == "rise" else 0.0
            if abs(settled - wanted) > SETTLED * vdd:
                raise MeasureError(f"the output did not settle after its {word} (load {load * 1e15:.3g} fF, slew "
                                   f"{timeline.slew * 1e12:.4g} ps): {settled:.4g} V, {SETTLED:.0%} of VDD from the rail is allowed")
            delay, slew = results[f"cell_{word}{k}"], results[f"{word}_transition{k}"]
            if slew <= 0:
                raise MeasureError(f"{word}_transition of {slew:.4g} s at load {load * 1e15:.3g} fF is not a slew")
            start, stop = windows[word]
            charge = results[f"{word}_charge{k}"] - results[f"{word}_standing{k}"] * (stop - start)
            energy = -vdd * charge - (load * vdd ** 2 if word == "rise" else 0.0)
            row |= {f"cell_{word}": delay, f"{word}_transition": slew, f"{word}_energy": energy}
        found.append(row)
    return found


# Pin capacitance

def capacitance_deck(netlist, circuit, corner, load, name, wanted=None, simulator=SIMULATOR):
    """For every input and every level of the others (or each (input, levels of the others) wanted): a copy whose
    input rises and falls with a short edge."""
    vdd, timeline = corner.vdd, Timeline(QUICK_SLEW)
    lines = [f'.include "{netlist.path}"', "vhigh high 0 {vdd}", *simulator.splitlines()]
    if wanted is None:
        wanted = [(pin, levels) for pin in circuit.inputs for levels in logic.states([other for other in circuit.inputs if other != pin])]
    cases = []
    for pin, levels in wanted:
        k = len(cases)
        nodes = {other: "high" if level else "0" for other, level in levels.items()}
        nodes |= {pin: f"in{k}", "VDD": "vdd", "VSS": "0"} | {output: f"out{k}_{output}" for output in circuit.outputs}
        lines += [f"vin{k} in{k} 0 {timeline.source(vdd)}", instance(netlist, k, nodes)]
        lines += [f"cload{k}_{output} out{k}_{output} 0 {number(load)}" for output in circuit.outputs]
        cases.append((pin, levels))
    lines.append("vdd vdd 0 {vdd}")
    control = [".control", f"tran 1p {number(timeline.end)} 0 10p"]
    results = []
    for k in range(len(cases)):
        for word, window in zip(("rise", "fall"), timeline.windows()):
            control += [f"meas tran {word}_input{k} integ i(vin{k}) from={number(window[0])} to={number(window[1])}",
                        f"meas tran {word}_input_standing{k} find i(vin{k}) at={number(window[1])}"]
            results += [f"{word}_input{k}", f"{word}_input_standing{k}"]
    deck = spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control, "quit", ".endc"]), tuple(results))
    return deck, timeline, cases


def read_capacitance(results, timeline, cases, vdd):
    """{pin: [charge over swing of each edge and level of the other inputs]}, in farads.

    ngspice counts a source's current from its positive node through the source, so the charge that the input
    source delivers on a rise is negative and the charge that it takes back on a fall is positive."""
    found = {}
    for k, (pin, _) in enumerate(cases):
        for word, (start, stop), sign in zip(("rise", "fall"), timeline.windows(), (-1, 1)):
            charge = results[f"{word}_input{k}"] - results[f"{word}_input_standing{k}"] * (stop - start)
            farads = sign * charge / vdd
            if farads <= 0:
                raise MeasureError(f"input {pin} took no charge, or charge of the wrong sign, on its {word}")
            found.setdefault(pin, []).append(farads)
    return found


# Leakage

def leakage_deck(netlist, circuit, corner, name):
    """A copy of the cell for every input state, each on its own supply, at the operating point.

    Inputs at 1 are tied to the copy's own supply, so that the gate leakage that they feed is counted with it."""
    lines = [f'.include "{netlist.path}"', *SIMULATOR.splitlines()]
    vectors = logic.states(circuit.inputs)
    for k, levels in enumerate(vectors):
        nodes = {pin: f"vdd{k}" if level else "0" for pin, level in levels.items()}
        nodes |= {"VDD": f"vdd{k}", "VSS": "0"} | {output: f"out{k}_{output}" for output in circuit.outputs}
        lines += [f"vdd{k} vdd{k} 0 {{vdd}}", instance(netlist, k, nodes)]
    control = [".control", "op"]
    control += [f"let leakage{k} = -{number(corner.vdd)} * i(vdd{k})" for k in range(len(vectors))]
    control += [f"print leakage{k}" for k in range(len(vectors))]
    results = tuple(f"leakage{k}" for k in range(len(vectors)))
    return spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control, "quit", ".endc"]), results), vectors


def read_leakage(results, vectors):
    """[(levels, watts)]."""
    found = []
    for k, levels in enumerate(vectors):
        watts = results[f"leakage{k}"]
        if watts <= 0:
            raise MeasureError(f"the supply delivers no power in state {logic.condition(levels)} ({watts:.4g} W)")
        found.append((levels, watts))
    return found
