"""Static timing of the routed chain block with OpenSTA at typ and slow."""

from __future__ import annotations

import argparse
import functools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iffy_chain import report  # noqa: E402

COMMITTED = ROOT / "reports"
KIT_LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
CHECKS = {"setup": "max", "hold": "min"}
ROW_CELLS = os.environ.get("IFFY_CELLS", "BSFF_X1 MAJ3_X1 SYNCGEN_X1").split()
MARKER = "iffy-sta"
STA_TIMEOUT = 300


class StaError(Exception):
    pass


@dataclass(frozen=True)
class TimingPath:
    corner: str
    check: str
    slack: float
    start: str
    end: str


@dataclass(frozen=True)
class Result:
    paths: list[TimingPath]
    unannotated: int
    cells: dict[str, int]


def kit_liberty_dir() -> Path:
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def tcl_script(block: Path, kit_dir: Path, lib_dir: Path) -> str:
    lines = [
        "set sta_recovery_removal_checks_enabled 1",
        f"define_corners {' '.join(KIT_LIBERTY)}",
    ]
    for corner, kit_file in KIT_LIBERTY.items():
        lines.append(f"read_liberty -corner {corner} {{{kit_dir / kit_file}}}")
        lines.append(f"read_liberty -corner {corner} {{{lib_dir / f'iffy_{corner}.lib'}}}")
    lines += [
        f"read_verilog {{{block / '6_final.v'}}}",
        "link_design chain",
        f"read_sdc {{{block / '6_final.sdc'}}}",
        f"read_spef {{{block / '6_final.spef'}}}",
        "report_parasitic_annotation",
        "",
        "# worst path of every path group",
        f"foreach corner {{{' '.join(KIT_LIBERTY)}}} {{",
        f"  foreach {{check delay}} {{{' '.join(f'{c} {d}' for c, d in CHECKS.items())}}} {{",
        "    foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] {",
        "      set start [get_full_name [get_property $path startpoint]]",
        "      set end [get_full_name [get_property $path endpoint]]",
        f'      puts "{MARKER} path $corner $check [get_property $path slack] $start $end"',
        "    }",
        "    report_checks -path_delay $delay -corner $corner -digits 3",
        "  }",
        "}",
        "",
        f"foreach cell {{{' '.join(ROW_CELLS)}}} {{",
        f'  puts "{MARKER} cells $cell [llength [get_cells -quiet -filter "ref_name == $cell" *]]"',
        "}",
        f'puts "{MARKER} done"',
        "",
    ]
    return "\n".join(lines)


def parse(log: str) -> Result:
    paths: list[TimingPath] = []
    cells: dict[str, int] = {}
    annotation: dict[str, int] = {}
    done = False
    for line in log.splitlines():
        words = line.split()
        if len(words) in (4, 5) and words[0] == "Found" and words[1].isdigit() and words[-1] == "drivers.":
            annotation[" ".join(words[2:-1])] = int(words[1])
            continue
        if not words or words[0] != MARKER:
            continue
        if done:
            raise StaError(f"output after the end marker: {line!r}")
        if words[1:] == ["done"]:
            done = True
        elif len(words) == 7 and words[1] == "path":
            corner, check, slack, start, end = words[2:]
            if corner not in KIT_LIBERTY or check not in CHECKS:
                raise StaError(f"unknown corner or check: {line!r}")
            try:
                value = float(slack)
            except ValueError:
                raise StaError(f"unparsed slack: {line!r}") from None
            if not math.isfinite(value):
                raise StaError(f"slack is not a number: {line!r}")
            paths.append(TimingPath(corner, check, value, start, end))
        elif len(words) == 4 and words[1] == "cells" and words[3].isdigit():
            cells[words[2]] = int(words[3])
        else:
            raise StaError(f"unparsed line: {line!r}")
    if not done:
        raise StaError("OpenSTA stopped before the end of the script")
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise StaError("no parasitic annotation report")
    return Result(paths, sum(annotation.values()), cells)


def worst(paths: list[TimingPath]) -> TimingPath:
    if not paths:
        raise StaError("no timed path")
    return min(paths, key=lambda path: path.slack)


def judge(result: Result) -> tuple[list[TimingPath], list[str]]:
    """Worst path of each corner and check, and the reasons the block fails."""
    rows = []
    failures = []
    for corner in KIT_LIBERTY:
        for check in CHECKS:
            found = [p for p in result.paths if p.corner == corner and p.check == check]
            if not found:
                raise StaError(f"no {check} path at {corner}")
            path = worst(found)
            rows.append(path)
            if path.slack < 0:
                failures.append(f"{check} slack {path.slack:.3f} ns at {corner} ({path.start} to {path.end})")
    if result.unannotated:
        failures.append(f"{result.unannotated} drivers without full parasitics")
    return rows, failures


