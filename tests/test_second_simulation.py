"""Our own energy figures against testbenches that share no code with the benches that made them: MAJ3_X1 internal
energy and leakage of a written typ Liberty, and BSFF_X1 energy per cycle of the comparison with the kit flop.

signoff re-simulates the delays (arcs); energy and leakage are our own figures and are compared here."""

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


# SYNCGEN_X1 pulse spacing

def clock_crossings(times, volts, level, rising=True):
    found = []
    for k in range(1, len(times)):
        before, after = volts[k - 1] - level, volts[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * -before / (after - before))
    return found


@pytest.mark.ngspice
def test_syncgen_t1_of_the_pulse_bench_matches_a_second_simulation(tmp_path):
    """T1 - T0 of the signoff bench on the committed schematic at typ, against a bench of its own: one PWL clock edge
    after 2 ns of CLK low, the same load written out as one lumped RC, and crossings read from the written waves. On
    top of revision afd6ec6 they gave 339.9 and 346.1 ps. 5% catches a factor of 2, and SYNCA's falling edge (about
    80 ps after CLK) taken for its rise."""
    said = bench_on_schematic(tmp_path / "deck", (ROOT / "benches" / "syncgen_pulse.sp").read_text(), "SYNCGEN_X1")
    stated = float(re.search(r"(?m)^t1_t0 = (\S+)$", said)[1]) * 1e-12

    folder = tmp_path / "second"
    folder.mkdir()
    models = tech.kit_path("libs.tech", "ngspice", "models")
    (folder / "syncgen.spice").write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "SYNCGEN_X1.cdl").read_text()))
    # 300 um of wire at 2.535 ohm and 0.169 fF per um, and eight inputs of 4.04 fF; the wire's capacitance is split
    # between its ends
    wire_r, wire_c, inputs = 300 * 2.535, 300 * 0.169e-15, 8 * 4.04e-15
    lines = [
        "* second simulation of SYNCGEN_X1, CLK to SYNCA at the far pin",
        f".lib {models}/cornerMOSlv.lib mos_tt", ".temp 25", ".include syncgen.spice",
        f"vdd vdd 0 {VDD}",
        f"vclk clk 0 pwl(0 0 2n 0 2.15n {VDD} 5n {VDD} 5.15n 0)",
        "xgen clk synca syncb vdd 0 SYNCGEN_X1",
        f"cnear synca 0 {wire_c / 2:.6g}", f"rwire synca far {wire_r:.6g}", f"cfar far 0 {wire_c / 2 + inputs:.6g}",
        f"cnearb syncb 0 {wire_c / 2:.6g}", f"rwireb syncb farb {wire_r:.6g}", f"cfarb farb 0 {wire_c / 2 + inputs:.6g}",
        ".option method=gear reltol=1e-4", ".control", "tran 1p 4n 0 5p", "wrdata waves.txt v(clk) v(far)", "quit", ".endc", ".end",
    ]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    ngspice(folder)
    rows = [[float(word) for word in line.split()] for line in (folder / "waves.txt").read_text().splitlines() if line.strip()]
    times, clock, far = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    edge = clock_crossings(times, clock, VDD / 2)
    falls = clock_crossings(times, far, VDD / 2, rising=False)
    rises = [time for time in clock_crossings(times, far, VDD / 2) if time > edge[0]]
    assert len(edge) == 1 and len(falls) == 1 and falls[0] > edge[0] and rises
    simulated = rises[0] - edge[0]
    assert stated == close(simulated, rel=0.05), (stated, simulated)
