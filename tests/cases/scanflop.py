"""Test circuit for the row-cell generator: a scan flip-flop shaped like BSFF_X1 (48 transistors).

PH2 and PH1 latch D on CLK, LA takes SI on SCA or Q on CAPTURE, LB takes LA on SCB and drives SO, and
UPDATE loads PH1 from LB. Latches are transmission gates with clocked-inverter keepers."""

from iffy_chain.circuits import Circuit, Device

P, N = 0.42, 0.42
P_OUT, N_OUT = 1.12, 0.74


def pair(name, gate, output, p=P, n=N):
    """An inverter: its two devices."""
    return [Device(f"MP{name}", "pmos", output, gate, "VDD", p), Device(f"MN{name}", "nmos", output, gate, "VSS", n)]


def circuit():
    devices = [
        *pair(0, "CLK", "CLKN"), *pair(1, "CLKN", "CLKP"),
        # PH2: open while CLK is low
        Device("MP2", "pmos", "D", "CLKP", "M", P), Device("MN2", "nmos", "D", "CLKN", "M", N),
        *pair(3, "M", "MB"),
        Device("MP4", "pmos", "KP2", "MB", "VDD", P), Device("MP5", "pmos", "M", "CLKN", "KP2", P),
        Device("MN4", "nmos", "KN2", "MB", "VSS", N), Device("MN5", "nmos", "M", "CLKP", "KN2", N),
        # PH1: open while CLK is high
        Device("MP6", "pmos", "MB", "CLKN", "S", P), Device("MN6", "nmos", "MB", "CLKP", "S", N),
        *pair(7, "S", "Q", P_OUT, N_OUT),
        Device("MP8", "pmos", "KP1", "Q", "VDD", P), Device("MP9", "pmos", "S", "CLKP", "KP1", P),
        Device("MN8", "nmos", "KN1", "Q", "VSS", N), Device("MN9", "nmos", "S", "CLKN", "KN1", N),
        # UPDATE loads PH1 from LB
        *pair(10, "UPDATE", "UPDN"),
        Device("MP11", "pmos", "B", "UPDN", "S", P), Device("MN11", "nmos", "B", "UPDATE", "S", N),
        # LA: SI on SCA, Q on CAPTURE
        *pair(12, "SCA", "SCAN"), *pair(13, "CAPTURE", "CAPN"),
        Device("MP14", "pmos", "SI", "SCAN", "A", P), Device("MN14", "nmos", "SI", "SCA", "A", N),
        Device("MP15", "pmos", "Q", "CAPN", "A", P), Device("MN15", "nmos", "Q", "CAPTURE", "A", N),
        *pair(16, "A", "AB"),
        Device("MP17", "pmos", "KPA", "AB", "VDD", P), Device("MP18", "pmos", "A", "SCA", "KPA", P),
        Device("MN17", "nmos", "KNA", "AB", "VSS", N), Device("MN18", "nmos", "A", "SCAN", "KNA", N),
        # LB: LA on SCB, drives SO
        *pair(19, "SCB", "SCBN"),
        Device("MP20", "pmos", "AB", "SCBN", "B", P), Device("MN20", "nmos", "AB", "SCB", "B", N),
        *pair(21, "B", "SO", 0.84, 0.55),
        Device("MP22", "pmos", "KPB", "SO", "VDD", P), Device("MP23", "pmos", "B", "SCB", "KPB", P),
        Device("MN22", "nmos", "KNB", "SO", "VSS", N), Device("MN23", "nmos", "B", "SCBN", "KNB", N),
    ]
    # every column has one gate net: a pass gate is paired with the keeper device on the same clock
    plan = [
        ("MP0", "MN0"), ("MP1", "MN1"),
        (None, "MN4"), ("MP2", "MN5"), ("MP5", "MN2"), ("MP4", None), ("MP3", "MN3"),
        (None, "MN8"), ("MP6", "MN9"), ("MP9", "MN6"), ("MP8", None), ("MP7", "MN7"),
        ("MP10", "MN10"), ("MP11", None), (None, "MN11"),
        ("MP12", "MN12"), ("MP13", "MN13"), ("MP18", "MN14"), ("MP14", "MN18"), ("MP15", None), (None, "MN15"),
        ("MP17", "MN17"), ("MP16", "MN16"),
        ("MP19", "MN19"), ("MP23", "MN20"), ("MP20", "MN23"), ("MP22", "MN22"), ("MP21", "MN21"),
    ]
    return Circuit("SCANFLOP_TEST", ["D", "SI", "CLK", "SCA", "SCB", "CAPTURE", "UPDATE"], ["Q", "SO"], devices,
                   {"Q": "IQ", "SO": "ILB"}, plan)
