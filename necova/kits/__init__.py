from dataclasses import dataclass, field
from importlib import import_module


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    value_um: float
    text: str

    @property
    def nm(self):
        return round(self.value_um * 1000)


@dataclass(frozen=True)
class DeviceKind:
    model: str
    min_width_um: float
    min_length_um: float
    max_width_um: float
    max_length_um: float


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    length_scale: float
    grid_nm: int
    devices: dict
    layers: dict
    rules: dict
    metals: tuple = field(default=())

    def rule(self, name):
        try:
            return self.rules[name].nm
        except KeyError:
            raise KitError(f"{self.name} has no rule named {name}") from None

    def device(self, role):
        try:
            return self.devices[role]
        except KeyError:
            raise KitError(f"{self.name} has no device for the role {role}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"{self.name} has no layer named {name}") from None


KITS = {"sky130": "sky130"}


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}")
    return import_module(f"necova.kits.{KITS[name]}").KIT
