"""Test circuit for the row-cell generator: a transmission-gate D flip-flop with no split column (20 transistors)."""

from iffy_chain.circuits import Circuit, Device


def circuit():
    p, n = 0.84, 0.55
    devices = [
        # clock buffers
        Device("MP0", "pmos", "CLKN", "CLK", "VDD", p), Device("MN0", "nmos", "CLKN", "CLK", "VSS", n),
        Device("MP1", "pmos", "CLKP", "CLKN", "VDD", p), Device("MN1", "nmos", "CLKP", "CLKN", "VSS", n),
        # master: pass gate, keeper, inverter
        Device("MP2", "pmos", "D", "CLKP", "MA", p), Device("MN2", "nmos", "D", "CLKN", "MA", n),
        Device("MP3", "pmos", "MA", "CLKN", "KP", p), Device("MN3", "nmos", "MA", "CLKP", "KN", n),
        Device("MP4", "pmos", "KP", "MB", "VDD", p), Device("MN4", "nmos", "KN", "MB", "VSS", n),
        Device("MP5", "pmos", "MB", "MA", "VDD", p), Device("MN5", "nmos", "MB", "MA", "VSS", n),
        # slave: pass gate, keeper, output inverter
        Device("MP6", "pmos", "MB", "CLKN", "SA", p), Device("MN6", "nmos", "MB", "CLKP", "SA", n),
        Device("MP7", "pmos", "SA", "CLKP", "SP", p), Device("MN7", "nmos", "SA", "CLKN", "SN", n),
        Device("MP8", "pmos", "SP", "Q", "VDD", p), Device("MN8", "nmos", "SN", "Q", "VSS", n),
        Device("MP9", "pmos", "Q", "SA", "VDD", 1.12), Device("MN9", "nmos", "Q", "SA", "VSS", 0.74),
    ]
    # no split column: each pass gate shares its column with the keeper device on the same clock
    plan = [("MP0", "MN0"), ("MP1", "MN1"), (None, "MN4"), ("MP2", "MN3"), ("MP3", "MN2"), ("MP4", None),
            ("MP5", "MN5"), (None, "MN8"), ("MP6", "MN7"), ("MP7", "MN6"), ("MP8", None), ("MP9", "MN9")]
    return Circuit("TGFF_TEST", ["D", "CLK"], ["Q"], devices, {"Q": "IQ"}, plan)
