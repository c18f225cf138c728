"""Characterisation of combinational row cells with the project's own ngspice runs, and the views written from it."""

import time
from dataclasses import dataclass
from pathlib import Path

from .. import circuits, spice, tech
from . import decks, logic, tables

# Index values, as input slew in seconds and load in farads
SLEWS = (20e-12, 70e-12, 200e-12, 600e-12, 1.5e-9)
LOADS = (1e-15, 4e-15, 12e-15, 35e-15, 100e-15)


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Job:
    """The decks of one cell at one corner, and how each result is filed."""

    circuit: object
    corner: object
    model: tables.Model
    decks: list
    readers: list
    measured: dict  # (related, output) -> {side state: {table: rows}}


def plan(circuit, corner, netlist, root=None, slews=SLEWS, loads=LOADS):
    """The decks for one cell at one corner; each reader files its deck's results into the job once the pool has run."""
    if circuit.storage:
        raise CharacteriseError(f"{circuit.name} stores state; only combinational cells are characterised here")
    root = Path(root or spice.BUILD)
    prepared = decks.prepare(netlist, circuit, root / circuit.name / corner.name)
    model = tables.Model(circuit.name, corner, list(circuit.inputs), list(circuit.outputs), dict(circuit.functions), tuple(slews), tuple(loads))
    job = Job(circuit, corner, model, [], [], {})
    measured = job.measured

    # delay, slew and energy: one deck for each side state and slew, one copy for each load
    for output in circuit.outputs:
        if output not in circuit.functions:
            raise CharacteriseError(f"{circuit.name} has no function for {output}")
        for related in circuit.inputs:
            for state in logic.side_states(circuit.functions[output], circuit.inputs, related, output):
                rows = measured.setdefault((related, output), {}).setdefault(state, {})
                for at, slew in enumerate(slews):
                    name = f"{related}_{output}_{state.when.replace('&', '_').replace('!', 'n')}_slew{at}"
                    deck, timeline = decks.timing_deck(prepared, circuit, corner, state, slew, loads, name)

                    def file(results, state=state, timeline=timeline, rows=rows, at=at):
                        for row in decks.read_timing(results, state, timeline, loads, corner.vdd):
                            for key, value in row.items():
                                rows.setdefault(key, [[] for _ in slews])[at].append(value)

                    job.decks.append(deck)
                    job.readers.append(file)

    # pin capacitance at a short edge and the lightest load
    deck, timeline, cases = decks.capacitance_deck(prepared, circuit, corner, loads[0], "capacitance")
    job.decks.append(deck)
    job.readers.append(lambda results: model.capacitance.update(
        {pin: tables.capacitance(values) for pin, values in decks.read_capacitance(results, timeline, cases, corner.vdd).items()}))

    # leakage in every input state
    deck, vectors = decks.leakage_deck(prepared, circuit, corner, "leakage")
    job.decks.append(deck)
    job.readers.append(lambda results: model.leakage.extend(decks.read_leakage(results, vectors)))

    return job


def finish(job):
    model = job.model
    for (related, output), states in job.measured.items():
        for state, rows in states.items():
            for name in (*tables.TIMING, *tables.ENERGY):
                tables.check_shape(rows.get(name, []), model.slews, model.loads, f"{model.cell} {name} of {related} to {output} when {state.when}")
        model.arcs += tables.arcs_for(related, output, states)
        model.power.append(tables.power_for(related, output, states))
    missing = [pin for pin in model.inputs if pin not in model.capacitance]
    if missing:
        raise CharacteriseError(f"{model.cell}: no capacitance for {', '.join(missing)}")
    model.runs = len(job.decks)
    return model


def characterise(cell_names, corners, netlist_for, root=None, jobs=None, report=print, slews=SLEWS, loads=LOADS):
    """{(cell, corner name): Model}. Every deck of every cell and corner goes through one pool."""
    planned = []
    for name in cell_names:
        circuit = circuits.get(name)
        for corner in corners:
            corner = tech.corner(corner) if isinstance(corner, str) else corner
            planned.append(plan(circuit, corner, netlist_for(name), root, slews, loads))
    every = [deck for job in planned for deck in job.decks]
    start = time.monotonic()
    results = spice.run_all(every, root=root, jobs=jobs)
    elapsed = time.monotonic() - start
    models, at = {}, 0
    for job in planned:
        for reader, found in zip(job.readers, results[at:at + len(job.decks)]):
            reader(found)
        at += len(job.decks)
        model = finish(job)
        models[model.cell, model.corner.name] = model
        report(f"{model.cell} {model.corner.name}: {model.runs} ngspice runs")
    report(f"characterised {len(planned)} cell corners in {len(every)} runs, {elapsed:.1f} s on {jobs or spice.workers()} workers")
    return models


def build(cell_names, corners=("typ", "slow"), netlist_for=None, area_for=None, root=None, jobs=None,
          lib_folder=None, verilog_folder=None, report=print):
    """Characterise, then write lib/iffy_CORNER.lib for each corner and verilog/CELL.v from the typ Liberty."""
    # imported here because the views take their thresholds from this package
    from ..views import liberty, verilog

    if netlist_for is None or area_for is None:
        raise CharacteriseError("build needs netlist_for and area_for")
    project = spice.PROJECT
    lib_folder = Path(lib_folder or project / "lib")
    verilog_folder = Path(verilog_folder or project / "verilog")
    names = [corner if isinstance(corner, str) else corner.name for corner in corners]
    if "typ" not in names:
        raise CharacteriseError("the Verilog delays come from the typ Liberty, so typ must be among the corners")
    models = characterise(cell_names, names, netlist_for, root, jobs, report)
    written = []
    for corner in names:
        cells = [models[name, corner] for name in cell_names]
        areas = {name: area_for(name) for name in cell_names}
        written.append(liberty.write(cells, tech.corner(corner), areas, lib_folder / f"{tech.corner(corner).liberty_name}.lib"))
    typical = lib_folder / f"{tech.corner('typ').liberty_name}.lib"
    for name in cell_names:
        written.append(verilog.write(circuits.get(name), typical, verilog_folder / f"{name}.v"))
    return written
