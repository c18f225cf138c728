from iffy_chain.circuits import get

RAILS = {"VDD", "VSS"}


def stage(circuit, gate, output):
    """The devices gated by gate that reach output, directly or through nodes that only they use."""
    gated = [device for device in circuit.devices if device.gate == gate]
    others = {net for device in circuit.devices if device.gate != gate for net in (device.drain, device.source, device.gate)}
    allowed = {output, *RAILS} | {net for device in gated for net in (device.drain, device.source) if net not in others}
    return [device for device in gated if {device.drain, device.source} <= allowed]


def test_delta1_chain_is_an_even_number_of_equal_stages():
    circuit = get("SYNCGEN_X1")
    chain = ["CLK", *[f"D{index}" for index in range(1, 10) if f"D{index}" in circuit.nets], "CLKD"]
    stages = [sorted((device.kind, device.width, device.length) for device in stage(circuit, gate, output))
              for gate, output in zip(chain, chain[1:])]
    assert len(stages) >= 4 and len(stages) % 2 == 0
    assert all(found and found == stages[0] for found in stages)


def test_stage_leaves_out_devices_that_drive_other_nets():
    circuit = get("SYNCGEN_X1")
    names = {device.name for device in stage(circuit, "D3", "CLKD")}
    assert names and "MN6" not in names
