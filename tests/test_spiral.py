import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from minpex import spiral  # noqa: E402

MODEL = REPO / "models" / "spiral.spice"
CASES = REPO / "tests" / "cases"


def bar(start, end, width=2.0, thickness=0.5, height=0.0):
    return spiral.Segment("Metal2", start, end, width, thickness, height, (0.0, 1.0))


def filament_points(path, panel, order):
    nodes, weights = np.polynomial.legendre.leggauss(order)
    points, steps = [], []
    for start, end in zip(path, path[1:]):
        start, end = np.asarray(start, float), np.asarray(end, float)
        count = max(1, math.ceil(np.linalg.norm(end - start) / panel))
        half = 0.5 / count
        fractions = ((np.arange(count) + 0.5)[:, None] / count + half * nodes[None, :]).ravel()
        points.append(start + fractions[:, None] * (end - start))
        steps.append(np.tile(half * weights, count)[:, None] * (end - start))
    return np.vstack(points), np.vstack(steps)


def neumann(first, second, panel=0.2, order=8):
    """Neumann's double integral between two sets of filament polylines in um, by quadrature."""
    p1, d1 = (np.vstack(parts) for parts in zip(*(filament_points(path, panel, order) for path in first)))
    p2, d2 = (np.vstack(parts) for parts in zip(*(filament_points(path, panel, order) for path in second)))
    total = 0.0
    for row in range(0, len(p1), 400):
        distance = np.linalg.norm(p1[row:row + 400, None, :] - p2[None, :, :], axis=2)
        total += float(np.sum((d1[row:row + 400] @ d2.T) / distance))
    return spiral.MU0 / (4 * math.pi) * total * spiral.UM


# straight segments

def test_self_inductance_by_hand():
    # l = 100 um, w = 2 um, t = 0.5 um: (w + t)/l = 0.025
    # mu0/2pi * l = 2e-7 * 1e-4 = 2e-11 H
    # ln(2l / (w + t)) = ln 80 = 4.382027, + 0.50049, + 0.025/3 = 0.008333: 4.890850
    # L = 2e-11 * 4.890850 = 97.817 pH
    assert spiral.self_inductance(100e-6, 2e-6, 0.5e-6) == pytest.approx(97.817e-12, rel=1e-4)
    # l = 10 um, w = 1 um, t = 0.5 um: ln(20 / 1.5) = 2.590267, + 0.50049 + 0.05 = 3.140757
    # L = 2e-7 * 1e-5 * 3.140757 = 6.2815 pH
    assert spiral.self_inductance(10e-6, 1e-6, 0.5e-6) == pytest.approx(6.2815e-12, rel=1e-4)


def test_aligned_filaments_against_closed_form():
    # equations 2.3 and 2.4 of the inductor modelling paper, l = 100 um, d = 10 um:
    # asinh(l/d) = asinh(10) = 2.998223, sqrt(1 + (d/l)^2) = 1.004988, d/l = 0.1
    # Q = 2.998223 - 1.004988 + 0.1 = 2.093235, M = 2e-7 * 1e-4 * Q = 41.865 pH
    assert spiral.parallel_mutual((0, 100e-6), (0, 100e-6), 10e-6) == pytest.approx(41.865e-12, rel=1e-4)
    # far apart, two short filaments couple as mu0 l^2 / (4 pi d)
    far = spiral.parallel_mutual((0, 1e-6), (0, 1e-6), 1e-3)
    assert far == pytest.approx(1e-7 * 1e-12 / 1e-3, rel=1e-5)


def equal_mutual(length, distance):
    """Equation 2.4 in its own closed form, for Greenhouse's combinations below."""
    if length == 0:
        return 0.0
    ratio = distance / length
    return 2e-7 * length * (math.asinh(1 / ratio) - math.sqrt(1 + ratio ** 2) + ratio)