def shown(path) -> str:
    return report.shown(path, ROOT)


def describe(root: Path = ROOT) -> str:
    try:
        return report.revision(root, dirty=True)
    except (report.ReportError, OSError) as error:
        raise StaError(f"cannot name the revision: {error}") from None


def revision(path: Path) -> str:
    """The revision that the report names; a committed report must come from a clean tree."""
    try:
        return report.refuse_dirty(describe(), path, COMMITTED, ROOT)
    except report.ReportError as error:
        raise StaError(str(error)) from None


# Buffers between flops

@dataclass(frozen=True)
class CellPins:
    inputs: frozenset
    outputs: frozenset
    clocks: frozenset
    sequential: bool


SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def cell_pins(paths: list[Path]) -> dict[str, CellPins]:
    """Pin directions of every cell in the Liberty files, and whether the cell holds state."""
    cells = {}
    for path in paths:
        path = Path(path).resolve()
        if not path.is_file():
            raise StaError(f"no Liberty file {path}")
        cells.update(library_pins(path, path.stat().st_mtime_ns))
    return cells


# The kit's Liberty takes a third of a second to read, and the tests time many blocks with it.
@functools.cache
def library_pins(path: Path, stamp: int) -> dict[str, CellPins]:
    from iffy_chain.views import liberty
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise StaError(str(error)) from None
    cells = {}
    for cell in library.all("cell"):
        pins = {"input": set(), "output": set(), "clock": set()}
        for pin in cell.all("pin"):
            direction = pin.attributes.get("direction")
            for name in pin.names:
                if direction in ("input", "inout"):
                    pins["input"].add(name)
                if direction in ("output", "inout"):
                    pins["output"].add(name)
                if pin.attributes.get("clock") == "true":
                    pins["clock"].add(name)
        sequential = any(cell.all(kind) for kind in SEQUENTIAL)
        cells[cell.names[0]] = CellPins(frozenset(pins["input"]), frozenset(pins["output"]),
                                        frozenset(pins["clock"]), sequential)
    return cells


def read_netlist(path: Path):
    # syncgen_leaf.py beside this script reads the same netlist
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    try:
        from syncgen_leaf import LeafError, read_netlist as read
    finally:
        sys.path.pop(0)
    try:
        return read(path)
    except LeafError as error:
        raise StaError(str(error)) from None


def buffers_between_flops(netlist, cells: dict[str, CellPins]) -> list[tuple[str, str]]:
    """(instance, cell) of every one-input cell on a path from an output of a flop or latch to one of its inputs that
    is not a clock. Buffers and delay cells are found by their one input, whatever the flow names them."""
    readers, drivers = {}, {}
    starts, ends = set(), set()
    for instance in netlist.instances.values():
        if not instance.pins:
            continue
        if instance.cell not in cells:
            raise StaError(f"no Liberty gives the pins of {instance.cell} ({instance.name})")
        pins = cells[instance.cell]
        for pin, net in instance.pins.items():
            if pin not in pins.inputs | pins.outputs:
                raise StaError(f"{instance.name} joins pin {pin}, which {instance.cell} does not have")
            if pins.sequential:
                if pin in pins.outputs:
                    starts.add(net)
                if pin in pins.inputs - pins.clocks:
                    ends.add(net)
                continue
            if pin in pins.inputs:
                readers.setdefault(net, set()).add(instance.name)
            if pin in pins.outputs:
                drivers.setdefault(net, set()).add(instance.name)

    def reach(nets, gates, onward):
        found, todo = set(), list(nets)
        while todo:
            for name in gates.get(todo.pop(), ()):
                if name not in found:
                    found.add(name)
                    instance = netlist.instances[name]
                    todo += [net for pin, net in instance.pins.items() if pin in onward(cells[instance.cell])]
        return found

    between = reach(starts, readers, lambda pins: pins.outputs) & reach(ends, drivers, lambda pins: pins.inputs)
    return sorted((name, netlist.instances[name].cell) for name in between
                  if len(cells[netlist.instances[name].cell].inputs) == 1)


ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\S+) (net|pin) violations")


