"""SYNCGEN_X1: the SYNCA and SYNCB pulse generator of XSEUFF2_X1.

We read Fig. 8 of "Efficient Flip-Flop Designs for SET/SEU Mitigation with Tolerance to Crosstalk Induced Signal
Delays" (Section III-B) as a mux on the delayed clock CLKD. TX2 passes CLK onto the mux node M while CLKD is low
and TX1 passes VSS once CLKD has risen, so M is high only from the rising CLK to the rising CLKD and the falling
CLK gives no pulse. SYNCA is M inverted by one driver, with a keeper on M, and SYNCB is SYNCA delayed through a
static buffer (delta0).

| Devices | Role |
|---|---|
| MP1A to MN4B | delta1 chain, four equal stages from CLK to CLKD |
| MP5, MN5 | TX2 PMOS (M to CLK) and TX1 NMOS (M to VSS), both on CLKD |
| MN6 | TX2 NMOS on D3 |
| MP7, MN7 | SYNCA driver |
| MP8, MN8 | keeper of M |
| MP9 to MN12 | delta0 buffer and SYNCB driver |
"""

from . import Circuit, Device

# Each delta1 stage is two parallel PMOS over two stacked NMOS: slow enough that two stages are over a quarter
# of T1 - T0, while the last stage still drives the mux with a sharp CLKD. The NMOS stays under 0.96 um because
# the kit's NWell edge in a neighbouring cell must keep NW.d to it.
STAGES = 4
STAGE_P, STAGE_N = 0.56, 0.95
MAIN_P, MAIN_N, MAIN_COLUMNS = 0.63, 0.68, 4
SIDE_N = 0.74
HOLD = 0.30
DRIVE_P, DRIVE_N, DRIVE_COLUMNS = 1.12, 0.74, 7
PRE_P, PRE_N, PRE_COLUMNS = 1.12, 0.74, 2

# delta0 stages: the first slow to fall and the second slow to rise, so that SYNCB stays low a little longer than SYNCA
SKEW = ((0.42, 0.30), (0.42, 0.42))

DESCRIPTION = ("Each SYNCGEN_X1 and its flops (at most eight XSEUFF2_X1) sit on one clock leaf net, and the SYNCA and "
               "SYNCB nets are never buffered, because clock skew or a buffer there moves T1 and T2 where STA cannot "
               "see it (design review R2-4).")


def inverter(name, gate, output, p, n, columns=1):
    devices = []
    for column in range(columns):
        suffix = f"_{column}" if columns > 1 else ""
        devices += [Device(f"MP{name}{suffix}", "pmos", output, gate, "VDD", p),
                    Device(f"MN{name}{suffix}", "nmos", output, gate, "VSS", n)]
    return devices


def delay_stage(index, gate, output):
    stack = f"S{index}"
    return [Device(f"MP{index}A", "pmos", output, gate, "VDD", STAGE_P),
            Device(f"MP{index}B", "pmos", output, gate, "VDD", STAGE_P),
            Device(f"MN{index}A", "nmos", stack, gate, "VSS", STAGE_N),
            Device(f"MN{index}B", "nmos", output, gate, stack, STAGE_N)]


def circuit():
    chain = ["CLK", *[f"D{index}" for index in range(1, STAGES)], "CLKD"]
    devices = []
    for index in range(STAGES):
        devices += delay_stage(index + 1, chain[index], chain[index + 1])

    # mux
    for column in range(MAIN_COLUMNS):
        devices += [Device(f"MP5_{column}", "pmos", "M", "CLKD", "CLK", MAIN_P),
                    Device(f"MN5_{column}", "nmos", "M", "CLKD", "VSS", MAIN_N)]
    # TX2's NMOS takes the last stage's input, so that it is off before TX1 pulls M down. TX1 has no PMOS,
    # because a PMOS passing VSS only brings M to a threshold above it and its VSS diffusion would need a strap
    # across the whole row.
    devices += [Device("MN6", "nmos", "M", chain[-2], "CLK", SIDE_N)]

    # drivers and keeper
    devices += inverter(7, "M", "SYNCA", DRIVE_P, DRIVE_N, DRIVE_COLUMNS)
    devices += inverter(8, "SYNCA", "M", HOLD, HOLD)
    devices += inverter(9, "SYNCA", "E1", *SKEW[0])
    devices += inverter(10, "E1", "E2", *SKEW[1])
    devices += inverter(11, "E2", "SB", PRE_P, PRE_N, PRE_COLUMNS)
    devices += inverter(12, "SB", "SYNCB", DRIVE_P, DRIVE_N, DRIVE_COLUMNS)

    # Neighbouring delay stages are mirrored so that they share VSS in pairs. The keeper comes before the
    # four mux columns, so that both strips run unbroken from the last stage to MN6.
    plan = []
    for index in range(1, STAGES + 1):
        plan += [(f"MP{index}{half}", f"MN{index}{half}") for half in ("AB" if index % 2 else "BA")]
    plan += [("MP8", "MN8")]
    plan += [(f"MP5_{column}", f"MN5_{column}") for column in range(MAIN_COLUMNS)]
    plan += [(None, "MN6")]
    plan += [(f"MP7_{column}", f"MN7_{column}") for column in range(DRIVE_COLUMNS)]
    plan += [("MP9", "MN9"), ("MP10", "MN10")]
    plan += [(f"MP11_{column}", f"MN11_{column}") for column in range(PRE_COLUMNS)]
    plan += [(f"MP12_{column}", f"MN12_{column}") for column in range(DRIVE_COLUMNS)]
    return Circuit(
        name="SYNCGEN_X1",
        inputs=["CLK"],
        outputs=["SYNCA", "SYNCB"],
        devices=devices,
        functions={},
        plan=plan,
        trigger="CLK",
        router="grid",
        description=DESCRIPTION,
    )
