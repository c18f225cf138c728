"""reports/cells.md: area, delay, energy, setup, hold and leakage of each cell, read from the Liberty files, and BSFF_X1
beside the kit's scan flop."""

import json
import math
import shlex
import subprocess
from pathlib import Path

from . import circuits, tech
from .views import liberty

SLEW, LOAD = 70e-12, 4e-15  # the point every figure is read at
FLOPS_PER_PULSE_CELL = 8
# clock of each case of a pulse bench, as the report names it
BENCH_CLOCKS = {"ramp": "150 ps ramp", "leaf": "sg13g2_buf_4 leaf"}


class ReportError(RuntimeError):
    pass


def revision(root, dirty=False):
    """The commit that a report comes from; a tree with uncommitted changes only where dirty is allowed."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise ReportError(f"git describe failed: {done.stderr.strip()}")
    name = done.stdout.strip()
    if name.endswith("-dirty") and not dirty:
        raise ReportError(f"{root} has uncommitted changes; a committed report is made from a committed revision")
    return name


def shown(path, root):
    """A path as a report gives it: from the project root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def refuse_dirty(name, report, committed, root):
    """The revision name for a report; one under the committed folder must come from a clean tree."""
    if name.endswith("-dirty") and Path(report).resolve().is_relative_to(committed.resolve()):
        raise ReportError(f"the tree has uncommitted changes ({name}), so no report is written under {shown(committed, root)}/")
    return name


def made_by(command, made, lib_dir, lef_dir, root):
    source = f"the Liberty in {shown(lib_dir, root)}/"
    if lef_dir is not None:
        source += f" and a block routed with the LEF in {shown(lef_dir, root)}/"
    return f"Made by `{command}` at revision {made}, from {source}."


def command_line(script, argv, root):
    words = ["python", shown(script, root)]
    words += [shown(word, root) if word.startswith("/") else word for word in argv]
    return " ".join(shlex.quote(word) for word in words)


def worst(values):
    """The largest value and its label, from (label, value) pairs."""
    if not values:
        raise ReportError("nothing to pick the worst from")
    return max(values, key=lambda item: item[1])


def cell_figures(library, name):
    cell = only_cell(library, name)
    rise, fall, energy = [], [], []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            label = f"{timing.attributes['related_pin']} to {pin.names[0]}"
            for kind, found in (("cell_rise", rise), ("cell_fall", fall)):
                tables = timing.all(kind)
                if len(tables) != 1:
                    raise ReportError(f"{name} {label} has no single {kind} table")
                found.append((label, liberty.lookup(tables[0], SLEW, LOAD, liberty.TIME)))
        for power in pin.all("internal_power"):
            label = f"{power.attributes['related_pin']} to {pin.names[0]}"
            total = sum(liberty.lookup(power.all(kind)[0], SLEW, LOAD, liberty.ENERGY) for kind in ("rise_power", "fall_power"))
            energy.append((label, total))
    if not rise or not fall or not energy:
        raise ReportError(f"{name} has no delay or energy tables")
    capacitance = [float(pin.attributes["capacitance"]) * liberty.CAPACITANCE for pin in cell.all("pin")
                   if pin.attributes.get("direction") == "input"]
    return {
        "area": float(cell.attributes["area"]),
        "rise": worst(rise), "fall": worst(fall), "energy": worst(energy),
        "capacitance": max(capacitance),
        "leakage": float(cell.attributes["cell_leakage_power"]) * liberty.LEAKAGE,
    }


def storage(cell):
    """Whether the cell group holds a latch or flip-flop."""
    return any(group.kind in ("latch", "ff", "latch_bank", "ff_bank") for group in cell.groups)


def only_cell(library, name):
    cells = [group for group in library.all("cell") if group.names == [name]]
    if len(cells) != 1:
        raise ReportError(f"{name} is not in the library exactly once")
    return cells[0]


