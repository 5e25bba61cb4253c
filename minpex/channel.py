"""Coupled differential board trace: RLGC model, scikit-rf network and ngspice macromodel."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

LIGHT_SPEED = 299792458.0
REFERENCE_OHMS = 50.0
PORT_NAMES = ("inp", "inn", "outp", "outn")
MODES = (("even", 1), ("odd", -1))
SPICE_PATH = pathlib.Path(__file__).resolve().parents[1] / "models" / "channel.spice"


@dataclasses.dataclass(frozen=True)
class Trace:
    """Geometry-free parameters of the pair; resistances are per conductor and per metre."""

    z_odd: float = 50.0  # ohm, lossless, at f_ref
    z_even: float = 60.0  # ohm, lossless, at f_ref
    dk: float = 4.2  # relative permittivity at f_ref
    df: float = 0.022  # loss tangent at f_ref
    f_ref: float = 1e9  # Hz
    r_dc: float = 10.0  # ohm/m
    r_skin: float = 131.02  # ohm/m at f_ref, tuned for 14 dB at 5 GHz
    length: float = 0.30  # m
    debye_low: float = 1e6  # Hz
    debye_high: float = 1e12  # Hz

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"trace parameter {field.name} must be a positive number, got {value!r}")
        if self.z_even <= self.z_odd:
            raise ValueError("z_even must exceed z_odd")
        if not self.debye_low < self.f_ref < self.debye_high:
            raise ValueError("f_ref must lie between debye_low and debye_high")
        if self.df >= 0.2:
            raise ValueError("loss tangent out of range")


TRACE = Trace()


@dataclasses.dataclass(frozen=True)
class Rlgc:
    """Per-metre matrices shaped (frequencies, 2, 2): self terms on the diagonal, mutual off it."""

    frequency: np.ndarray
    r: np.ndarray
    l: np.ndarray
    g: np.ndarray
    c: np.ndarray

    @property
    def series(self):
        return self.r + 2j * np.pi * self.frequency[:, None, None] * self.l

    @property
    def shunt(self):
        return self.g + 2j * np.pi * self.frequency[:, None, None] * self.c


def frequency_grid(frequency):
    if isinstance(frequency, skrf.Frequency):
        frequency = frequency.f
    grid = np.atleast_1d(np.asarray(frequency, dtype=float))
    if grid.ndim != 1 or grid.size == 0:
        raise ValueError("frequency grid is empty")
    if not np.all(np.isfinite(grid)) or np.any(grid <= 0):
        raise ValueError("frequencies must be finite and above 0 Hz")
    return grid


def lossless_matrices(trace=TRACE):
    """External inductance and capacitance matrices at f_ref, per metre.

    The capacitance matrix is in Maxwell form, so its off-diagonal term is
    minus the coupling capacitance.
    """
    root_dk = math.sqrt(trace.dk)
    l_odd = trace.z_odd * root_dk / LIGHT_SPEED
    l_even = trace.z_even * root_dk / LIGHT_SPEED
    c_odd = root_dk / (LIGHT_SPEED * trace.z_odd)
    c_even = root_dk / (LIGHT_SPEED * trace.z_even)
    inductance = 0.5 * np.array([[l_even + l_odd, l_even - l_odd], [l_even - l_odd, l_even + l_odd]])
    capacitance = 0.5 * np.array([[c_even + c_odd, c_even - c_odd], [c_even - c_odd, c_even + c_odd]])
    return inductance, capacitance


def relative_permittivity(frequency, trace=TRACE):
    """Complex permittivity normalised to dk at f_ref.

    The wideband Debye (Djordjevic-Sarkar) form holds the loss tangent near df
    between debye_low and debye_high, so G grows as f, and gives the
    permittivity the slow fall with frequency that a causal dielectric needs.
    """
    w_low = 2 * np.pi * trace.debye_low
    w_high = 2 * np.pi * trace.debye_high

    def shape(f):
        w = 2 * np.pi * np.asarray(f, dtype=float)
        return np.log((w_high + 1j * w) / (w_low + 1j * w))

    at_ref = shape(trace.f_ref)
    spread = trace.dk * trace.df / -at_ref.imag
    eps_infinity = trace.dk - spread * at_ref.real
    return (eps_infinity + spread * shape(frequency)) / trace.dk


def skin_impedance(frequency, trace=TRACE):
    """Conductor impedance above r_dc, per metre, with equal resistance and internal reactance."""
    return trace.r_skin * np.sqrt(np.asarray(frequency, dtype=float) / trace.f_ref) * (1 + 1j)


def rlgc(frequency, trace=TRACE):
    f = frequency_grid(frequency)
    omega = 2 * np.pi * f
    inductance, capacitance = lossless_matrices(trace)
    identity = np.eye(2)

    conductor = trace.r_dc + skin_impedance(f, trace)
    r = conductor.real[:, None, None] * identity
    l = inductance + (conductor.imag / omega)[:, None, None] * identity

    eps = relative_permittivity(f, trace)
    c = eps.real[:, None, None] * capacitance
    g = (-omega * eps.imag)[:, None, None] * capacitance
    return Rlgc(f, r, l, g, c)


def mode_line(frequency, trace, sign):
    """Characteristic impedance and propagation constant of the even (+1) or odd (-1) mode."""
    per_metre = rlgc(frequency, trace)
    z = per_metre.series[:, 0, 0] + sign * per_metre.series[:, 0, 1]
    y = per_metre.shunt[:, 0, 0] + sign * per_metre.shunt[:, 0, 1]
    return np.sqrt(z / y), np.sqrt(z * y)


def admittance(frequency, trace=TRACE):
    """Nodal admittance matrix of the four ports, ordered as PORT_NAMES."""
    f = frequency_grid(frequency)

    # the pair is symmetric, so the even and odd modes are exact and uncoupled
    terms = {}
    for name, sign in MODES:
        impedance, gamma = mode_line(f, trace, sign)
        theta = gamma * trace.length
        terms[name] = (1 / (impedance * np.tanh(theta)), -1 / (impedance * np.sinh(theta)))

    def block(even, odd):
        average = 0.5 * (even + odd)
        difference = 0.5 * (even - odd)
        return np.stack([np.stack([average, difference], -1), np.stack([difference, average], -1)], -2)

    near = block(terms["even"][0], terms["odd"][0])
    across = block(terms["even"][1], terms["odd"][1])
    return f, np.block([[near, across], [across, near]])


def network(frequency, trace=TRACE, pad_capacitance=0.0):
    """Four-port network, 50 ohm ports ordered as PORT_NAMES, with pad_capacitance (F) at every port."""
    if not (math.isfinite(pad_capacitance) and pad_capacitance >= 0):
        raise ValueError("pad capacitance must be 0 or more")
    f, y = admittance(frequency, trace)
    y = y + (2j * np.pi * f * pad_capacitance)[:, None, None] * np.eye(4)
    result = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                          s=skrf.network.y2s(y, z0=REFERENCE_OHMS), z0=REFERENCE_OHMS, name="channel")
    result.port_names = list(PORT_NAMES)
    return result


def mixed_mode(single_ended):
    """Mixed-mode copy with ports d_in, d_out (100 ohm) and c_in, c_out (25 ohm)."""
    result = single_ended.copy()
    result.se2gmm(p=2)
    result.port_names = ["d_in", "d_out", "c_in", "c_out"]
    return result


def sdd21(frequency, trace=TRACE, pad_capacitance=0.0):
    return mixed_mode(network(frequency, trace, pad_capacitance)).s[:, 1, 0]


def insertion_loss(frequency, trace=TRACE, pad_capacitance=0.0):
    """Differential insertion loss in dB, positive, between 100 ohm terminations."""
    loss = -20 * np.log10(np.abs(sdd21(frequency, trace, pad_capacitance)))
    return float(loss[0]) if np.ndim(frequency) == 0 else loss


def tuned_skin(trace=TRACE, target_db=14.0, frequency=5e9):
    """The r_skin that gives the trace alone target_db of loss at frequency."""

    def excess(r_skin):
        return insertion_loss(frequency, dataclasses.replace(trace, r_skin=r_skin)) - target_db

    return brentq(excess, 1e-3, 1e4, xtol=1e-6)


# boards of the same material, set by their loss at LOSS_FREQUENCY or their length

LOSS_FREQUENCY = 5e9
LOSS_RANGE = (6.0, 24.0)  # dB, trace alone


class ChannelError(ValueError):
    pass


def length_for_loss(loss_db, trace=TRACE):
    """The length of trace that loses loss_db at LOSS_FREQUENCY."""

    def excess(length):
        return insertion_loss(LOSS_FREQUENCY, dataclasses.replace(trace, length=length)) - loss_db

    return brentq(excess, 1e-3, 5.0, xtol=1e-9)


def length_range(trace=TRACE):
    return tuple(length_for_loss(loss, trace) for loss in LOSS_RANGE)


def board(loss_db=None, length=None, trace=TRACE):
    """trace with the length that gives loss_db, or with length (m); neither gives trace itself."""
    if loss_db is not None and length is not None:
        raise ChannelError("give the loss or the length, not both")
    low, high = LOSS_RANGE
    if loss_db is not None:
        if not (isinstance(loss_db, (int, float)) and low <= loss_db <= high):
            raise ChannelError(f"a loss of {loss_db} dB at {LOSS_FREQUENCY / 1e9:g} GHz is outside the fitted range, "
                               f"{low:g} to {high:g} dB")
        return dataclasses.replace(trace, length=length_for_loss(loss_db, trace))
    if length is not None:
        shortest, longest = length_range(trace)
        # the allowance keeps the range's own ends, found by brentq, inside it
        if not (isinstance(length, (int, float)) and shortest * (1 - 1e-6) <= length <= longest * (1 + 1e-6)):
            raise ChannelError(f"a length of {length * 1e3:g} mm is outside the fitted range, {shortest * 1e3:.2f} "
                               f"to {longest * 1e3:.2f} mm ({low:g} to {high:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz)")
        return dataclasses.replace(trace, length=length)
    return trace


def pulse_response(trace=TRACE, pad_capacitance=0.0, amplitude=1.0, unit_interval=100e-12,
                   edge=20e-12, start=100e-12, duration=20e-9, step=0.5e-12):
    """Far-end differential voltage for one trapezoidal pulse, by FFT of Sdd21.

    The source is amplitude volts differential, open circuit, behind 50 ohm a
    side, and the load is 100 ohm differential. The edges are linear over
    edge, the first one starting at start, and the pulse is unit_interval wide
    at half height.
    """
    if unit_interval <= edge or min(amplitude, edge, duration, step) <= 0 or start < 0:
        raise ValueError("pulse timing out of range")
    count = int(round(duration / step))
    time = np.arange(count) * step
    f = np.fft.rfftfreq(count, step)
    centre = start + 0.5 * (edge + unit_interval)
    source = amplitude * unit_interval * np.sinc(f * unit_interval) * np.sinc(f * edge)
    source = source * np.exp(-2j * np.pi * f * centre)

    # nothing passes above 100 GHz, and the DC bin is taken at 1 kHz
    transfer = np.zeros(f.size, dtype=complex)
    band = f <= 100e9
    points = f[band].copy()
    points[0] = 1e3
    transfer[band] = sdd21(points, trace, pad_capacitance)
    transfer[0] = transfer[0].real

    return time, np.fft.irfft(0.5 * transfer * source / step, count)


def pulse_peak(time, volts):
    if len(time) != len(volts) or len(time) < 3 or not np.all(np.isfinite(volts)):
        raise ValueError("pulse response is empty or not finite")
    index = int(np.argmax(volts))
    if not 0 < index < len(volts) - 1 or volts[index] <= 0:
        raise ValueError("pulse response has no positive peak inside the record")
    return index


def memory_ui(time, volts, unit_interval=100e-12, fraction=0.01):
    """UIs from the pulse's peak after which it stays within fraction of the peak."""
    index = pulse_peak(time, volts)
    above = np.flatnonzero(np.abs(volts[index:]) > fraction * volts[index])
    if above[-1] == len(volts) - index - 1:
        raise ValueError("pulse response has not settled by the end of the record")
    return int(math.ceil((time[index + above[-1]] - time[index]) / unit_interval))


