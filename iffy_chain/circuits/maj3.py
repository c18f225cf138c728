"""Three-input majority: a mirror stage gives the complement, an inverter drives Y."""

from . import Circuit, Device

P_STACK, N_STACK = 0.84, 0.55
P_OUT, N_OUT = 1.12, 0.74


def circuit():
    devices = [
        # pull-up of the mirror stage
        Device("MP0", "pmos", "PX", "A", "VDD", P_STACK),
        Device("MP1", "pmos", "VDD", "B", "PX", P_STACK),
        Device("MP2", "pmos", "PX", "C", "YN", P_STACK),
        Device("MP3", "pmos", "YN", "B", "PW", P_STACK),
        Device("MP4", "pmos", "PW", "A", "VDD", P_STACK),
        # pull-down of the mirror stage
        Device("MN0", "nmos", "NX", "A", "VSS", N_STACK),
        Device("MN1", "nmos", "VSS", "B", "NX", N_STACK),
        Device("MN2", "nmos", "NX", "C", "YN", N_STACK),
        Device("MN3", "nmos", "YN", "B", "NW", N_STACK),
        Device("MN4", "nmos", "NW", "A", "VSS", N_STACK),
        # output inverter
        Device("MP5", "pmos", "Y", "YN", "VDD", P_OUT),
        Device("MN5", "nmos", "Y", "YN", "VSS", N_OUT),
    ]
    # The break beside C leaves room for C's pin and its via; without it C is boxed in by A, B and YN.
    plan = [("MP0", "MN0"), ("MP1", "MN1"), None, ("MP2", "MN2"), ("MP3", "MN3"), ("MP4", "MN4"), ("MP5", "MN5")]
    return Circuit(
        name="MAJ3_X1",
        inputs=["A", "B", "C"],
        outputs=["Y"],
        devices=devices,
        functions={"Y": "(A&B)|(B&C)|(C&A)"},
        plan=plan,
    )
