"""Stacked square spiral: Grover segment inductance, series resistance and a pi model for ngspice."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
UM = 1e-6
SPICE_PATH = pathlib.Path(__file__).resolve().parents[1] / "models" / "spiral.spice"

# a right-angle bend conducts like 0.56 of a square, where the centre-line length counts a whole one
CORNER_SQUARES = 0.56


class GeometryError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Metal:
    name: str
    bottom: float  # um above the silicon under the shallow trench
    thickness: float  # um
    sheet_resistance: float  # ohm/sq at 27 C
    temperature_coefficient: float  # 1/K
    width_delta: float  # um, printed minus drawn width
    current_density: float  # A per um of width


@dataclasses.dataclass(frozen=True)
class Via:
    lower: str
    upper: str
    resistance: float  # ohm per via
    size: float  # um
    space: float  # um
    array_space: float  # um, in an array larger than 3 x 3 (one direction by the rule, both in Magic's arrays)
    enclosure: float  # um
    current: float  # A per via


@dataclasses.dataclass(frozen=True)
class Stack:
    metals: tuple
    vias: tuple
    permittivity: float

    def metal(self, name):
        for metal in self.metals:
            if metal.name == name:
                return metal
        raise GeometryError(f"unknown layer {name!r}")

    def via(self, first, second):
        for via in self.vias:
            if {via.lower, via.upper} == {first, second}:
                return via
        raise GeometryError(f"no via between {first} and {second}")


# SG13G2 Process Specification, Rev. 1.2: thicknesses from section 2.16 (TSTI 400 nm, TILD0 640 nm,
# TMET1 420 nm, TMETn 490 nm, TILDn 540 nm), sheet resistances, width deltas and temperature
# coefficients from section 2.13, via resistances from section 2.14, current limits from section 2.15,
# and the permittivity 4.1 of the cross-section in section 1.1. The heights agree with the kit's BEOL
# 2.5D viewer stack, where Metal2 starts 2.000 um above the trench bottom. The same permittivity over
# 1.04 um gives 35 aF/um2 against the 37 of CAMET1SUB, and over 0.54 um gives 67 against the 68 of
# CAMET2/3 (section 2.17). Via sizes, spaces and enclosures are rules V2.a to V4.c, V2.b1 and V2.c1
# of the SG13G2 Layout Rules, Rev. 0.4, section 5.20.
SG13G2 = Stack(
    metals=(
        Metal("Metal1", 1.04, 0.42, 0.110, 3.4e-3, -0.024, 1.0e-3),
        Metal("Metal2", 2.00, 0.49, 0.088, 3.5e-3, -0.016, 2.0e-3),
        Metal("Metal3", 3.03, 0.49, 0.088, 3.5e-3, -0.016, 2.0e-3),
        Metal("Metal4", 4.06, 0.49, 0.088, 3.5e-3, -0.016, 2.0e-3),
        Metal("Metal5", 5.09, 0.49, 0.088, 3.5e-3, -0.020, 2.0e-3),
    ),
    vias=(
        Via("Metal1", "Metal2", 9.0, 0.19, 0.22, 0.29, 0.05, 0.4e-3),
        Via("Metal2", "Metal3", 9.0, 0.19, 0.22, 0.29, 0.05, 0.4e-3),
        Via("Metal3", "Metal4", 9.0, 0.19, 0.22, 0.29, 0.05, 0.4e-3),
        Via("Metal4", "Metal5", 9.0, 0.19, 0.22, 0.29, 0.05, 0.4e-3),
    ),
    permittivity=4.1,
)

# Metal2 to Metal5 sheet resistance limits, section 2.13 of the process specification
SHEET_RESISTANCE_RANGE = (0.073, 0.103)

# rules M2.e to M5.e, next to a line wider than 0.39 um (layout rules, section 5.17)
SPACING_RULE = 0.24


@dataclasses.dataclass(frozen=True)
class Spiral:
    outer: float  # um, outer edge to outer edge
    width: float  # um
    spacing: float  # um
    turns: float  # per layer, in quarter turns
    layers: tuple  # in the order the current takes from a to b

    def __post_init__(self):
        for name in ("outer", "width", "spacing", "turns"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise GeometryError(f"{name} must be a positive number, got {value!r}")
        if abs(self.turns * 4 - round(self.turns * 4)) > 1e-9:
            raise GeometryError(f"turns must be a whole number of quarter turns, got {self.turns}")
        if not isinstance(self.layers, tuple) or not self.layers or len(set(self.layers)) != len(self.layers):
            raise GeometryError(f"layers must be a tuple of distinct names, got {self.layers!r}")
        if self.outer <= 2 * self.width + self.spacing:
            raise GeometryError(f"outer size {self.outer} um leaves no room inside the first turn")


@dataclasses.dataclass(frozen=True)
class Segment:
    layer: str
    start: tuple  # um
    end: tuple  # um
    width: float  # um
    thickness: float  # um
    height: float  # um, centre above the silicon
    position: tuple  # fraction of the path from a, at start and end

    @property
    def axis(self):
        return 0 if self.start[1] == self.end[1] else 1

    @property
    def length(self):
        return abs(self.end[self.axis] - self.start[self.axis])

    @property
    def direction(self):
        return 1 if self.end[self.axis] > self.start[self.axis] else -1

    @property
    def span(self):
        return tuple(sorted((self.start[self.axis], self.end[self.axis])))

    @property
    def offset(self):
        return self.start[1 - self.axis]

    def footprint(self):
        """Drawn rectangle, with the half width past each end that fills the corners."""
        half = self.width / 2
        (x0, y0), (x1, y1) = self.start, self.end
        return (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def cross_section(self):
        """Rectangle across the axis, as (lateral, height) corners."""
        return (self.offset - self.width / 2, self.height - self.thickness / 2,
                self.offset + self.width / 2, self.height + self.thickness / 2)


# geometry

def inward_path(spiral):
    """Corners of a clockwise square spiral that starts at the top left and winds inward."""
    half = (spiral.outer - spiral.width) / 2
    pitch = spiral.width + spiral.spacing
    steps = ((1, 0), (0, -1), (-1, 0), (0, 1))
    points = [(-half, half)]
    for index in range(round(spiral.turns * 4)):
        length = 2 * half - max(0, (index - 1) // 2) * pitch
        if length <= 0:
            raise GeometryError(f"{spiral.turns} turns at a pitch of {pitch:g} um do not fit in {spiral.outer:g} um")
        x, y = points[-1]
        step = steps[index % 4]
        points.append((x + step[0] * length, y + step[1] * length))
    return points


def next_layer_path(points):
    """Path of the next layer: mirrored about the diagonal through the last point, then reversed.

    The mirror keeps every track on the track of the layer before, and the reversal keeps the
    current turning the same way, so every overlapping pair adds its mutual inductance.
    """
    x, y = points[-1]
    if abs(abs(x) - abs(y)) > 1e-9:
        raise GeometryError("a stacked spiral needs a fractional turn count, which puts the inner end on a diagonal")
    if abs(x - y) <= 1e-9:
        mirrored = [(b, a) for a, b in points]
    else:
        mirrored = [(-b, -a) for a, b in points]
    return mirrored[::-1]


def segments(spiral, stack=SG13G2):
    metals = [stack.metal(name) for name in spiral.layers]
    for first, second in zip(spiral.layers, spiral.layers[1:]):
        stack.via(first, second)

    paths = [inward_path(spiral)]
    for _ in spiral.layers[1:]:
        paths.append(next_layer_path(paths[-1]))

    pieces = [(metal, start, end) for metal, path in zip(metals, paths) for start, end in zip(path, path[1:])]
    lengths = [abs(end[0] - start[0]) + abs(end[1] - start[1]) for _, start, end in pieces]
    total = sum(lengths)

    result = []
    walked = 0.0
    for (metal, start, end), length in zip(pieces, lengths):
        result.append(Segment(metal.name, start, end, spiral.width, metal.thickness,
                              metal.bottom + metal.thickness / 2, (walked / total, (walked + length) / total)))
        walked += length
    check_overlap(result)
    return result


def check_overlap(pieces):
    """Raise where two segments of one layer that do not share a corner touch or overlap."""
    for index, first in enumerate(pieces):
        for other in pieces[index + 2:]:
            if other.layer != first.layer:
                continue
            a, b = first.footprint(), other.footprint()
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise GeometryError(f"turns overlap on {first.layer} near {first.end} and {other.start}")


# inductance

def self_inductance(length, width, thickness):
    """Grover's straight bar of rectangular section, in henries from metres.

    Equation 2.2 of the inductor modelling paper (On-chip Inductor Modeling in Digital CMOS
    Technology and Dual Band RF Receiver Design Using Modeled Inductor).
    """
    ratio = (width + thickness) / length
    return MU0 / (2 * math.pi) * length * (math.log(2 / ratio) + 0.50049 + ratio / 3)


def _filament_primitive(u, distance):
    return u * math.asinh(u / distance) - math.sqrt(u * u + distance * distance)


def parallel_mutual(first, second, distance):
    """Mutual inductance of parallel filaments spanning first = (a1, b1) and second = (a2, b2).

    The four terms are Greenhouse's sum of equal-length mutuals for offset segments, written as
    the second difference of the filament primitive. Equal aligned spans give equations 2.3 and 2.4
    of the inductor modelling paper.
    """
    (a1, b1), (a2, b2) = first, second
    total = (_filament_primitive(b2 - a1, distance) + _filament_primitive(a2 - b1, distance)
             - _filament_primitive(b2 - b1, distance) - _filament_primitive(a2 - a1, distance))
    return MU0 / (4 * math.pi) * total


def _log_primitive(u, v):
    """Antiderivative of ln(r), twice in u and twice in v, even in both."""
    u, v = abs(u), abs(v)
    if u == 0 and v == 0:
        return 0.0
    u2, v2 = u * u, v * v
    value = (6 * u2 * v2 - u2 * u2 - v2 * v2) * math.log(u2 + v2) / 48 - 25 * u2 * v2 / 48
    if u > 0 and v > 0:
        value += (u2 * u * v * math.atan(v / u) + u * v2 * v * math.atan(u / v)) / 6
    return value


def log_gmd(first, second):
    """Exact natural log of the geometric mean distance of two rectangles (x0, z0, x1, z1)."""
    (ax0, az0, ax1, az1), (bx0, bz0, bx1, bz1) = first, second
    us = ((bx1 - ax0, 1), (bx0 - ax1, 1), (bx1 - ax1, -1), (bx0 - ax0, -1))
    vs = ((bz1 - az0, 1), (bz0 - az1, 1), (bz1 - az1, -1), (bz0 - az0, -1))
    total = sum(su * sv * _log_primitive(u, v) for u, su in us for v, sv in vs)
    return total / ((ax1 - ax0) * (az1 - az0) * (bx1 - bx0) * (bz1 - bz0))


def gmd(first, second):
    """Geometric mean distance; for thin coplanar tapes it is the series of equation 2.5."""
    size = max(first[2] - first[0], first[3] - first[1], second[2] - second[0], second[3] - second[1])
    dx = (second[0] + second[2] - first[0] - first[2]) / 2
    dz = (second[1] + second[3] - first[1] - first[3]) / 2
    distance = math.hypot(dx, dz)
    # far apart, the sixteen terms cancel into rounding noise, while the second-order expansion in
    # the size over the distance is exact to its fourth power
    if distance > 20 * size:
        spread_x = ((first[2] - first[0]) ** 2 + (second[2] - second[0]) ** 2) / 12
        spread_z = ((first[3] - first[1]) ** 2 + (second[3] - second[1]) ** 2) / 12
        return distance * math.exp((spread_x - spread_z) * (dz * dz - dx * dx) / (2 * distance ** 4))
    return math.exp(log_gmd(first, second))


@dataclasses.dataclass(frozen=True)
class Inductance:
    total: float
    self_sum: float
    positive: float  # mutual terms of pairs with currents the same way, both orders
    negative: float  # and of pairs with opposite currents, as a positive number


def inductance(pieces):
    self_sum = sum(self_inductance(p.length * UM, p.width * UM, p.thickness * UM) for p in pieces)
    positive = negative = 0.0
    distances = {}
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            if first.axis != second.axis:
                continue
            a, b = first.cross_section(), second.cross_section()
            key = tuple(round(value, 9) for value in (b[0] - a[0], b[1] - a[1], a[2] - a[0], a[3] - a[1],
                                                      b[2] - b[0], b[3] - b[1]))
            if key not in distances:
                distances[key] = gmd(a, b)
            mutual = 2 * parallel_mutual(tuple(v * UM for v in first.span), tuple(v * UM for v in second.span),
                                         distances[key] * UM)
            if first.direction == second.direction:
                positive += mutual
            else:
                negative += mutual
    return Inductance(self_sum + positive - negative, self_sum, positive, negative)


# resistance

def via_count(width, via):
    """Vias in a square of the line's width, spaced as Magic's via arrays are."""
    room = width - 2 * via.enclosure
    across = math.floor((room + via.space) / (via.size + via.space) + 1e-9)
    if across < 1:
        raise GeometryError(f"a {width:g} um line has no room for a via")
    # Magic keeps the array space both ways once four vias fit across, although the rule asks it of one
    if across > 3:
        across = math.floor((room + via.array_space) / (via.size + via.array_space) + 1e-9)
    return across * across


@dataclasses.dataclass(frozen=True)
class Resistance:
    metal: float
    vias: float
    via_counts: tuple
    temperature_coefficient: float  # of the total, with the vias taken at zero

    @property
    def total(self):
        return self.metal + self.vias


def resistance(spiral, stack=SG13G2, sheet_resistance=None):
    """D.c. resistance at 27 C; sheet_resistance, if given, replaces every layer's own."""
    pieces = segments(spiral, stack)
    metal = drift = 0.0
    for name in spiral.layers:
        layer = stack.metal(name)
        sheet = layer.sheet_resistance if sheet_resistance is None else sheet_resistance
        own = [p for p in pieces if p.layer == name]
        squares = sum(p.length for p in own) / (spiral.width + layer.width_delta)
        squares -= (len(own) - 1) * (1 - CORNER_SQUARES)
        metal += sheet * squares
        drift += sheet * squares * layer.temperature_coefficient
    changes = [stack.via(first, second) for first, second in zip(spiral.layers, spiral.layers[1:])]
    counts = tuple(via_count(spiral.width, via) for via in changes)
    vias = sum(via.resistance / count for via, count in zip(changes, counts))
    # the process specification gives no temperature coefficient for the vias
    return Resistance(metal, vias, counts, drift / (metal + vias))


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def slab_resistance_ratio(thickness, depth):
    """A.c. over d.c. resistance of a slab with the same field at both faces, exactly."""
    z = (1 + 1j) * thickness / (2 * depth)
    return float((z / np.tanh(z)).real)