def constraint(timing, kind, name):
    """The greater of the rise and fall constraint at the stated slew of both pins."""
    tables = [group for table in ("rise_constraint", "fall_constraint") for group in timing.all(table)]
    if not tables:
        raise ReportError(f"{name} has a {kind} group without tables")
    return max(liberty.lookup(group, SLEW, SLEW, liberty.TIME, liberty.TIME) for group in tables)


def storage_figures(library, name):
    """Area, the clock-to-output delay, pin capacitance, leakage and, for each data input (one that is no clock), its
    setup and hold. The clock-to-output arc runs from the clock of the first data input to the first output; where
    side states have arcs of their own, the one without a condition is taken."""
    cell = only_cell(library, name)
    pins = {pin.names[0]: pin for pin in cell.all("pin")}
    inputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    if not storage(cell) or not outputs:
        raise ReportError(f"{name} has no latch or flip-flop group, or no output")
    limits = {}
    for pin in inputs:
        if pin.attributes.get("clock") == "true":
            continue
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "")
            if kind.startswith(("setup_", "hold_")):
                check, edge = kind.split("_")
                key = (pin.names[0], timing.attributes["related_pin"], edge)
                limits.setdefault(key, {})[check] = constraint(timing, kind, f"{name} {pin.names[0]}")
    if not limits:
        raise ReportError(f"{name} has no setup or hold on an input that is no clock")
    for (pin, clock, edge), found in limits.items():
        if set(found) != {"setup", "hold"}:
            raise ReportError(f"{name} {pin} to {edge} {clock} has no {'hold' if 'setup' in found else 'setup'}")
    clock = next(iter(limits))[1]
    output = outputs[0].names[0]
    arcs = [timing for timing in outputs[0].all("timing") if timing.attributes.get("related_pin") == clock
            and timing.attributes.get("timing_type") in ("rising_edge", "falling_edge")]
    if not arcs:
        raise ReportError(f"{name} has no arc from {clock} to {output}")
    arcs = [timing for timing in arcs if "when" not in timing.attributes] or arcs
    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        tables = [group for timing in arcs for group in timing.all(kind)]
        if not tables:
            raise ReportError(f"{name} {clock} to {output} has no {kind} table")
        delays[kind] = max(liberty.lookup(group, SLEW, LOAD, liberty.TIME) for group in tables)
    return {
        "area": float(cell.attributes["area"]), "arc": f"{clock} to {output}", "rise": delays["cell_rise"], "fall": delays["cell_fall"],
        "limits": limits, "capacitance": max(float(pin.attributes["capacitance"]) * liberty.CAPACITANCE for pin in inputs),
        "leakage": float(cell.attributes["cell_leakage_power"]) * liberty.LEAKAGE,
    }


