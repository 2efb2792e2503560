from dataclasses import dataclass

from .circuit import Circuit, Device, Port
from .layout.cells import cells_for
from .layout.dtmos import strip, wire_width
from .layout.placement import Box, LayoutError, Placement

PORTS = (Port("p", "input"), Port("n", "input"), Port("tail", "inout"), Port("da", "output"),
         Port("db", "output"), Port("vdd", "supply"), Port("vss", "ground"))
SIDES = {"a": ("p", "da"), "b": ("n", "db")}
BUS_PITCH = 600


@dataclass(frozen=True)
class Dtpair:
    """The DTMOS input pair: units in common-centroid order, a dummy at each end, a substrate ring around."""

    width_um: float = 5.0
    length_um: float = 2.0
    units: int = 2
    name: str = "dtpair"

    def __post_init__(self):
        if not isinstance(self.units, int) or self.units < 1:
            raise LayoutError(f"units must be a whole number of at least 1 for each side, not {self.units!r}")
        # in one row the A positions can only sum to the B positions when the count on each side is even
        if self.units % 2:
            raise LayoutError(f"a row of {2 * self.units} units has no common-centroid order; give an even number "
                              f"of units for each side, not {self.units}")

    @property
    def order(self):
        return "ABBA" * (self.units // 2)

    def centroids(self):
        """Mean position of the A units and of the B units, in unit pitches from the first unit."""
        places = {"A": [], "B": []}
        for index, side in enumerate(self.order):
            places[side].append(index)
        return tuple(sum(found) / len(found) for found in (places["A"], places["B"]))

    def devices(self):
        found, count = [], {"a": 0, "b": 0}
        found.append(Device("dummy_left", "pfet", self.width_um, self.length_um, "vdd", "vdd", "vdd", "vdd"))
        for side in self.order.lower():
            count[side] += 1
            gate, drain = SIDES[side]
            found.append(Device(f"{side}{count[side]}", "pfet", self.width_um, self.length_um, drain, gate, "tail", gate))
        found.append(Device("dummy_right", "pfet", self.width_um, self.length_um, "vdd", "vdd", "vdd", "vdd"))
        return tuple(found)

    def circuit(self):
        return Circuit(self.name, PORTS, self.devices())

    def placement(self, kit):
        circuit = self.circuit()
        circuit.check_sizes(kit)
        drawings = cells_for(kit)
        unit = drawings.dtmos_unit(kit, self.width_um, self.length_um)
        width, routing = wire_width(kit), kit.wiring()
        spacing = round(kit.well_spacing_um * 1000) + 130
        pitch = unit.well.width + spacing
        units = [unit.moved(index * pitch, 0) for index in range(len(circuit.devices))]

        below = ["tail", "da", "db"]
        above = ["p", "n", "vdd"]
        left, right = units[0].well.left, units[-1].well.right
        bus_y = {}
        for index, net in enumerate(below):
            bus_y[net] = unit.well.bottom - 400 - width // 2 - index * BUS_PITCH
        for index, net in enumerate(above):
            bus_y[net] = unit.well.top + 400 + width // 2 + index * BUS_PITCH
        buses = {net: Box(left, y - width // 2, right, y + width // 2) for net, y in bus_y.items()}

        placement = Placement(self.name)
        for device, drawn in zip(circuit.devices, units):
            placement.extend(drawn.shapes)
            if device.shorted:
                plate = Box(drawn.source_strip.left, drawn.source_strip.bottom, drawn.drain_strip.right, drawn.gate_pad.top)
                placement.add(routing.strip, plate, "vdd")
                strip(kit, placement, drawn.gate_pad, buses["vdd"], "vdd")
                continue
            placement.add(routing.strip, drawn.gate_pad, device.gate)
            strip(kit, placement, drawn.gate_pad, buses[device.gate], device.gate)
            strip(kit, placement, drawn.source_strip, buses[device.source], device.source)
            strip(kit, placement, drawn.drain_strip, buses[device.drain], device.drain)

        for net, box in buses.items():
            placement.add(routing.bus, box, net)
            placement.pin(net, routing.bus, box)

        inside = Box(left, buses[below[-1]].bottom, right, buses[above[-1]].top).grown(600)
        shapes, metal = drawings.substrate_ring(kit, inside, "vss")
        placement.extend(shapes)
        for box in metal:
            placement.pin("vss", routing.strip, box)
        return placement.normalized()