def _rectangle_primitive(u, v):
    """Antiderivative of ln(r), once in u and once in v."""
    r2 = u * u + v * v
    safe_u = np.where(u != 0, u, 1.0)
    safe_v = np.where(v != 0, v, 1.0)
    log_term = np.where(r2 > 0, u * v * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
    return (log_term - 3 * u * v + np.where(u != 0, u * u * np.arctan(v / safe_u), 0.0)
            + np.where(v != 0, v * v * np.arctan(u / safe_v), 0.0)) / 2


def rectangle_log_integral(rectangle, x, z):
    """Integral of ln(distance) over a rectangle (x0, z0, x1, z1), seen from points (x, z)."""
    x0, z0, x1, z1 = rectangle
    return (_rectangle_primitive(x1 - x, z1 - z) - _rectangle_primitive(x0 - x, z1 - z)
            - _rectangle_primitive(x1 - x, z0 - z) + _rectangle_primitive(x0 - x, z0 - z))


def eddy_ratio(bars, frequency, samples=24):
    """First-order eddy loss over d.c. loss of long parallel bars in series, one ampere each.

    bars holds (rectangle in um, current direction, conductivity in S/m). The eddy current density
    in a bar is sigma * omega * (A - <A>), from the vector potential of all bars, its own included.
    It holds while the bars are narrower and thinner than about two skin depths, and overstates the
    loss beyond.
    """
    omega = 2 * math.pi * frequency
    grid = (np.arange(samples) + 0.5) / samples
    ratios = []
    for rectangle, _, conductivity in bars:
        x, z = np.meshgrid(rectangle[0] + grid * (rectangle[2] - rectangle[0]),
                           rectangle[1] + grid * (rectangle[3] - rectangle[1]))
        potential = np.zeros_like(x)
        for source, direction, _ in bars:
            area = (source[2] - source[0]) * (source[3] - source[1])
            potential -= direction * MU0 / (2 * math.pi) * rectangle_log_integral(source, x, z) / area
        area = (rectangle[2] - rectangle[0]) * (rectangle[3] - rectangle[1]) * UM ** 2
        spread = float(np.mean((potential - potential.mean()) ** 2))
        ratios.append((conductivity * omega * area) ** 2 * spread)
    return ratios


def proximity_ratio(spiral, frequency, stack=SG13G2):
    """Mean eddy-current increase of R over the two cuts through the middle of the coil."""
    pieces = segments(spiral, stack)
    ratios = []
    for axis in (0, 1):
        bars = [(p.cross_section(), p.direction, 1 / (stack.metal(p.layer).sheet_resistance * p.thickness * UM))
                for p in pieces if p.axis == axis and p.span[0] < 0 < p.span[1]]
        ratios += eddy_ratio(bars, frequency)
    return float(np.mean(ratios))


# capacitance estimate

def sakurai_fringe(thickness, height):
    """Fringe capacitance of one edge of a line over a plane, per unit length and permittivity.

    Half the edge term of Sakurai and Tamaru's single-line formula.
    """
    return 1.40 * (thickness / height) ** 0.222


@dataclasses.dataclass(frozen=True)
class Capacitance:
    a: float  # farads seen at a with b grounded
    b: float  # seen at b with a grounded
    plate: float  # bottom layer to silicon, plate part, unweighted
    fringe: float  # its fringe, unweighted
    overlap: float  # between stacked layers, unweighted
    lateral: float  # between neighbouring turns of one layer, unweighted


def _positions(piece, coordinates):
    fraction = (coordinates - piece.start[piece.axis]) / (piece.end[piece.axis] - piece.start[piece.axis])
    return piece.position[0] + np.clip(fraction, 0, 1) * (piece.position[1] - piece.position[0])


def capacitance(spiral, stack=SG13G2, step=0.02):
    """End capacitances of equal stored energy, with the voltage linear in path length.

    Ca is what a sees while b is at a.c. ground, and Cb the reverse, so a pi model with either
    end grounded resonates where the coil does.
    """
    pieces = segments(spiral, stack)
    epsilon = stack.permittivity * EPSILON0 * UM  # F/um
    bottom = min((stack.metal(name) for name in spiral.layers), key=lambda metal: metal.bottom)
    order = sorted(spiral.layers, key=lambda name: stack.metal(name).bottom)
    stacked = set(zip(order, order[1:])) | set(zip(order[1:], order))
    plate = epsilon / bottom.bottom
    fringe = epsilon * sakurai_fringe(bottom.thickness, bottom.bottom)

    end_a = end_b = 0.0
    totals = dict(plate=0.0, fringe=0.0, overlap=0.0, lateral=0.0)
    for index, first in enumerate(pieces):
        low, high = first.span
        count = max(2, math.ceil((high - low) / step))
        along = low + (np.arange(count) + 0.5) * (high - low) / count
        piece = (high - low) / count
        here = _positions(first, along)

        if first.layer == bottom.name:
            area = np.full(count, first.width * piece)
            exposed = np.full(count, 2.0)
            for other in pieces:
                if other is first or other.layer != first.layer or other.axis != first.axis:
                    continue
                gap = abs(other.offset - first.offset) - first.width
                if not 0 < gap <= spiral.spacing + 1e-9:
                    continue
                facing = (along >= other.span[0]) & (along <= other.span[1])
                exposed -= facing
                # the field of a narrow gap ends on the silicon below it like a plate, half to each side
                area += facing * gap / 2 * piece
            charge = plate * area + fringe * np.clip(exposed, 0, 2) * piece
            totals["plate"] += float(np.sum(plate * area))
            totals["fringe"] += float(np.sum(charge - plate * area))
            end_a += float(np.sum(charge * (1 - here) ** 2))
            end_b += float(np.sum(charge * here ** 2))

        for other in pieces[index + 1:]:
            if other.axis != first.axis:
                continue
            facing = (along >= other.span[0]) & (along <= other.span[1])
            if not facing.any():
                continue
            if (first.layer, other.layer) in stacked:
                width = first.width - abs(other.offset - first.offset)
                if width <= 0:
                    continue
                lower, upper = sorted((stack.metal(first.layer), stack.metal(other.layer)), key=lambda m: m.bottom)
                charge = facing * epsilon / (upper.bottom - lower.bottom - lower.thickness) * width * piece
                kind = "overlap"
            elif first.layer == other.layer:
                gap = abs(other.offset - first.offset) - first.width
                if not 0 < gap <= spiral.spacing + 1e-9:
                    continue
                charge = facing * epsilon * first.thickness / gap * piece
                kind = "lateral"
            else:
                continue
            totals[kind] += float(np.sum(charge))
            energy = float(np.sum(charge * (here - _positions(other, along)) ** 2))
            end_a += energy
            end_b += energy
    return Capacitance(end_a, end_b, **totals)


# capacitance from the extracted layers

@dataclasses.dataclass(frozen=True)
class LayerExtraction:
    spiral: Spiral
    ground: dict  # farads from each layer to the substrate
    coupling: dict  # farads between two layers, keyed by the pair in path order
    joined: float  # farads to the substrate of the same metal with its vias, one net


@dataclasses.dataclass(frozen=True)
class EndCapacitance:
    a: float  # a to ground
    b: float  # b to ground
    across: float  # a to b
    coupling: float  # the part of across from the coupling between layers
    correction: float  # and the part, taken off, that moves ground capacitance between the ends


def layer_positions(spiral, stack=SG13G2, step=0.02):
    """Fraction of the path from a under each point of a grid over the drawn metal, NaN where a layer is absent."""
    half = spiral.outer / 2
    count = math.ceil(spiral.outer / step)
    centres = -half + (np.arange(count) + 0.5) * spiral.outer / count
    x, y = np.meshgrid(centres, centres)
    positions = {name: np.full(x.shape, np.nan) for name in spiral.layers}
    for piece in segments(spiral, stack):
        x0, y0, x1, y1 = piece.footprint()
        inside = (x >= x0) & (x <= x1) & (y >= y0) & (y <= y1) & np.isnan(positions[piece.layer])
        along = x if piece.axis == 0 else y
        positions[piece.layer][inside] = _positions(piece, along[inside])
    return positions


def end_capacitances(extraction, stack=SG13G2):
    """Pi-model capacitances of a coil from its layers' extracted capacitances.

    The voltage is taken linear in path length, and the charge of every piece of metal is shared
    between the ends in proportion to its position, so that Ca + Cb holds all the ground capacitance.
    That split overstates by the sum of Cg x (1 - x) what either end sees with the other grounded,
    and coupling between layers at x1 and x2 shows at the ends only as Cc (x1 - x2)^2 across them, so
    Cab carries the coupling less that excess. This is the coil's two-port to first order in frequency.
    """
    spiral = extraction.spiral
    if set(extraction.ground) != set(spiral.layers):
        raise GeometryError(f"the extraction has ground capacitance for {sorted(extraction.ground)}, "
                            f"the spiral is drawn on {list(spiral.layers)}")
    for pair in extraction.coupling:
        if len(pair) != 2 or not set(pair) <= set(spiral.layers) or pair[0] == pair[1]:
            raise GeometryError(f"coupling between {pair} is not between two of the spiral's layers")
    positions = layer_positions(spiral, stack)

    end_a = end_b = correction = 0.0
    for name, value in extraction.ground.items():
        here = positions[name][~np.isnan(positions[name])]
        end_a += value * float(np.mean(1 - here))
        end_b += value * float(np.mean(here))
        correction += value * float(np.mean(here * (1 - here)))

    coupling = 0.0
    for (first, second), value in extraction.coupling.items():
        both = ~np.isnan(positions[first]) & ~np.isnan(positions[second])
        if not both.any():
            raise GeometryError(f"{first} and {second} do not overlap, so their coupling has no position")
        coupling += value * float(np.mean((positions[first][both] - positions[second][both]) ** 2))
    return EndCapacitance(end_a, end_b, coupling - correction, coupling, correction)


SPICE_UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def read_layer_extraction(text):
    """Capacitances of an ext2spice netlist whose nets are named after Magic types: (ground, coupling) in farads."""
    layers = {kind: name for name, kind in MAGIC_TYPES.items()}
    ground, coupling = {}, {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"C\w*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afp])(\s+\*\*FLOATING)?\s*", line)
        if match is None:
            raise GeometryError(f"not a capacitor of the layer extraction: {line!r}")
        first, second, value, unit = match.group(1, 2, 3, 4)
        value = float(value) * SPICE_UNITS[unit]
        if second == "sub":
            first, second = second, first
        if first == "sub":
            if second not in layers:
                raise GeometryError(f"unknown net {second!r} to the substrate")
            ground[layers[second]] = ground.get(layers[second], 0.0) + value
            continue
        if first not in layers or second not in layers:
            raise GeometryError(f"unknown net in {line!r}")
        pair = tuple(sorted((layers[first], layers[second]), key=lambda name: int(name[5:])))
        coupling[pair] = coupling.get(pair, 0.0) + value
    if not ground:
        raise GeometryError("no capacitance to the substrate in the layer extraction")
    return ground, coupling


def read_joined_extraction(text):
    """The one capacitance to the substrate of the spiral extracted whole, in farads."""
    values = re.findall(r"(?m)^C\w*\s+\S+\s+sub\s+([0-9.eE+-]+)([afp])", text)
    if len(values) != 1:
        raise GeometryError(f"expected one capacitance to the substrate, found {len(values)}")
    value, unit = values[0]
    return float(value) * SPICE_UNITS[unit]


# the lane's spiral

# L = m R^2 C with m from 0.3 to 0.35 wants 0.45 to 0.53 nH for the predriver (100 ohm, 150 fF)
# and 0.47 to 0.55 nH for the 5 GHz latch (250 ohm, 25 fF)
TARGET = (0.47e-9, 0.525e-9)

# the largest d.c. current through one load, the predriver's 5 mA tail, sets the width
DESIGN_CURRENT = 5e-3

# Outer 15.5 um is the smallest size of the search that reaches 0.5 nH at the width 5 mA needs.
# 2.25 turns have 0.7 % more d.c. resistance than 2.5 turns of the same inductance, but less at
# 5 GHz, where the short last quarter of 2.5 turns crowds the current. a is the Metal2 end, which
# the cells tie to vcc, so that its larger capacitance is shorted there.
DESIGN = Spiral(outer=15.5, width=2.56, spacing=SPACING_RULE, turns=2.25,
                layers=("Metal2", "Metal3", "Metal4", "Metal5"))

REPORT_FREQUENCY = 5e9

# Magic 8.3.629 with the kit's ihp-sg13g2 tech, on the drawn spiral as layout/spiral_layers.tcl copies it
# from the same rectangles as layout/spiral.tcl: the metal without its vias, so that each layer is a net
# (extract all, then ext2spice cthresh 0), and the metal with its vias as one net. make spiral-layers
# reruns it and fails if these figures no longer match.
EXTRACTED = LayerExtraction(
    spiral=DESIGN,
    ground={"Metal2": 6.61102e-15, "Metal3": 2.24094e-15, "Metal4": 1.95562e-15, "Metal5": 1.79822e-15},
    coupling={("Metal2", "Metal3"): 14.9984e-15, ("Metal3", "Metal4"): 15.0391e-15,
              ("Metal4", "Metal5"): 15.0428e-15, ("Metal2", "Metal4"): 0.25559e-15,
              ("Metal3", "Metal5"): 0.26583e-15, ("Metal2", "Metal5"): 0.06882e-15},
    joined=12.4639e-15,
)


@dataclasses.dataclass(frozen=True)
class Model:
    spiral: Spiral
    inductance: Inductance
    resistance: Resistance
    capacitance: EndCapacitance
    estimate: Capacitance

    def seen(self, end):
        """Capacitance at one end with the other grounded."""
        return (self.capacitance.a if end == "a" else self.capacitance.b) + self.capacitance.across

    def resonance(self, end):
        return 1 / (2 * math.pi * math.sqrt(self.inductance.total * self.seen(end)))


def evaluate(spiral, stack=SG13G2, extraction=EXTRACTED):
    if extraction.spiral != spiral:
        raise GeometryError("the layer extraction was made from another geometry: rerun make spiral-layers")
    return Model(spiral, inductance(segments(spiral, stack)), resistance(spiral, stack),
                 end_capacitances(extraction, stack), capacitance(spiral, stack))


def current_problems(spiral, current, stack=SG13G2):
    problems = []
    for name in spiral.layers:
        metal = stack.metal(name)
        if current > metal.current_density * (spiral.width + metal.width_delta):
            problems.append(f"{name} is over its current density at {current * 1e3:g} mA")
    for first, second in zip(spiral.layers, spiral.layers[1:]):
        via = stack.via(first, second)
        if current > via.current * via_count(spiral.width, via):
            problems.append(f"the vias from {first} to {second} are over their current at {current * 1e3:g} mA")
    return problems


def frequency_effects(spiral, frequency=REPORT_FREQUENCY, stack=SG13G2):
    """Skin-effect and eddy-current increases of R, as fractions."""
    metal = stack.metal(spiral.layers[0])
    depth = skin_depth(metal.sheet_resistance * metal.thickness * UM, frequency)
    return slab_resistance_ratio(metal.thickness * UM, depth) - 1, proximity_ratio(spiral, frequency, stack)


def spice_text(model):
    spiral, ind, res, cap = model.spiral, model.inductance, model.resistance, model.capacitance
    low, high = (resistance(spiral, sheet_resistance=value).total for value in SHEET_RESISTANCE_RANGE)
    skin, eddy = frequency_effects(spiral)
    layers = ", ".join(spiral.layers[:-1]) + " and " + spiral.layers[-1]
    heavy = "a" if model.seen("a") > model.seen("b") else "b"
    pieces = segments(spiral)
    corners = "both ends at the same outer corner" if pieces[0].start == pieces[-1].end else "ends at two corners"
    lines = [
        "* generated by python3 -m minpex.spiral from its DESIGN geometry; regenerate rather than edit",
        f"* square spiral of {spiral.turns:g} turns a layer on {layers} in series from a to b,",
        f"* outer {spiral.outer:g} um, width {spiral.width:g} um, spacing {spiral.spacing:g} um, "
        f"{res.via_counts[0]} vias at each change of layer, {corners}",
        f"* L = {ind.total * 1e9:.4f} nH by Grover segments (self {ind.self_sum * 1e9:.4f} nH, "
        f"mutual +{ind.positive * 1e9:.4f} and -{ind.negative * 1e9:.4f} nH)",
        f"* R = {res.total:.3f} ohm at 27 C (metal {res.metal:.3f}, vias {res.vias:.3f}), "
        f"{low:.2f} to {high:.2f} ohm over the sheet resistance limits",
        f"* at {REPORT_FREQUENCY / 1e9:g} GHz the skin effect adds {skin * 100:.2f} % to R and eddy currents "
        f"about {eddy * 100:.1f} %, both left out",
        f"* Ca = {cap.a * 1e15:.2f} fF, Cb = {cap.b * 1e15:.2f} fF and Cab = {cap.across * 1e15:.2f} fF from Magic's "
        "extraction of the drawn layers, each its own net (make spiral-layers):",
        "* each layer's capacitance to the substrate shared between the ends by its position along the path,",
        f"* and across the ends the coupling between layers ({cap.coupling * 1e15:.2f} fF weighted) less the "
        f"excess of that sharing ({cap.correction * 1e15:.2f} fF)",
        f"* with the other end grounded a sees {model.seen('a') * 1e15:.2f} fF and b {model.seen('b') * 1e15:.2f} fF, "
        f"where the plate-and-fringe estimate gives {model.estimate.a * 1e15:.2f} and {model.estimate.b * 1e15:.2f} fF",
        f"* self-resonance {model.resonance('a') / 1e9:.0f} GHz with b grounded, "
        f"{model.resonance('b') / 1e9:.0f} GHz with a grounded",
        f"* {heavy} is the {spiral.layers[0] if heavy == 'a' else spiral.layers[-1]} end, with the larger "
        "capacitance: connect it to vcc",
        ".subckt spiral a b",
        f"Ls a mid {ind.total * 1e9:.4f}n",
        f"Rs mid b {res.total:.4f} tc1={res.temperature_coefficient:.3e}",
        f"Ca a 0 {cap.a * 1e15:.3f}f",
        f"Cb b 0 {cap.b * 1e15:.3f}f",
        f"Cab a b {cap.across * 1e15:.3f}f",
        ".ends spiral",
    ]
    return "\n".join(lines) + "\n"


def device_text(model):
    """The spiral as the drawn block's sign-off simulates it: a coil device between the ends and their capacitances.

    signoff takes a device whose name starts with inductor as one that Magic can't extract, so the
    block's own netlist carries it; the coil's L and R come from here, Ca, Cb and Cab as in spice_text.
    """
    ind, res, cap = model.inductance, model.resistance, model.capacitance
    lines = [
        "* generated by python3 -m minpex.spiral --device from its DESIGN geometry; regenerate rather than edit",
        "* the coil (Grover L, d.c. R) as a device, and beside it the capacitances of Magic's extraction of the",
        "* drawn layers (make spiral-layers)",
        ".subckt spiral a b",
        "XL1 a b inductor",
        f"Ca a 0 {cap.a * 1e15:.3f}f",
        f"Cb b 0 {cap.b * 1e15:.3f}f",
        f"Cab a b {cap.across * 1e15:.3f}f",
        ".ends spiral",
        ".subckt inductor a b",
        f"Ls a mid {ind.total * 1e9:.4f}n",
        f"Rs mid b {res.total:.4f} tc1={res.temperature_coefficient:.3e}",
        ".ends inductor",
    ]
    return "\n".join(lines) + "\n"


# layout

MAGIC_TYPES = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5"}
MAGIC_VIAS = {("Metal1", "Metal2"): "via1", ("Metal2", "Metal3"): "via2", ("Metal3", "Metal4"): "via3",
              ("Metal4", "Metal5"): "via4"}


def _square(point, width):
    half = width / 2
    return (point[0] - half, point[1] - half, point[0] + half, point[1] + half)


def layout_rows(spiral, stack=SG13G2):
    """What layout/spiral.tcl draws, in um: each segment, a via square at each change of layer, and the ports."""
    pieces = segments(spiral, stack)
    metal = [(MAGIC_TYPES[piece.layer], piece.footprint()) for piece in pieces]
    vias = []
    for first, second in zip(pieces, pieces[1:]):
        if first.layer != second.layer:
            pair = tuple(sorted((first.layer, second.layer), key=lambda name: stack.metal(name).bottom))
            vias.append((MAGIC_VIAS[pair], _square(first.end, spiral.width)))
    ports = [("a", MAGIC_TYPES[pieces[0].layer], _square(pieces[0].start, spiral.width)),
             ("b", MAGIC_TYPES[pieces[-1].layer], _square(pieces[-1].end, spiral.width))]
    return metal, vias, ports


def layout_text(spiral):
    metal, vias, ports = layout_rows(spiral)

    def numbers(box):
        return " ".join(f"{value:.3f}" for value in box)

    lines = ["# generated by python3 -m minpex.spiral --layout from its DESIGN geometry; regenerate rather than edit",
             "# Magic type and rectangle in um (left bottom right top), centred on the spiral", "set spiral_metal {"]
    lines += [f"    {{{kind} {numbers(box)}}}" for kind, box in metal]
    lines += ["}", "set spiral_vias {"]
    lines += [f"    {{{kind} {numbers(box)}}}" for kind, box in vias]
    lines += ["}", "set spiral_ports {"]
    lines += [f"    {{{name} {kind} {numbers(box)}}}" for name, kind, box in ports]
    lines += ["}"]
    return "\n".join(lines) + "\n"


def search(outer, target=0.5e-9, tolerance=0.02, current=DESIGN_CURRENT, layers=DESIGN.layers):
    """Geometries within tolerance of the target inductance, lowest resistance first."""
    found = []
    for turns in (0.75, 1.25, 1.5, 1.75, 2.25, 2.5, 2.75, 3.25, 3.5):
        for width in np.arange(0.5, 4.001, 0.02):
            try:
                spiral = Spiral(outer, round(float(width), 3), SPACING_RULE, turns, layers)
                value = inductance(segments(spiral)).total
            except GeometryError:
                continue
            if abs(value / target - 1) <= tolerance:
                found.append((resistance(spiral).total, value, spiral, current_problems(spiral, current)))
    return sorted(found, key=lambda row: row[0])


def load_layer_extraction(folder, spiral=DESIGN):
    """The figures of layout/spiral_layers.tcl's netlists in folder."""
    folder = pathlib.Path(folder)
    paths = [folder / "spiral_layers.spice", folder / "spiral_joined.spice"]
    for path in paths:
        if not path.is_file():
            raise GeometryError(f"{path} is missing: run make spiral-layers")
    ground, coupling = read_layer_extraction(paths[0].read_text())
    return LayerExtraction(spiral, ground, coupling, read_joined_extraction(paths[1].read_text()))


def extraction_differences(found, typed=EXTRACTED):
    """Where a fresh extraction disagrees with the figures typed in above, beyond Magic's six digits."""
    differences = []
    pairs = [("joined", found.joined, typed.joined)]
    pairs += [(f"{name} to substrate", found.ground.get(name), typed.ground.get(name))
              for name in sorted(set(found.ground) | set(typed.ground))]
    pairs += [(f"{first} to {second}", found.coupling.get((first, second)), typed.coupling.get((first, second)))
              for first, second in sorted(set(found.coupling) | set(typed.coupling))]
    for name, new, old in pairs:
        if new is None or old is None or not math.isclose(new, old, rel_tol=1e-5):
            differences.append(f"{name}: extracted {new!r}, typed in {old!r}")
    if found.spiral != typed.spiral:
        differences.append("the extraction was made from another geometry")
    return differences


def extraction_report(extraction, stack=SG13G2):
    ends = end_capacitances(extraction, stack)
    estimate = capacitance(extraction.spiral, stack)
    lines = ["layer     to substrate"]
    lines += [f"{name:8s}  {extraction.ground[name] * 1e15:8.3f} fF" for name in extraction.spiral.layers]
    lines += ["between layers"]
    order = {name: index for index, name in enumerate(extraction.spiral.layers)}
    pairs = sorted(extraction.coupling, key=lambda pair: (order[pair[1]] - order[pair[0]], order[pair[0]]))
    lines += [f"{first} {second}  {extraction.coupling[first, second] * 1e15:8.3f} fF" for first, second in pairs]
    lines += [f"sum to substrate {sum(extraction.ground.values()) * 1e15:.3f} fF, "
              f"one net with the vias {extraction.joined * 1e15:.3f} fF",
              f"Ca {ends.a * 1e15:.3f} fF, Cb {ends.b * 1e15:.3f} fF, Cab {ends.across * 1e15:.3f} fF "
              f"(coupling {ends.coupling * 1e15:.3f} less {ends.correction * 1e15:.3f} fF)",
              f"seen with the other end grounded: a {(ends.a + ends.across) * 1e15:.3f} fF, "
              f"b {(ends.b + ends.across) * 1e15:.3f} fF",
              f"estimate, plate and fringe: a {estimate.a * 1e15:.3f} fF, b {estimate.b * 1e15:.3f} fF"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m minpex.spiral")
    parser.add_argument("--output", type=pathlib.Path, default=SPICE_PATH)
    parser.add_argument("--search", action="store_true", help="list the best geometry near 0.5 nH for each size")
    parser.add_argument("--layout", type=pathlib.Path, help="write the rectangles that layout/spiral.tcl draws")
    parser.add_argument("--device", type=pathlib.Path, help="write the spiral as a coil device and its capacitances")
    parser.add_argument("--layers", type=pathlib.Path,
                        help="read layout/spiral_layers.tcl's netlists in this folder and compare them with EXTRACTED")
    args = parser.parse_args(argv)

    if args.layers:
        try:
            found = load_layer_extraction(args.layers)
        except GeometryError as error:
            sys.exit(f"layer extraction: {error}")
        print(extraction_report(found), end="")
        differences = extraction_differences(found)
        if differences:
            print("the figures in minpex/spiral.py are out of date:\n  " + "\n  ".join(differences))
            return 1
        return 0

    if args.layout or args.device:
        for path, text in ((args.layout, layout_text), (args.device, lambda spiral: device_text(evaluate(spiral)))):
            if path:
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text(DESIGN))
        return 0

    if args.search:
        for outer in (14.0, 14.5, 15.0, 15.5, 16.0):
            rows = [row for row in search(outer) if not row[3]]
            if not rows:
                print(f"outer {outer:g} um: nothing near 0.5 nH carries {DESIGN_CURRENT * 1e3:g} mA")
                continue
            value, inductance_value, spiral, _ = rows[0]
            print(f"outer {outer:g} um: width {spiral.width:g} um, {spiral.turns:g} turns, "
                  f"L {inductance_value * 1e9:.3f} nH, R {value:.2f} ohm")
        return 0

    problems = current_problems(DESIGN, DESIGN_CURRENT)
    if problems:
        sys.exit("; ".join(problems))
    text = spice_text(evaluate(DESIGN))
    args.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
