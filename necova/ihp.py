from dataclasses import dataclass
from math import acos, ceil, hypot, pi
from pathlib import Path

import klayout.db as db

from .kits import load
from .wells import listed, place, read_layout

KIT = "sg13g2"
CELLS = ("vdba",)

# the kit's layers by their own names, drawn on the kit file's layers
LAYER_NAMES = {
    "Activ": "diff",
    "nSD.block": "nsdblock",
    "pSD": "psdm",
    "NWell": "nwell",
    "PWell.block": "pwellblock",
    "DigiSub": "digisub",
    "IND": "ind",
    "Metal1": "met1",
    "Metal2": "met2",
    "Metal3": "met3",
    "Metal4": "met4",
    "Metal5": "met5",
    "TopMetal2": "topmet2",
}
LAYERS = {name: load(KIT).layer(logical) for name, logical in LAYER_NAMES.items()}

# LU.b of the kit's layout rules, section 7.2
LATCHUP_UM = 20.0

# a space beside wide metal is searched up to this many times the rule's value, so a pass still shows it
SEARCH = 2


class IhpError(ValueError):
    pass


@dataclass(frozen=True)
class Spacing:
    """Least space beside metal wider than width_um over a parallel run above run_um."""
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float
    exempt: str = ""


# names and values as in sections 5.16, 5.17 and 5.25 of the kit's layout rules
SPACINGS = (
    Spacing("M1.e", "Metal1", 0.22, 0.3, 1.0),
    Spacing("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(rule for number in range(2, 6) for rule in (
        Spacing(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        Spacing(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))),
    # TM2.bR is a recommended rule, and the kit does not check it within IND
    Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exempt="IND"),
)


@dataclass(frozen=True)
class Result:
    cell: str
    findings: tuple
    farthest_um: float   # None without N+ Activ in the p-well
    spaces: tuple        # (rule, least space in um or None)

    def summary(self):
        if self.farthest_um is None:
            parts = ["no N+ Activ in the p-well"]
        else:
            parts = [f"N+ Activ at most {self.farthest_um:.3f} um from a substrate tie"]
        measured = [f"{rule} {space:.3f} um" for rule, space in self.spaces if space is not None]
        clear = [rule for rule, space in self.spaces if space is None]
        if measured:
            parts.append(f"least space beside wide metal {', '.join(measured)}")
        if clear:
            parts.append(f"no metal within {SEARCH} times the space for {listed(clear)}")
        return f"{self.cell}: {', '.join(parts)}"


def check(folder, cells=CELLS):
    """Measure LU.b and the wide-metal spacing rules on the SG13G2 cells in folder. One result for each cell."""
    folder = Path(folder) / KIT
    return [check_cell(folder / f"{cell}.gds", cell) for cell in cells]


def check_cell(path, cell):
    layout, top = read_layout(path, cell, IhpError)
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(*numbers))) for name, numbers in LAYERS.items()}
    dbu = layout.dbu

    findings, farthest_um = latchup(path, cell, drawn, dbu)
    spaces = []
    for rule in SPACINGS:
        rule_findings, least = spacing(cell, rule, drawn, dbu)
        findings += rule_findings
        spaces.append((rule.name, least))
    return Result(cell, tuple(findings), farthest_um, tuple(spaces))


def units(value_um, dbu):
    return round(value_um / dbu)


def point_um(point, dbu):
    return point.x * dbu, point.y * dbu


# latch-up

def substrate(drawn, dbu):
    """N+ Activ and substrate ties in the p-well, derived as in the kit's deck. N+ is Activ outside pSD and
    nSD.block, and a tie is p+ Activ, with or without a contact. The p-well ends at NWell, PWell.block and a
    1 nm seam inside the edge of DigiSub."""
    digisub = drawn["DigiSub"]
    seam = digisub - digisub.sized(-max(1, units(0.001, dbu)))
    outside = drawn["NWell"] + drawn["PWell.block"] + seam
    nplus = drawn["Activ"] - drawn["pSD"] - drawn["nSD.block"] - outside
    ties = (drawn["Activ"] & drawn["pSD"]) - outside
    return nplus, ties


