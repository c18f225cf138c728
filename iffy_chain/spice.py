"""ngspice runs: one folder each, one thread each, a pool of them, and their printed results."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import tech

PROJECT = Path(__file__).resolve().parents[1]
BUILD = PROJECT / "build" / "spice"
SEED = 1

# A run that hangs is stopped and reported as failed rather than left to stall the pool.
HANG_SECONDS = 1800

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed", re.I)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|could not find|singular matrix|gmin stepping failed|"
                   r"source stepping failed|undefined parameter|too (few|many) parameters", re.I)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    """A deck body (no title, models or .end) and the names that it must print."""

    cell: str
    corner: tech.Corner
    name: str
    body: str
    results: tuple
    repeats: int = 1  # values that the deck prints under each name

    def folder(self, root=None):
        return Path(root or BUILD) / self.cell / self.corner.name / self.name


def header(corner):
    return [*tech.model_lines(corner), f".option seed={SEED}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit():
    return ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in tech.osdi_files())]


def text_of(deck):
    return "\n".join([f"* {deck.cell} {deck.name} at {deck.corner.name} ({deck.corner.process}, {deck.corner.vdd:g} V, "
                      f"{deck.corner.temp:g} C), written by iffy-chain (iffy_chain/spice.py)",
                      *header(deck.corner), deck.body.rstrip("\n"), ".end", ""])


def parse(text, names):
    """{name: value} for every wanted name, the last printed where a name repeats. A failed measure, an error line,
    a missing or unreadable value raises."""
    return {name: values[-1] for name, values in printed(text, names).items()}


def parse_repeated(text, names, repeats):
    """{name: [value, ...]} in the order printed, with exactly repeats values under every wanted name."""
    found = printed(text, names)
    if counted := [f"{name} {len(values)} times" for name, values in found.items() if len(values) != repeats]:
        raise SpiceError(f"ngspice printed {', '.join(counted)}, where {repeats} values each were wanted")
    return found


def printed(text, names):
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        if match := FAILED_MEASURE.match(line):
            raise SpiceError(f"measure {match[1]} failed: {line.strip()}")
        if ERROR.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")
        name = re.match(r"\s*([A-Za-z_]\w*)", line)
        if not name or name[1].lower() not in wanted:
            continue
        match = RESULT.match(line)
        if not match or not NUMBER.fullmatch(match[2]):
            raise SpiceError(f"cannot read the result line {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    if missing := sorted(wanted - set(found)):
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def run(deck, root=None):
    folder = deck.folder(root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    (folder / "deck.sp").write_text(text_of(deck))
    log = folder / "ngspice.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=HANG_SECONDS)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {HANG_SECONDS} s on {folder / 'deck.sp'}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {log}")
    try:
        return parse(done.stdout, deck.results) if deck.repeats == 1 else parse_repeated(done.stdout, deck.results, deck.repeats)
    except SpiceError as error:
        raise SpiceError(f"{error}; see {log}") from None


def workers():
    given = os.environ.get("IFFY_CHAIN_JOBS")
    if given:
        if not given.isdigit() or int(given) < 1:
            raise SpiceError(f"IFFY_CHAIN_JOBS is {given!r}; give a whole number of parallel runs")
        return int(given)
    return len(os.sched_getaffinity(0)) or 1


def run_all(decks, root=None, jobs=None):
    """Results in the order of the decks. Each ngspice is its own process, so a pool of threads keeps jobs of them busy."""
    decks = list(decks)
    names = [deck.folder(root) for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks share a run folder")
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = [pool.submit(run, deck, root) for deck in decks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