class Written:
    """A compare.json read back; a missing key or a value that is no number fails with the file and the key."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise ReportError(f"comparison not found: {self.path}")
        try:
            self.found = json.loads(self.path.read_text())
        except ValueError as error:
            raise ReportError(f"cannot read {self.path}: {error}") from None

    def entry(self, *keys):
        found = self.found
        for key in keys:
            if not isinstance(found, dict) or key not in found:
                raise ReportError(f"{self.path} has no {'/'.join(keys)}")
            found = found[key]
        return found

    def number(self, *keys):
        value = self.entry(*keys)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{self.path}: {'/'.join(keys)} is {value!r}, not a number")
        return float(value)


def comparison_lines(path, run):
    """The section on BSFF_X1 beside the kit's scan flop, from the compare.json of the same run."""
    written = Written(path)
    path, found, entry, number = written.path, written.found, written.entry, written.number
    if not isinstance(found, dict) or found.get("run") != run:
        raise ReportError(f"{path} is not from the run `{run}`")

    def larger(name, corner, kind):
        """(edge, value) of the worse edge of a figure."""
        keys = ("flops", name, "corners", corner, "worst", kind)
        pair = entry(*keys)
        if not isinstance(pair, list) or len(pair) != 2 or pair[0] not in ("rise", "fall"):
            raise ReportError(f"{path}: {'/'.join(keys)} is {pair!r}, not an edge and a value")
        if isinstance(pair[1], bool) or not isinstance(pair[1], (int, float)) or not math.isfinite(pair[1]):
            raise ReportError(f"{path}: {'/'.join(keys)} holds {pair[1]!r}, not a number")
        return pair[0], float(pair[1])

    ours, kit = "BSFF_X1", "sg13g2_sdfrbpq_1"
    found_corners = entry("ratios")
    corners = [corner for corner in tech.CORNERS if corner in found_corners]
    if not corners or len(corners) != len(found_corners):
        raise ReportError(f"{path} holds corners {', '.join(map(str, found_corners)) or 'none'}; known: {', '.join(tech.CORNERS)}")
    lines = ["", f"## {ours} beside {kit}", "",
             f"Both flops were simulated by the benches of iffy_chain/compare.py in the run named at the top of this report, "
             f"from their extracted netlists, with D and CLK at {number('slew') * 1e12:g} ps and {number('load') * 1e15:g} fF on Q. "
             f"The other inputs are held as in functional use (SI, SCA, SCB, CAPTURE and UPDATE of {ours} low, SCD and SCE of "
             f"{kit} low and its RESET_B high). "
             "Area is the SIZE of the cell's LEF, and the transistors are the device lines of its extracted netlist. "
             "Clock to Q runs from CLK at half VDD to Q at half VDD, and the larger of the Q rise and fall is given. "
             f"Setup and hold are found by bisection to {number('resolution') * 1e12:g} ps with the characteriser's failure criterion, "
             "in which Q must end within 10% of VDD of its level and cross half VDD no more than 10% later after CLK than with "
             "the D edge far away. The larger over the rising and falling D edge is given. "
             f"Energy per cycle is what the flop's own supply delivers, the charging of the Q load included, over "
             f"{number('cycles'):g} cycles of a {number('period') * 1e9:g} ns clock after {number('warm_up'):g} cycles of warm-up. "
             "At activity 0 it is the mean of D held low and D held high, and at activity 0.5 D changes at every second cycle. "
             f"The ratio is {ours} over {kit}. A negative hold lets D change before the clock edge, so where the two flops' setups "
             "or holds differ in sign (or one is zero) no ratio is given.", "",
             f"| Figure | Corner | {ours} | {kit} | Ratio |", "|---|---|---|---|---|"]
    first = corners[0]
    lines.append(f"| Area (um2) | all | {number('flops', ours, 'area'):.2f} | {number('flops', kit, 'area'):.2f} "
                 f"| {number('ratios', first, 'area'):.2f} |")
    lines.append(f"| Transistors | all | {number('flops', ours, 'transistors'):.0f} | {number('flops', kit, 'transistors'):.0f} "
                 f"| {number('ratios', first, 'transistors'):.2f} |")
    words = {"clock_to_q": {"rise": "Q rise", "fall": "Q fall"}, "setup": {"rise": "rising D", "fall": "falling D"}}
    words["hold"] = words["setup"]
    for corner in corners:
        for kind, label in (("clock_to_q", "Clock to Q (ps)"), ("setup", "Setup (ps)"), ("hold", "Hold (ps)")):
            cells, values = [], []
            for name in (ours, kit):
                edge, value = larger(name, corner, kind)
                cells.append(f"{value * 1e12:.1f} ({words[kind][edge]})")
                values.append(value)
            quotient = number("ratios", corner, kind)
            shown = "signs differ" if values[0] * values[1] <= 0 else f"{quotient:.2f}"
            lines.append(f"| {label} | {corner} | {cells[0]} | {cells[1]} | {shown} |")
        for activity in ("0", "0.5"):
            lines.append(f"| Energy per cycle at activity {activity} (fJ) | {corner} "
                         f"| {number('flops', ours, 'corners', corner, 'energy', activity) * 1e15:.2f} "
                         f"| {number('flops', kit, 'corners', corner, 'energy', activity) * 1e15:.2f} "
                         f"| {number('ratios', corner, f'energy_{activity}'):.2f} |")
    return lines