def antenna(log: Path) -> dict[str, int]:
    """Net and pin violations of the last antenna check in the detailed-routing log."""
    if not log.is_file():
        raise StaError(f"no routing log {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = ANTENNA.search(line)
        if match:
            if not match[1].isdigit():
                raise StaError(f"unparsed antenna count: {line!r}")
            found[match[2]] = int(match[1])
    if set(found) != {"net", "pin"}:
        raise StaError(f"{log} holds no antenna check")
    return found


def markdown(rows: list[TimingPath], failures: list[str], result: Result, made: str,
             violations: dict[str, int], buffers: list[tuple[str, str]]) -> str:
    cells = ", ".join(f"{count} {cell}" for cell, count in sorted(result.cells.items())) or "none"
    lines = [
        "<!-- generated by block/sta.py; do not edit -->",
        "# Chain block timing",
        "",
        made,
        "OpenSTA reads the routed netlist, its SDC and the SPEF that OpenRCX extracted at the end of the ORFS run.",
        "Each corner links the kit's sg13g2_stdcell Liberty and our own of the same corner,",
        "and the one SPEF is used at both corners.",
        f"The block contains {cells}.",
        "",
        "| Corner | Check | Worst slack (ns) | Startpoint | Endpoint |",
        "|---|---|---|---|---|",
    ]
    for path in rows:
        lines.append(f"| {path.corner} | {path.check} | {path.slack:.3f} | {path.start} | {path.end} |")
    lines.append("")
    if failures:
        lines.append("The block fails timing:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
        lines.append("")
    else:
        lines.append("Every setup and hold slack, recovery and removal included, is at least zero.")
    lines.append(f"OpenROAD's antenna check after detailed routing found {violations['net']} net and "
                 f"{violations['pin']} pin violations.")
    lines += ["", "## Buffers between flops", "",
              f"The routed netlist has {len(buffers)} cells with one input (buffers, delay cells or inverters) on paths",
              "from an output of a flop or latch to one of its inputs that is not a clock."]
    if buffers:
        lines += ["", "| Instance | Cell |", "|---|---|", *(f"| {name} | {cell} |" for name, cell in buffers)]
    lines.append("")
    return "\n".join(lines)


def unjudged(error: StaError, made: str) -> str:
    return "\n".join([
        "<!-- generated by block/sta.py; do not edit -->",
        "# Chain block timing",
        "",
        made,
        f"The block's timing could not be judged, so it fails: {error}.",
        "",
    ])


def run_sta(script: Path, log: Path) -> str:
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=STA_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StaError(f"OpenSTA did not run: {error}") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise StaError(f"OpenSTA exited with {run.returncode}, see {log}")
    return text


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", type=Path, default=ROOT / "build" / "block")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib")
    parser.add_argument("--lef-dir", type=Path, default=None, help="LEF folder that the flow read, named in the report")
    parser.add_argument("--kit-lib-dir", type=Path, default=kit_liberty_dir())
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "block_sta.md")
    parser.add_argument("--command", default=None, help="command named in the report (default: this command line)")
    parser.add_argument("--routing-log", type=Path, default=None,
                        help="ORFS detailed-routing log (default: the flow's 5_2_route.log under --block)")
    args = parser.parse_args(argv)
    command = args.command or report.command_line(__file__, argv, ROOT)

    # a committed report is refused before anything runs
    try:
        made = revision(args.report)
    except StaError as error:
        print(f"sta.py: {error}", file=sys.stderr)
        return 1
    header = report.made_by(command, made, args.lib_dir, args.lef_dir, ROOT)

    work = args.block / "sta"
    work.mkdir(parents=True, exist_ok=True)
    script = work / "chain_sta.tcl"
    script.write_text(tcl_script(args.block.resolve(), args.kit_lib_dir.resolve(), args.lib_dir.resolve()))

    args.report.parent.mkdir(parents=True, exist_ok=True)
    try:
        libraries = [args.kit_lib_dir / KIT_LIBERTY["typ"], args.lib_dir / "iffy_typ.lib"]
        buffers = buffers_between_flops(read_netlist(args.block / "6_final.v"), cell_pins(libraries))
        result = parse(run_sta(script, work / "sta.log"))
        rows, failures = judge(result)
        log = args.routing_log or args.block / "flow" / "logs" / "ihp-sg13g2" / "chain" / "base" / "5_2_route.log"
        violations = antenna(log)
        failures += [f"{count} {kind} antenna violations" for kind, count in violations.items() if count]
        if revision(args.report) != made:
            raise StaError(f"the revision changed from {made} during the run")
    except StaError as error:
        args.report.write_text(unjudged(error, header))
        print(f"sta.py: {error}", file=sys.stderr)
        return 1

    args.report.write_text(markdown(rows, failures, result, header, violations, buffers))
    for path in rows:
        print(f"{path.corner:5} {path.check:6} {path.slack:8.3f} ns  {path.start} -> {path.end}")
    print(f"{len(buffers)} buffers between flops{': ' if buffers else ''}{', '.join(name for name, _ in buffers)}")
    for failure in failures:
        print(f"sta.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
