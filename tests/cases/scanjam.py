"""Test circuit for the row-cell generator: a scan flip-flop shaped like BSFF_X1 (40 transistors) whose
latches are pass gates with a weak feedback inverter, so that each pass gate is one split column.

PH2 and PH1 latch D on CLK, LA takes SI on SCA or Q on CAPTURE, LB takes LA on SCB and drives SO, and
UPDATE loads PH1 from LB."""

from iffy_chain.circuits import Circuit, Device

GATE, INVERTER, FEEDBACK = 0.42, 0.42, 0.30


def inverter(name, gate, output, width=INVERTER):
    return [Device(f"MP{name}", "pmos", output, gate, "VDD", width), Device(f"MN{name}", "nmos", output, gate, "VSS", width)]


def passgate(name, left, right, enable, disable):
    return [Device(f"MP{name}", "pmos", left, disable, right, GATE), Device(f"MN{name}", "nmos", left, enable, right, GATE)]


def circuit():
    devices = [
        *inverter(0, "CLK", "CLKN"), *inverter(1, "CLKN", "CLKP"),
        # PH2: open while CLK is low
        *passgate(2, "D", "M", "CLKN", "CLKP"), *inverter(3, "M", "MB"), *inverter(4, "MB", "M", FEEDBACK),
        # PH1: open while CLK is high
        *passgate(5, "MB", "S", "CLKP", "CLKN"), *inverter(6, "S", "Q", 0.84), *inverter(7, "Q", "S", FEEDBACK),
        # UPDATE loads PH1 from LB
        *inverter(8, "UPDATE", "UPDN"), *passgate(9, "B", "S", "UPDATE", "UPDN"),
        # LA: SI on SCA, Q on CAPTURE
        *inverter(10, "SCA", "SCAN"), *passgate(11, "SI", "A", "SCA", "SCAN"),
        *inverter(12, "CAPTURE", "CAPN"), *passgate(13, "Q", "A", "CAPTURE", "CAPN"),
        *inverter(14, "A", "AB"), *inverter(15, "AB", "A", FEEDBACK),
        # LB: LA on SCB, drives SO
        *inverter(16, "SCB", "SCBN"), *passgate(17, "AB", "B", "SCB", "SCBN"),
        *inverter(18, "B", "SO", 0.84), *inverter(19, "SO", "B", FEEDBACK),
    ]
    plan = [(f"MP{index}", f"MN{index}") for index in
            (0, 1, 2, 4, 3, 5, 7, 6, 8, 9, 10, 11, 12, 13, 15, 14, 16, 17, 19, 18)]
    return Circuit("SCANJAM_TEST", ["D", "SI", "CLK", "SCA", "SCB", "CAPTURE", "UPDATE"], ["Q", "SO"], devices,
                   {"Q": "IQ", "SO": "ILB"}, plan)