def pulse_figures(library, name, trigger):
    """Area, each output's fall and rise after the rising trigger, the energy of a whole trigger cycle, the
    trigger's capacitance (the greater edge) and leakage."""
    cell = only_cell(library, name)
    pins = {pin.names[0]: pin for pin in cell.all("pin")}
    if trigger not in pins:
        raise ReportError(f"{name} has no pin {trigger}")
    powers = pins[trigger].all("internal_power")
    if len(powers) != 1:
        raise ReportError(f"{name} {trigger} has no single internal_power group")
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        tables = powers[0].all(kind)
        if len(tables) != 1:
            raise ReportError(f"{name} {trigger} has no single {kind} table")
        energy += liberty.lookup_row(tables[0], SLEW, liberty.ENERGY)
    outputs = {}
    for pin in (pin for pin in pins.values() if pin.attributes.get("direction") == "output"):
        arcs = [timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == trigger]
        if len(arcs) != 1:
            raise ReportError(f"{name} has no single arc from {trigger} to {pin.names[0]}")
        delays = {}
        for kind in ("cell_fall", "cell_rise"):
            tables = arcs[0].all(kind)
            if len(tables) != 1:
                raise ReportError(f"{name} {trigger} to {pin.names[0]} has no single {kind} table")
            delays[kind] = liberty.lookup(tables[0], SLEW, LOAD, liberty.TIME)
        outputs[pin.names[0]] = delays
    if not outputs:
        raise ReportError(f"{name} has no output")
    return {"area": float(cell.attributes["area"]), "outputs": outputs, "energy": energy,
            "capacitance": float(pins[trigger].attributes["capacitance"]) * liberty.CAPACITANCE,
            "leakage": float(cell.attributes["cell_leakage_power"]) * liberty.LEAKAGE}


def bench_lines(pulses, areas):
    """Figures of each pulse cell at the load of its signoff bench, for each clock of the bench, with the share of
    its area that each of the eight flops that it drives carries."""
    lines = ["", "| Cell | Corner | Clock | T1 - T0 (ps) | T2 - T1 (ps) | Cycle energy with loads (fJ) | Area per flop (um2) |",
             "|---|---|---|---|---|---|---|"]
    for name, area in areas.items():
        if name not in pulses:
            raise ReportError(f"no bench figures of {name}")
        for corner in tech.CORNERS:
            cases = pulses[name].get(corner)
            if cases is None:
                raise ReportError(f"no bench figures of {name} at {corner}")
            for case, clock in BENCH_CLOCKS.items():
                found = cases.get(case)
                if found is None:
                    raise ReportError(f"no bench figures of {name} at {corner} with the {case} clock")
                lines.append(f"| {name} | {corner} | {clock} | {found['t1_t0'] * 1e12:.1f} | {found['t2_t1'] * 1e12:.1f} "
                             f"| {found['energy'] * 1e15:.1f} | {area / FLOPS_PER_PULSE_CELL:.2f} |")
    return lines


