"""Our own figures against testbenches that share no code with the benches that made them: MAJ3_X1 internal energy
and leakage of a written typ Liberty, BSFF_X1 energy per cycle of the comparison with the kit flop, and SYNCGEN_X1's
pulse bench and committed typ Liberty.

signoff re-simulates the delays of the row cells (arcs), but SYNCGEN_X1 is a bench cell, so its delays are here too."""

import itertools
import re

import pytest
from conftest import ROOT, bench_on_schematic, close, ngspice

from iffy_chain import characterise, compare, spice, tech
from iffy_chain.characterise import decks
from iffy_chain.views import liberty

SLEW, LOAD = 70e-12, 4e-15
VDD = 1.2
UP, DOWN, END = 1e-9, 4e-9, 7e-9


def run_bench(folder, netlist=None):
    """Both side states of A at once, each copy on its own supply and load; the operating point and the waves.

    The side input at 1 has a source of its own, so that the charge that couples into its gate stays out of the
    supply's energy, while the leakage at the operating point counts both."""
    models = tech.kit_path("libs.tech", "ngspice", "models")
    cell = re.sub(r"(?m)^M", "XM", (netlist or ROOT / "cells" / "MAJ3_X1.cdl").read_text())
    (folder / "maj3.spice").write_text(cell)
    full = SLEW / 0.6  # a straight ramp whose 20% to 80% takes SLEW
    ramp = (f"pwl(0 0 {UP - full / 2:.6g} 0 {UP + full / 2:.6g} {VDD} {DOWN - full / 2:.6g} {VDD} "
            f"{DOWN + full / 2:.6g} 0)")
    lines = [
        "* second simulation of MAJ3_X1, A to Y",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".include maj3.spice",
        f"va a 0 {ramp}",
        f"vfirst supplyfirst 0 {VDD}",
        f"vsecond supplysecond 0 {VDD}",
        f"vfirstside sidefirst 0 {VDD}",
        f"vsecondside sidesecond 0 {VDD}",
        "xfirst a sidefirst 0 yfirst supplyfirst 0 MAJ3_X1",
        "xsecond a 0 sidesecond ysecond supplysecond 0 MAJ3_X1",
        f"cfirst yfirst 0 {LOAD}",
        f"csecond ysecond 0 {LOAD}",
        ".option method=gear reltol=1e-4",
        ".control",
        "op",
        f"let standing_first = {VDD} * (i(vfirst) + i(vfirstside))",
        f"let standing_second = {VDD} * (i(vsecond) + i(vsecondside))",
        "print standing_first standing_second",
        f"tran 0.5p {END:.6g} 0 10p",
        "wrdata waves.txt v(a) v(yfirst) v(ysecond) i(vfirst) i(vsecond)",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    said = ngspice(folder)
    standing = {name: -float(value) for name, value in re.findall(r"(?m)^standing_(\w+) = (\S+)$", said)}
    rows = [[float(word) for word in line.split()] for line in (folder / "waves.txt").read_text().splitlines() if line.strip()]
    columns = list(zip(*rows))
    waves = {"time": columns[0], "a": columns[1], "first": columns[3], "second": columns[5],
             "supply first": columns[7], "supply second": columns[9]}
    return standing, waves


def energy(time, amperes, start, stop):
    """Charge that the supply delivers between start and stop, less the current that it carries at stop, times VDD."""
    total, held = 0.0, None
    for k in range(1, len(time)):
        if time[k - 1] >= start and time[k] <= stop:
            total += (amperes[k] + amperes[k - 1]) / 2 * (time[k] - time[k - 1])
            held = amperes[k]
    return -VDD * (total - held * (stop - start))


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """(the written typ Liberty's MAJ3_X1 cell group, the second simulation's operating point and waves)."""
    folder = tmp_path_factory.mktemp("second")
    models = characterise.characterise(["MAJ3_X1"], ["typ"], lambda name: ROOT / "cells" / f"{name}.cdl", root=folder / "spice",
                                       slews=(20e-12, SLEW), loads=(1e-15, LOAD), report=lambda line: None)
    path = liberty.write([models["MAJ3_X1", "typ"]], tech.corner("typ"), {"MAJ3_X1": 21.7728}, folder / "iffy_typ.lib")
    (folder / "bench").mkdir()
    return liberty.read(path).all("cell")[0], *run_bench(folder / "bench")


def output_pin(cell):
    return [pin for pin in cell.all("pin") if pin.names == ["Y"]][0]


@pytest.mark.xdist_group("compared")
@pytest.mark.ngspice
def test_maj3_internal_energy_of_the_typ_liberty_matches_a_second_simulation(compared):
    cell, _, waves = compared
    power = [group for group in output_pin(cell).all("internal_power") if group.attributes["related_pin"] == "A"][0]
    stated = {kind: liberty.lookup(power.all(kind)[0], SLEW, LOAD, liberty.ENERGY) for kind in ("rise_power", "fall_power")}
    full = SLEW / 0.6
    rise_window, fall_window = (UP - full / 2, DOWN - full / 2), (DOWN - full / 2, END - 0.1e-9)
    simulated = {"rise_power": 0.0, "fall_power": 0.0}
    for copy in ("first", "second"):
        # the supply charges the load on the output's rise, and that CV2 is not the cell's own
        simulated["rise_power"] += (energy(waves["time"], waves[f"supply {copy}"], *rise_window) - LOAD * VDD ** 2) / 2
        simulated["fall_power"] += energy(waves["time"], waves[f"supply {copy}"], *fall_window) / 2
    assert simulated["fall_power"] > 2 * simulated["rise_power"] > 0
    for kind in stated:
        assert stated[kind] == close(simulated[kind], rel=0.05), (kind, stated, simulated)


@pytest.mark.xdist_group("compared")
@pytest.mark.ngspice
def test_maj3_leakage_of_the_typ_liberty_matches_a_second_simulation(compared):
    cell, standing, _ = compared
    stated = {group.attributes["when"]: float(group.attributes["value"]) * liberty.LEAKAGE for group in cell.all("leakage_power")}
    assert stated["!A&B&!C"] == close(standing["first"], rel=0.05)
    assert stated["!A&!B&C"] == close(standing["second"], rel=0.05)


# BSFF_X1 energy per cycle

PERIOD, WARM_UP, CYCLES = 3e-9, 2, 8
SUPPLY = 20e-12


def cycle_bench(folder):
    """BSFF_X1 fed from a charged capacitor alone, with a pulse clock and D as a PWL that changes at every second
    cycle. Returns (the capacitor's voltage at the start and end of the window, Q after a rising and a falling D)."""
    models = tech.kit_path("libs.tech", "ngspice", "models")
    (folder / "bsff.spice").write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "BSFF_X1.cdl").read_text()))
    edge = SLEW / 0.6
    # CLK rises at half a period and falls at the period's end; D moves a quarter period into a cycle
    points, level = ["0 0"], 0
    for k in range(1, WARM_UP + CYCLES + 1):
        new = (k // 2) % 2
        if new != level:
            at = k * PERIOD + PERIOD / 4
            points += [f"{at - edge / 2:.6g} {level * VDD:g}", f"{at + edge / 2:.6g} {new * VDD:g}"]
            level = new
    start, stop = WARM_UP * PERIOD + PERIOD / 8, (WARM_UP + CYCLES) * PERIOD + PERIOD / 8
    lines = [
        "* second simulation of BSFF_X1 energy per cycle, from a charged capacitor",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".include bsff.spice",
        f"vclk clk 0 pulse(0 {VDD} {PERIOD / 2 - edge / 2:.6g} {edge:.6g} {edge:.6g} {PERIOD / 2 - edge:.6g} {PERIOD:.6g})",
        f"vd d 0 pwl({' '.join(points)})",
        f"csupply supply 0 {SUPPLY:g}",
        f".ic v(supply)={VDD}",
        "xflop d 0 clk 0 0 0 0 q so supply 0 BSFF_X1",
        f"cq q 0 {LOAD}",
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran 1p {stop + 0.1e-9:.6g} 0 20p",
        f"meas tran first find v(supply) at={start:.6g}",
        f"meas tran last find v(supply) at={stop:.6g}",
        f"meas tran qhigh find v(q) at={4 * PERIOD:.6g}",
        f"meas tran qlow find v(q) at={6 * PERIOD:.6g}",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    said = ngspice(folder, refuse=r"(?im)^error|failed")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(first|last|qhigh|qlow)\s*=\s*(\S+)", said)}
    assert set(found) == {"first", "last", "qhigh", "qlow"}, said
    return found


@pytest.mark.ngspice
def test_bsff_energy_per_cycle_matches_a_capacitor_fed_second_simulation(tmp_path):
    """Activity 0.5 at typ, both from the committed schematic. The second simulation has a 3 ns clock, counts 8 cycles
    and takes the energy that its 20 pF supply capacitor gives up. The two agreed within 0.2% (17.15 and 17.17 fJ on top
    of revision 8ba18e7). 5% catches a factor of 2, and also the 1.4 fJ per cycle that charges Q's load (8% here)."""
    flop, corner = compare.flops()[compare.OURS], tech.corner("typ")
    netlist = decks.prepare(ROOT / "cells" / "BSFF_X1.cdl", flop, tmp_path / "prepared")
    stated = compare.read_cycles(spice.run(compare.cycle_deck(netlist, flop, corner), tmp_path / "runs"), corner.vdd)["energy"]["0.5"]
    (tmp_path / "bench").mkdir()
    found = cycle_bench(tmp_path / "bench")
    assert found["qhigh"] > 0.9 * VDD and found["qlow"] < 0.1 * VDD
    assert 0 < found["first"] - found["last"] < 0.02 * VDD
    simulated = SUPPLY * (found["first"] ** 2 - found["last"] ** 2) / 2 / CYCLES
    assert stated == close(simulated, rel=0.05), (stated, simulated)


# SYNCGEN_X1 pulse bench and Liberty

# The pulse bench's load: 300 um of Metal2 at 2.535 ohm and 0.169 fF per um, then eight inputs of 4.04 fF
WIRE_LENGTH, WIRE_R, WIRE_C, INPUTS = 300e-6, 300 * 2.535, 300 * 0.169e-15, 8 * 4.04e-15
BENCH_START, BENCH_EDGE, BENCH_SLEW = 0.3e-9, 150e-12, 0.6 * 150e-12

# Liberty copy: a grid point of the pulse tables, with CLK crossing half VDD at LIBERTY_RISE and LIBERTY_FALL
LIBERTY_SLEW, LIBERTY_LOAD = 70e-12, 1e-15
LIBERTY_RISE, LIBERTY_FALL, STOP = 0.4e-9, 1.4e-9, 2.6e-9

EXTRACTED = ROOT / "build" / "extracted" / "SYNCGEN_X1.spice"
WAVES = ("v(clk)", "v(far)", "v(farb)", "v(leaf)", "v(leaffar)", "v(leaffarb)", "v(clklight)", "v(lighta)",
         "v(lightb)", "i(vclklight)", "i(vlight)")

# The pulse bench's clock leaf: sg13g2_buf_4 drives the generator and eight BSFF_X1 clock pins
LEAF_FLOPS = 8


def clock_crossings(times, volts, level, rising=True):
    found = []
    for k in range(1, len(times)):
        before, after = volts[k - 1] - level, volts[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * -before / (after - before))
    return found


def first_after(times, volts, level, after, rising=True):
    later = [time for time in clock_crossings(times, volts, level, rising) if time > after]
    assert later, f"no {'rise' if rising else 'fall'} through {level:.3g} V after {after * 1e12:.1f} ps"
    return later[0]


def integral(times, values, start, stop):
    total = 0.0
    for k in range(1, len(times)):
        if times[k - 1] >= start and times[k] <= stop:
            total += (values[k] + values[k - 1]) / 2 * (times[k] - times[k - 1])
    return total


def as_subcircuit(text, name, cell="SYNCGEN_X1"):
    """The netlist with CDL devices made subcircuit calls and .subckt cell renamed; also its ports in order."""
    text = re.sub(r"(?im)^m", "XM", re.sub(r"\n\+", " ", text))
    heading = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert heading, f"no .subckt {cell}"
    text = re.sub(rf"(?im)^(\.subckt\s+){cell}\b", rf"\g<1>{name}", text)
    text = re.sub(rf"(?im)^(\.ends)\s+{cell}\b", r"\1", text)
    return text, [word.upper() for word in heading[1].split() if "=" not in word]


def syncgen_bench(folder, extracted):
    """One deck with three copies of SYNCGEN_X1, each on its own supply; the written waves by name.

    Two schematic copies drive the pulse bench's load, with the wire as ngspice's distributed RC line. The first
    sees one CLK edge of 150 ps from rail to rail, and the second sits on a clock leaf: the kit's sg13g2_buf_4 with
    that edge on its input drives it and the CLK pins of eight BSFF_X1 schematics. The copy of the extracted netlist
    has 1 fF on both outputs, and its CLK rises and falls once with a 70 ps slew."""
    models = tech.kit_path("libs.tech", "ngspice", "models")
    schematic, schematic_ports = as_subcircuit((ROOT / "cells" / "SYNCGEN_X1.cdl").read_text(), "SYNCGEN_SCHEMATIC")
    netlist, extracted_ports = as_subcircuit(extracted.read_text(), "SYNCGEN_EXTRACTED")
    flop, flop_ports = as_subcircuit((ROOT / "cells" / "BSFF_X1.cdl").read_text(), "FLOP", "BSFF_X1")
    (folder / "schematic.spice").write_text(schematic)
    (folder / "extracted.spice").write_text(netlist)
    (folder / "flop.spice").write_text(flop)

    def copy(name, cell, ports, clock, supply, synca, syncb):
        nodes = {"CLK": clock, "SYNCA": synca, "SYNCB": syncb, "VDD": supply, "VSS": "0"}
        assert sorted(ports) == sorted(nodes), ports
        return f"x{name} {' '.join(nodes[port] for port in ports)} {cell}"

    def flops():
        for index in range(LEAF_FLOPS):
            nodes = {"CLK": "leaf", "Q": f"q{index}", "SO": f"so{index}", "VDD": "vtree"}
            yield f"xflop{index} {' '.join(nodes.get(port, '0') for port in flop_ports)} FLOP"

    ramp = LIBERTY_SLEW / 0.6
    liberty_clock = (f"pwl(0 0 {LIBERTY_RISE - ramp / 2:.6g} 0 {LIBERTY_RISE + ramp / 2:.6g} {VDD} "
                     f"{LIBERTY_FALL - ramp / 2:.6g} {VDD} {LIBERTY_FALL + ramp / 2:.6g} 0)")
    lines = [
        "* second simulation of SYNCGEN_X1: the far pin of the schematic, and the extracted cell at a Liberty point",
        f".lib {models}/cornerMOSlv.lib mos_tt", ".temp 25", ".include schematic.spice", ".include extracted.spice",
        ".include flop.spice", f'.include "{tech.stdcell("spice", "sg13g2_stdcell.spice")}"',
        f".model metal2 urc(rperl={WIRE_R / WIRE_LENGTH:.6g} cperl={WIRE_C / WIRE_LENGTH:.6g})",

        f"vdd vdd 0 {VDD}",
        f"vclk clk 0 pwl(0 0 {BENCH_START:.6g} 0 {BENCH_START + BENCH_EDGE:.6g} {VDD})",
        copy("gen", "SYNCGEN_SCHEMATIC", schematic_ports, "clk", "vdd", "synca", "syncb"),
        f"uwire synca far 0 metal2 l={WIRE_LENGTH:g}", f"cfar far 0 {INPUTS:.6g}",
        f"uwireb syncb farb 0 metal2 l={WIRE_LENGTH:g}", f"cfarb farb 0 {INPUTS:.6g}",

        f"vleafgen vleafgen 0 {VDD}", f"vtree vtree 0 {VDD}",
        "xbuffer leaf clk vtree 0 sg13g2_buf_4", *flops(),
        copy("leafgen", "SYNCGEN_SCHEMATIC", schematic_ports, "leaf", "vleafgen", "leafa", "leafb"),
        f"uleafwire leafa leaffar 0 metal2 l={WIRE_LENGTH:g}", f"cleaffar leaffar 0 {INPUTS:.6g}",
        f"uleafwireb leafb leaffarb 0 metal2 l={WIRE_LENGTH:g}", f"cleaffarb leaffarb 0 {INPUTS:.6g}",

        f"vlight vddlight 0 {VDD}", f"vclklight clklight 0 {liberty_clock}",
        copy("light", "SYNCGEN_EXTRACTED", extracted_ports, "clklight", "vddlight", "lighta", "lightb"),
        f"clighta lighta 0 {LIBERTY_LOAD:g}", f"clightb lightb 0 {LIBERTY_LOAD:g}",

        ".option method=gear reltol=1e-4", ".control", f"tran 1p {STOP:.6g} 0 2p",
        f"wrdata waves.txt {' '.join(WAVES)}", "quit", ".endc", ".end",
    ]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    ngspice(folder)
    rows = [[float(word) for word in line.split()] for line in (folder / "waves.txt").read_text().splitlines() if line.strip()]
    assert rows and all(len(row) == 2 * len(WAVES) for row in rows), "waves.txt is garbled"
    columns = list(zip(*rows))
    return {"time": columns[0]} | {name: columns[2 * k + 1] for k, name in enumerate(WAVES)}


def far_figures(waves, clock, synca, syncb):
    """T1 - T0 and T2 - T1 in seconds, the lowest level of each output as a share of VDD and its 20-80% fall and
    rise, from the one rising edge of the clock."""
    times = waves["time"]
    edges = clock_crossings(times, waves[clock], VDD / 2)
    assert len(edges) == 1, edges
    t0 = edges[0]
    t1 = first_after(times, waves[synca], VDD / 2, first_after(times, waves[synca], VDD / 2, t0, False))
    t2 = first_after(times, waves[syncb], VDD / 2, first_after(times, waves[syncb], VDD / 2, t0, False))
    found = {"t1_t0": t1 - t0, "t2_t1": t2 - t1, "low": [], "edge": []}
    for name in (synca, syncb):
        volts = waves[name]
        found["low"].append(min(volt for time, volt in zip(times, volts) if time > t0) / VDD)
        fall_start = first_after(times, volts, 0.8 * VDD, t0, False)
        fall_end = first_after(times, volts, 0.2 * VDD, fall_start, False)
        rise_start = first_after(times, volts, 0.2 * VDD, fall_end)
        rise_end = first_after(times, volts, 0.8 * VDD, rise_start)
        found["edge"] += [fall_end - fall_start, rise_end - rise_start]
    return found


def second_figures(waves):
    """Figures of the far pin for each clock case in seconds and shares of VDD, and of the Liberty point in SI units."""
    times = waves["time"]
    found = {"ramp": far_figures(waves, "v(clk)", "v(far)", "v(farb)"),
             "leaf": far_figures(waves, "v(leaf)", "v(leaffar)", "v(leaffarb)")}

    # Liberty point: both outputs must pulse and be back at VDD before CLK falls
    for name in ("v(lighta)", "v(lightb)"):
        during = [volt for time, volt in zip(times, waves[name]) if LIBERTY_RISE < time < LIBERTY_FALL]
        assert min(during) < 0.1 * VDD and during[-1] > 0.98 * VDD, name
    rise = first_after(times, waves["v(clklight)"], VDD / 2, 0)
    found["cell_fall"] = first_after(times, waves["v(lighta)"], VDD / 2, rise, False) - rise
    start = first_after(times, waves["v(lighta)"], 0.8 * VDD, rise, False)
    found["fall_transition"] = first_after(times, waves["v(lighta)"], 0.2 * VDD, start, False) - start
    ramp = LIBERTY_SLEW / 0.6
    rising, falling = (LIBERTY_RISE - ramp / 2, LIBERTY_FALL - ramp / 2), (LIBERTY_FALL - ramp / 2, STOP)
    found["rise_capacitance"] = -integral(times, waves["i(vclklight)"], *rising) / VDD
    found["fall_capacitance"] = integral(times, waves["i(vclklight)"], *falling) / VDD
    found["energy"] = -VDD * integral(times, waves["i(vlight)"], 0, STOP) - 2 * LIBERTY_LOAD * VDD ** 2
    assert times[0] == 0
    found["leakage"] = -VDD * waves["i(vlight)"][0]
    return found


@pytest.fixture(scope="module")
def syncgen_runs(tmp_path_factory):
    """(what the signoff pulse bench prints on the committed schematic at typ, the second bench's figures)."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make cells extracts it")
    folder = tmp_path_factory.mktemp("syncgen")
    said = bench_on_schematic(folder / "deck", (ROOT / "benches" / "syncgen_pulse.sp").read_text(),
                              ["SYNCGEN_X1", "BSFF_X1"], kit=True)
    printed = {}
    for name, value in re.findall(r"(?m)^(t1_t0|t2_t1|low|edge) = (\S+)$", said):
        printed.setdefault(name, []).append(float(value))
    assert {name: len(values) for name, values in printed.items()} == {"t1_t0": 2, "t2_t1": 2, "low": 4, "edge": 8}, said
    # the deck prints the ramp case and then the leaf case under each name
    stated = {case: {"t1_t0": printed["t1_t0"][index] * 1e-12, "t2_t1": printed["t2_t1"][index] * 1e-12,
                     "low": printed["low"][2 * index:2 * index + 2],
                     "edge": [value * 1e-12 for value in printed["edge"][4 * index:4 * index + 4]]}
              for index, case in enumerate(("ramp", "leaf"))}
    (folder / "second").mkdir()
    return stated, second_figures(syncgen_bench(folder / "second", EXTRACTED))


# The second bench reads the first CLK edge after the operating point, and the signoff bench reads its second cycle.
# Figures quoted below are from runs on the schematic of the clock-buffered cell, on top of revision 446d9fe.

@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["ramp", "leaf"])
def test_syncgen_t1_of_the_pulse_bench_matches_a_second_simulation(syncgen_runs, case):
    """T1 - T0 was 370.4 ps (ramp) and 358.1 ps (leaf) in the signoff bench, and 369.0 and 356.5 ps in the second. 5%
    catches a factor of 2, and SYNCA's fall at the far pin taken for its rise."""
    stated, simulated = syncgen_runs
    assert stated[case]["t1_t0"] == close(simulated[case]["t1_t0"], rel=0.05), (stated[case], simulated[case])


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["ramp", "leaf"])
def test_syncgen_t2_of_the_pulse_bench_matches_a_second_simulation(syncgen_runs, case):
    """T2 - T1 was 225.7 ps (ramp) and 225.2 ps (leaf) in the signoff bench, and 225.0 and 224.5 ps in the second.
    5% catches a factor of 2, SYNCB's fall at the far pin taken for its rise, and T2 read from T0."""
    stated, simulated = syncgen_runs
    assert stated[case]["t2_t1"] == close(simulated[case]["t2_t1"], rel=0.05), (stated[case], simulated[case])


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["ramp", "leaf"])
def test_syncgen_edges_of_the_pulse_bench_match_a_second_simulation(syncgen_runs, case):
    """20-80% fall and rise of SYNCA and then SYNCB at the far pin: 75.4, 91.5, 81.4 and 95.0 ps (ramp) and 75.4,
    91.6, 81.3 and 95.0 ps (leaf) in the signoff bench, 74.8, 91.0, 80.7 and 94.5 ps and 74.8, 91.1, 80.6 and 94.6 ps
    in the second. 5% catches a factor of 2, a 10-90% edge (a third longer at least), and the fall and rise of one
    output exchanged, which lie 21% (SYNCA) and 17% (SYNCB) apart."""
    stated, simulated = syncgen_runs
    for edge, (said, found) in enumerate(zip(stated[case]["edge"], simulated[case]["edge"])):
        assert said == close(found, rel=0.05), (edge, stated[case]["edge"], simulated[case]["edge"])


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["ramp", "leaf"])
def test_syncgen_lows_of_the_pulse_bench_match_a_second_simulation(syncgen_runs, case):
    """Lowest SYNCA and SYNCB level at the far pin during the pulse: 0.0513 and 0.0446 of VDD (ramp) and 0.0537 and
    0.0466 (leaf) in the signoff bench, 0.0487 and 0.0428 and 0.0512 and 0.0456 in the second. Near VSS a relative tolerance means
    nothing, so the two are held within 2% of VDD (24 mV), the share in which the characteriser takes an output to be
    at its rail. That catches a pulse that stops 24 mV or more short of where the other bench takes it, and so a
    factor of 2 on either level."""
    stated, simulated = syncgen_runs
    for output, said, found in zip(("SYNCA", "SYNCB"), stated[case]["low"], simulated[case]["low"]):
        assert abs(said - found) <= 0.02, (output, stated[case]["low"], simulated[case]["low"])


