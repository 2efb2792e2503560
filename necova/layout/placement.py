from dataclasses import dataclass, field

import klayout.db as db


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise LayoutError(f"empty box {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def grown(self, by):
        return Box(self.left - by, self.bottom - by, self.right + by, self.top + by)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str = ""

    def moved(self, dx, dy):
        return Shape(self.layer, self.box.moved(dx, dy), self.net)


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box


@dataclass
class Placement:
    name: str
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def add(self, layer, box, net=""):
        self.shapes.append(Shape(layer, box, net))

    def extend(self, shapes, dx=0, dy=0):
        self.shapes.extend(shape.moved(dx, dy) for shape in shapes)

    def pin(self, net, layer, box):
        self.pins.append(Pin(net, layer, box))

    def normalized(self):
        """The same placement moved so that its extent starts at the origin, as the LEF expects."""
        extent = self.extent
        dx, dy = -extent.left, -extent.bottom
        moved = Placement(self.name, [shape.moved(dx, dy) for shape in self.shapes])
        moved.pins = [Pin(pin.net, pin.layer, pin.box.moved(dx, dy)) for pin in self.pins]
        return moved

    @property
    def extent(self):
        if not self.shapes:
            raise LayoutError(f"{self.name} holds no shapes")
        return enclosing(shape.box for shape in self.shapes)

    def check_grid(self, kit):
        for shape in self.shapes:
            box = shape.box
            if any(value % kit.grid_nm for value in (box.left, box.bottom, box.right, box.top)):
                raise LayoutError(f"{self.name}: a {shape.layer} shape {box} is off the {kit.grid_nm} nm grid")

    def gds(self, kit, path):
        self.check_grid(kit)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        extent = self.extent
        top.shapes(layout.layer(*kit.layer("boundary"))).insert(as_db(extent))
        for shape in self.shapes:
            top.shapes(layout.layer(*kit.layer(shape.layer))).insert(as_db(shape.box))
        for pin in self.pins:
            top.shapes(layout.layer(*kit.layer(f"{pin.layer}.pin"))).insert(as_db(pin.box))
            centre = db.Point((pin.box.left + pin.box.right) // 2, (pin.box.bottom + pin.box.top) // 2)
            top.shapes(layout.layer(*kit.layer(f"{pin.layer}.label"))).insert(db.Text(pin.net, db.Trans(centre)))
        layout.write(str(path))

    def lef(self, kit):
        extent = self.extent
        dx, dy = -extent.left, -extent.bottom
        lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", f"MACRO {self.name}",
                 "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {self.name} 0 0 ;",
                 f"  SIZE {um(extent.width)} BY {um(extent.height)} ;"]
        kinds = {"vdd": "POWER", "vss": "GROUND"}
        for net in dict.fromkeys(pin.net for pin in self.pins):
            lines += [f"  PIN {net}", "    DIRECTION INOUT ;"]
            if net in kinds:
                lines.append(f"    USE {kinds[net]} ;")
            lines.append("    PORT")
            for pin in (pin for pin in self.pins if pin.net == net):
                lines += [f"      LAYER {metal_name(kit, pin.layer)} ;", f"        RECT {rect(pin.box, dx, dy)} ;"]
            lines += ["    END", f"  END {net}"]
        pinned = {(pin.layer, pin.box) for pin in self.pins}
        lines.append("  OBS")
        for layer in kit.lef_names:
            boxes = [shape.box for shape in self.shapes if shape.layer == layer and (layer, shape.box) not in pinned]
            if boxes:
                lines.append(f"    LAYER {metal_name(kit, layer)} ;")
                lines += [f"      RECT {rect(box, dx, dy)} ;" for box in boxes]
        lines += ["  END", f"END {self.name}", "", "END LIBRARY"]
        return "\n".join(lines) + "\n"


def enclosing(boxes):
    """The smallest box around all the boxes."""
    boxes = iter(boxes)
    total = next(boxes)
    for box in boxes:
        total = total.joined(box)
    return total


def metal_name(kit, layer):
    try:
        return kit.lef_names[layer]
    except KeyError:
        raise LayoutError(f"{kit.name} gives no LEF name for the layer {layer}") from None


def as_db(box):
    return db.Box(box.left, box.bottom, box.right, box.top)


def um(value):
    return f"{value / 1000:.3f}"


def rect(box, dx, dy):
    return f"{um(box.left + dx)} {um(box.bottom + dy)} {um(box.right + dx)} {um(box.top + dy)}"
