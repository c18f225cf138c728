"""Characterisation of row cells with the project's own ngspice runs, and the views written from it."""

import time
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .. import circuits, spice, tech
from . import decks, logic, pulse, sequential, tables

# Index values, as input slew in seconds and load in farads
SLEWS = (20e-12, 70e-12, 200e-12, 600e-12, 1.5e-9)
LOADS = (1e-15, 4e-15, 12e-15, 35e-15, 100e-15)

# Constrained and related slews of setup, hold and pulse width tables
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2])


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
    search: object = None  # for a storage cell, the generator of its constraint decks
    races: list = None
    found: dict = None  # race name -> rows, once the search has ended
    search_runs: int = 0


def plan(circuit, corner, netlist, root=None, slews=SLEWS, loads=LOADS, constraint_slews=CONSTRAINT_SLEWS, pulse_slews=pulse.SLEWS):
    """The decks for one cell at one corner; each reader files its deck's results into the job once the pool has run."""
    if circuit.storage:
        return plan_storage(circuit, corner, netlist, root, slews, loads, constraint_slews)
    if circuit.trigger:
        return plan_pulse(circuit, corner, netlist, root, pulse_slews, loads)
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
                    for group, chosen, deck_name in decks.by_group(loads, name):
                        deck, timeline = decks.timing_deck(prepared, circuit, corner, state, slew, chosen, deck_name,
                                                           open_load=loads[0])

                        def file(results, state=state, timeline=timeline, rows=rows, at=at, group=group, chosen=chosen):
                            for k, row in zip(group, decks.read_timing(results, state, timeline, chosen, corner.vdd)):
                                for key, value in row.items():
                                    rows.setdefault(key, [[None] * len(loads) for _ in slews])[at][k] = value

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


def plan_storage(circuit, corner, netlist, root, slews, loads, constraint_slews):
    """Delay decks through input sequences, pin capacitance with the other inputs low, leakage in named states,
    and the generator that bisects every constraint."""
    if circuit.name not in sequential.STORAGE:
        raise CharacteriseError(f"{circuit.name} stores state and has no description of its latches for the characteriser")
    storage = sequential.STORAGE[circuit.name]()
    if sorted(latch.name for latch in storage.latches) != sorted(circuit.storage):
        raise CharacteriseError(f"{circuit.name} stores in {', '.join(circuit.storage)}, and its description has latches "
                                f"{', '.join(latch.name for latch in storage.latches)}")
    root = Path(root or spice.BUILD)
    prepared = decks.prepare(netlist, circuit, root / circuit.name / corner.name)
    allowed = loads[-1] if storage.max_load is None else storage.max_load
    if not loads[0] <= allowed <= loads[-1]:
        raise CharacteriseError(f"{circuit.name} allows {allowed * 1e15:.4g} fF on its outputs, outside the tables' loads")
    model = tables.Model(circuit.name, corner, list(circuit.inputs), list(circuit.outputs), dict(storage.functions), tuple(slews), tuple(loads),
                         latches=list(storage.latches), clocks=list(storage.clocks), constraint_slews=tuple(constraint_slews),
                         max_capacitance=storage.max_load)
    job = Job(circuit, corner, model, [], [], {}, races=list(storage.races))

    # delay, slew and energy: one deck for each transfer, slew and group of loads, one copy for each load
    for transfer in storage.transfers:
        for at, slew in enumerate(slews):
            for group, chosen, deck_name in decks.by_group(loads, f"{transfer.name}_slew{at}"):
                deck, times = sequential.transfer_deck(prepared, circuit, corner, transfer, slew, chosen, deck_name)

                def file(results, transfer=transfer, times=times, at=at, group=group, chosen=chosen):
                    for (output, edge), sides in sequential.read_transfer(results, transfer, times, chosen, corner.vdd).items():
                        measured = job.measured.setdefault((transfer.related, output), {"kind": transfer.kind, "sides": {}})
                        for when, row in sides.items():
                            rows = measured["sides"].setdefault(when, {}).setdefault(edge, [[None] * len(loads) for _ in slews])
                            for k, entry in zip(group, row):
                                rows[at][k] = entry

                job.decks.append(deck)
                job.readers.append(file)

    # pin capacitance, each input moving with the others low
    cases = [(pin, {other: 0 for other in circuit.inputs if other != pin}) for pin in circuit.inputs]
    deck, timeline, cases = decks.capacitance_deck(prepared, circuit, corner, loads[0], "capacitance", cases, sequential.SIMULATOR)
    job.decks.append(deck)
    job.readers.append(lambda results, timeline=timeline, cases=cases: model.capacitance.update(
        {pin: tables.capacitance(values) for pin, values in decks.read_capacitance(results, timeline, cases, corner.vdd).items()}))

    # leakage in the named states
    deck, states = sequential.leakage_deck(prepared, circuit, corner, storage.leakage, "leakage")
    job.decks.append(deck)
    job.readers.append(lambda results: model.leakage.extend(sequential.read_leakage(results, states, corner.vdd)))

    job.search = sequential.constraint_runs(prepared, circuit, corner, job.races, constraint_slews, loads[0], apart=storage.apart,
                                            width_load=allowed)
    return job


