"""Cell schematics: transistors, nets, ports and the column plan for layout."""

from dataclasses import dataclass, field
from importlib import import_module
from pathlib import Path

LENGTH = 0.13


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    width: float
    length: float = LENGTH

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]

    @property
    def bulk(self):
        return {"nmos": "VSS", "pmos": "VDD"}[self.kind]


@dataclass
class Circuit:
    name: str
    inputs: list
    outputs: list
    devices: list
    functions: dict  # output -> Liberty function
    plan: list  # gate columns, each (pmos name or None, nmos name or None); None alone is a diffusion break
    storage: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)  # net -> trunk height in um, for the channel router's drafts
    router: str = "channel"  # the drafting router: channel, or grid for latches and flops
    wiring: Path = None  # the committed wiring plan
    description: str = ""
    trigger: str = ""  # for a pulse cell, the input whose rising edge sends a low pulse down every output

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, "VDD", "VSS"]

    @property
    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def check(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: device names repeat")
        planned = [name for column in self.plan if column for name in column if name]
        if sorted(planned) != sorted(names):
            raise ValueError(f"{self.name}: the column plan does not hold every device exactly once")
        for port in self.ports:
            if port not in self.nets:
                raise ValueError(f"{self.name}: port {port} is on no device")
        if self.trigger and self.trigger not in self.inputs:
            raise ValueError(f"{self.name}: the trigger {self.trigger} is not an input")
        return self


CELLS = {
    "BSFF_X1": "bsff",
    "MAJ3_X1": "maj3",
    "SYNCGEN_X1": "syncgen",
}


def get(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}; known: {', '.join(sorted(CELLS))}")
    module = import_module(f"{__name__}.{CELLS[name]}")
    circuit = module.circuit()
    circuit.wiring = Path(module.__file__).with_suffix(".wiring")
    return circuit.check()