PULSE_START = 100e-12
PULSE_WIDTH = 100e-12
PULSE_EDGE = 20e-12


def far_end(trace=TRACE):
    """Far-end delay (peak of the pulse response after the source pulse's centre, s) and memory (UI) of trace."""
    time, volts = pulse_response(trace, unit_interval=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START)
    centre = PULSE_START + 0.5 * (PULSE_EDGE + PULSE_WIDTH)
    return time[pulse_peak(time, volts)] - centre, memory_ui(time, volts, PULSE_WIDTH)


# ngspice macromodel

DELAY_FREQUENCY = 200e9
REFERENCE_FREQUENCY = 20e9
FIT_BAND = (1e3, 60e9)
PASSIVE_GAIN = 1.001
FIT_ERROR_LIMIT = 5e-3
STATE_CAPACITANCE = 1e-12
DELAY_LINE_OHMS = 50.0


@dataclasses.dataclass(frozen=True)
class ModeFit:
    """Fit of one mode, for incident waves a and reflected waves b at its reference impedance.

    b1 = A a1 + B D(D(a1)) + C D(a2), and b2 likewise, where D delays by delay.
    residues and constants hold one row each for A, B and C.
    """

    name: str
    reference: float
    delay: float
    poles: np.ndarray
    residues: np.ndarray
    constants: np.ndarray
    error: float


