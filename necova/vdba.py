import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from .circuit import Capacitor, Circuit, Device, Port
from .predict import PredictionError, bisect
from .sizing import read_toml

PORTS = (Port("vdd", "supply"), Port("vss", "ground"), Port("ibias", "input"), Port("p", "input"),
         Port("n", "input"), Port("z", "output"), Port("w", "output"), Port("vcm", "output"))
BIAS_CURRENT = 10e-9


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    width_um: float
    length_um: float
    units: int = 1

    def __post_init__(self):
        if not (isinstance(self.units, int) and self.units >= 1):
            raise DesignError(f"units must be a whole number of at least 1, not {self.units!r}")
        if not (self.width_um > 0 and self.length_um > 0):
            raise DesignError(f"W = {self.width_um!r} um and L = {self.length_um!r} um must be positive")

    def times(self, units):
        return replace(self, units=units)


@dataclass(frozen=True)
class Vdba:
    """Every W, L and unit count of the block. Current sources are whole units of the bias devices, so a
    branch current is its unit count over the diode's."""

    # bias chain
    bias_nfet: Size            # unit of the nfet bias diode and of every nfet copy of it
    bias_diode_units: int      # nfet diode on ibias
    bias_output_units: int     # the single bias mirror output into the pfet diode
    bias_pfet: Size            # DTMOS unit of the pfet bias diode and every pfet current source
    pfet_diode_units: int

    # transconductor
    tail_units: int
    pair: Size                 # one side of the dtpair cell, units per side
    load: Size                 # nfet diode loads of the pair
    load_output: Size          # nfet mirror outputs, one to z and one into the pfet mirror
    mirror: Size               # DTMOS pfet mirror diode
    mirror_output: Size        # DTMOS pfet mirror output to z

    # common-mode reference
    reference_copy_units: int
    replica: Size              # DTMOS replica diode from the copy down to vcm
    reference_sink_units: int  # nfet bias copies pulling vcm down
    clamp: Size                # nfet diode from vcm to vss

    # buffer
    buffer_tail_units: int
    buffer_pair: Size          # bulk-driven pfet pair, one device a side, wells on z and w
    buffer_replica: Size       # bulk-driven replica diode setting vg, well on z, scaled from the pair by its current
    buffer_mirror: Size        # nfet mirror loading the pair
    buffer_output: Size        # nfet common-source stage driving w
    buffer_load_units: int     # DTMOS pfet copies loading w
    replica_copy_units: int    # starved copy feeding the replica's source node
    replica_sink_units: int    # nfet bias copies sinking the replica current
    miller_pf: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name.endswith("_units") and not (isinstance(value, int) and value >= 1):
                raise DesignError(f"{item.name} must be a whole number of at least 1, not {value!r}")
        if not self.miller_pf > 0:
            raise DesignError(f"miller_pf must be positive, not {self.miller_pf!r}")

    # topology

    def devices(self):
        found = []

        def repeat(name, role, size, drain, gate, source, body, units=None):
            count = size.units if units is None else units
            for index in range(1, count + 1):
                found.append(Device(f"{name}{index}" if count > 1 or units is not None else name, role,
                                    size.width_um, size.length_um, drain, gate, source, body))

        nfet, pfet = self.bias_nfet, self.bias_pfet
        repeat("nbd", "nfet", nfet, "ibias", "ibias", "vss", "vss", self.bias_diode_units)
        repeat("nbo", "nfet", nfet, "bp", "ibias", "vss", "vss", self.bias_output_units)
        repeat("pbd", "pfet", pfet, "bp", "bp", "vdd", "bp", self.pfet_diode_units)

        # the pair with its dummies, as the dtpair cell draws it
        repeat("ptail", "pfet", pfet, "tail", "bp", "vdd", "bp", self.tail_units)
        found.append(Device("pdummy_left", "pfet", self.pair.width_um, self.pair.length_um, "vdd", "vdd", "vdd", "vdd"))
        repeat("pa", "pfet", self.pair, "da", "p", "tail", "p", self.pair.units)
        repeat("pb", "pfet", self.pair, "db", "n", "tail", "n", self.pair.units)
        found.append(Device("pdummy_right", "pfet", self.pair.width_um, self.pair.length_um, "vdd", "vdd", "vdd", "vdd"))
        repeat("nla", "nfet", self.load, "da", "da", "vss", "vss")
        repeat("nlb", "nfet", self.load, "db", "db", "vss", "vss")
        repeat("nza", "nfet", self.load_output, "z", "da", "vss", "vss")
        repeat("nmb", "nfet", self.load_output, "pm", "db", "vss", "vss")
        repeat("pmd", "pfet", self.mirror, "pm", "pm", "vdd", "pm")
        repeat("pmz", "pfet", self.mirror_output, "z", "pm", "vdd", "pm")

        repeat("prc", "pfet", pfet, "rc", "bp", "vdd", "bp", self.reference_copy_units)
        repeat("prd", "pfet", self.replica, "vcm", "vcm", "rc", "vcm")
        repeat("nrs", "nfet", nfet, "vcm", "ibias", "vss", "vss", self.reference_sink_units)
        repeat("ncl", "nfet", self.clamp, "vcm", "vcm", "vss", "vss")

        repeat("pbt", "pfet", pfet, "bt", "bp", "vdd", "bp", self.buffer_tail_units)
        repeat("pbz", "pfet", self.buffer_pair, "b1", "vg", "bt", "z")
        repeat("pbw", "pfet", self.buffer_pair, "bm", "vg", "bt", "w")
        repeat("nbm", "nfet", self.buffer_mirror, "bm", "bm", "vss", "vss")
        repeat("nb1", "nfet", self.buffer_mirror, "b1", "bm", "vss", "vss")
        repeat("nbw", "nfet", self.buffer_output, "w", "b1", "vss", "vss")
        repeat("pbl", "pfet", pfet, "w", "bp", "vdd", "bp", self.buffer_load_units)
        repeat("prs", "pfet", pfet, "rs", "bp", "vdd", "bp", self.replica_copy_units)
        repeat("pbr", "pfet", self.buffer_replica, "vg", "vg", "rs", "z")
        repeat("nrg", "nfet", nfet, "vg", "ibias", "vss", "vss", self.replica_sink_units)
        return tuple(found)

    def circuit(self, name="vdba"):
        # the top plate on b1, so the bottom plate's substrate capacitance hangs on the driven output
        return Circuit(name, PORTS, self.devices(), (Capacitor("cm", self.miller_pf, "b1", "w"),))

    def netlist(self, kit, source):
        return (f"* vdba, written by necova netlist {kit.name} (necova/vdba.py) from {source}; regenerate, never "
                f"edit\n" + self.circuit().spice(kit))

    # record

    def record(self, header):
        lines = [header]
        groups = {"chain": [], "sizes": []}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Size):
                groups["sizes"].append(f"{item.name} = {{ width_um = {value.width_um:g}, length_um = "
                                       f"{value.length_um:g}, units = {value.units} }}")
            elif isinstance(value, int):
                groups["chain"].append(f"{item.name} = {value}")
            else:
                groups["chain"].append(f"{item.name} = {value:g}")
        lines += ["", "[units]"] + groups["chain"] + ["", "[sizes]"] + groups["sizes"]
        return "\n".join(lines) + "\n"