def plan_pulse(circuit, corner, netlist, root, slews, loads):
    """Delay, slew and energy decks over the trigger's slew, the trigger's capacitance on each edge, and leakage
    with the trigger low and high."""
    pulse.check(circuit)
    root = Path(root or spice.BUILD)
    prepared = decks.prepare(netlist, circuit, root / circuit.name / corner.name)
    model = tables.Model(circuit.name, corner, list(circuit.inputs), list(circuit.outputs), {}, tuple(slews), tuple(loads))
    job = Job(circuit, corner, model, [], [], {})
    trigger = circuit.trigger
    for output in circuit.outputs:
        job.measured[trigger, output] = {name: [[None] * len(loads) for _ in slews] for name in tables.TIMING}
    job.measured[trigger, ""] = {name: [None] * len(slews) for name in tables.ENERGY}

    # delay, slew and energy: one deck for each slew and group of loads, one copy for each load; the energy is
    # that of the copy with the lightest load
    for at, slew in enumerate(slews):
        for group, chosen, deck_name in decks.by_group(loads, f"{trigger}_pulse_slew{at}"):
            energy = group[0] == 0
            deck, timeline = pulse.pulse_deck(prepared, circuit, corner, slew, chosen, deck_name, energy)

            def file(results, timeline=timeline, at=at, group=group, chosen=chosen, energy=energy):
                found, energies = pulse.read_pulse(results, circuit, timeline, chosen, corner.vdd, energy)
                for output, rows in found.items():
                    for name, row in rows.items():
                        for k, value in zip(group, row):
                            job.measured[trigger, output][name][at][k] = value
                for name, value in energies.items():
                    job.measured[trigger, ""][name][at] = value

            job.decks.append(deck)
            job.readers.append(file)

    # trigger capacitance, rising and falling edge apart
    deck, timeline, cases = decks.capacitance_deck(prepared, circuit, corner, loads[0], "capacitance", [(trigger, {})])
    job.decks.append(deck)

    def file_capacitance(results):
        greater, edges = pulse.capacitance(decks.read_capacitance(results, timeline, cases, corner.vdd)[trigger])
        model.capacitance[trigger], model.edge_capacitance[trigger] = greater, edges

    job.readers.append(file_capacitance)

    # leakage with the trigger low and high
    deck, vectors = decks.leakage_deck(prepared, circuit, corner, "leakage")
    job.decks.append(deck)
    job.readers.append(lambda results: model.leakage.extend(decks.read_leakage(results, vectors)))
    return job


def finish_pulse(job):
    model, trigger = job.model, job.circuit.trigger
    for (related, output), found in job.measured.items():
        what = f"{trigger} to {output}" if output else f"the energy of {trigger}"
        if any(row is None or (output and None in row) for rows in found.values() for row in rows):
            raise CharacteriseError(f"{model.cell}: {what} lacks a slew")
        for name, rows in found.items():
            if output:
                tables.check_shape(rows, model.slews, model.loads, f"{model.cell} {name} of {what}")
    if trigger not in model.capacitance:
        raise CharacteriseError(f"{model.cell}: no capacitance for {trigger}")
    if len(model.leakage) != 2:
        raise CharacteriseError(f"{model.cell}: leakage was read in {len(model.leakage)} states, not with {trigger} low and high")
    model.arcs = [tables.Arc(trigger, output, "non_unate", "", job.measured[trigger, output], "rising_edge") for output in model.outputs]
    model.power = [tables.Power(trigger, "", job.measured[trigger, ""])]
    model.runs = len(job.decks)
    return model