def mode_terms(frequency, trace, sign, reference, delay):
    """Exact A, B and C of one mode; a frequency of 0 gives the DC values.

    A is the reflection of the trace impedance against the reference, B the
    echo from the far end and C the through term, B and C with the delay
    taken out.
    """
    f = np.asarray(frequency, dtype=float)
    dc = f == 0
    impedance, gamma = mode_line(np.where(dc, 1.0, f), trace, sign)
    reflection = (impedance - reference) / (impedance + reference)
    through = np.exp(-gamma * trace.length)
    denominator = 1 - (reflection * through) ** 2
    s11 = reflection * (1 - through ** 2) / denominator
    s21 = (1 - reflection ** 2) * through / denominator

    # at DC the mode is its conductor resistance alone
    resistance = trace.r_dc * trace.length
    s11 = np.where(dc, resistance / (resistance + 2 * reference), s11)
    s21 = np.where(dc, 2 * reference / (resistance + 2 * reference), s21)
    reflection = np.where(dc, 1.0, reflection)

    advance = np.exp(2j * np.pi * f * delay)
    return reflection, (s11 - reflection) * advance ** 2, s21 * advance


def fit_modes(trace=TRACE, real_poles=10, complex_poles=6):
    """Vector fit of each mode's A, B and C with the delay taken out."""
    f = np.concatenate([[0.0], np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 400)])
    fits = []
    for name, sign in MODES:
        impedance, gamma = mode_line(np.array([REFERENCE_FREQUENCY, DELAY_FREQUENCY]), trace, sign)
        reference = float(impedance[0].real)

        # the phase delay falls with frequency, so C keeps a phase advance below
        # DELAY_FREQUENCY, which no stable fit follows; even the shortest board
        # must pass almost nothing there
        delay = float(gamma[1].imag * trace.length / (2 * np.pi * DELAY_FREQUENCY))

        # the fitter takes a network, so the three terms ride in the entries of
        # a stand-in two-port and share one set of poles
        terms = mode_terms(f, trace, sign, reference, delay)
        entries = np.stack([np.stack([terms[0], terms[1]], -1), np.stack([terms[2], terms[0]], -1)], -2)
        fitter = VectorFitting(skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=entries))
        fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing="log")
        if np.any(fitter.poles.real >= 0) or np.any(fitter.proportional_coeff[:3] != 0):
            raise RuntimeError(f"{name} mode fit has an unstable pole or a proportional term")

        error = max(np.abs(fitter.get_model_response(row, column, f) - term).max()
                    for (row, column), term in zip(((0, 0), (0, 1), (1, 0)), terms))
        fits.append(ModeFit(name, reference, delay, fitter.poles, fitter.residues[:3],
                            fitter.constant_coeff[:3].real, float(error)))
    return fits