def text(lib_folder, names, run, comparison=None, pulses=None):
    libraries = {corner: liberty.read(Path(lib_folder) / f"{tech.corner(corner).liberty_name}.lib") for corner in ("typ", "slow")}
    stores = {name: storage(only_cell(libraries["typ"], name)) for name in names}
    triggers = {name: circuits.get(name).trigger for name in names}
    lines = ["# Cells", "",
             f"Generated by iffy_chain/report.py from the Liberty files of the run `{run}`. "
             f"Delay and energy are read at an input slew of {SLEW * 1e12:g} ps and a load of {LOAD * 1e15:g} fF; "
             "each is the largest over the cell's arcs, and energy is the rise plus fall internal energy of that arc.", "",
             "| Cell | Corner | Area (um2) | Transistors | Rise delay (ps) | Fall delay (ps) | Energy (fJ) | Input cap (fF) | Leakage (nW) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in (name for name in names if not stores[name] and not triggers[name]):
        for corner, library in libraries.items():
            figures = cell_figures(library, name)
            count = len(circuits.get(name).devices)
            lines.append(
                f"| {name} | {corner} | {figures['area']:.2f} | {count} | {figures['rise'][1] * 1e12:.1f} ({figures['rise'][0]}) "
                f"| {figures['fall'][1] * 1e12:.1f} ({figures['fall'][0]}) | {figures['energy'][1] * 1e15:.2f} "
                f"| {figures['capacitance'] * 1e15:.2f} | {figures['leakage'] * 1e9:.3f} |")
    if any(stores.values()):
        lines += ["", "## Storage cells", "",
                  f"Clock to output is the arc from the clock of the first data input to the first output, at the same slew and load, "
                  "in functional use where side states have arcs of their own. "
                  f"Setup and hold are read with both pins at {SLEW * 1e12:g} ps and are the larger of the rising and falling data edge.", "",
                  "| Cell | Corner | Area (um2) | Transistors | Clock to output | Rise delay (ps) | Fall delay (ps) | Input cap (fF) | Leakage (nW) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        limits = []
        for name in (name for name in names if stores[name]):
            for corner, library in libraries.items():
                figures = storage_figures(library, name)
                count = len(circuits.get(name).devices)
                lines.append(f"| {name} | {corner} | {figures['area']:.2f} | {count} | {figures['arc']} | {figures['rise'] * 1e12:.1f} "
                             f"| {figures['fall'] * 1e12:.1f} | {figures['capacitance'] * 1e15:.2f} | {figures['leakage'] * 1e9:.3f} |")
                limits += [f"| {name} | {corner} | {pin} | {edge} {clock} | {found['setup'] * 1e12:.1f} | {found['hold'] * 1e12:.1f} |"
                           for (pin, clock, edge), found in figures["limits"].items()]
        lines += ["", "| Cell | Corner | Data input | Clock edge | Setup (ps) | Hold (ps) |", "|---|---|---|---|---|---|", *limits]
    if any(triggers.values()):
        lines += ["", "## Pulse cells", "",
                  "Each output falls and rises again after every rising trigger. Both delays run from the trigger, at the same "
                  "slew and load, and the energy is that of one trigger cycle, rise and fall, at the lightest load. "
                  "The input capacitance is the greater of the two edges.", "",
                  "| Cell | Corner | Area (um2) | Transistors | Output | Fall delay (ps) | Rise delay (ps) | Cycle energy (fJ) "
                  "| Input cap (fF) | Leakage (nW) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for name in (name for name in names if triggers[name]):
            for corner, library in libraries.items():
                figures = pulse_figures(library, name, triggers[name])
                count = len(circuits.get(name).devices)
                for output, delays in figures["outputs"].items():
                    lines.append(f"| {name} | {corner} | {figures['area']:.2f} | {count} | {output} | {delays['cell_fall'] * 1e12:.1f} "
                                 f"| {delays['cell_rise'] * 1e12:.1f} | {figures['energy'] * 1e15:.2f} | {figures['capacitance'] * 1e15:.2f} "
                                 f"| {figures['leakage'] * 1e9:.3f} |")
        lines += ["", "At the load of its signoff bench (doc/benches.md), T1 - T0 runs from CLK rising to SYNCA rising at the far pin, "
                  "and T2 - T1 on to SYNCB rising. CLK is a 150 ps ramp, or the output of sg13g2_buf_4 on a clock leaf with the "
                  "CLK pins of eight BSFF_X1, whose input is that ramp. The cycle energy is what the generator's supply delivers in "
                  "one 3 ns cycle with both loads charged. One SYNCGEN_X1 serves eight flops, so each carries an eighth of its area."]
        areas = {name: float(only_cell(libraries["typ"], name).attributes["area"]) for name in names if triggers[name]}
        lines += bench_lines(pulses or {}, areas)
    if comparison is not None:
        lines += comparison_lines(comparison, run)
    return "\n".join(lines) + "\n"


def write(lib_folder, names, path, run, comparison=None, pulses=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(lib_folder, names, run, comparison, pulses))
    return path