def read_record(path):
    path = Path(path)
    data = read_toml(path, "design record", DesignError)
    known = {item.name for item in fields(Vdba)}
    for group in ("sizes", "units"):
        if not isinstance(data.get(group, {}), dict):
            raise DesignError(f"{path}: [{group}] is not a table")
        unknown = sorted(set(data.get(group, {})) - known)
        if unknown:
            raise DesignError(f"{path} names unknown devices or counts: {', '.join(unknown)}")
    values = {}
    for item in fields(Vdba):
        if item.name in data.get("sizes", {}):
            entry = data["sizes"][item.name]
            try:
                values[item.name] = Size(float(entry["width_um"]), float(entry["length_um"]), int(entry["units"]))
            except (KeyError, TypeError, ValueError) as error:
                raise DesignError(f"{path}: size {item.name} is incomplete ({error})") from None
        elif item.name in data.get("units", {}):
            values[item.name] = data["units"][item.name]
        else:
            raise DesignError(f"{path} gives no {item.name}")
    return Vdba(**values)


# operating point from the tables

class Curve:
    """I against V of a diode-connected device, for quick inversion."""

    def __init__(self, devices, role, tie, size, where):
        self.where = where
        voltages, currents = [], []
        for vgs in np.arange(0.004, float(devices.vgs_axis[-1]) + 1e-9, 0.002):
            point = devices.point(role, tie, size, float(vgs), float(vgs), where)
            voltages.append(float(vgs))
            currents.append(point.id)
        self.voltages = np.array(voltages)
        self.currents = np.maximum.accumulate(np.maximum(np.array(currents), 1e-30))
        self.devices, self.role, self.tie, self.size = devices, role, tie, size

    def voltage(self, current):
        if not current > 0:
            raise PredictionError(f"{self.where}: a diode current of {current:.4g} A cannot be carried")
        if current > self.currents[-1]:
            raise PredictionError(f"{self.where}: the diode does not reach {current * 1e9:.4g} nA inside the tables")
        if current < self.currents[0]:
            return float(self.voltages[0])
        return float(np.interp(math.log(current), np.log(self.currents), self.voltages))


