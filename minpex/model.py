"""Statistical eye of the lane: driver pulse responses, channel network and alternating UI widths."""

import dataclasses
import math

import numpy as np
import skrf
from scipy.special import ndtr

from minpex import channel, measure, png, prbs

UI = 100e-12
GRID = 0.5e-12
WINDOW = 40e-9
REFERENCE_OHMS = 100.0
BAND_TOP = 100e9
PRBS7_PERIOD = 127

# line bits a data bit at 10, 5 and 2.5 Gb/s; the taps stay one 100 ps UI apart at every rate
REPEATS = (1, 2, 4)

# tap delays in UI: the pre tap sends bit k + 1 in UI k, the post tap bit k - 1
TAP_DELAYS = {"pre": -1, "main": 0, "post": 1}

# The random jitter is an assumed figure for the bench's 5 GHz clock and the lane's clock buffers, and no
# noise simulation backs it. The voltage noise is about eight times the thermal noise of the 100 ohm
# termination over 10 GHz (0.13 mV rms), as an allowance for the receiver's front end.
BER_TARGET = 1e-12
RANDOM_JITTER = 0.5e-12
VOLTAGE_NOISE = 1e-3

# a pulse whose last UI is still above this fraction of its peak was cut off by its window
SETTLED_FRACTION = 0.03
SETTLED_VOLTS = 0.5e-3


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pulse:
    """Single-bit response of one tap, volts against seconds from the clock edge that launched the bit."""

    time: np.ndarray
    volts: np.ndarray


@dataclasses.dataclass(frozen=True)
class Eye:
    height: float
    width: float
    phase: float


# pulse responses

def pulse(time, volts, launch, ui=UI, span=10, period=2 * UI):
    """The tap's response in [launch - ui, launch + (span - 1) ui].

    The waveform of the clock period before the bit, repeated, is taken off, so the clock's feedthrough
    to the output, which repeats every period, does not pile up when pulses are summed into a step.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ModelError("pulse response: time and volts must be one-dimensional arrays of one length")
    if not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise ModelError("pulse response holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("pulse response: time must increase")
    start, stop = launch - ui, launch + (span - 1) * ui
    if time[0] > launch - period or time[-1] < stop:
        raise ModelError(f"pulse response: the waveform does not cover {(launch - period) * 1e9:.3f} "
                         f"to {stop * 1e9:.3f} ns")
    grid = np.arange(int(round((stop - start) / GRID)) + 1) * GRID + start
    baseline = np.interp(launch - period + (grid - launch) % period, time, volts)
    return checked(Pulse(grid - launch, np.interp(grid, time, volts) - baseline), ui)


def checked(response, ui=UI):
    time, volts = np.asarray(response.time, dtype=float), np.asarray(response.volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise ModelError("pulse response is empty or its columns differ in length")
    if not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise ModelError("pulse response holds values that are not finite")
    if not np.allclose(np.diff(time), GRID, rtol=1e-6, atol=1e-18):
        raise ModelError(f"pulse response must lie on a {GRID * 1e12:g} ps grid")
    if time[0] > 0 or time[-1] < 2 * ui:
        raise ModelError("pulse response must start before its launch and run at least two UI after it")
    peak = np.abs(volts).max()
    tail = np.abs(volts[time > time[-1] - ui]).max()
    if tail > max(SETTLED_FRACTION * peak, SETTLED_VOLTS):
        raise ModelError(f"pulse response has not settled: {tail * 1e3:.2f} mV in its last UI "
                         f"against a {peak * 1e3:.1f} mV peak")
    return Pulse(time, volts)


def step(response, ui=UI):
    """Step response s(t) = sum over n >= 0 of p(t - n ui), on the pulse's own grid."""
    response = checked(response, ui)
    shift = int(round(ui / GRID))
    if abs(shift * GRID - ui) > 1e-3 * GRID:
        raise ModelError("the unit interval must be a whole number of grid steps")
    volts = response.volts.copy()
    for n in range(1, response.volts.size // shift + 1):
        volts[n * shift:] += response.volts[:-n * shift]
    return Pulse(response.time, volts)


# source, channel and far-end pads

def frequencies(count=int(round(WINDOW / GRID))):
    return np.fft.rfftfreq(count, GRID)


def channel_with_pads(frequency, pad_admittance, trace=channel.TRACE):
    """The trace as a four-port (ports as channel.PORT_NAMES) with a far-end pad's admittance on outp and outn."""
    f, admittance = channel.admittance(frequency, trace)
    pad_admittance = np.broadcast_to(np.asarray(pad_admittance, dtype=complex), f.shape)
    admittance = admittance.copy()
    admittance[:, 2, 2] += pad_admittance
    admittance[:, 3, 3] += pad_admittance
    result = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                          s=skrf.network.y2s(admittance, z0=channel.REFERENCE_OHMS), z0=channel.REFERENCE_OHMS)
    result.port_names = list(channel.PORT_NAMES)
    return result


