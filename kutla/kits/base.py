from dataclasses import dataclass, field


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float          # um (um2 for areas)
    source: str           # rule name in the kit's own deck or manual


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    layers: dict
    pin_layers: dict
    rules: dict
    devices: dict
    w_range: tuple
    l_range: tuple
    vdd: float
    vdd_range: tuple
    dbu: float = 0.001
    length_unit: str = ""     # suffix of W and L in a netlist; "" where the models take um
    extra: dict = field(default_factory=dict)

    def rule(self, name):
        return self.rules[name].value

    def nm(self, name):
        """A rule value in database units."""
        return round(self.rules[name].value / self.dbu)

    def has(self, role):
        return role in self.layers

    @property
    def contact_metal(self):
        """The layer that contacts land on: local interconnect where the kit has one."""
        return "local" if self.has("local") else "m1"

    def layer(self, role):
        try:
            return self.layers[role]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer for '{role}'") from None

    def model(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"kind must be one of {', '.join(sorted(self.devices))}, not '{kind}'") from None