GAIN_TOP = 200e9


def evaluate_fit(fit, frequency):
    """Fitted A, B and C of one mode."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    terms = []
    for residues, constant in zip(fit.residues, fit.constants):
        total = np.full(s.shape, constant, dtype=complex)
        for pole, residue in zip(fit.poles, residues):
            total = total + residue / (s - pole)
            if pole.imag != 0:
                total = total + np.conj(residue) / (s - np.conj(pole))
        terms.append(total)
    return terms


def largest_gain(fit, top=GAIN_TOP, points=40000):
    """Largest singular value of the fitted mode's scattering matrix from DC to top."""
    f = np.concatenate([np.logspace(0, 7, 300), np.linspace(0, top, points + 1)[1:]])
    a_term, b_term, c_term = evaluate_fit(fit, f)
    delay = np.exp(-2j * np.pi * f * fit.delay)
    s11 = a_term + b_term * delay ** 2
    s21 = c_term * delay
    return float(np.maximum(np.abs(s11 + s21), np.abs(s11 - s21)).max())


def spice_value(value):
    return f"{value:.9g}"


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}

    def add(self, kind, nodes, value):
        self.count[kind] = self.count.get(kind, 0) + 1
        self.lines.append(f"{kind}{self.count[kind]} {' '.join(nodes)} {value}")

    def sum_into(self, node, sources):
        """Node voltage equal to the sum of gain times each source node voltage."""
        self.add("R", (node, "0"), "1")
        for source, gain in sources:
            if gain != 0:
                self.add("G", ("0", node, source, "0"), spice_value(gain))

    def delay(self, source, node, delay):
        self.add("E", (f"{node}_in", "0", source, "0"), "1")
        self.add("T", (f"{node}_in", "0", node, "0"),
                 f"z0={DELAY_LINE_OHMS:g} td={spice_value(delay)} rel=10")
        self.add("R", (node, "0"), f"{DELAY_LINE_OHMS:g}")

    def states(self, prefix, source, poles):
        """One state per real pole and two per complex pair, each with unit DC gain from source."""
        groups = []
        for index, pole in enumerate(poles):
            nodes = [f"{prefix}_x{index}"] if pole.imag == 0 else [f"{prefix}_x{index}", f"{prefix}_y{index}"]
            for node in nodes:
                self.add("C", (node, "0"), spice_value(STATE_CAPACITANCE))
                self.add("R", (node, "0"), spice_value(1 / (-pole.real * STATE_CAPACITANCE)))
            self.add("G", ("0", nodes[0], source, "0"), spice_value(abs(pole) * STATE_CAPACITANCE))
            if pole.imag != 0:
                self.add("G", ("0", nodes[0], nodes[1], "0"), spice_value(-pole.imag * STATE_CAPACITANCE))
                self.add("G", ("0", nodes[1], nodes[0], "0"), spice_value(pole.imag * STATE_CAPACITANCE))
            groups.append(nodes)
        return groups

    @property
    def elements(self):
        return sum(self.count.values())


