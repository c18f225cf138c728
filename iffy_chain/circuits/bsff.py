"""BSFF_X1: scan flip-flop of four latches.

PH2 (open while CLK is low) and PH1 (open while CLK is high) make a positive-edge flip-flop from D to Q.
LA takes SI while SCA is high or Q while CAPTURE is high; LB takes LA while SCB is high and drives SO.
UPDATE loads PH1 from LB. Each latch is a transmission gate into a node held by a clocked keeper, and
every keeper is off while any of its latch's gates is open. The keepers of PH1 and LB take their node's
complement from an inverter of their own (SF, BF) rather than from Q and SO, so that the load on an output
does not hold its latch back.

| Latch | Node | Holds | Open while |
|---|---|---|---|
| PH2 | M | D | CLK low |
| PH1 | S | not Q | CLK high (from MB), UPDATE high (from B) |
| LA | A | SO after SCB | SCA high (from SI), CAPTURE high (from Q) |
| LB | B | not SO | SCB high (from AB) |
"""

from . import Circuit, Device

GATE = 0.42  # transmission gates and the inverters they load
KEEP = 0.30  # keeper stacks
P_Q, N_Q = 1.12, 0.74  # Q driver, as MAJ3_X1's Y
P_SO, N_SO = 0.84, 0.55  # SO driver: one SI pin and a row's wire
WIDE = (None, None)  # a diffusion break two slots wider, room for the grid router's vias


def inverter(name, gate, output, p=GATE, n=GATE):
    return [Device(f"MP{name}", "pmos", output, gate, "VDD", p), Device(f"MN{name}", "nmos", output, gate, "VSS", n)]


def passgate(name, left, right, on, off):
    """Transmission gate: NMOS gate on, PMOS gate off."""
    return [Device(f"MP{name}", "pmos", left, off, right, GATE), Device(f"MN{name}", "nmos", left, on, right, GATE)]


def circuit():
    devices = [
        # clock and strobe phases
        *inverter(0, "CLK", "CLKN"), *inverter(1, "CLKN", "CLKP"),
        *inverter(2, "UPDATE", "UPDN"), *inverter(3, "SCA", "SCAN"),
        *inverter(4, "CAPTURE", "CAPN"), *inverter(5, "SCB", "SCBN"),
        # PH2
        *passgate(6, "D", "M", "CLKN", "CLKP"), *inverter(7, "M", "MB"),
        Device("MP8", "pmos", "KP2", "MB", "VDD", KEEP), Device("MP9", "pmos", "M", "CLKN", "KP2", KEEP),
        Device("MN8", "nmos", "KN2", "MB", "VSS", KEEP), Device("MN9", "nmos", "M", "CLKP", "KN2", KEEP),
        # PH1
        *passgate(10, "MB", "S", "CLKP", "CLKN"), *passgate(11, "B", "S", "UPDATE", "UPDN"),
        *inverter(12, "S", "Q", P_Q, N_Q), *inverter(26, "S", "SF", KEEP, KEEP),
        Device("MP13", "pmos", "KP1", "SF", "VDD", KEEP), Device("MP14", "pmos", "KQ1", "CLKP", "KP1", KEEP),
        Device("MP15", "pmos", "S", "UPDATE", "KQ1", KEEP),
        Device("MN13", "nmos", "KN1", "SF", "VSS", KEEP), Device("MN14", "nmos", "KM1", "CLKN", "KN1", KEEP),
        Device("MN15", "nmos", "S", "UPDN", "KM1", KEEP),
        # LA
        *passgate(16, "SI", "A", "SCA", "SCAN"), *passgate(17, "Q", "A", "CAPTURE", "CAPN"),
        *inverter(18, "A", "AB"),
        Device("MP19", "pmos", "KPA", "AB", "VDD", KEEP), Device("MP20", "pmos", "KQA", "SCA", "KPA", KEEP),
        Device("MP21", "pmos", "A", "CAPTURE", "KQA", KEEP),
        Device("MN19", "nmos", "KNA", "AB", "VSS", KEEP), Device("MN20", "nmos", "KMA", "SCAN", "KNA", KEEP),
        Device("MN21", "nmos", "A", "CAPN", "KMA", KEEP),
        # LB
        *passgate(22, "AB", "B", "SCB", "SCBN"), *inverter(23, "B", "SO", P_SO, N_SO), *inverter(27, "B", "BF", KEEP, KEEP),
        Device("MP24", "pmos", "KPB", "BF", "VDD", KEEP), Device("MP25", "pmos", "B", "SCB", "KPB", KEEP),
        Device("MN24", "nmos", "KNB", "BF", "VSS", KEEP), Device("MN25", "nmos", "B", "SCBN", "KNB", KEEP),
    ]
    # Each pass-gate device shares its column with the keeper device on the same gate net. The keeper
    # stacks of PH2 and LB fill the columns beside the pass gates with lone devices, and those of PH1 and
    # LA meet at the column of their feedback gate.
    plan = [
        ("MP0", "MN0"), *WIDE, ("MP1", "MN1"),
        (None, "MN8"), ("MP6", "MN9"), ("MP9", "MN6"), ("MP8", None), ("MP7", "MN7"), *WIDE,
        ("MP2", "MN2"), *WIDE,
        ("MP15", "MN11"), ("MP14", "MN10"), *WIDE, ("MP13", "MN13"), *WIDE, ("MP10", "MN14"), ("MP11", "MN15"), *WIDE,
        ("MP12", "MN12"), ("MP26", "MN26"),
        ("MP3", "MN3"), *WIDE, ("MP4", "MN4"), *WIDE,
        ("MP21", "MN17"), ("MP20", "MN16"), *WIDE, ("MP19", "MN19"), *WIDE, ("MP16", "MN20"), ("MP17", "MN21"), *WIDE,
        ("MP18", "MN18"), *WIDE,
        ("MP5", "MN5"),
        (None, "MN24"), ("MP22", "MN25"), ("MP25", "MN22"), ("MP24", None), ("MP23", "MN23"), ("MP27", "MN27"),
    ]
    return Circuit(
        name="BSFF_X1",
        inputs=["D", "SI", "CLK", "SCA", "SCB", "CAPTURE", "UPDATE"],
        outputs=["Q", "SO"],
        devices=devices,
        functions={"Q": "IPH1", "SO": "ILB"},
        plan=plan,
        storage=["PH2", "PH1", "LA", "LB"],
        router="grid",
    )
