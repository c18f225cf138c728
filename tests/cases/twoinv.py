"""Test circuit for the grid router: two inverters in a row."""

from iffy_chain.circuits import Circuit, Device


def circuit():
    devices = [Device("MP0", "pmos", "X", "A", "VDD", 0.84), Device("MN0", "nmos", "X", "A", "VSS", 0.55),
               Device("MP1", "pmos", "Y", "X", "VDD", 0.84), Device("MN1", "nmos", "Y", "X", "VSS", 0.55)]
    return Circuit("TWOINV_TEST", ["A"], ["Y"], devices, {"Y": "A"}, [("MP0", "MN0"), ("MP1", "MN1")])
