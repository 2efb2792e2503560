from dataclasses import dataclass, field
from pathlib import Path
from string import digits

import klayout.db as db

CELLS = ("dtpair", "vdba")
INPUTS = ("p", "n")


@dataclass(frozen=True)
class Recipe:
    """How one kit's drawn layers make p+ and n+ diffusion, taps and the conducting stack."""

    layers: tuple           # drawn layers read from the GDS
    stack: tuple            # conductors from the contacts up, each joined to the next
    contact: str            # the cut that joins diffusion, taps and poly to the first conductor
    labels: tuple           # metals whose labels name nets
    implants: object        # layers -> (p+ diffusion, n-tap, p-tap, n+ diffusion)


def sky130_implants(layers):
    return (layers["diff"] & layers["psdm"], layers["tap"] & layers["nsdm"], layers["tap"] & layers["psdm"],
            layers["diff"] & layers["nsdm"])


def sg13g2_implants(layers):
    # Activ draws diffusion and taps alike: pSD makes it p+, and n+ is Activ without pSD
    p_plus, n_plus = layers["diff"] & layers["psdm"], layers["diff"] - layers["psdm"]
    return p_plus & layers["nwell"], n_plus & layers["nwell"], p_plus - layers["nwell"], n_plus - layers["nwell"]


RECIPES = {
    "sky130": Recipe(("nwell", "diff", "tap", "poly", "licon", "nsdm", "psdm", "li", "mcon", "met1", "via", "met2",
                      "via2", "met3"),
                     ("li", "mcon", "met1", "via", "met2", "via2", "met3"), "licon", ("met1", "met2", "met3"),
                     sky130_implants),
    "sg13g2": Recipe(("nwell", "diff", "poly", "cont", "psdm", "met1", "via", "met2", "via2", "met3", "via3",
                      "met4"),
                     ("met1", "via", "met2", "via2", "met3", "via3", "met4"), "cont", ("met1", "met2", "met3", "met4"),
                     sg13g2_implants),
}

# closing distance used only to point at a gap in an open ring
GAP_SEARCH_NM = 1000


class WellsError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def dtmos(self):
        return self.body == self.gate

    @property
    def device(self):
        """The device that this instance is a unit of: its name without the trailing unit number."""
        return self.name.rstrip(digits) or self.name


@dataclass(eq=False)
class Pfet:
    gate_shape: db.Polygon
    x: float
    y: float
    drain: int = None
    gate: int = None
    source: int = None
    body: int = None
    islands: list = field(default_factory=list)
    instance: Instance = None

    def __str__(self):
        name = self.instance.name if self.instance else "a pfet"
        return f"{name} at {place(self.x, self.y)}"


@dataclass(eq=False)
class Island:
    shape: db.Polygon
    x: float
    y: float
    tapped: bool
    pfets: list = field(default_factory=list)


@dataclass(frozen=True)
class Result:
    cell: str
    findings: tuple
    dtmos_islands: int
    other_islands: int
    ring_closed: bool

    def summary(self):
        ring = "substrate ring closed" if self.ring_closed else "substrate ring open"
        return (f"{self.cell}: {plural(self.dtmos_islands, 'DTMOS island')}, "
                f"{plural(self.other_islands, 'other island')}, {ring}")


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def coordinates(x, y):
    return f"({x:.3f}, {y:.3f})"


def place(x, y):
    return f"{coordinates(x, y)} um"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def check(kit, folder, cells=CELLS):
    """Read KIT's cells from folder and check their wells and substrate ring. One result for each cell."""
    if not kit.layers:
        raise WellsError(f"{kit.name} has no drawn cells for the wells check, because the kit names no layers")
    if kit.name not in RECIPES:
        raise WellsError(f"the wells check cannot read the layers of {kit.name}; it reads {', '.join(RECIPES)}")
    folder = Path(folder) / kit.name
    return [check_cell(kit, folder, cell) for cell in cells]


def check_cell(kit, folder, cell):
    instances = read_netlist(kit, folder / f"{cell}.spice", cell)
    layout, top = read_layout(folder / f"{cell}.gds", cell, WellsError)
    return Extraction(kit, layout, top).check(cell, instances)


# netlist

