"""SYNCGEN_X1: the SYNCA and SYNCB pulse generator of XSEUFF2_X1.

We read Fig. 8 of "Efficient Flip-Flop Designs for SET/SEU Mitigation with Tolerance to Crosstalk Induced Signal
Delays" (Section III-B) as a mux on the delayed clock CLKD. CLK is buffered inside the cell to CLKN, and the mux
node M is its complement: TX2 passes CLKN onto M while CLKD is low, and TX1 pulls M to VDD once CLKD has risen, so
M is low only from the rising CLK to the rising CLKD and the falling CLK gives no pulse. SYNCA follows M through a
predriver and the driver, with a keeper on M, and SYNCB is SYNCA delayed through a static buffer (delta0).

| Devices | Role |
|---|---|
| MP1 to MN4 | delta1 chain, four equal inverters from CLK to CLKD |
| MP5, MN5 | CLKDN, the complement of CLKD |
| MP6_0 to MN6_3 | clock buffer, CLK to CLKN |
| MP7, MN7_0, MN7_1 | TX2: PMOS on CLKD, NMOS on CLKDN |
| MP8_0, MP8_1 | TX1 on CLKDN, M to VDD |
| MP9, MN9 | keeper of M |
| MP10_0 to MN10_4 | SYNCA predriver, M to MA |
| MP11_0 to MN11_6 | SYNCA driver |
| MP12 to MN15_6 | delta0 buffer and SYNCB driver |
"""

from . import Circuit, Device

# M and the drivers take their charge from the cell's own supply through the clock buffer, never through the CLK
# pin, so that the pulse does not hang on the strength of the clock tree's buffer. The buffer's PMOS is weak, which
# sets its threshold low, so that CLKN falls early on the rising CLK; its rising edge comes while TX2 is off.
STAGES = 4
STAGE_P, STAGE_N = 0.84, 0.55
INVERT_P, INVERT_N = 0.84, 0.55
BUFFER_P, BUFFER_N, BUFFER_COLUMNS = 0.63, 0.95, 4
PASS_P, PASS_N, PASS_COLUMNS = 1.12, 0.95, 2
PULL_P = 1.12
HOLD = 0.30
PREDRIVE_P, PREDRIVE_N, PREDRIVE_COLUMNS = 1.12, 0.55, 5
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


def circuit():
    chain = ["CLK", *[f"D{index}" for index in range(1, STAGES)], "CLKD"]
    devices = []
    for index in range(STAGES):
        devices += inverter(index + 1, chain[index], chain[index + 1], STAGE_P, STAGE_N)
    devices += inverter(5, "CLKD", "CLKDN", INVERT_P, INVERT_N)
    devices += inverter(6, "CLK", "CLKN", BUFFER_P, BUFFER_N, BUFFER_COLUMNS)

    # mux
    devices += [Device("MP7", "pmos", "M", "CLKD", "CLKN", PASS_P)]
    devices += [Device(f"MN7_{column}", "nmos", "M", "CLKDN", "CLKN", PASS_N) for column in range(PASS_COLUMNS)]
    devices += [Device(f"MP8_{column}", "pmos", "M", "CLKDN", "VDD", PULL_P) for column in range(PASS_COLUMNS)]

    # keeper and drivers
    devices += inverter(9, "MA", "M", HOLD, HOLD)
    devices += inverter(10, "M", "MA", PREDRIVE_P, PREDRIVE_N, PREDRIVE_COLUMNS)
    devices += inverter(11, "MA", "SYNCA", DRIVE_P, DRIVE_N, DRIVE_COLUMNS)
    devices += inverter(12, "SYNCA", "E1", *SKEW[0])
    devices += inverter(13, "E1", "E2", *SKEW[1])
    devices += inverter(14, "E2", "SB", PRE_P, PRE_N, PRE_COLUMNS)
    devices += inverter(15, "SB", "SYNCB", DRIVE_P, DRIVE_N, DRIVE_COLUMNS)

    # The clock buffer sits at the CLK end beside the first chain stage. TX1's PMOS and TX2's NMOS share their
    # columns on CLKDN.
    plan = [(f"MP6_{column}", f"MN6_{column}") for column in range(BUFFER_COLUMNS)]
    plan += [(f"MP{index}", f"MN{index}") for index in range(1, STAGES + 1)]
    plan += [("MP5", "MN5"), ("MP7", None)]
    plan += [(f"MP8_{column}", f"MN7_{column}") for column in range(PASS_COLUMNS)]
    plan += [("MP9", "MN9")]
    plan += [(f"MP10_{column}", f"MN10_{column}") for column in range(PREDRIVE_COLUMNS)]
    plan += [(f"MP11_{column}", f"MN11_{column}") for column in range(DRIVE_COLUMNS)]
    plan += [("MP12", "MN12"), ("MP13", "MN13")]
    plan += [(f"MP14_{column}", f"MN14_{column}") for column in range(PRE_COLUMNS)]
    plan += [(f"MP15_{column}", f"MN15_{column}") for column in range(DRIVE_COLUMNS)]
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
