import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kutla.netlist import subckt_text


@dataclass
class Device:
    name: str             # instance name without the leading X
    model: str
    terminals: tuple      # d, g, s, b
    w: float
    l: float
    group: str = ""       # which ring, if any, the generator placed the device in


@dataclass
class Port:
    name: str
    role: str             # metal role, such as m1
    box: db.Box


@dataclass
class Ring:
    kind: str             # p or n
    net: str
    inner: db.Box         # the opening, in dbu
    width: int            # tap width, dbu
    group: str


@dataclass
class Group:
    name: str
    ring: str             # ring kind the generator asked for: p or n
    gates: list = field(default_factory=list)   # db.Box of every gate (poly over diffusion), dbu


@dataclass
class Cell:
    kit: object
    name: str
    layout: db.Layout
    top: db.Cell
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    values: dict = field(default_factory=dict)     # drawn capacitance of each port's capacitor, fF

    @property
    def port_names(self):
        return [port.name for port in self.ports]

    def spice(self):
        return subckt_text(self.name, self.port_names, self.devices, self.kit.length_unit)

    def size_um(self):
        box = self.top.bbox()
        return box.width() * self.layout.dbu, box.height() * self.layout.dbu

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{self.name}.gds"
        spice = folder / f"{self.name}.spice"
        self.layout.write(str(gds))
        spice.write_text(self.spice())
        (folder / f"{self.name}.rings.json").write_text(self.ring_record())
        if self.values:
            (folder / f"{self.name}.values.json").write_text(json.dumps(self.values) + "\n")
        return gds, spice

    def ring_record(self):
        """The device groups that the generator placed inside rings, for the ring check."""
        dbu = self.layout.dbu
        groups = [{"name": group.name, "ring": group.ring,
                   "gates": [[round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top)]
                             for box in group.gates]}
                  for group in self.groups]
        return json.dumps({"cell": self.name, "kit": self.kit.name, "groups": groups}) + "\n"

    def summary(self):
        width, height = self.size_um()
        lines = [
            f"cell     {self.name}",
            f"size     {width:.3f} x {height:.3f} um",
            f"devices  {len(self.devices)}",
            f"ports    {' '.join(self.port_names)}",
        ]
        lines += [f"{port:<8} {value:.2f} fF" for port, value in self.values.items()]
        return "\n".join(lines)


def new_cell(kit, name):
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(name)
    return Cell(kit=kit, name=name, layout=layout, top=top)