def finish_storage(job):
    model = job.model
    for (related, output), measured in job.measured.items():
        sides = {}
        for side, edges in measured["sides"].items():
            if set(edges) != {"rise", "fall"}:
                raise CharacteriseError(f"{model.cell}: {related} to {output} in side state '{side}' was measured for "
                                        f"{', '.join(sorted(edges))} only")
            found = sides[side] = {}
            for edge, rows in edges.items():
                if any(entry is None for row in rows for entry in row):
                    raise CharacteriseError(f"{model.cell}: {related} to {output} {edge} lacks a slew or a load")
                found[f"cell_{edge}"] = [[entry["delay"] for entry in row] for row in rows]
                found[f"{edge}_transition"] = [[entry["transition"] for entry in row] for row in rows]
                found[f"{edge}_energy"] = [[entry["energy"] for entry in row] for row in rows]
            for name in (*tables.TIMING, *tables.ENERGY):
                tables.check_shape(found[name], model.slews, model.loads, f"{model.cell} {name} of {related} to {output}")
        arcs, power = tables.storage_arcs(related, output, measured["kind"], sides)
        model.arcs += arcs
        model.power.append(power)
    if job.found is None:
        raise CharacteriseError(f"{model.cell}: the constraint search did not end")
    model.constraints = tables.constraints_for(job.races, job.found)
    missing = [pin for pin in model.inputs if pin not in model.capacitance]
    if missing:
        raise CharacteriseError(f"{model.cell}: no capacitance for {', '.join(missing)}")
    model.runs = len(job.decks) + job.search_runs
    return model


def finish(job):
    if job.search is not None:
        return finish_storage(job)
    if job.circuit.trigger:
        return finish_pulse(job)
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


def characterise(cell_names, corners, netlist_for, root=None, jobs=None, report=print, slews=SLEWS, loads=LOADS,
                 constraint_slews=CONSTRAINT_SLEWS, pulse_slews=pulse.SLEWS):
    """{(cell, corner name): Model}. Every deck of every cell and corner goes through one pool."""
    planned = []
    for name in cell_names:
        circuit = circuits.get(name)
        for corner in corners:
            corner = tech.corner(corner) if isinstance(corner, str) else corner
            planned.append(plan(circuit, corner, netlist_for(name), root, slews, loads, constraint_slews, pulse_slews))
    every = [deck for job in planned for deck in job.decks]
    start = time.monotonic()
    results, runs, seconds = run_rounds(planned, every, root, jobs)
    elapsed = time.monotonic() - start
    models, at = {}, 0
    for job in planned:
        for reader, found in zip(job.readers, results[at:at + len(job.decks)]):
            reader(found)
        at += len(job.decks)
        model = finish(job)
        models[model.cell, model.corner.name] = model
        report(f"{model.cell} {model.corner.name}: {model.runs} ngspice runs, {seconds[model.cell, model.corner.name]:.1f} s")
    report(f"characterised {len(planned)} cell corners in {runs} runs, {elapsed:.1f} s on {jobs or spice.workers()} workers")
    return models


def run_rounds(planned, every, root, jobs):
    """Results of the fixed decks, and the end of every constraint search in its job. Returns (results, count of
    runs, {(cell, corner name): seconds of ngspice}), the seconds summed over the runs.

    One pool runs both. The next decks of a search go ahead of the fixed decks still waiting, so that the workers
    stay busy while a search waits for the last deck of its round."""
    names = [deck.folder(root) for deck in every]
    if len(set(names)) != len(names):
        raise CharacteriseError("two decks share a run folder")
    waiting, urgent, results, runs = deque(enumerate(every)), deque(), [None] * len(every), len(every)
    rounds = {}  # job id -> [job, folders, count done]
    workers = jobs or spice.workers()
    seconds = {(job.circuit.name, job.corner.name): 0.0 for job in planned}

    def timed(deck):
        begin = time.monotonic()
        found = spice.run(deck, root)
        return found, deck, time.monotonic() - begin

    def ask(job, sent):
        try:
            wanted = job.search.send(sent)
        except StopIteration as done:
            job.found = done.value
            rounds.pop(id(job), None)
            return
        if not wanted:
            raise CharacteriseError(f"{job.model.cell} {job.corner.name}: a constraint round asked for no decks")
        rounds[id(job)] = [job, [deck.folder(root) for deck in wanted], 0]
        job.search_runs += len(wanted)
        urgent.extend((id(job), deck) for deck in wanted)

    for job in planned:
        if job.search is not None:
            ask(job, None)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}
        try:
            while urgent or waiting or running:
                while len(running) < workers and (urgent or waiting):
                    if urgent:
                        key, deck = urgent.popleft()
                        running[pool.submit(timed, deck)] = ("search", key)
                    else:
                        at, deck = waiting.popleft()
                        running[pool.submit(timed, deck)] = ("fixed", at)
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    kind, key = running.pop(future)
                    found, deck, spent = future.result()
                    seconds[deck.cell, deck.corner.name] = seconds.get((deck.cell, deck.corner.name), 0.0) + spent
                    if kind == "fixed":
                        results[key] = found
                        continue
                    entry = rounds[key]
                    entry[2] += 1
                    if entry[2] == len(entry[1]):
                        runs += len(entry[1])
                        ask(entry[0], entry[1])
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return results, runs, seconds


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