def syncgen_cell():
    cells = [cell for cell in liberty.read(ROOT / "lib" / "iffy_typ.lib").all("cell") if cell.names == ["SYNCGEN_X1"]]
    assert len(cells) == 1
    return cells[0]


def syncgen_pin(name):
    pins = [pin for pin in syncgen_cell().all("pin") if pin.names == [name]]
    assert len(pins) == 1
    return pins[0]


def synca_table(kind):
    timing = syncgen_pin("SYNCA").all("timing")
    assert len(timing) == 1 and timing[0].attributes["related_pin"] == "CLK"
    return liberty.lookup(timing[0].all(kind)[0], LIBERTY_SLEW, LIBERTY_LOAD, liberty.TIME)


def cycle_energy(slew):
    powers = syncgen_pin("CLK").all("internal_power")
    assert len(powers) == 1
    return sum(liberty.lookup_row(powers[0].all(kind)[0], slew, liberty.ENERGY) for kind in ("rise_power", "fall_power"))


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
def test_syncgen_clock_to_synca_fall_of_the_typ_liberty_matches_a_second_simulation(syncgen_runs):
    """CLK to SYNCA falling at 70 ps and 1 fF, a grid point of the committed typ Liberty, against the extracted netlist
    that the characteriser read: 111.3 ps in the Liberty and 111.3 ps in the second bench. 5% catches a factor of 2,
    cell_rise in its place (295.9 ps), and the table read one slew point further (127.0 ps at 130 ps)."""
    _, simulated = syncgen_runs
    assert synca_table("cell_fall") == close(simulated["cell_fall"], rel=0.05), simulated["cell_fall"]


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
def test_syncgen_synca_fall_slew_of_the_typ_liberty_matches_a_second_simulation(syncgen_runs):
    """SYNCA's 20-80% fall at the same point: 12.3 ps in the Liberty and 12.4 ps in the second bench, which takes
    steps of 2 ps at most to draw this short edge. 10% catches a factor of 2, a 10-90% slew (a third longer at least)
    and the 14.7 ps of the rise in its place."""
    _, simulated = syncgen_runs
    assert synca_table("fall_transition") == close(simulated["fall_transition"], rel=0.10), simulated["fall_transition"]


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
def test_syncgen_clock_capacitance_of_the_typ_liberty_matches_a_second_simulation(syncgen_runs):
    """Charge that the 70 ps CLK source delivers over its rise and takes back over its fall, over VDD, with 1 fF on
    both outputs: 13.35 and 13.35 fF in the Liberty, 13.36 and 13.36 fF in the second bench, since CLK meets gates
    alone. The pin's capacitance is the greater of the two. 5% catches a factor of 2."""
    _, simulated = syncgen_runs
    clock = syncgen_pin("CLK").attributes
    stated = {kind: float(clock[kind]) * liberty.CAPACITANCE for kind in ("capacitance", "rise_capacitance", "fall_capacitance")}
    greater = max(simulated["rise_capacitance"], simulated["fall_capacitance"])
    assert stated["capacitance"] == close(greater, rel=0.05), (stated, simulated)
    assert stated["rise_capacitance"] == close(simulated["rise_capacitance"], rel=0.05), (stated, simulated)
    assert stated["fall_capacitance"] == close(simulated["fall_capacitance"], rel=0.05), (stated, simulated)


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
def test_syncgen_cycle_energy_of_the_typ_liberty_matches_a_second_simulation(syncgen_runs):
    """rise_power plus fall_power of CLK at 70 ps against the supply's energy over the light copy's whole cycle, less
    the 2.9 fJ that charges its two 1 fF loads: 228.43 fJ in the Liberty and 228.38 fJ in the second bench. Leakage
    over the cycle is about 4 aJ and is left in. 5% catches a factor of 2 and fall_power (33.4 fJ) left out."""
    _, simulated = syncgen_runs
    assert cycle_energy(LIBERTY_SLEW) == close(simulated["energy"], rel=0.05), simulated["energy"]


