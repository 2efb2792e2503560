from dataclasses import dataclass
from importlib import import_module

from .placement import LayoutError


@dataclass(frozen=True)
class Cells:
    """The device drawings of one kit, each under the same contract as SKY130's."""

    fingers: object          # (kit, device, count) -> Fingers
    dtmos_unit: object       # (kit, width_um, length_um) -> Unit
    substrate_ring: object   # (kit, inner, net) -> (shapes, strip-metal boxes)
    mim_capacitor: object    # (kit, side_um, landing) -> MimCapacitor


def sky130():
    fingers, dtmos = import_module(".fingers", __package__), import_module(".dtmos", __package__)
    ring, mim = import_module(".ring", __package__), import_module(".mim", __package__)
    return Cells(fingers.fingers, dtmos.dtmos_unit, ring.substrate_ring, mim.mim_capacitor)


def sg13g2():
    drawings = import_module(".sg13g2", __package__)
    return Cells(drawings.fingers, drawings.dtmos_unit, drawings.substrate_ring, drawings.mim_capacitor)


FAMILIES = {"sky130": sky130, "sg13g2": sg13g2}


def cells_for(kit):
    try:
        return FAMILIES[kit.name]()
    except KeyError:
        raise LayoutError(f"no device drawings for the kit {kit.name}; known: {', '.join(FAMILIES)}") from None