def state_gains(groups, poles, residues):
    """Gains from the state nodes that make up sum(residue / (s - pole))."""
    gains = []
    for nodes, pole, residue in zip(groups, poles, residues):
        size = abs(pole)
        if pole.imag == 0:
            gains.append((nodes[0], residue.real / size))
        else:
            gains.append((nodes[0], 2 * residue.real / size))
            gains.append((nodes[1], -2 * residue.imag / size))
    return gains


COMMAND = "python3 -m minpex.channel"


def header_lines(trace=TRACE, command=COMMAND):
    delay, memory = far_end(trace)
    return [
        "* coupled differential board trace, vector fit of each mode with the delay taken out",
        f"* generated by {command}, do not edit",
        f"* z_odd {trace.z_odd:g} ohm, z_even {trace.z_even:g} ohm, dk {trace.dk:g} and df {trace.df:g} "
        f"at {trace.f_ref:g} Hz, wideband Debye from {trace.debye_low:g} to {trace.debye_high:g} Hz",
        f"* r_dc {trace.r_dc:g} ohm/m, r_skin {trace.r_skin:g} ohm/m at {trace.f_ref:g} Hz growing as sqrt f, "
        f"length {trace.length:g} m",
        f"* loss {insertion_loss(LOSS_FREQUENCY, trace):.2f} dB at {LOSS_FREQUENCY / 1e9:g} GHz, trace alone, "
        f"length {trace.length * 1e3:.2f} mm",
        f"* far-end delay {delay * 1e9:.4f} ns (pulse peak after the source pulse), "
        f"within 1% of the peak {memory} UI after it",
    ]