def transfer(network, source_impedance):
    """Far-end over near-end voltage, H = Sdd21 / (1 - Gs Sdd11).

    The near-end voltage is the driver's into 100 ohm, Vs 100 / (Zs + 100), and the far end is loaded by
    the 100 ohm termination, which is the mixed-mode reference and reflects nothing.
    """
    if not isinstance(network, skrf.Network) or network.nports != 4:
        raise ModelError("the channel must be a four-port scikit-rf network")
    if list(network.port_names or []) != list(channel.PORT_NAMES):
        raise ModelError(f"the channel's ports must be named {', '.join(channel.PORT_NAMES)}, "
                         f"got {network.port_names}")
    source_impedance = np.asarray(source_impedance, dtype=complex)
    if source_impedance.shape != network.f.shape or not np.isfinite(source_impedance).all():
        raise ModelError("the source impedance must give one finite value a frequency of the channel")
    mixed = channel.mixed_mode(network)
    sdd11, sdd21 = mixed.s[:, 0, 0], mixed.s[:, 1, 0]
    reflection = (source_impedance - REFERENCE_OHMS) / (source_impedance + REFERENCE_OHMS)
    return sdd21 / (1 - reflection * sdd11)


def on_grid(frequency, measured, values):
    """A small-signal sweep (real and imaginary parts against log frequency) at the given frequencies.

    Below the sweep its first point holds, and above it its last.
    """
    measured = np.asarray(measured, dtype=float)
    values = np.asarray(values, dtype=complex)
    if measured.ndim != 1 or measured.shape != values.shape or measured.size < 2:
        raise ModelError("small-signal sweep is empty or its columns differ in length")
    if not (np.isfinite(measured).all() and np.isfinite(values).all()) or np.any(np.diff(measured) <= 0):
        raise ModelError("small-signal sweep must be finite with frequencies increasing")
    where = np.log(np.clip(frequency, measured[0], measured[-1]))
    axis = np.log(measured)
    return np.interp(where, axis, values.real) + 1j * np.interp(where, axis, values.imag)


def line_transfer(source_sweep, pad_sweep, trace=channel.TRACE):
    """H on the FFT grid from the driver's output impedance and a far-end pad's admittance, each a
    (frequency, value) sweep. Nothing passes above BAND_TOP, and the DC bin is taken at 1 kHz."""
    f = frequencies()
    band = f <= BAND_TOP
    points = f[band].copy()
    points[0] = 1e3
    network = channel_with_pads(points, on_grid(points, *pad_sweep), trace)
    result = np.zeros(f.size, dtype=complex)
    result[band] = transfer(network, on_grid(points, *source_sweep))
    result[0] = result[0].real
    return result


def far_end(response, line):
    """Far-end pulse p_far = IFFT(P_near H) over WINDOW, keeping the near-end pulse's time origin."""
    response = checked(response)
    count = 2 * (line.size - 1)
    if response.volts.size > count // 4:
        raise ModelError("the pulse response is too long for the model's window")
    padded = np.zeros(count)
    padded[:response.volts.size] = response.volts
    volts = np.fft.irfft(np.fft.rfft(padded) * line, count)
    return Pulse(response.time[0] + np.arange(count) * GRID, volts)


# waveform and eyes

def boundaries(count, high_time, ui=UI):
    """Start of each UI. The final muxes send even UIs while their clock is high, so those last high_time
    and odd UIs last the rest of the clock period: t_k = k ui + (k mod 2)(high_time - ui)."""
    if not 0.5 * ui < high_time < 1.5 * ui:
        raise ModelError(f"clock high time {high_time * 1e12:.2f} ps is outside half to one and a half UI")
    k = np.arange(count + 1)
    return k * ui + (k % 2) * (high_time - ui)