@pytest.mark.parametrize("second", [(2e-6, 8e-6), (12e-6, 18e-6), (4e-6, 16e-6), (-3e-6, 5e-6)])
def test_offset_filaments_against_greenhouse(second):
    first = (0.0, 10e-6)
    distance = 1.5e-6
    a1, b1 = first
    a2, b2 = second
    # Greenhouse's sum for two offset segments, with every length measured between span ends
    expected = (equal_mutual(abs(b2 - a1), distance) + equal_mutual(abs(a2 - b1), distance)
                - equal_mutual(abs(b2 - b1), distance) - equal_mutual(abs(a2 - a1), distance)) / 2
    assert spiral.parallel_mutual(first, second, distance) == pytest.approx(expected, rel=1e-9)
    numerical = neumann([[(a1 * 1e6, 0, 0), (b1 * 1e6, 0, 0)]], [[(a2 * 1e6, 1.5, 0), (b2 * 1e6, 1.5, 0)]],
                        panel=0.25)
    assert spiral.parallel_mutual(first, second, distance) == pytest.approx(numerical, rel=1e-6)


def test_geometric_mean_distances():
    # a square's own, 0.44705 of its side (Maxwell), and a thin tape's, exp(-3/2) of its width
    assert math.exp(spiral.log_gmd((0, 0, 1, 1), (0, 0, 1, 1))) == pytest.approx(0.447049, rel=1e-5)
    assert math.exp(spiral.log_gmd((0, 0, 1, 1e-5), (0, 0, 1, 1e-5))) == pytest.approx(math.exp(-1.5), rel=1e-4)

    # thin coplanar tapes against the series of equation 2.5, whose k-th term is
    # (w/d)^2k / (k (2k + 1) (2k + 2)): 1/12, 1/60, 1/168, 1/360, ...
    for distance, width in ((1.5, 1.0), (3.0, 2.5), (10.0, 8.0)):
        ratio = (width / distance) ** 2
        series = distance * math.exp(-sum(ratio ** k / (k * (2 * k + 1) * (2 * k + 2)) for k in range(1, 60)))
        tapes = spiral.gmd((0, 0, width, 1e-3), (distance, 0, distance + width, 1e-3))
        assert tapes == pytest.approx(series, rel=1e-6)

    # the far-field expansion takes over from the exact sum without a step
    for far in ((54.0, 0.0), (33.0, 44.0), (0.0, 55.0)):
        first, second = (0, 0, 2.56, 0.49), (far[0], far[1], far[0] + 2.56, far[1] + 0.49)
        assert spiral.gmd(first, second) == pytest.approx(math.exp(spiral.log_gmd(first, second)), rel=1e-6)

    # stacked bars against a midpoint average of ln(r)
    first, second = (0, 0, 2.56, 0.49), (0.3, 1.03, 2.86, 1.52)
    grid = (np.arange(80) + 0.5) / 80
    x1, z1, x2, z2 = np.meshgrid(first[0] + 2.56 * grid, first[1] + 0.49 * grid,
                                 second[0] + 2.56 * grid, second[1] + 0.49 * grid, indexing="ij")
    numerical = math.exp(float(np.mean(np.log(np.hypot(x1 - x2, z1 - z2)))))
    assert spiral.gmd(first, second) == pytest.approx(numerical, rel=1e-4)


# loops and spirals

def test_square_loop():
    side, width, thickness = 20.0, 2.0, 0.5
    half = side / 2
    corners = [(-half, half), (half, half), (half, -half), (-half, -half), (-half, half)]
    value = spiral.inductance([bar(a, b, width, thickness) for a, b in zip(corners, corners[1:])]).total

    # Grover's square of rectangular section: (2 mu0 a / pi) (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)
    grover = 2 * spiral.MU0 * side * spiral.UM / math.pi * (
        math.log(side / (width + thickness)) + 0.2235 * (width + thickness) / side + 0.726)

    # Neumann's integral between two filament loops one geometric mean distance of the section apart
    distance = math.exp(spiral.log_gmd((0, 0, width, thickness), (0, 0, width, thickness)))
    loop = [(x, y, 0.0) for x, y in corners]
    numerical = neumann([loop], [[(x, y, distance) for x, y, _ in loop]])

    # the opposite sides take off 14 % of the self terms, so a mutual term of twice or half its size,
    # or of the wrong sign, misses both by 8 % or more
    assert value == pytest.approx(grover, rel=0.01)
    assert value == pytest.approx(numerical, rel=0.01)