def header_delay(path=SPICE_PATH):
    """The far-end delay (s) that a generated subcircuit's header gives."""
    path = pathlib.Path(path)
    found = re.findall(r"(?m)^\* far-end delay ([0-9.]+) ns ", path.read_text())
    if len(found) != 1:
        raise ChannelError(f"{path} gives no far-end delay in its header; regenerate it with {COMMAND}")
    return float(found[0]) * 1e-9


def header_memory(path=SPICE_PATH):
    """UIs after its peak from which the pulse of a generated subcircuit stays within 1% of the peak, from its header."""
    path = pathlib.Path(path)
    found = re.findall(r"(?m)^\* far-end delay .*, within 1% of the peak (\d+) UI after it$", path.read_text())
    if len(found) != 1 or int(found[0]) < 1:
        raise ChannelError(f"{path} gives no memory in its header; regenerate it with {COMMAND}")
    return int(found[0])


def spice_lines(trace=TRACE, command=COMMAND):
    """Lines of the channel subcircuit, its element count and the mode fits."""
    fits = fit_modes(trace)
    gains = [largest_gain(fit) for fit in fits]
    for fit, gain in zip(fits, gains):
        if gain > PASSIVE_GAIN:
            raise ChannelError(f"the {fit.name} mode fit is not passive: its largest gain is {gain:.5f} up to "
                               f"{GAIN_TOP / 1e9:g} GHz, above {PASSIVE_GAIN:g}")
        if fit.error > FIT_ERROR_LIMIT:
            raise ChannelError(f"the {fit.name} mode fit is off by {fit.error:.1e}, more than {FIT_ERROR_LIMIT:g}")
    even, odd = fits
    ends = {"near": ("inp", "inn"), "far": ("outp", "outn")}
    netlist = Netlist()

    # each end is the reference impedance matrix as a resistor tee, with twice
    # each mode's reflected wave in series with each conductor
    for end, (positive, negative) in ends.items():
        for conductor, sign in ((positive, 1), (negative, -1)):
            netlist.add("E", (conductor, f"{conductor}_e", f"{end}_b_even", "0"), "2")
            netlist.add("E", (f"{conductor}_e", f"{conductor}_o", f"{end}_b_odd", "0"), spice_value(2 * sign))
            netlist.add("R", (f"{conductor}_o", f"{end}_mid"), spice_value(odd.reference))
        netlist.add("R", (f"{end}_mid", "0"), spice_value(0.5 * (even.reference - odd.reference)))

    for fit, sign in zip(fits, (1, -1)):
        groups = {}
        for end, (positive, negative) in ends.items():
            wave = f"{end}_a_{fit.name}"
            netlist.sum_into(wave, [(positive, 0.5), (negative, 0.5 * sign), (f"{end}_b_{fit.name}", -1.0)])
            groups[end] = netlist.states(f"{end}_{fit.name}", wave, fit.poles)

        for end, other in (("near", "far"), ("far", "near")):
            prefix = f"{end}_{fit.name}"
            own_wave = f"{end}_a_{fit.name}"
            other_wave = f"{other}_a_{fit.name}"
            a_gains, b_gains = (state_gains(groups[end], fit.poles, fit.residues[row]) for row in (0, 1))
            c_gains = state_gains(groups[other], fit.poles, fit.residues[2])

            netlist.sum_into(f"{prefix}_b", b_gains + [(own_wave, fit.constants[1])])
            netlist.delay(f"{prefix}_b", f"{prefix}_bd", fit.delay)
            netlist.sum_into(f"{prefix}_c", c_gains + [(other_wave, fit.constants[2]), (f"{prefix}_bd", 1.0)])
            netlist.delay(f"{prefix}_c", f"{prefix}_cd", fit.delay)
            netlist.sum_into(f"{end}_b_{fit.name}", a_gains + [(own_wave, fit.constants[0]), (f"{prefix}_cd", 1.0)])

    header = header_lines(trace, command)
    for fit, gain in zip(fits, gains):
        header.append(f"* {fit.name} mode: reference {fit.reference:.4f} ohm, delay {fit.delay * 1e12:.3f} ps, "
                      f"{len(fit.poles)} poles, largest fit error {fit.error:.1e}, largest gain {gain:.5f} "
                      f"up to {GAIN_TOP / 1e9:g} GHz")
    header.append(f"* {netlist.elements} elements")
    lines = header + ["", ".subckt channel inp inn outp outn"] + netlist.lines + [".ends channel"]
    return lines, netlist.elements, fits