def waveform(steps, bits, high_time, offset=0.0, ui=UI, start=0):
    """Far-end voltage of the bit sequence on the model's grid, from UI `start` to the end.

    y(t) = offset + sum over taps of [ -s(inf)/2 + sum over k of (b[k - d] - b[k - 1 - d]) s(t - t_k) ],
    with d the tap's delay, b taken as 0 before the sequence and s the tap's far-end step response.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ModelError("bits must be a one-dimensional array of 0 and 1")
    if set(steps) - set(TAP_DELAYS) or "main" not in steps:
        raise ModelError(f"taps must be among {', '.join(TAP_DELAYS)}, main among them")
    edges = boundaries(bits.size, high_time, ui)
    time = np.arange(edges[start], edges[-1] + GRID / 2, GRID)
    volts = np.full(time.size, float(offset))
    for tap, response in steps.items():
        delay = TAP_DELAYS[tap]
        sent = np.array([bits[k - delay] if 0 <= k - delay < bits.size else 0 for k in range(bits.size)])
        change = np.diff(np.concatenate(([0], sent)))
        final = response.volts[-1]
        volts -= final / 2
        for k in np.flatnonzero(change):
            volts += change[k] * np.interp(time - edges[k], response.time, response.volts, left=0.0, right=final)

    # rounding keeps a flat eye flat for measure.eye, which centres on equal heights
    return time, np.round(volts, 12)


def repeat_count(repeats):
    """The line bits sent for each data bit: 1 at 10 Gb/s, 2 at 5 Gb/s and 4 at 2.5 Gb/s."""
    if isinstance(repeats, bool) or repeats not in REPEATS:
        raise ModelError(f"repeat count {repeats!r} is none of {', '.join(map(str, REPEATS))}")
    return int(repeats)


def line_bits(data, repeats):
    return np.repeat(np.asarray(data), repeat_count(repeats))


def data_delay(cursor, ui=UI):
    delay = int(cursor // ui)
    if not 0 <= delay < PRBS7_PERIOD - 2:
        raise ModelError(f"main cursor at {cursor * 1e9:.3f} ns is outside the model's reach")
    return delay


def memory_periods(repeats):
    """PRBS7 periods of data ahead of the compared bits, enough for three periods of line bits."""
    return -(-3 // repeats)


def prbs_eye(steps, high_time, cursor, offset=0.0, periods=6, ui=UI, repeats=1):
    """PRBS7 eye without noise at the far end, by the lane bench's measure over two periods.

    cursor is the time from a bit's launch to the peak of the main tap's far-end pulse, which sets the
    whole UIs of delay between a bit and the far-end UI that carries it. Two periods are compared
    because the sequence is odd and the UI widths alternate. Three periods ahead of them carry the
    ISI memory, and the one after them covers the channel's delay.

    At a lower rate each data bit is sent `repeats` times, and the eye is that of the data bits, with
    phase and width in data UIs of repeats * ui. The repeated sequence has an even period, so every data
    bit begins on an even UI and one period is compared.
    """
    delay = data_delay(cursor, ui)
    repeats = repeat_count(repeats)
    if repeats == 1:
        bits = np.tile(prbs.prbs7(PRBS7_PERIOD), periods)
        first = (periods - 3) * PRBS7_PERIOD
        compared = bits[first:first + 2 * PRBS7_PERIOD]
        time, volts = waveform(steps, bits, high_time, offset, ui, start=first - 2)
        start = boundaries(bits.size, high_time, ui)[first] + delay * ui
        found = measure.eye(time, volts, compared, start, ui)
        return Eye(found.height, found.width, found.phase), (time, volts, compared, start)

    ahead = memory_periods(repeats)
    data = np.tile(prbs.prbs7(PRBS7_PERIOD), ahead + 2)
    first = ahead * PRBS7_PERIOD
    compared = data[first:first + PRBS7_PERIOD]
    bits = line_bits(data, repeats)
    time, volts = waveform(steps, bits, high_time, offset, ui, start=first * repeats - 2)
    start = boundaries(bits.size, high_time, ui)[first * repeats] + delay * ui
    found = measure.eye(time, volts, compared, start, repeats * ui)
    return Eye(found.height, found.width, found.phase), (time, volts, compared, start)


def window_eye(steps, high_time, cursor, phase, parity, offset=0.0, ui=UI, repeats=1):
    """PRBS7 eye without noise over one period of 127 bits that begins at prbs7 index `phase` on a UI of the
    given parity, as the transistor lane's bench compares one period at one parity. At a lower rate the bits
    are data bits sent `repeats` times each, and parity is that of the UI on which the first one begins."""
    delay = data_delay(cursor, ui)
    repeats = repeat_count(repeats)
    if not 0 <= phase < PRBS7_PERIOD or parity not in (0, 1):
        raise ModelError(f"PRBS7 phase {phase} or UI parity {parity} is out of range")
    if repeats == 1:
        bits = np.tile(prbs.prbs7(PRBS7_PERIOD), 7)
        # three periods of ISI memory ahead; of phase and phase + 127, the one whose UI has the parity asked for
        first = 3 * PRBS7_PERIOD + phase
        first += PRBS7_PERIOD if first % 2 != parity else 0
        compared = bits[first:first + PRBS7_PERIOD]
        time, volts = waveform(steps, bits, high_time, offset, ui, start=first - 2)
        start = boundaries(bits.size, high_time, ui)[first] + delay * ui
        found = measure.eye(time, volts, compared, start, ui)
        return Eye(found.height, found.width, found.phase)

    # every data bit begins on an even line UI, so one line bit of zero ahead moves them to odd ones
    data = np.tile(prbs.prbs7(PRBS7_PERIOD), memory_periods(repeats) + 3)
    first = memory_periods(repeats) * PRBS7_PERIOD + phase
    compared = data[first:first + PRBS7_PERIOD]
    bits = np.concatenate((np.zeros(parity, dtype=int), line_bits(data, repeats)))
    begin = first * repeats + parity
    time, volts = waveform(steps, bits, high_time, offset, ui, start=begin - 2)
    start = boundaries(bits.size, high_time, ui)[begin] + delay * ui
    found = measure.eye(time, volts, compared, start, repeats * ui)
    return Eye(found.height, found.width, found.phase)


def samples(time, volts, bits, start, ui=UI, steps=200):
    """Values and slopes of every bit at phases from -1 to 2 UI, shaped (phases, bits)."""
    phases = np.arange(-steps, 2 * steps) / steps
    instants = start + (np.arange(len(bits))[None, :] + phases[:, None]) * ui
    slope = np.gradient(volts, time)
    return phases, np.interp(instants, time, volts), np.interp(instants, time, slope)


def error_rate(values, slopes, bits, threshold, voltage_noise=VOLTAGE_NOISE, jitter=RANDOM_JITTER):
    """Mean error probability of the bits at each phase for a slicer at `threshold`.

    Each sample is Gaussian about its ISI value with sigma^2 = sigma_v^2 + (slope sigma_t)^2, so random
    jitter enters through the slope, and a one errs with probability Q((v - threshold) / sigma).
    """
    sign = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    sigma = np.sqrt(voltage_noise ** 2 + (slopes * jitter) ** 2)
    return ndtr(-sign * (values - threshold) / sigma).mean(axis=-1)


def ber_eye(time, volts, bits, start, ui=UI, target=BER_TARGET, voltage_noise=VOLTAGE_NOISE,
            jitter=RANDOM_JITTER, steps=200, repeats=1):
    """Eye at an error-rate estimate, and the bathtub (phases, error rate at 0 V).

    height is the widest span of slicer levels, at the best phase, over which the error rate stays at
    or below target; width is the longest span of phases around the eye centre over which it does so
    at 0 V, the bench receiver's level. bits are data bits sent `repeats` times each, and phases and
    width are in their UIs of repeats * ui.
    """
    if not 0 < target < 0.5 or voltage_noise <= 0 or jitter < 0:
        raise ModelError("error-rate target, noise and jitter out of range")
    ui = ui * repeat_count(repeats)
    bits = np.asarray(bits)
    phases, values, slopes = samples(time, volts, bits, start, ui, steps)
    bathtub = error_rate(values, slopes, bits, 0.0, voltage_noise, jitter)

    # slicer levels between the noiseless inner levels, halved 40 times towards each edge
    one = bits == 1
    lowest_one = np.where(one, values, np.inf).min(axis=1)
    highest_zero = np.where(one, -np.inf, values).max(axis=1)
    middle = (lowest_one + highest_zero) / 2
    rates = lambda levels: error_rate(values, slopes, bits, levels[:, None], voltage_noise, jitter)
    open_ = (lowest_one > highest_zero) & (rates(middle) <= target)
    span = np.maximum(lowest_one - highest_zero, 0) / 2 + 10 * voltage_noise
    edges = []
    for direction in (1, -1):
        inside, outside = middle.copy(), middle + direction * span
        for _ in range(40):
            trial = (inside + outside) / 2
            good = rates(trial) <= target
            inside = np.where(good, trial, inside)
            outside = np.where(good, outside, trial)
        edges.append(inside)
    heights = np.where(open_, edges[0] - edges[1], 0.0)
    peak = steps + int(np.argmax(heights[steps:2 * steps]))

    # a flat top is centred on the whole of its run, as in measure.eye
    level = heights[peak] - 1e-9
    first = last = peak
    while first > 0 and heights[first - 1] >= level:
        first -= 1
    while last < heights.size - 1 and heights[last + 1] >= level:
        last += 1
    centre = (first + last) // 2

    passing = bathtub <= target
    window = passing[max(centre - steps // 2, 0):][:steps]
    width = longest_run(window) / steps if passing[centre] else 0.0
    return Eye(float(heights[peak]), width, (centre - steps) / steps % 1.0), (phases, bathtub)


def longest_run(flags):
    """Length of the longest run of true values."""
    padded = np.concatenate(([0], np.asarray(flags, dtype=int), [0]))
    changes = np.flatnonzero(np.diff(padded))
    return int((changes[1::2] - changes[0::2]).max()) if changes.size else 0


def model_error_pct(model_height, transistor_height):
    """100 |model - transistor| / transistor, for far-end eye heights in one unit."""
    if not (math.isfinite(model_height) and math.isfinite(transistor_height)) or transistor_height <= 0:
        raise ModelError("eye heights must be finite and the transistor one positive")
    return 100 * abs(model_height - transistor_height) / transistor_height


def bathtub_plot(path, phases, rates, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogy(phases, np.clip(rates, 1e-30, 1), color="tab:blue", linewidth=1.0)
    axis.axhline(target, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_ylim(1e-30, 1)
    axis.set_xlim(phases[0], phases[-1])
    axis.set_xlabel("sampling phase (UI)")
    axis.set_ylabel("error rate at 0 V")
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    png.save(figure, path)
    plt.close(figure)


# the model at one corner

@dataclasses.dataclass
class Lane:
    """Inputs of the model at one corner and set of codes.

    near: each tap's near-end pulse into 100 ohm differential. source and pad: (frequency, impedance)
    of the driver with its pads and (frequency, admittance) of one far-end pad. high_time: the final
    muxes' clock high time. offset: near-end differential level midway between all ones and all zeros.
    """

    near: dict
    source: tuple
    pad: tuple
    high_time: float
    offset: float = 0.0
    trace: channel.Trace = channel.TRACE

    def far_pulses(self):
        """Far-end pulse of each tap, and the line's DC gain."""
        line = line_transfer(self.source, self.pad, self.trace)
        return {tap: far_end(response, line) for tap, response in self.near.items()}, float(line[0].real)

    def far_steps(self):
        """Far-end step of each tap, the main tap's cursor and the far-end offset."""
        pulses, dc_gain = self.far_pulses()
        if "main" not in pulses:
            raise ModelError("the model needs the main tap's pulse")
        main = pulses["main"]
        cursor = float(main.time[np.argmax(main.volts)])
        return {tap: step(response) for tap, response in pulses.items()}, cursor, self.offset * dc_gain

    def eyes(self, voltage_noise=VOLTAGE_NOISE, jitter=RANDOM_JITTER, target=BER_TARGET, repeats=1):
        """Eye without noise, eye at the error-rate target, and the bathtub, on data bits sent `repeats` times."""
        repeat_count(repeats)
        steps, cursor, offset = self.far_steps()
        clean, (time, volts, bits, start) = prbs_eye(steps, self.high_time, cursor, offset, repeats=repeats)
        noisy, bathtub = ber_eye(time, volts, bits, start, target=target, voltage_noise=voltage_noise, jitter=jitter,
                                 repeats=repeats)
        return clean, noisy, bathtub

    def window_eye(self, phase, parity, repeats=1):
        """Eye without noise over the 127 bits from prbs7 index `phase` on a UI of the given parity."""
        repeat_count(repeats)
        steps, cursor, offset = self.far_steps()
        return window_eye(steps, self.high_time, cursor, phase, parity, offset, repeats=repeats)