@dataclass(frozen=True)
class Chain:
    vgs_bias: float       # nfet bias diode
    vsg_bias: float       # DTMOS pfet bias diode, so V(bp) = vdd - vsg_bias
    output_current: float
    diode_current: float
    well_current: float   # wells of the diode and its copies, into bp


@dataclass(frozen=True)
class Ota:
    tail_v: float
    tail_current: float
    pair_currents: tuple  # drain currents of the p and n sides
    pair_wells: tuple     # their well currents, into the inputs
    load_v: tuple         # da and db
    mirror_vsg: float     # pfet mirror diode
    z_current: float      # out of z
    supply: float         # from vdd: tail, mirror branch and pfet output
    pnp: float            # substrate current of the mirror's and tail's wells


class Block:
    """Predicted operating points of one design at one process and temperature, from the tables and the
    kit's pnp gain. Every pfet current source copies the DTMOS bias diode, so the chain is solved with the
    well currents of every copy loading the bias node."""

    def __init__(self, design, devices, vdd, pnp_gain):
        self.design, self.devices, self.vdd, self.pnp_gain = design, devices, vdd, pnp_gain
        d = design
        self.pfet_unit = d.bias_pfet
        self.copies = {"tail": d.tail_units, "reference copy": d.reference_copy_units,
                       "buffer tail": d.buffer_tail_units, "buffer load": d.buffer_load_units,
                       "replica copy": d.replica_copy_units}
        self.bias_curve = Curve(devices, "nfet", "source", d.bias_nfet.times(d.bias_diode_units), "nbd")
        self.load_curve = Curve(devices, "nfet", "source", d.load, "nla")
        self.mirror_curve = Curve(devices, "pfet", "gate", d.mirror, "pmd")
        self.chain = self.solve_chain()
        self.fronts = {}

    def where(self, device):
        return f"{device} at {self.devices.process} {self.devices.temperature_c:g} C {self.vdd:g} V"

    # bias chain

    def solve_chain(self):
        d, devices, vdd = self.design, self.devices, self.vdd
        vgs_bias = self.bias_curve.voltage(BIAS_CURRENT)
        diode = self.pfet_unit.times(d.pfet_diode_units)
        copies = self.pfet_unit.times(sum(self.copies.values()))
        output = d.bias_nfet.times(d.bias_output_units)

        def excess(vsg):
            sink = devices.current("nfet", "source", output, vgs_bias, vdd - vsg, self.where("nbo"))
            own = devices.point("pfet", "gate", diode, vsg, vsg, self.where("pbd"))
            wells = devices.point("pfet", "gate", copies, vsg, vdd / 2, self.where("pfet copies")).ib
            return own.id + own.ib + wells - sink

        vsg = bisect(excess, 2e-3, vdd - 2e-3, self.where("bias diode pbd"), iterations=45)
        own = devices.point("pfet", "gate", diode, vsg, vsg)
        wells = devices.point("pfet", "gate", copies, vsg, vdd / 2).ib + own.ib
        return Chain(vgs_bias, vsg, own.id + wells, own.id, wells)

    def copy(self, units, vsd, where):
        return self.devices.point("pfet", "gate", self.pfet_unit.times(units), self.chain.vsg_bias, vsd,
                                  self.where(where))

    # transconductor

    def side(self, vin, tail_v, where):
        """Drain current of one side of the pair into its nfet diode load."""
        devices, pair = self.devices, self.design.pair
        vsg = tail_v - vin

        def excess(log_current):
            current = math.exp(log_current)
            vsd = tail_v - self.load_curve.voltage(current)
            if vsd <= 1e-5:
                return -current
            return devices.current("pfet", "gate", pair, vsg, vsd, where) - current

        floor = self.load_curve.voltage(1e-16)
        if tail_v - floor <= 1e-5:
            return 0.0, 0.0, floor
        top = min(devices.current("pfet", "gate", pair, vsg, tail_v - floor, where),
                  0.999 * float(self.load_curve.currents[-1]))
        if top <= 1e-16 or excess(math.log(1e-16)) <= 0:
            return 0.0, 0.0, floor
        current = self.settle(excess, top)
        if current is None:
            if excess(math.log(top)) >= 0:
                current = top
            else:
                current = math.exp(bisect(excess, math.log(1e-16), math.log(top), where, iterations=28))
        load_v = self.load_curve.voltage(current)
        well = devices.point("pfet", "gate", pair, vsg, max(tail_v - load_v, 1e-5), where).ib
        return current, well, load_v

    @staticmethod
    def settle(excess, start, steps=8):
        """Fixed-point iteration I = I_pair(V_SD(I)), which converges in a few steps once the pair is
        saturated; None where it does not, and bisection takes over."""
        current = start
        for _ in range(steps):
            following = current + excess(math.log(current))
            if not 0 < following <= start:
                return None
            if abs(following / current - 1) < 1e-7:
                return following
            current = following
        return None

    def front(self, vp, vn):
        """Tail node and both sides of the pair at input levels vp and vn; z does not reach them."""
        key = (round(vp, 9), round(vn, 9))
        if key in self.fronts:
            return self.fronts[key]
        d, vdd = self.design, self.vdd

        def demand(tail_v):
            total = 0.0
            for vin, name in ((vp, "pair pa"), (vn, "pair pb")):
                current, well, _ = self.side(vin, tail_v, self.where(name))
                total += current + well * (1 + self.pnp_gain(max(tail_v - vin, 0.0)))
            return total

        def excess(tail_v):
            return self.copy(d.tail_units, vdd - tail_v, "tail ptail").id - demand(tail_v)

        low = max(max(vp, vn) - 0.3 + 1e-3, 1e-3)
        tail_v = bisect(excess, low, vdd - 1e-4, self.where("tail node"), iterations=28)
        tail = self.copy(d.tail_units, vdd - tail_v, "tail ptail")
        a = self.side(vp, tail_v, self.where("pair pa"))
        b = self.side(vn, tail_v, self.where("pair pb"))
        self.fronts[key] = (tail_v, tail, a, b)
        return self.fronts[key]

    def ota(self, vp, vn, vz):
        d, devices, vdd = self.design, self.devices, self.vdd
        beta = self.pnp_gain(self.chain.vsg_bias)
        tail_v, tail, a, b = self.front(vp, vn)

        output_a = devices.point("nfet", "source", d.load_output, a[2], vz, self.where("nza"))
        mirror_output = d.mirror_output

        def mirror_excess(vsg):
            sink = devices.current("nfet", "source", d.load_output, b[2], vdd - vsg, self.where("nmb"))
            own = devices.point("pfet", "gate", d.mirror, vsg, vsg, self.where("pmd"))
            out = devices.point("pfet", "gate", mirror_output, vsg, vdd - vz, self.where("pmz"))
            return own.id + own.ib + out.ib - sink

        mirror_vsg = bisect(mirror_excess, 2e-3, vdd - 2e-3, self.where("pfet mirror pmd"), iterations=30)
        out = devices.point("pfet", "gate", mirror_output, mirror_vsg, vdd - vz, self.where("pmz"))
        own = devices.point("pfet", "gate", d.mirror, mirror_vsg, mirror_vsg)
        sink_b = own.id + own.ib + out.ib
        pnp = self.pnp_gain(mirror_vsg) * (own.ib + out.ib) + beta * tail.ib
        supply = tail.id + sink_b + out.id
        return Ota(tail_v, tail.id, (a[0], b[0]), (a[1], b[1]), (a[2], b[2]), mirror_vsg, out.id - output_a.id,
                   supply, pnp)

    def transconductance(self, vin, vz, step=1e-3):
        """dIz/d(Vp - Vn) from Vp - Vn = +step and -step around vin."""
        return self.transconductance_at(vin, vin, vz, step)

    def transconductance_at(self, vp, vn, vz, step=1e-3):
        """dIz/d(Vp - Vn) around inputs that stand apart, as they do at the follower's rest."""
        up = self.ota(vp + step / 2, vn - step / 2, vz).z_current
        down = self.ota(vp - step / 2, vn + step / 2, vz).z_current
        return (up - down) / (2 * step)

    def output_conductance(self, vin, vz, step=1e-3):
        return self.output_conductance_at(vin, vin, vz, step)

    def output_conductance_at(self, vp, vn, vz, step=1e-3):
        return -(self.ota(vp, vn, vz + step / 2).z_current - self.ota(vp, vn, vz - step / 2).z_current) / step

    # common-mode reference

    def reference(self):
        """vcm, the copy current feeding the replica and the clamp current."""
        d, devices, vdd = self.design, self.devices, self.vdd
        sink = d.bias_nfet.times(d.reference_sink_units)

        def copy_current(vcm):
            def excess(log_current):
                current = math.exp(log_current)
                vsg = self.replica_vsg(current)
                vsd = vdd - vcm - vsg
                if vsd <= 1e-5:
                    return -current
                return self.copy(d.reference_copy_units, vsd, "reference copy prc").id - current

            top = self.copy(d.reference_copy_units, max(vdd - vcm, 1e-4), "reference copy prc").id
            if excess(math.log(1e-16)) <= 0:
                return 0.0
            return math.exp(bisect(excess, math.log(1e-16), math.log(top), self.where("reference copy prc"),
                                   iterations=36))

        def excess(vcm):
            return (copy_current(vcm)
                    - devices.current("nfet", "source", sink, self.chain.vgs_bias, vcm, self.where("sink nrs"))
                    - devices.current("nfet", "source", d.clamp, vcm, vcm, self.where("clamp ncl")))

        vcm = bisect(excess, 5e-3, vdd - 5e-3, self.where("vcm"), iterations=40)
        current = copy_current(vcm)
        clamp = devices.current("nfet", "source", d.clamp, vcm, vcm)
        return vcm, current, clamp

    def replica_vsg(self, current):
        """V_SG of the replica diode whose drain and well currents together carry current."""
        if not hasattr(self, "replica_curve"):
            self.replica_curve = ReplicaCurve(self.devices, self.design.replica, self.where("replica prd"))
        return self.replica_curve.voltage(current)


class ReplicaCurve(Curve):
    """A DTMOS diode whose well is on its drain: the source feeds drain and well current both."""

    def __init__(self, devices, size, where):
        self.where = where
        voltages, currents = [], []
        for vgs in np.arange(0.004, float(devices.vgs_axis[-1]) + 1e-9, 0.002):
            point = devices.point("pfet", "gate", size, float(vgs), float(vgs), where)
            voltages.append(float(vgs))
            currents.append(point.id + point.ib)
        self.voltages = np.array(voltages)
        self.currents = np.maximum.accumulate(np.maximum(np.array(currents), 1e-30))
        self.devices, self.role, self.tie, self.size = devices, "pfet", "gate", size