def write_spice(path=SPICE_PATH, trace=TRACE, command=COMMAND):
    lines, elements, fits = spice_lines(trace, command)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return elements, fits


def plot_loss(path, trace=TRACE, pad_capacitance=200e-15):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = np.logspace(7, math.log10(20e9), 500)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    cases = ((0.0, "trace alone", 8), (pad_capacitance, f"with {pad_capacitance * 1e15:g} fF a side", -14))
    for capacitance, label, offset in cases:
        line, = axes.semilogx(f / 1e9, -insertion_loss(f, trace, capacitance), label=label)
        marker = insertion_loss(5e9, trace, capacitance)
        axes.plot(5, -marker, "o", color=line.get_color())
        axes.annotate(f"\u2212{marker:.2f} dB", (5, -marker), textcoords="offset points", xytext=(-62, offset),
                      color=line.get_color(), fontsize=8)
    axes.axvline(5, color="0.7", linewidth=0.8)
    axes.set_xlim(0.01, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title(f"differential insertion loss, {trace.length * 100:g} cm trace, 100 ohm", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    size = parser.add_mutually_exclusive_group()
    size.add_argument("--loss-db", type=float, help=f"the board's loss at {LOSS_FREQUENCY / 1e9:g} GHz, trace alone "
                      f"({LOSS_RANGE[0]:g} to {LOSS_RANGE[1]:g} dB; default the {TRACE.length * 1e3:g} mm trace)")
    size.add_argument("--length-mm", type=float, help="the board's trace length instead")
    parser.add_argument("--output", default=str(SPICE_PATH), help="subcircuit file to write")
    parser.add_argument("--plot", metavar="PNG", help="write the loss plot instead of the subcircuit")
    options = parser.parse_args(argv)

    length = None if options.length_mm is None else options.length_mm * 1e-3
    try:
        trace = board(options.loss_db, length)
        if options.plot:
            plot_loss(options.plot, trace)
            return 0
        arguments = ["--loss-db", f"{options.loss_db:.10g}"] if options.loss_db is not None else \
            ["--length-mm", f"{options.length_mm:.10g}"] if options.length_mm is not None else []
        elements, fits = write_spice(options.output, trace, " ".join([COMMAND, *arguments]))
    except ChannelError as error:
        print(f"{COMMAND}: {error}; nothing written", file=sys.stderr)
        return 2

    delay, memory = far_end(trace)
    print(f"wrote {options.output}, {elements} elements")
    for fit in fits:
        print(f"{fit.name} mode: delay {fit.delay * 1e12:.3f} ps, {len(fit.poles)} poles, "
              f"fit error {fit.error:.1e}, largest gain {largest_gain(fit):.5f}")
    print(f"length {trace.length * 1e3:.2f} mm, loss at 5 GHz = {insertion_loss(5e9, trace):.3f} dB trace alone, "
          f"{insertion_loss(5e9, trace, pad_capacitance=200e-15):.3f} dB with 200 fF a side")
    print(f"far-end delay {delay * 1e9:.4f} ns, within 1% of the pulse peak {memory} UI after it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