def read_netlist(kit, path, cell):
    """The pfet instances of cell, in netlist order. Every line must be understood."""
    if not path.is_file():
        raise WellsError(f"netlist {path} not found; run 'make build'")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WellsError(f"cannot read netlist {path}: {error}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if words and words[0].startswith("+"):
            if not lines:
                raise WellsError(f"{path}:{number}: a continuation line with nothing before it")
            lines[-1][1].extend(" ".join(words)[1:].split())
        else:
            lines.append((number, words))

    pfet = kit.device("pfet").model.lower()
    models = {kind.model.lower() for kind in kit.devices.values()}
    if kit.mim_model:
        models.add(kit.mim_model.lower())
    own = {words[1] for _, words in lines if len(words) > 1 and words[0] == ".subckt"}
    inside, seen, found = None, False, []
    for number, words in lines:
        where = f"{path}:{number}"
        if not words or words[0].startswith("*") or words == [".end"]:
            continue
        head = words[0]
        if head == ".subckt" and len(words) > 1 and inside is None:
            inside = words[1]
            seen = seen or inside == cell
        elif head == ".ends" and inside is not None and words[1:] in ([], [inside]):
            inside = None
        elif head.startswith("x") and inside is not None:
            nodes = [word for word in words if "=" not in word]
            if words[:len(nodes)] != nodes or len(nodes) < 3:
                raise WellsError(f"{where}: cannot read the instance line '{' '.join(words)}'")
            model = nodes[-1]
            if model in own:
                raise WellsError(f"{where}: {head} places the subcircuit {model}, and the wells check reads flat "
                                 f"netlists only")
            if model not in models:
                raise WellsError(f"{where}: {head} uses the model {model}, which {kit.name} does not name")
            if inside == cell and model == pfet:
                if len(nodes) != 6:
                    raise WellsError(f"{where}: the pfet {head} has {len(nodes) - 2} terminals, not 4")
                found.append(Instance(head[1:], *nodes[1:5]))
        else:
            raise WellsError(f"{where}: cannot read the line '{' '.join(words)}'")
    if inside is not None:
        raise WellsError(f"{path}: the subcircuit {inside} has no .ends")
    if not seen:
        raise WellsError(f"{path} holds no subcircuit {cell}")
    return found


# layout

def read_layout(path, cell, error):
    """The layout of a GDS file and its cell, or error with the cause."""
    if not path.is_file():
        raise error(f"layout {path} not found; run 'make build'")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"cannot read layout {path}: {str(reason).split(' in Layout.read')[0]}") from None
    top = layout.cell(cell)
    if top is None:
        held = ", ".join(sorted(item.name for item in layout.each_cell())) or "no cells"
        raise error(f"{path} holds no cell {cell}; it holds {held}")
    return layout, top