def test_layers_wind_the_same_way():
    pieces = spiral.segments(spiral.DESIGN)
    for name in spiral.DESIGN.layers:
        own = [p for p in pieces if p.layer == name]
        # the cross product of consecutive segments is negative at every clockwise corner
        for first, second in zip(own, own[1:]):
            a = np.subtract(first.end, first.start)
            b = np.subtract(second.end, second.start)
            assert a[0] * b[1] - a[1] * b[0] < 0
    for first, second in zip(pieces, pieces[1:]):
        assert first.end == pytest.approx(second.start)
    assert pieces[0].start == pytest.approx(pieces[-1].end)


def test_stacked_layers_against_filament_bundles():
    pieces = spiral.segments(spiral.DESIGN)
    top = [p for p in pieces if p.layer == "Metal5"]
    below = [p for p in pieces if p.layer == "Metal4"]
    mutual = (spiral.inductance(top + below).total - spiral.inductance(top).total
              - spiral.inductance(below).total) / 2

    def filaments(own, lateral):
        paths = []
        for piece in own:
            direction = np.subtract(piece.end, piece.start) / piece.length
            shift = lateral * np.array([-direction[1], direction[0]])
            paths.append([(*(np.array(piece.start) + shift), piece.height),
                          (*(np.array(piece.end) + shift), piece.height)])
        return paths

    # uniform current, two Gauss points across each width
    nodes, weights = np.polynomial.legendre.leggauss(2)
    numerical = sum(wa * wb / 4 * neumann(filaments(top, xa * spiral.DESIGN.width / 2),
                                          filaments(below, xb * spiral.DESIGN.width / 2), panel=0.5)
                    for xa, wa in zip(nodes, weights) for xb, wb in zip(nodes, weights))
    assert mutual == pytest.approx(numerical, rel=0.015)


def generic_stack(pitch=1.3):
    """Six metals of a 0.18 um CMOS process, which the demultiplexer paper does not describe."""
    metals = tuple(spiral.Metal(f"M{k}", 1.0 + (k - 1) * pitch, 1.0 if k == 6 else 0.5, 0.08, 3.5e-3, 0.0, 1e-3)
                   for k in range(1, 7))
    vias = tuple(spiral.Via(f"M{k}", f"M{k + 1}", 5.0, 0.26, 0.26, 0.26, 0.01, 1e-3) for k in range(1, 6))
    return spiral.Stack(metals, vias, 4.0)


# A 6 Gb/s 1:2 Demultiplexer Design Using Micro Stacked Spiral Inductor in CMOS Technology:
# Table 1 geometry (10 um square, spacing 0.5 um) and Table 2 L and R, simulated at 2 GHz
REFERENCE_SPIRALS = {
    "inductor 1": (1.0, 2.5, ("M6", "M5", "M4", "M3", "M2"), 0.8579e-9, 5.169),
    "inductor 2": (0.5, 4.5, ("M6", "M5", "M4", "M3", "M2"), 2.407e-9, 16.449),
    "inductor 3": (1.0, 2.5, ("M6", "M5", "M4"), 0.3187e-9, 2.456),
}


@pytest.mark.parametrize("pitch", [1.0, 1.3, 1.6])
@pytest.mark.parametrize("name", sorted(REFERENCE_SPIRALS))
def test_demultiplexer_spirals(name, pitch):
    width, turns, layers, simulated, _ = REFERENCE_SPIRALS[name]
    value = spiral.inductance(spiral.segments(spiral.Spiral(10.0, width, 0.5, turns, layers),
                                              generic_stack(pitch))).total
    # The paper's own measurements (Table 3) came out at 0.60 to 0.84 of these simulated values,
    # and it puts the gap down to the 2.5D simulator meeting a 3D stack of many layers. The stack
    # is not given, and a layer pitch from 1.0 to 1.6 um moves the result by 20 %. So the Grover
    # value is held between 0.5 and 0.9 of the simulated one, where it comes to 0.52 to 0.86.
    # At every pitch at least one spiral leaves that range with the mutual terms doubled (0.90 to
    # 1.39) or halved (0.33 to 0.60), and all do with the opposing pairs added (1.28 to 1.67).
    assert 0.5 < value / simulated < 0.9


