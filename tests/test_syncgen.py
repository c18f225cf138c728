import re

import pytest
from conftest import ROOT, ngspice

from iffy_chain import spice, tech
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
    names = {device.name for device in stage(circuit, "CLKD", "CLKDN")}
    assert names == {"MP5", "MN5"} and circuit.device("MP7").gate == "CLKD"


def test_clock_pin_reaches_gates_only():
    """The charge of M and of the drivers comes from the cell's supply, so no device has CLK on a source or drain."""
    circuit = get("SYNCGEN_X1")
    assert [device.name for device in circuit.devices if "CLK" in (device.drain, device.source)] == []
    assert any(device.gate == "CLK" for device in circuit.devices)


def recovery_deck(corner, keeper):
    """The committed schematic with CLK held low, started from M low and MA high, the state that the keeper would
    hold if the mux could not pull M up; SYNCA and SYNCB carry 80 fF each."""
    vdd = corner.vdd
    cell = re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "SYNCGEN_X1.cdl").read_text())
    if keeper:
        cell = re.sub(r"(?m)^(XM[NP]9 M) MA ", r"\1 VDD ", cell)
    return "\n".join([
        "* SYNCGEN_X1 from a wrong start with CLK low", *spice.header(corner), cell,
        "vdd vdd 0 {vdd}", "vclk clk 0 0", "xgen clk synca syncb vdd 0 SYNCGEN_X1", "ca synca 0 80f", "cb syncb 0 80f",
        f".ic v(xgen.m)=0 v(xgen.ma)={vdd:g} v(synca)=0", ".control", "tran 10p 5n uic",
        "meas tran m find v(xgen.m) at=5n", "meas tran synca find v(synca) at=5n", ".endc", ".end", ""])


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_mux_node_leaves_a_wrong_start_with_the_clock_low(tmp_path, corner):
    """With CLK low, TX2 holds M at CLKN through the keeper's NMOS, so M has one settled level and SYNCA is high
    whatever the power-up state. The same deck with the keeper's NMOS held on and its PMOS off shows the pull that M
    wins against: it must leave M at 60% of VDD or more, clear of the predriver's threshold."""
    found = {}
    for keeper in (False, True):
        folder = tmp_path / f"keeper_{keeper}"
        folder.mkdir()
        (folder / "bench.sp").write_text(recovery_deck(tech.corner(corner), keeper))
        found[keeper] = spice.parse(ngspice(folder), ["m", "synca"])
    vdd = tech.corner(corner).vdd
    assert found[False]["m"] > 0.98 * vdd and found[False]["synca"] > 0.98 * vdd, found
    assert found[True]["m"] > 0.6 * vdd, found
