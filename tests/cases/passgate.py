"""Test circuit: a transmission gate from input A into an inverter, so that A reaches diffusion only."""

from iffy_chain.circuits import Circuit, Device


def circuit():
    devices = [Device("MP0", "pmos", "ENB", "EN", "VDD", 0.42), Device("MN0", "nmos", "ENB", "EN", "VSS", 0.42),
               Device("MP1", "pmos", "A", "ENB", "X", 0.42), Device("MN1", "nmos", "A", "EN", "X", 0.42),
               Device("MP2", "pmos", "Y", "X", "VDD", 0.84), Device("MN2", "nmos", "Y", "X", "VSS", 0.55)]
    return Circuit("PASSGATE_TEST", ["A", "EN"], ["Y"], devices, {"Y": "!A"},
                   [("MP0", "MN0"), ("MP1", "MN1"), ("MP2", "MN2")], router="grid")
