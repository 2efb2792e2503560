from dataclasses import dataclass

from . import dtmos, fingers, mim, ring, sg13g2
from .placement import LayoutError


@dataclass(frozen=True)
class Cells:
    """The device drawings of one kit, each under the same contract as SKY130's."""

    fingers: object          # (kit, device, count) -> Fingers
    dtmos_unit: object       # (kit, width_um, length_um) -> Unit
    substrate_ring: object   # (kit, inner, net) -> (shapes, strip-metal boxes)
    mim_capacitor: object    # (kit, side_um, landing) -> MimCapacitor


FAMILIES = {
    "sky130": Cells(fingers.fingers, dtmos.dtmos_unit, ring.substrate_ring, mim.mim_capacitor),
    "sg13g2": Cells(sg13g2.fingers, sg13g2.dtmos_unit, sg13g2.substrate_ring, sg13g2.mim_capacitor),
}


def cells_for(kit):
    try:
        return FAMILIES[kit.name]
    except KeyError:
        raise LayoutError(f"no device drawings for the kit {kit.name}; known: {', '.join(FAMILIES)}") from None