def reach(pieces, radius):
    """Every point within radius (dbu) of the convex pieces of the ties. The circle is a polygon whose sides
    stay within half a database unit of it, so a distance is known to about one unit."""
    points = 8 * ceil(pi / acos(1 - 0.5 / radius) / 8)
    region = db.Region()
    for piece in pieces:
        region.insert(piece.sized(radius, 5).round_corners(0, radius, points))
    return region


def farthest(nplus, pieces, low, high, rest):
    """The least radius (dbu) that brings every point of nplus within reach of the ties, searched between low,
    which leaves rest of nplus out, and high, which must reach all of it. The point is the middle of what the
    radius before leaves out."""
    while high - low > 1:
        middle = (low + high) // 2
        left = nplus - reach(pieces, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    spot = max(rest.each(), key=lambda polygon: (polygon.area(), -polygon.bbox().left, -polygon.bbox().bottom))
    return high, spot.bbox().center()


def latchup(path, cell, drawn, dbu):
    """LU.b findings and the largest distance of N+ Activ from a substrate tie in um."""
    nplus, ties = substrate(drawn, dbu)
    if nplus.is_empty():
        return [], None
    if ties.is_empty():
        raise IhpError(f"{path}: {cell} holds N+ Activ in the p-well and no substrate tie (p+ Activ in the "
                       f"p-well), so LU.b cannot be measured")
    pieces = [db.Polygon(piece) for piece in ties.decompose_convex_to_region().each()]
    limit = units(LATCHUP_UM, dbu)

    # the rule holds any portion of N+, while the kit's deck flags only N+ wholly beyond an octagon of 20 um
    beyond = nplus - reach(pieces, limit)
    if beyond.is_empty():
        distance, _ = farthest(nplus, pieces, 0, limit, nplus - ties)
        return [], distance * dbu

    box = nplus.bbox() + ties.bbox()
    high = ceil(hypot(box.width(), box.height())) + 2
    found = []
    for area in nplus.each():
        area = db.Region(area)
        rest = area & beyond
        if not rest.is_empty():
            found.append(farthest(area, pieces, limit, high, rest))
    found.sort(key=lambda item: (-item[0], item[1].x, item[1].y))
    findings = [f"{cell}: LU.b: N+ Activ at {place(*point_um(point, dbu))} is {distance * dbu:.3f} um from the "
                f"nearest substrate tie, more than {LATCHUP_UM:g} um" for distance, point in found]
    return findings, found[0][0] * dbu


# wide metal

def spacing(cell, rule, drawn, dbu):
    """Findings of one wide-metal rule and its least space in um, or None where nothing lies within the search."""
    metal = drawn[rule.layer]
    half = units(rule.width_um / 2, dbu)
    wide = (metal - drawn[rule.exempt] if rule.exempt else metal).sized(-half).sized(half)
    if wide.is_empty():
        return [], None

    # shielding is off, because with it the kit's form of the check loses every pair of two wide lines
    pairs = metal.separation_check(wide, units(SEARCH * rule.space_um, dbu), False, db.Region.Euclidian, None,
                                   units(rule.run_um, dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        found[(box.left, box.bottom, box.right, box.top)] = (pair.distance(), box.center())
    if not found:
        return [], None

    ordered = sorted(found.values(), key=lambda item: (item[0], item[1].x, item[1].y))
    limit = units(rule.space_um, dbu)
    findings = [f"{cell}: {rule.name} on {rule.layer}: {distance * dbu:.3f} um at {place(*point_um(point, dbu))} "
                f"beside metal wider than {rule.width_um:g} um over a run above {rule.run_um:g} um, less than "
                f"{rule.space_um:g} um" for distance, point in ordered if distance < limit]
    return findings, ordered[0][0] * dbu
