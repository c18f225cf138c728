"""Pulse cells: decks that raise and drop the trigger, and the reading of each output's low pulse."""

from .. import spice
from . import decks

# CLK slews of the pulse tables; the last is CLK's max_transition
SLEWS = (20e-12, 45e-12, 70e-12, 130e-12, 200e-12)


class PulseError(RuntimeError):
    pass


def check(circuit):
    if circuit.inputs != [circuit.trigger]:
        raise PulseError(f"{circuit.name}: a pulse cell has its trigger as its only input, and this one has "
                         f"{', '.join(circuit.inputs)}")


def pulse_deck(netlist, circuit, corner, slew, loads, name, energy=True):
    """A copy of the cell for each load, on its own supply, with that load on every output. The trigger rises
    with the given slew and falls again once the outputs have settled. With energy, the supply of the first copy
    is measured too."""
    check(circuit)
    vdd, timeline = corner.vdd, decks.Timeline(slew, decks.settle_for(loads))
    lines = [f'.include "{netlist.path}"', *decks.SIMULATOR.splitlines()]
    for k, load in enumerate(loads):
        nodes = {circuit.trigger: f"in{k}", "VDD": f"vdd{k}", "VSS": "0"} | {output: f"{output.lower()}{k}" for output in circuit.outputs}
        lines += [f"vdd{k} vdd{k} 0 {{vdd}}", f"vin{k} in{k} 0 {timeline.source(vdd)}", decks.instance(netlist, k, nodes)]
        lines += [f"cload{k}_{output.lower()} {output.lower()}{k} 0 {decks.number(load)}" for output in circuit.outputs]

    step = min(timeline.length / 50, 2e-12 + timeline.length / 200)
    control = [".control", f"tran {decks.number(step)} {decks.number(timeline.end)} 0 {decks.number(max(step, decks.MAX_STEP))}"]
    threshold, results = decks.output_thresholds(vdd), []
    (rise_start, rise_stop), (fall_start, fall_stop) = (tuple(decks.number(time) for time in window) for window in timeline.windows())
    half, lower, upper = (decks.number(threshold[name]) for name in ("delay", "lower", "upper"))

    # delays and slews of every copy
    for k in range(len(loads)):
        for output in circuit.outputs:
            out, word = f"{output.lower()}{k}", f"{output.lower()}_{k}"
            control += [
                f"meas tran cell_fall_{word} trig v(in{k}) val={half} rise=1 td={rise_start} targ v({out}) val={half} fall=1 td={rise_start}",
                f"meas tran cell_rise_{word} trig v(in{k}) val={half} rise=1 td={rise_start} targ v({out}) val={half} rise=1 td={rise_start}",
                f"meas tran fall_transition_{word} trig v({out}) val={upper} fall=1 td={rise_start} targ v({out}) val={lower} fall=1 td={rise_start}",
                f"meas tran rise_transition_{word} trig v({out}) val={lower} rise=1 td={rise_start} targ v({out}) val={upper} rise=1 td={rise_start}",
                f"meas tran before_{word} find v({out}) at={rise_start}",
                f"meas tran after_{word} find v({out}) at={rise_stop}",
                f"meas tran bottom_{word} min v({out}) from={rise_start} to={rise_stop}",
                f"meas tran quiet_{word} min v({out}) from={fall_start} to={fall_stop}",
            ]
            results += [f"{kind}_{word}" for kind in ("cell_fall", "cell_rise", "fall_transition", "rise_transition", "before", "after",
                                                      "bottom", "quiet")]

    # energy of the first copy
    for edge, (start, stop) in zip(("rise", "fall"), ((rise_start, rise_stop), (fall_start, fall_stop)) if energy else ()):
        control += [f"meas tran {edge}_charge integ i(vdd0) from={start} to={stop}", f"meas tran {edge}_standing find i(vdd0) at={stop}"]
        results += [f"{edge}_charge", f"{edge}_standing"]

    deck = spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control, "quit", ".endc"]), tuple(results))
    return deck, timeline


def read_pulse(results, circuit, timeline, loads, vdd, energy=True):
    """({output: {table: [value for each load]}}, {rise_energy, fall_energy}, or {} without energy) in seconds
    and joules.

    cell_fall is the trigger's rise to the output's fall and cell_rise the trigger's rise to the end of the pulse.
    Energy is that of the copy with the lightest load, less its standing current. On the rising trigger the CV2 of
    every load is taken out too, because the supply charges each of them again as the pulse ends."""
    found = {}
    for output in circuit.outputs:
        rows = found[output] = {}
        for k, load in enumerate(loads):
            word, where = f"{output.lower()}_{k}", f"(load {load * 1e15:.3g} fF, slew {timeline.slew * 1e12:.4g} ps)"
            for moment in ("before", "after"):
                volts = results[f"{moment}_{word}"]
                if abs(volts - vdd) > decks.SETTLED * vdd:
                    raise decks.MeasureError(f"{output} is at {volts:.4g} V {moment} the pulse {where}; "
                                             f"{decks.SETTLED:.0%} of VDD from the rail is allowed")
            bottom = results[f"bottom_{word}"]
            if bottom > decks.SETTLED * vdd:
                raise decks.MeasureError(f"the pulse on {output} stops at {bottom:.4g} V {where}, short of VSS")
            quiet = results[f"quiet_{word}"]
            if vdd - quiet > decks.SETTLED * vdd:
                raise decks.MeasureError(f"{output} drops to {quiet:.4g} V on the falling {circuit.trigger} {where}")
            fall, rise = results[f"cell_fall_{word}"], results[f"cell_rise_{word}"]
            if not 0 < fall < rise:
                raise decks.MeasureError(f"{output} falls {fall * 1e12:.4g} ps and rises {rise * 1e12:.4g} ps after "
                                         f"{circuit.trigger} {where}, which is no pulse")
            values = {"cell_fall": fall, "cell_rise": rise}
            for edge in ("fall", "rise"):
                slew = results[f"{edge}_transition_{word}"] * decks.SLEW_DERATE
                if slew <= 0:
                    raise decks.MeasureError(f"{edge}_transition of {output} is {slew:.4g} s {where}, which is not a slew")
                values[f"{edge}_transition"] = slew
            for name, value in values.items():
                rows.setdefault(name, []).append(value)

    energies = {}
    for edge, (start, stop) in zip(("rise", "fall"), timeline.windows() if energy else ()):
        charge = results[f"{edge}_charge"] - results[f"{edge}_standing"] * (stop - start)
        load_energy = len(circuit.outputs) * loads[0] * vdd ** 2 if edge == "rise" else 0.0
        energies[f"{edge}_energy"] = -vdd * charge - load_energy
    return found, energies


def capacitance(values):
    """(greater, (rise, fall)) from the charge over swing of one rising and one falling edge. Liberty's capacitance
    takes the greater."""
    if len(values) != 2:
        raise PulseError(f"a rising and a falling edge give the trigger's capacitance, and {len(values)} values were read")
    rise, fall = values
    return max(rise, fall), (rise, fall)