@pytest.mark.xdist_group("syncgen_runs")
@pytest.mark.ngspice
def test_syncgen_leakage_of_the_typ_liberty_matches_a_second_simulation(syncgen_runs):
    """Supply current of the light copy at the operating point, CLK low, times VDD: 1449.8 pW in the Liberty's !CLK
    state and 1449.8 pW in the second bench. 5% catches a factor of 2 and the CLK state (1732.7 pW) in its place."""
    _, simulated = syncgen_runs
    groups = {group.attributes["when"]: group for group in syncgen_cell().all("leakage_power")}
    stated = float(groups["!CLK"].attributes["value"]) * liberty.LEAKAGE
    assert stated == close(simulated["leakage"], rel=0.05), (stated, simulated["leakage"])


def test_syncgen_bench_energy_with_loads_matches_a_hand_calculation():
    """The cycle energy with loads of the ramp case in reports/cells.md at typ, which the signoff bench gave on the
    extracted cell in the run at revision 446d9fe, against a hand calculation from the committed typ Liberty. Each
    output swings down and up once a cycle, so the supply delivers C VDD^2 for each: 2 x 83.0 fF x 1.44 V^2 =
    239.1 fJ. With the Liberty's 228.8 fJ at the bench's 90 ps CLK slew that makes 467.9 fJ, against 461.4 fJ in the
    report. The internal part is a little smaller with the bench's load than with the Liberty's 1 fF. 10% catches the
    load counted at half (24% low), the loads left out and a factor of 2."""
    lines = (ROOT / "reports" / "cells.md").read_text().splitlines()
    headings = [line for line in lines if "Cycle energy with loads (fJ)" in line]
    assert len(headings) == 1, "reports/cells.md has no single table of bench figures"
    columns = [word.strip() for word in headings[0].strip("|").split("|")]
    table = itertools.takewhile(lambda line: line.startswith("|"), lines[lines.index(headings[0]) + 2:])
    rows = [[word.strip() for word in line.strip("|").split("|")] for line in table]
    typical = [row for row in rows if row[:3] == ["SYNCGEN_X1", "typ", "150 ps ramp"]]
    assert len(typical) == 1
    stated = float(typical[0][columns.index("Cycle energy with loads (fJ)")]) * 1e-15

    load = 2 * (WIRE_C + INPUTS) * VDD ** 2
    assert stated == close(cycle_energy(BENCH_SLEW) + load, rel=0.10), (stated, cycle_energy(BENCH_SLEW), load)
