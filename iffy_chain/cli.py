"""The iffy-chain command: argument parsing and the order of the build steps."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import benches, chain, circuits, compare, tech
from .layout.board import LayoutError
from .report import ReportError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/iffy.toml"
COMMITTED = {"cells": "cdl", "lef": "lef", "lib": "lib", "verilog": "v"}


class BuildError(RuntimeError):
    pass


def lef_area(path, name):
    try:
        return compare.lef_area(path, name)
    except compare.CompareError as error:
        raise BuildError(str(error)) from None


def extract(names):
    command = ["signoff", "extract", "-D", "schematics=build/cells", CONFIG, *names]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise BuildError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    for name in names:
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise BuildError(f"signoff extract wrote no {netlist}")


def draw_cells(names, schematic_folder=None):
    """CDL, GDS and LEF of each cell under build/; the CDL also into schematic_folder where one is given."""
    from .layout import rowcell
    from .views import cdl, gds, lef

    build = ROOT / "build"
    for name in names:
        circuit = circuits.get(name)
        cdl.write(circuit, build / "cells" / f"{name}.cdl")
        if schematic_folder:
            cdl.write(circuit, Path(schematic_folder) / f"{name}.cdl")
        drawing = rowcell.draw(circuit)
        gds.write(drawing, build / "gds" / f"{name}.gds")
        lef.write(circuit, drawing, build / "lef" / f"{name}.lef")
        print(f"{name}: drawn, {drawing.width / 1000:g} x {drawing.height / 1000:g} um")


def build_cells(names, keep_committed=False, jobs=None):
    from . import characterise, report

    build = ROOT / "build"
    draw_cells(names)

    # the chain bench is generated; the pulse bench is written by hand and stays as committed
    chain_deck = chain.write(build / "benches" / chain.DECK.name)

    # extraction and characterisation of the whole library
    library = sorted(circuits.CELLS)
    missing = [name for name in library if not (build / "gds" / f"{name}.gds").is_file()]
    if missing:
        raise BuildError(f"the Liberty holds every cell; build these too: {', '.join(missing)}")
    comparing = compare.OURS in library
    neighbours = [name for cell in library for name in benches.NEIGHBOURS.get(cell, ()) if name not in library]
    extract(list(dict.fromkeys([*library, *([compare.KIT] if comparing else []), *neighbours])))
    characterise.build(
        library, ("typ", "slow"),
        netlist_for=lambda name: build / "extracted" / f"{name}.spice",
        area_for=lambda name: lef_area(build / "lef" / f"{name}.lef", name),
        jobs=jobs, lib_folder=build / "lib", verilog_folder=build / "verilog")
    run = f"iffy-chain cells build {' '.join(names)} at revision {report.revision(ROOT, dirty=keep_committed)}"

    # our scan flop beside the kit's, simulated by the same benches
    comparison = None
    if comparing:
        comparison = compare.write(build / "reports" / "compare.json", compare.compare(build, run, jobs=jobs))

    # pulse cells at the load of their signoff bench
    pulses = {name: benches.pulse_figures(name, build / "extracted", jobs=jobs)
              for name in library if circuits.get(name).trigger}
    report.write(build / "lib", library, build / "reports" / "cells.md", run, comparison, pulses)

    # the committed views change only once the whole build has passed
    if not keep_committed:
        for name in names:
            shutil.copyfile(build / "cells" / f"{name}.cdl", ROOT / "cells" / f"{name}.cdl")
        (ROOT / "reports").mkdir(exist_ok=True)
        shutil.copyfile(build / "reports" / "cells.md", ROOT / "reports" / "cells.md")
        (ROOT / "benches").mkdir(exist_ok=True)
        shutil.copyfile(chain_deck, ROOT / "benches" / chain_deck.name)
        for folder in ("lef", "lib", "verilog"):
            (ROOT / folder).mkdir(exist_ok=True)
            for path in sorted((build / folder).glob(f"*.{COMMITTED[folder]}")):
                shutil.copyfile(path, ROOT / folder / path.name)


def route_cell(arguments):
    from . import report
    from .layout.drafting import grid, propose

    seed = grid.SEED if arguments.seed is None else arguments.seed
    rounds = grid.ROUNDS if arguments.rounds is None else arguments.rounds
    circuit = circuits.get(arguments.name)
    router = arguments.router or circuit.router
    options = f" --seed {seed} --rounds {rounds}" if router == "grid" else ""
    header = [f"{circuit.name} wiring plan: a proposal of the {router} router, printed by",
              f"`iffy-chain cells route {circuit.name} --router {router}{options}` at revision {report.revision(ROOT, dirty=True)}.",
              "Edit it by hand, and once committed say in this header that the file is kept by hand and not regenerated."]
    return propose.draft(circuit, router, seed, rounds, header)


def not_built(command):
    def run(arguments):
        raise BuildError(f"{command} is not built yet; it is listed in signoff/pending")
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy-chain")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="build the cell library")
    cells_commands = cells.add_subparsers(dest="action", required=True)
    build = cells_commands.add_parser("build", help="layout, CDL, LEF, Liberty and Verilog of the named cells")
    build.add_argument("names", nargs="+", metavar="CELL")
    build.add_argument("--keep-committed", action="store_true",
                       help="write only under build/, so that signoff compares the committed views with fresh ones")
    build.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the core count)")
    draw = cells_commands.add_parser("draw", help="layout, CDL and LEF of the named cells under build/, without characterisation")
    draw.add_argument("names", nargs="+", metavar="CELL")
    draw.add_argument("--schematics", default=None, metavar="FOLDER", help="also write each CDL into FOLDER")
    route = cells_commands.add_parser(
        "route", help="print a router's proposal for a cell's wiring plan (a drafting tool, never a build step)")
    route.add_argument("name", metavar="CELL")
    route.add_argument("--router", choices=("grid", "channel"), default=None, help="default: the circuit's own")
    route.add_argument("--seed", type=int, default=None, help="the grid router's net order seed")
    route.add_argument("--rounds", type=int, default=None, help="the grid router's rounds before it gives up")

    for name, text in (("upset", "critical charge per node"), ("window", "sampling window against Eq. (2) and Eq. (3)"),
                       ("pads", "LVDS pad figures"), ("die", "test die assembly")):
        study = commands.add_parser(name, help=text)
        study.add_argument("arguments", nargs="*")
        study.add_argument("--corner", default="typ")
        study.set_defaults(run=not_built(name))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "cells":
            for name in [arguments.name] if arguments.action == "route" else arguments.names:
                circuits.get(name)
            if arguments.action == "route":
                print(route_cell(arguments), end="")
            elif arguments.action == "draw":
                draw_cells(arguments.names, arguments.schematics)
            else:
                build_cells(arguments.names, arguments.keep_committed, arguments.jobs)
        else:
            arguments.run(arguments)
    except (KeyError, BuildError, benches.BenchError, compare.CompareError, LayoutError, tech.KitError, ReportError) as error:
        message = error.args[0] if error.args else str(error)
        print(f"iffy-chain: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