def test_demultiplexer_resistance_ratio():
    values = {}
    for name in ("inductor 1", "inductor 2"):
        width, turns, layers, _, _ = REFERENCE_SPIRALS[name]
        shape = spiral.Spiral(10.0, width, 0.5, turns, layers)
        values[name] = spiral.resistance(shape, generic_stack(), sheet_resistance=0.08).metal
    # Both use the same five layers, so the ratio is one of length over width alone, which a 2.5D
    # simulator gets at 2 GHz, far below the frequency where the skin depth reaches these
    # thicknesses. Its absolute values imply a sheet resistance no thin metal of that node has.
    # The corners (0.56 square each) and the paper's vias account for the rest of 10 %.
    simulated = REFERENCE_SPIRALS["inductor 2"][4] / REFERENCE_SPIRALS["inductor 1"][4]
    assert values["inductor 2"] / values["inductor 1"] == pytest.approx(simulated, rel=0.10)


# On-chip Inductor Modeling in Digital CMOS Technology and Dual Band RF Receiver Design Using
# Modeled Inductor, Table 1. Cs (the underpass crossing), Csi and Rsi (the silicon) do not apply:
# both ends of this spiral sit at its outer corner, and its model takes the silicon as ground.

def test_greenhouse_inductance_of_the_receiver_spiral():
    # width 8 um, spacing 3 um, 2.25 turns, length 220 um, read as the outer size; Ls = 2.6254 nH.
    # The paper gives no thickness: 0.5 to 3 um moves this result by 4 %. Reading 220 um as the
    # centre line of the first turn instead adds 5 %. Here it is 10 % low, so 15 % is allowed.
    # Doubled mutual terms give +22 %, halved -26 %, opposing pairs added +18 %.
    stack = generic_stack()
    value = spiral.inductance(spiral.segments(spiral.Spiral(220.0, 8.0, 3.0, 2.25, ("M6",)), stack)).total
    assert value == pytest.approx(2.6254e-9, rel=0.15)


def test_plate_capacitance_is_twice_cox():
    # Cox = l w eps / (2 tox) at each end; three quarters of a turn has no neighbouring tracks,
    # so the plate part of the estimate is exactly the two of them together
    shape = spiral.Spiral(15.5, 2.56, 0.24, 0.75, ("Metal2",))
    length = sum(p.length for p in spiral.segments(shape))
    epsilon = spiral.SG13G2.permittivity * spiral.EPSILON0
    cox = length * spiral.UM * 2.56 * spiral.UM * epsilon / (2 * 2.00 * spiral.UM)
    assert spiral.capacitance(shape).plate == pytest.approx(2 * cox, rel=1e-9)


def test_series_resistance_at_low_frequency():
    # Rs = rho l / (w delta (1 - exp(-t / delta))) tends to rho l / (w t) once delta >> t;
    # a quarter turn is one straight segment with no corner and no via
    shape = spiral.Spiral(15.5, 2.56, 0.24, 0.25, ("Metal3",))
    metal = spiral.SG13G2.metal("Metal3")
    length = (15.5 - 2.56) * spiral.UM
    width = (2.56 + metal.width_delta) * spiral.UM
    thickness = metal.thickness * spiral.UM
    depth = spiral.skin_depth(metal.sheet_resistance * thickness, 1.0)
    rs = metal.sheet_resistance * thickness * length / (width * depth * (1 - math.exp(-thickness / depth)))
    assert spiral.resistance(shape).total == pytest.approx(rs, rel=1e-5)


