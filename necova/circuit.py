import re
from dataclasses import dataclass

NAME = re.compile(r"[a-z][a-z0-9_]*")


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    kind: str

    KINDS = ("supply", "ground", "input", "output", "inout")

    def __post_init__(self):
        if not NAME.fullmatch(self.name):
            raise CircuitError(f"port name {self.name!r} must be lower case letters, digits and _")
        if self.kind not in self.KINDS:
            raise CircuitError(f"port {self.name} has kind {self.kind!r}, not one of {', '.join(self.KINDS)}")


@dataclass(frozen=True)
class Net:
    name: str

    def __post_init__(self):
        if not NAME.fullmatch(self.name):
            raise CircuitError(f"net name {self.name!r} must be lower case letters, digits and _")


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    width_um: float
    length_um: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)

    @property
    def shorted(self):
        return len(set(self.terminals)) == 1


@dataclass(frozen=True)
class Capacitor:
    name: str
    value_pf: float
    plus: str
    minus: str

    def __post_init__(self):
        if not self.value_pf > 0:
            raise CircuitError(f"capacitor {self.name} must have a positive value, not {self.value_pf!r} pF")


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple = ()

    def __post_init__(self):
        if not NAME.fullmatch(self.name):
            raise CircuitError(f"circuit name {self.name!r} must be lower case letters, digits and _")
        port_names = [port.name for port in self.ports]
        device_names = [device.name for device in self.devices] + [item.name for item in self.capacitors]
        for kind, names in (("port", port_names), ("device", device_names)):
            twice = sorted({name for name in names if names.count(name) > 1})
            if twice:
                raise CircuitError(f"{self.name}: {kind} names used twice: {', '.join(twice)}")
        for device in self.devices:
            for net in device.terminals:
                Net(net)
        for capacitor in self.capacitors:
            Net(capacitor.plus)
            Net(capacitor.minus)
        used = {net for device in self.devices for net in device.terminals}
        for port in self.ports:
            if port.kind not in ("supply", "ground") and port.name not in used:
                raise CircuitError(f"{self.name}: port {port.name} reaches no device")

    @property
    def nets(self):
        found = [port.name for port in self.ports]
        for device in self.devices:
            found += [net for net in device.terminals if net not in found]
        return tuple(found)

    def check_sizes(self, kit):
        for device in self.devices:
            kind = kit.device(device.role)
            if not kind.min_width_um <= device.width_um <= kind.max_width_um:
                raise CircuitError(f"{device.name}: W = {device.width_um:g} um is outside {kind.model}'s "
                                   f"{kind.min_width_um:g} to {kind.max_width_um:g} um")
            if not kind.min_length_um <= device.length_um <= kind.max_length_um:
                raise CircuitError(f"{device.name}: L = {device.length_um:g} um is outside {kind.model}'s "
                                   f"{kind.min_length_um:g} to {kind.max_length_um:g} um")
            for value in (device.width_um, device.length_um):
                if abs(value * 1000 / kit.grid_nm - round(value * 1000 / kit.grid_nm)) > 1e-6:
                    raise CircuitError(f"{device.name}: {value:g} um is off the {kit.grid_nm} nm grid")

    def spice(self, kit):
        self.check_sizes(kit)
        lines = [f".subckt {self.name} {' '.join(port.name for port in self.ports)}"]
        for device in self.devices:
            model = kit.device(device.role).model
            parameters = kit.instance_parameters(device.width_um, device.length_um)
            words = f"{parameters} {kit.instance_words}".strip()
            lines.append(f"x{device.name} {' '.join(device.terminals)} {model} {words}")
        for capacitor in self.capacitors:
            lines.append(f"x{capacitor.name} {capacitor.plus} {capacitor.minus} {kit.mim_model} "
                         f"{kit.mim_parameters(capacitor.value_pf)}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