class Extraction:
    """Nets, pfets, n-well islands and p+ taps of one cell, flattened."""

    def __init__(self, kit, layout, top):
        self.layout, self.top = layout, top
        recipe = RECIPES[kit.name]
        indices = {name: layout.layer(*kit.layer(name)) for name in recipe.layers}
        label_indices = {metal: layout.layer(*kit.layer(f"{metal}.label")) for metal in recipe.labels}

        # labels of the top cell only, taken before the flattening brings in those of subcells
        texts = []
        for metal, index in label_indices.items():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    texts.append((metal, shape.text.string.lower(), shape.text.trans.disp))
        top.flatten(True)

        # geometry from the drawn shapes, because the extracted layers also hold the device terminals
        drawn = {name: db.Region(top.begin_shapes_rec(index)) for name, index in indices.items()}
        pdiff, ntap, ptap, _ = recipe.implants(drawn)
        self.regions = {"nwell": drawn["nwell"], "pgate": drawn["poly"] & pdiff, "ntap": ntap, "ptap": ptap}

        # connectivity
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {name: self.l2n.make_layer(index, name) for name, index in indices.items()}
        pdiff, ntap, ptap, ndiff = recipe.implants(layers)
        derived = {"pgate": layers["poly"] & pdiff, "ntap": ntap, "ptap": ptap, "nsd": ndiff - layers["poly"]}
        derived["psd"] = pdiff - derived["pgate"]
        for name, region in derived.items():
            self.l2n.register(region, name)
        layers.update(derived)
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PFET"),
                                 {"SD": layers["psd"], "G": layers["pgate"], "P": layers["poly"], "W": layers["nwell"]})
        conductors = ("nwell", "ntap", "ptap", "psd", "nsd", "poly", recipe.contact) + recipe.stack
        for name in conductors:
            self.l2n.connect(layers[name])
        for name in ("ntap", "ptap", "psd", "nsd", "poly"):
            self.l2n.connect(layers[name], layers[recipe.contact])
        self.l2n.connect(layers["nwell"], layers["ntap"])
        for first, second in zip((recipe.contact,) + recipe.stack, recipe.stack):
            self.l2n.connect(layers[first], layers[second])
        self.l2n.extract_netlist()
        self.problems = [entry.message for entry in self.l2n.each_log_entry()
                         if entry.severity == db.Severity.Error]

        # net names from the labels
        self.names, self.labels = {}, []
        for metal, text, point in texts:
            net = self.l2n.probe_net(layers[metal], point)
            if net is not None:
                self.names.setdefault(net.cluster_id, set()).add(text)
                self.labels.append((text, point, net.cluster_id))

        self.dbu = layout.dbu
        self.pfets = self.find_pfets()
        self.islands = self.find_islands()

    def flat(self, name):
        return self.regions[name].merged()

    def find_pfets(self):
        circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        devices = list(circuit.each_device()) if circuit else []
        pfets = []
        for polygon in self.flat("pgate").each():
            box = polygon.bbox()
            pfet = Pfet(polygon, box.center().x * self.dbu, box.center().y * self.dbu)
            for device in devices:
                point = device.trans.disp
                if box.contains(db.Point(round(point.x / self.dbu), round(point.y / self.dbu))):
                    for terminal in device.device_class().terminal_definitions():
                        net = device.net_for_terminal(terminal.id())
                        key = net.cluster_id if net is not None else None
                        setattr(pfet, {"D": "drain", "G": "gate", "S": "source", "B": "body"}[terminal.name], key)
            pfets.append(pfet)
        return sorted(pfets, key=lambda pfet: (pfet.x, pfet.y))

    def find_islands(self):
        taps = self.flat("ntap")
        islands = []
        for polygon in self.flat("nwell").each():
            box = polygon.bbox()
            shape = db.Region(polygon)
            island = Island(polygon, box.center().x * self.dbu, box.center().y * self.dbu,
                            not (taps & shape).is_empty())
            for pfet in self.pfets:
                if not (shape & db.Region(pfet.gate_shape)).is_empty():
                    island.pfets.append(pfet)
                    pfet.islands.append(island)
            islands.append(island)
        return islands

    def on_inputs(self, pfet):
        return any(name in self.names.get(pfet.gate, ()) for name in INPUTS)

    def describe(self, net):
        if net is None:
            return "no net"
        names = sorted(self.names.get(net, ()))
        return " and ".join(names) if names else "an unlabelled net"

    def carries(self, net, name):
        """Whether a layout net can be the netlist net name: by its label, or unlabelled where no label is name."""
        if net is None:
            return False
        if net in self.names:
            return name in self.names[net]
        return not any(name in names for names in self.names.values())

    def match(self, instances):
        """Pair each netlist pfet with a drawn one on the same nets, equal ones from left to right. Where
        unlabelled nets leave several drawn pfets open to one instance whose well is not on its gate (a bulk-driven
        pfet), one whose well is on that instance's body is taken first, and only then any. Unlabelled nets can
        pair an instance with a unit of another device on the same labelled nets, so the islands are judged by
        their drawn nets."""
        free = list(self.pfets)
        missing = list(instances)
        for by_body in (True, False):
            for instance in list(missing):
                for pfet in free:
                    ends = [(pfet.drain, pfet.source), (pfet.source, pfet.drain)]
                    if by_body and (instance.dtmos or not self.carries(pfet.body, instance.body)):
                        continue
                    if self.carries(pfet.gate, instance.gate) and any(
                            self.carries(drain, instance.drain) and self.carries(source, instance.source)
                            for drain, source in ends):
                        pfet.instance = instance
                        free.remove(pfet)
                        missing.remove(instance)
                        break
        return missing, free

    def check(self, cell, instances):
        findings = [f"{cell}: {problem}" for problem in self.problems]

        # labels
        for net, names in self.names.items():
            if len(names) > 1:
                spots = [f"{text} at {place(point.x * self.dbu, point.y * self.dbu)}"
                         for text, point, key in self.labels if key == net]
                findings.append(f"{cell}: labels {', '.join(spots)} are on one net")

        missing, extra = self.match(instances)
        for instance in missing:
            findings.append(f"{cell}: {instance.name} (gate {instance.gate}, drain {instance.drain}, source "
                            f"{instance.source}) is not drawn")
        for pfet in extra:
            findings.append(f"{cell}: {pfet} with its gate on {self.describe(pfet.gate)} is not in the netlist")

        # islands
        for island in self.islands:
            where = f"{cell}: the n-well island at {place(island.x, island.y)}"
            if not island.pfets:
                findings.append(f"{where} holds no pfet")
            elif len(island.pfets) > 1:
                findings += self.shared(where, island)
            if island.pfets and not island.tapped:
                findings.append(f"{where} has no n-tap for {', '.join(str(pfet) for pfet in island.pfets)}")

        # each pfet against its netlist body
        for pfet in self.pfets:
            if len(pfet.islands) != 1:
                findings.append(f"{cell}: {pfet} lies in {plural(len(pfet.islands), 'n-well island')}")
                continue
            if not pfet.islands[0].tapped or pfet.instance is None:
                continue
            instance = pfet.instance
            if instance.dtmos and pfet.body != pfet.gate:
                findings.append(f"{cell}: {pfet} has its n-tap on {self.describe(pfet.body)}, not on its gate "
                                f"{instance.gate}")
            elif not instance.dtmos and pfet.body == pfet.gate:
                findings.append(f"{cell}: {pfet} has its n-tap on its gate {instance.gate}, and the netlist puts its "
                                f"body on {instance.body}")
            elif not instance.dtmos and not self.carries(pfet.body, instance.body):
                findings.append(f"{cell}: {pfet} has its n-tap on {self.describe(pfet.body)}, and the netlist puts "
                                f"its body on {instance.body}")

        # counts
        tied = sum(1 for island in self.islands
                   if island.tapped and any(pfet.gate is not None and pfet.body == pfet.gate for pfet in island.pfets))
        others = len(self.islands) - tied
        dtmos = [instance for instance in instances if instance.dtmos]
        bulk = [instance for instance in instances if not instance.dtmos]
        findings += counted(f"{cell}: {plural(tied, 'n-well island')} tied to the gates of their pfets", tied,
                            dtmos, "DTMOS")
        findings += counted(f"{cell}: {plural(others, 'other n-well island')}", others, bulk, "other")

        closed, ring_findings = self.ring(cell)
        return Result(cell, tuple(findings + ring_findings), tied, others, closed)

    def shared(self, where, island):
        """Findings for an island of several pfets, which must all be units of one device off the input pair."""
        listing = ", ".join(str(pfet) for pfet in island.pfets)
        if any(self.on_inputs(pfet) for pfet in island.pfets):
            return [f"{where} holds {len(island.pfets)} pfets, and an input pair unit must have an island of its "
                    f"own: {listing}"]
        findings = []
        unknown = [str(pfet) for pfet in island.pfets if pfet.instance is None]
        if unknown:
            findings.append(f"{where} holds {len(island.pfets)} pfets, and their device cannot be told because "
                            f"{listed(unknown)} {'is' if len(unknown) == 1 else 'are'} not in the netlist")
        # units of one device are on the same nets, labelled or joined; the names are only for the message
        def net(key):
            return frozenset(self.names[key]) if key in self.names else key

        nets = {(net(pfet.gate), net(pfet.body), frozenset((net(pfet.drain), net(pfet.source))))
                for pfet in island.pfets}
        if len(nets) > 1:
            devices = sorted({pfet.instance.device for pfet in island.pfets if pfet.instance})
            findings.append(f"{where} holds units of the devices {listed(devices)}: {listing}")
        return findings

    def ring(self, cell):
        inputs = [name for name in INPUTS if any(name in names for names in self.names.values())]
        if not inputs:
            raise WellsError(f"{cell}: no label {' or '.join(INPUTS)} on metal, so the input pair cannot be found")
        pair = [pfet for pfet in self.pfets if self.on_inputs(pfet)]
        if not pair:
            raise WellsError(f"{cell}: no pfet has its gate on {' or '.join(inputs)}, so the input pair cannot be "
                             f"found")
        gates = db.Region()
        for pfet in pair:
            gates.insert(pfet.gate_shape)

        taps = self.flat("ptap")
        if enclosing(taps, gates):
            return True, []

        # an open ring closes when sized up and back, and the difference is its gap
        closed = taps.sized(GAP_SEARCH_NM).sized(-GAP_SEARCH_NM)
        findings = []
        for polygon in enclosing(closed, gates):
            for gap in (db.Region(polygon) - taps).each():
                box = gap.bbox()
                findings.append(f"{cell}: the p+ tap ring around the input pair is open from "
                                f"{coordinates(box.left * self.dbu, box.bottom * self.dbu)} to "
                                f"{place(box.right * self.dbu, box.top * self.dbu)}")
        if not findings:
            findings.append(f"{cell}: no closed p+ tap ring encloses the input pair "
                            f"{', '.join(str(pfet) for pfet in pair)}")
        return False, findings


def counted(subject, islands, instances, kind):
    """Islands of one kind against the instances of that kind. Units of one device may share an island and devices
    never do, so there are at least as many islands as devices and at most as many as units."""
    devices = {instance.device for instance in instances}
    if islands > len(instances):
        return [f"{subject} against {plural(len(instances), f'{kind} unit')} in the netlist"]
    if islands < len(devices):
        return [f"{subject} against {plural(len(devices), f'{kind} device')} in the netlist"]
    return []


def enclosing(region, inside):
    """Polygons of region with a hole that holds every shape of inside."""
    found = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            if (inside - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                found.append(polygon)
                break
    return found