def test_frequency_dependence():
    # a slab with both faces driven: 1 + (t / delta)^4 / 180 while thin, t / (2 delta) while thick
    assert spiral.slab_resistance_ratio(0.3, 1.0) == pytest.approx(1 + 0.3 ** 4 / 180, rel=1e-6)
    assert spiral.slab_resistance_ratio(40.0, 1.0) == pytest.approx(20.0, rel=1e-6)

    # the ln(r) integral over a rectangle, inside and outside it, against a midpoint sum
    rectangle = (0.0, 0.0, 2.56, 0.49)
    grid = (np.arange(400) + 0.5) / 400
    gx, gz = np.meshgrid(2.56 * grid, 0.49 * grid)
    for x, z in ((1.0, 0.2), (3.1, 1.4), (-0.7, 0.3)):
        numerical = float(np.mean(np.log(np.hypot(gx - x, gz - z)))) * 2.56 * 0.49
        assert float(spiral.rectangle_log_integral(rectangle, np.array(x), np.array(z))) == \
            pytest.approx(numerical, rel=1e-4)

    # first order in frequency squared, and small at 5 GHz for the lane's spiral
    low = spiral.proximity_ratio(spiral.DESIGN, 1e9)
    assert spiral.proximity_ratio(spiral.DESIGN, 2e9) == pytest.approx(4 * low, rel=1e-9)
    skin, eddy = spiral.frequency_effects(spiral.DESIGN)
    assert skin < 1e-3
    assert eddy < 0.1


# bad geometry

@pytest.mark.parametrize("field, value", [("width", -1.0), ("width", 0.0), ("spacing", -0.24),
                                          ("outer", float("nan")), ("turns", 0.3)])
def test_bad_numbers_raise(field, value):
    arguments = dict(outer=15.5, width=2.56, spacing=0.24, turns=2.25, layers=("Metal5", "Metal4"))
    arguments[field] = value
    with pytest.raises(spiral.GeometryError):
        spiral.Spiral(**arguments)


def test_overlapping_turns_raise():
    # the ninth segment is 0.5 um long, so the seventh and ninth tracks lie 0.5 um apart at 2 um width
    with pytest.raises(spiral.GeometryError, match="overlap"):
        spiral.segments(spiral.Spiral(10.0, 2.0, 0.5, 2.25, ("Metal2",)))


def test_too_many_turns_raise():
    with pytest.raises(spiral.GeometryError, match="do not fit"):
        spiral.segments(spiral.Spiral(15.5, 2.56, 0.24, 3.25, ("Metal5",)))


def test_unknown_layer_raises():
    with pytest.raises(spiral.GeometryError, match="unknown layer"):
        spiral.segments(spiral.Spiral(15.5, 2.56, 0.24, 2.25, ("Metal5", "Metal9")))


def test_layers_without_a_via_raise():
    with pytest.raises(spiral.GeometryError, match="no via"):
        spiral.segments(spiral.Spiral(15.5, 2.56, 0.24, 2.25, ("Metal5", "Metal3")))


def test_whole_turns_cannot_stack():
    with pytest.raises(spiral.GeometryError, match="diagonal"):
        spiral.segments(spiral.Spiral(15.5, 2.56, 0.24, 2.0, ("Metal5", "Metal4")))


# the lane's spiral and its model

def test_design_meets_its_targets():
    model = spiral.evaluate(spiral.DESIGN)
    assert spiral.TARGET[0] <= model.inductance.total <= spiral.TARGET[1]
    assert spiral.current_problems(spiral.DESIGN, spiral.DESIGN_CURRENT) == []
    assert min(model.resonance("a"), model.resonance("b")) > 50e9
    assert model.resistance.total < 12.0


def test_model_file_is_current(tmp_path):
    output = tmp_path / "spiral.spice"
    assert spiral.main(["--output", str(output)]) == 0
    text = output.read_text()
    assert MODEL.read_text() == text
    lines = text.splitlines()
    assert lines[0].startswith("* generated by python3 -m minpex.spiral")
    assert ".subckt spiral a b" in lines


