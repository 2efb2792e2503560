import math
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
    polarity: str = "n"
    vt_mismatch_mv_um: float = 0.0
    beta_mismatch_pct_um: float = 0.0


@dataclass(frozen=True)
class Routing:
    """The block's wiring: device pads and the strips from them on one metal, the buses in the channels between
    rows on the next, and the trunks across the rows on the one above, with the rules that space them."""

    strip: str
    strip_via: str
    bus: str
    trunk_via: str
    trunk: str
    strip_via_size: str
    strip_via_enclosures: tuple    # by the strip's metal, by the bus's
    strip_space: str
    bus_space: str
    trunk_via_size: str
    trunk_via_enclosures: tuple    # by the bus's metal, by the trunk's
    trunk_space: str
    trunk_wide_space: str          # to a trunk-metal plate wider than the rule's threshold
    implant_space: str             # between p+ implants of two blocks that abut
    bus_area: str = ""             # least area of a bus-metal shape, where the kit has such a rule


@dataclass(frozen=True)
class Simulation:
    library: str
    sections: dict
    probe: str
    operating_point: dict
    mismatch_sections: dict = field(default_factory=dict)
    table_lengths_um: dict = field(default_factory=dict)
    table_widths_um: dict = field(default_factory=dict)
    spiceinit: str = ""
    diffusion_um: float = 0.0
    surface_potential_v: float = 0.85
    pnp: str = ""
    pnp_libraries: tuple = ()

    def section(self, process, mismatch=False):
        sections = self.mismatch_sections if mismatch else self.sections
        try:
            return sections[process]
        except KeyError:
            kind = "mismatch section" if mismatch else "model section"
            raise KitError(f"no {kind} for the process {process!r}; known: {', '.join(sections)}") from None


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
    simulation: Simulation = None
    vdba_start: dict = field(default_factory=dict)
    mim_density_ff_um2: float = 2.0
    mim_perimeter_ff_um: float = 0.0
    mim_model: str = ""        # plates in the order top, bottom
    mim_min_side_um: float = 2.0
    z_wiring_ff: float = 0.0   # allowance for the wiring on the VDBA's z net
    # the drawn layout's capacitance on the VDBA's inner nets as (net, other net, fF), "0" standing for the
    # substrate and the quiet nets; the sizing tool adds it to the buffer it simulates and to the OTA's poles
    layout_ff: tuple = ()
    routing: Routing = None
    lef_names: dict = field(default_factory=dict)   # logical metal layer to its LEF name
    well_spacing_um: float = 0.0    # between n-wells of different nets
    well_enclosure_um: float = 0.0  # n-well past p+ diffusion
    instance_words: str = ""   # written after W and L on every transistor instance
    grid_sizes_only: bool = False   # tables are looked up only at their own W and L
    layer_properties: str = ""   # KLayout layer colours under PDK_ROOT, for pictures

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

    def wiring(self):
        if self.routing is None:
            raise KitError(f"{self.name} gives no routing layers for a layout")
        return self.routing

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"{self.name} has no layer named {name}") from None

    def instance_parameters(self, width_um, length_um):
        """W, L and, where the models leave them at zero, the junction areas and perimeters."""
        scale = 1e-6 / self.length_scale
        words = [f"w={width_um * scale:.6g}", f"l={length_um * scale:.6g}"]
        side = self.simulation.diffusion_um if self.simulation else 0.0
        if side:
            area = width_um * side * scale ** 2
            perimeter = 2 * (width_um + side) * scale
            words += [f"as={area:.6g}", f"ad={area:.6g}", f"ps={perimeter:.6g}", f"pd={perimeter:.6g}"]
        return " ".join(words)

    def mim_parameters(self, value_pf):
        """W and L of a square MIM capacitor of value_pf, on the kit's grid."""
        if not self.mim_model:
            raise KitError(f"{self.name} names no MIM capacitor")
        density, perimeter = self.mim_density_ff_um2, self.mim_perimeter_ff_um
        side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * density * value_pf * 1e3)) / (2 * density)
        grid = 2 * self.grid_nm / 1000
        side = round(side / grid) * grid
        if side < self.mim_min_side_um:
            raise KitError(f"{self.name}: {value_pf:g} pF needs a side of {side:g} um, below the "
                           f"{self.mim_min_side_um:g} um that {self.mim_model} allows")
        scale = 1e-6 / self.length_scale
        return f"w={side * scale:.6g} l={side * scale:.6g}"


KITS = {"sky130": "sky130", "sg13g2": "sg13g2"}


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}")
    return import_module(f"necova.kits.{KITS[name]}").KIT