def run_ngspice(folder, temperature):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODEL, folder / "spiral.spice")
    deck = ["spiral bench", ".include spiral.spice", f".temp {temperature}", "Iin 0 a dc 0 ac 1", "X1 a 0 spiral",
            ".control", "set num_threads=1", "ac dec 200 1e8 1e12", "wrdata impedance.txt v(a)", "quit",
            ".endc", ".end"]
    (folder / "bench.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "impedance.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_model_in_ngspice(tmp_path):
    model = spiral.evaluate(spiral.DESIGN)
    frequency, impedance = run_ngspice(tmp_path / "room", 27)

    # b grounded: the series branch in parallel with Ca
    omega = 2 * math.pi * frequency
    branch = model.resistance.total + 1j * omega * model.inductance.total
    expected = 1 / (1j * omega * model.seen("a") + 1 / branch)
    below = frequency < model.resonance("a") / 2
    assert np.max(np.abs(impedance[below] / expected[below] - 1)) < 1e-3

    crossing = frequency[np.argmax(impedance.imag < 0)]
    assert crossing == pytest.approx(model.resonance("a"), rel=0.03)

    frequency, impedance = run_ngspice(tmp_path / "hot", 100)
    drift = 1 + model.resistance.temperature_coefficient * 73
    assert impedance[0].real == pytest.approx(model.resistance.total * drift, rel=1e-3)


# capacitance from the extracted layers

# the spiral alone in signoff's pex check of mux_pdrv, one net to the substrate
PEX_TOTAL = 12.48e-15


def only(ground=None, coupling=None):
    return spiral.LayerExtraction(spiral.DESIGN, {name: 0.0 for name in spiral.DESIGN.layers} | (ground or {}),
                                  coupling or {}, 0.0)


def test_ground_capacitance_goes_to_the_nearer_end():
    # a layer spans a quarter of the path: Metal2 from 0 to 0.25, mean position 0.125, and
    # mean x (1 - x) = 0.125 - 0.25^2 / 3 = 0.1042; the grid counts the corner squares once
    low = spiral.end_capacitances(only({"Metal2": 1e-15}))
    assert low.a == pytest.approx(0.875e-15, rel=0.005)
    assert low.b == pytest.approx(0.125e-15, rel=0.01)
    assert low.across == pytest.approx(-0.1042e-15, rel=0.01)
    high = spiral.end_capacitances(only({"Metal5": 1e-15}))
    assert high.a == pytest.approx(0.125e-15, rel=0.01)
    assert high.b == pytest.approx(0.875e-15, rel=0.005)
    # with the other end grounded each end sees the second moment, 0.25^2 / 3 = 0.0208 at the far end
    assert high.a + high.across == pytest.approx(0.0208e-15, rel=0.05)


def test_coupling_between_stacked_layers_sits_across_the_coil():
    # Metal3 runs back over Metal2 from the via at 0.25, so points stacked at a distance s from the via
    # differ by 2 s in position, and the mean of (2 s)^2 for s up to 0.25 is 1 / 12
    ends = spiral.end_capacitances(only(coupling={("Metal2", "Metal3"): 1e-15}))
    assert ends.a == 0 and ends.b == 0
    assert ends.across == pytest.approx(1e-15 / 12, rel=0.05)
    # Metal5 over Metal2 spans from both outer ends of the path, so it counts far more
    far = spiral.end_capacitances(only(coupling={("Metal2", "Metal5"): 1e-15}))
    assert far.across > 5 * ends.across


def test_bad_extractions_raise():
    with pytest.raises(spiral.GeometryError, match="ground capacitance"):
        spiral.end_capacitances(spiral.LayerExtraction(spiral.DESIGN, {"Metal2": 1e-15}, {}, 0.0))
    with pytest.raises(spiral.GeometryError, match="coupling"):
        spiral.end_capacitances(only(coupling={("Metal2", "Metal1"): 1e-15}))
    other = spiral.Spiral(15.5, 2.56, 0.24, 2.25, ("Metal3", "Metal4"))
    with pytest.raises(spiral.GeometryError, match="another geometry"):
        spiral.evaluate(other)


def test_reading_the_layer_netlist():
    ground, coupling = spiral.read_layer_extraction((CASES / "spiral_layers_case.spice").read_text())
    assert ground == pytest.approx({"Metal2": 4e-15, "Metal3": 2e-15})
    assert coupling == pytest.approx({("Metal2", "Metal3"): 12e-15})


@pytest.mark.parametrize("line, message", [("C9 metal2 sub", "not a capacitor"),
                                           ("C9 metal2 sub 3 fF", "not a capacitor"),
                                           ("R9 metal2 metal3 4", "not a capacitor"),
                                           ("C9 net7 sub 1f", "unknown net"),
                                           ("C9 net7 metal2 1f", "unknown net")])
def test_garbled_layer_netlists_raise(line, message):
    text = (CASES / "spiral_layers_case.spice").read_text() + line + "\n"
    with pytest.raises(spiral.GeometryError, match=message):
        spiral.read_layer_extraction(text)


def test_netlists_without_ground_raise(tmp_path):
    with pytest.raises(spiral.GeometryError, match="substrate"):
        spiral.read_layer_extraction("* nothing\nC0 metal2 metal3 1f\n")
    with pytest.raises(spiral.GeometryError, match="found 0"):
        spiral.read_joined_extraction("* nothing\n")
    with pytest.raises(spiral.GeometryError, match="found 2"):
        spiral.read_joined_extraction("C0 a sub 1f\nC1 b sub 1f\n")
    assert spiral.read_joined_extraction("C0 a sub 12.4639f **FLOATING\n") == pytest.approx(12.4639e-15)
    with pytest.raises(spiral.GeometryError, match="missing"):
        spiral.load_layer_extraction(tmp_path)


def test_differences_from_the_typed_figures():
    assert spiral.extraction_differences(spiral.EXTRACTED) == []
    changed = dict(spiral.EXTRACTED.ground, Metal4=2 * spiral.EXTRACTED.ground["Metal4"])
    found = spiral.LayerExtraction(spiral.DESIGN, changed, spiral.EXTRACTED.coupling, spiral.EXTRACTED.joined)
    assert [line.split(":")[0] for line in spiral.extraction_differences(found)] == ["Metal4 to substrate"]
    fewer = {pair: value for pair, value in spiral.EXTRACTED.coupling.items() if pair != ("Metal2", "Metal5")}
    found = spiral.LayerExtraction(spiral.DESIGN, spiral.EXTRACTED.ground, fewer, spiral.EXTRACTED.joined)
    assert [line.split(":")[0] for line in spiral.extraction_differences(found)] == ["Metal2 to Metal5"]


def test_model_capacitance_is_the_extraction(tmp_path):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    rc = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if shutil.which("magic") is None or not rc.is_file():
        pytest.fail("Magic or the kit's Magic set-up is missing")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "spiral_segments.tcl").write_text(spiral.layout_text(spiral.DESIGN))
    script = REPO / "layout" / "spiral_layers.tcl"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, LAYOUT_DIR="layers"))
    found = spiral.load_layer_extraction(tmp_path / "layers")
    assert spiral.extraction_differences(found) == [], done.stdout + done.stderr

    model = spiral.evaluate(spiral.DESIGN)
    fresh = spiral.end_capacitances(found)
    for field in ("a", "b", "across"):
        assert getattr(model.capacitance, field) == pytest.approx(getattr(fresh, field), rel=1e-5)
    # the split keeps every layer's ground capacitance, which adds up to what the pex check sees as one net
    assert model.capacitance.a + model.capacitance.b == pytest.approx(sum(found.ground.values()), rel=1e-9)
    assert model.capacitance.a + model.capacitance.b == pytest.approx(PEX_TOTAL, rel=0.10)
    assert found.joined == pytest.approx(PEX_TOTAL, rel=0.02)

    text = MODEL.read_text()
    for name, value in (("Ca a 0", model.capacitance.a), ("Cb b 0", model.capacitance.b),
                        ("Cab a b", model.capacitance.across)):
        assert f"\n{name} {value * 1e15:.3f}f\n" in text
