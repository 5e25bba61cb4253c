"""The lane as a bit-level link: the model's far-end waveform sampled once a bit, and its duty path.

Each tap's pulse scales with its unit currents, p_tap(u) = u p_tap(u_sim) / u_sim, with the main tap
taking what pre and post leave of the driver's 32 units. At sampling instants j ui + phi the far-end
voltage of model.waveform is linear in the bits,

    y_j = c + sum over m of k_(j mod 2)[m] b[j - m],

with one set of coefficients for each parity of j because the UI widths alternate.

At 5 and 2.5 Gb/s each data bit is sent two or four times, the line bits of one data bit starting on an even
UI. The receiver then samples each data bit once, at its own eye centre, and gives that decision to every line
bit of the repeat.
"""

import dataclasses
import math

import numpy as np

from minpex import channel, measure, model, prbs

UI = model.UI
GRID = model.GRID
UNITS = 32
PRE_CODES = range(8)
POST_CODES = range(16)
TAPS = tuple(model.TAP_DELAYS)

# receiver phases as the logic's rx_phase gives them, and their offsets from the centre in UI
CENTRE, EARLY, LATE = 0, 1, 2
PHASE_OFFSETS = {CENTRE: 0.0, EARLY: -0.20, LATE: 0.20}

# duty code range of the logic, and its averager: two 10 ns poles, settled for a decision after 150 ns
LOWEST_CODE = -32
HIGHEST_CODE = 31
DECISIONS = 6
AVERAGER_POLE = 10e-9
SETTLE = 150e-9

PRBS7_PERIOD = 127


class LinkError(model.ModelError):
    pass


def tap_units(pre, post):
    """Unit currents of each tap at the codes."""
    if pre not in PRE_CODES or post not in POST_CODES:
        raise LinkError(f"codes pre {pre} and post {post} are outside 0 to 7 and 0 to 15")
    return {"pre": pre, "main": UNITS - pre - post, "post": post}


def line_value(points, code):
    """Value at a code on the straight line through two (code, value) points."""
    if len(points) != 2:
        raise LinkError(f"a straight line needs two probe codes, got {len(points)}")
    (first, low), (second, high) = sorted(points.items())
    if first == second or not (np.isfinite(low) and np.isfinite(high)):
        raise LinkError("probe points must be finite at two different codes")
    return low + (code - first) * (high - low) / (second - first)


# duty path

def flip_code(above):
    """Lowest code whose decision, taken back through the chopper, is high, by the logic's six halvings
    from code 0 between -32 and +32."""
    low, high, code = LOWEST_CODE, -LOWEST_CODE, 0
    for _ in range(DECISIONS):
        if above(code):
            high = code
        else:
            low = code
        code = (low + high) >> 1
    return high


def at_range_end(flip):
    return flip < LOWEST_CODE + 2 or flip > HIGHEST_CODE - 1


@dataclasses.dataclass(frozen=True)
class DutyPath:
    """Final muxes' clock high time and the comparator input against duty code, from the duty probe.

    high: {code: seconds} at the two probe codes. levels: {chop: {code: volts}} at the comparator
    input. offset: the comparator's offset as added to its input, infinite when it never flips.
    shift: codes by which the clock path has drifted since the probe; every curve moves right by it.
    """

    high: dict
    levels: dict
    offset: float
    shift: float = 0.0

    def __post_init__(self):
        line_value(self.high, 0)
        if set(self.levels) != {0, 1}:
            raise LinkError("the comparator input is needed at both chopper polarities")
        for chop in (0, 1):
            line_value(self.levels[chop], 0)
        if math.isnan(self.offset):
            raise LinkError("the comparator offset is not a number")

    def high_time(self, code):
        return line_value(self.high, code - self.shift)

    def level(self, code, chop):
        return line_value(self.levels[int(chop)], code - self.shift)

    def decision(self, level):
        return level + self.offset > 0

    def above(self, code, chop):
        """The decision at a settled code, taken back through the chopper as the logic reads it."""
        return self.decision(self.level(code, chop)) != bool(chop)

    def calibration(self):
        """Flip code of each polarity, the midpoint the logic sets, and whether a flip lies at a range end."""
        flips = {chop: flip_code(lambda code, chop=chop: self.above(code, chop)) for chop in (0, 1)}
        midpoint = min((flips[0] + flips[1]) >> 1, HIGHEST_CODE)
        return flips, midpoint, at_range_end(flips[0]) or at_range_end(flips[1])

    def centre(self):
        """Code at which both polarities give one level, where the comparator's offset cancels."""
        codes = [LOWEST_CODE, HIGHEST_CODE]
        gap = [self.level(code, 0) - self.level(code, 1) for code in codes]
        if gap[0] == gap[1]:
            raise LinkError("the two polarities run parallel, so the detector has no centre")
        return codes[0] + gap[0] * (codes[1] - codes[0]) / (gap[0] - gap[1])

    def moved(self, shift=None, offset=None):
        return dataclasses.replace(self, shift=self.shift if shift is None else shift,
                                   offset=self.offset if offset is None else offset)


class Averager:
    """The detector's two equal poles between the chopper and the comparator, driven by the level that the
    duty path gives at each (code, chop). Decisions within SETTLE of a change are counted as early."""

    def __init__(self, duty, code=0, chop=0, stuck=None):
        self.duty = duty
        self.stuck = stuck
        self.target = duty.level(code, chop)
        self.first = self.second = self.target
        self.time = 0.0
        self.changed = -math.inf
        self.early = 0
        self.decisions = 0

    def advance(self, time):
        span = time - self.time
        if span < 0:
            raise LinkError("the averager can't go back in time")
        decay = math.exp(-span / AVERAGER_POLE)
        first, second = self.first - self.target, self.second - self.target
        self.first = self.target + first * decay
        self.second = self.target + (second + first * span / AVERAGER_POLE) * decay
        self.time = time

    def change(self, time, code, chop):
        self.advance(time)
        self.target = self.duty.level(code, chop)
        self.changed = time

    def decide(self, time):
        self.advance(time)
        self.decisions += 1
        if time - self.changed < SETTLE:
            self.early += 1
        if self.stuck is not None:
            return bool(self.stuck)
        return bool(self.duty.decision(self.second))


# far-end samples

@dataclasses.dataclass(frozen=True)
class Sampler:
    """Far-end sample of bit j at j ui + instant: constant + sum over m of taps[j mod 2][m - first] b[j - m]."""

    first: int
    taps: np.ndarray
    constant: float
    instant: float

    def values(self, bits):
        """Samples of a sequence that starts from zeros; the last samples lack the bits after the sequence."""
        bits = np.asarray(bits, dtype=float)
        count = bits.size
        result = np.empty(count)
        for parity in (0, 1):
            full = np.convolve(bits, self.taps[parity])
            index = np.arange(parity, count, 2) - self.first
            inside = (index >= 0) & (index < full.size)
            values = np.zeros(index.size)
            values[inside] = full[index[inside]]
            result[parity::2] = values
        return result + self.constant


def coefficients(steps, high_time, tau, lags, ui=UI):
    """Coefficient of b[2q - i] in the far-end voltage at t_2q + tau, for each tau and lag i (broadcast).

    The term of UI k = 2q - r is s(t - t_k), with t - t_k = tau + r ui - (r mod 2)(high_time - ui), and bit
    b[2q - i] enters a tap of delay d as the step of UI r = i - d less that of UI r = i - d - 1.
    """
    tau, lags = np.broadcast_arrays(np.asarray(tau, dtype=float), np.asarray(lags))
    total = np.zeros(tau.shape)
    for tap, step in steps.items():
        delay = model.TAP_DELAYS[tap]
        for shift, sign in ((0, 1.0), (1, -1.0)):
            r = lags - delay - shift
            total += sign * np.interp(tau + r * ui - (r % 2) * (high_time - ui), step.time, step.volts,
                                      left=0.0, right=step.volts[-1])
    return total


def lag_range(steps, low_tau, high_tau, ui=UI):
    """Lags outside which every coefficient is exactly zero for tau in [low_tau, high_tau]."""
    begin = min(step.time[0] for step in steps.values())
    end = max(step.time[-1] for step in steps.values())
    delays = [model.TAP_DELAYS[tap] for tap in steps]
    first = math.floor((begin - high_tau) / ui) - 3 + min(delays)
    last = math.ceil((end - low_tau) / ui) + 3 + max(delays)
    return np.arange(first, last + 1)


def isi(steps, high_time, instant, ui=UI):
    """Sampler for the samples at j ui + instant, from the taps' far-end step responses at the codes."""
    model.boundaries(2, high_time, ui)
    lags = lag_range(steps, instant, ui + instant, ui)
    taps = np.stack([coefficients(steps, high_time, parity * ui + instant, lags - parity, ui) for parity in (0, 1)])
    constant = -sum(step.volts[-1] for step in steps.values()) / 2
    return Sampler(int(lags[0]), taps, constant, instant)


def crossing_phase(steps, high_time, offset=0.0, ui=UI, repeats=1):
    """Mean zero-crossing phase, in [0, repeats ui), of the PRBS7 waveform over two periods, by a circular mean.

    The waveform is taken on the model's grid over each pair of UIs from an even boundary, which is the
    grid of model.waveform, with crossings found by linear interpolation as measure.edges does. At a lower
    rate the pieces are a data bit long, from the even boundary where each data bit begins.
    """
    model.boundaries(2, high_time, ui)
    repeats = model.repeat_count(repeats)
    stride = max(2, repeats)
    phases = np.arange(int(round(stride * ui / GRID))) * GRID
    lags = lag_range(steps, 0.0, stride * ui, ui)
    start = stride * ((lags[-1] + 1) // stride + 1)
    ends = start + stride * np.arange(PRBS7_PERIOD)
    count = ends[-1] - lags[0] + 1
    data = np.tile(prbs.prbs7(PRBS7_PERIOD), count // (PRBS7_PERIOD * repeats) + 1)
    bits = model.line_bits(data, repeats)[:count].astype(float)
    window = bits[ends[:, None] - lags[None, :]]
    rows = coefficients(steps, high_time, phases[:, None], lags[None, :], ui)
    constant = -sum(step.volts[-1] for step in steps.values()) / 2
    volts = (window @ rows.T).reshape(-1) + constant + offset
    time = (ends[:, None] * ui + phases[None, :]).reshape(-1)
    crossings, _ = measure.edges(time, volts)
    if crossings.size < 20:
        raise LinkError("the PRBS7 waveform barely crosses zero, so the receiver finds no phase")
    period = repeats * ui
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / period)))
    return (angle / (2 * np.pi)) % 1.0 * period


def centred(instant, cursor, ui=UI):
    """The instant among instant + k ui nearest the cursor, on the model's grid."""
    nearest = cursor + ((instant - cursor + ui / 2) % ui) - ui / 2
    return round(nearest / GRID) * GRID


# the link

@dataclasses.dataclass
class Link:
    """Far-end pulse of one unit of each tap, the far-end level midway between all ones and all zeros, and
    the duty path. inputs holds what model.Lane needs for eyes at a set of codes, when the link was built
    from the blocks. repeats is the line bits a data bit that the receiver expects: 1, 2 or 4."""

    far: dict
    level: float
    duty: DutyPath
    inputs: dict = None
    repeats: int = 1
    _samplers: dict = dataclasses.field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        self.repeats = model.repeat_count(self.repeats)
        if set(self.far) != set(TAPS):
            raise LinkError(f"the link needs one pulse for each of {', '.join(TAPS)}, got {', '.join(self.far)}")
        self.far = {tap: model.checked(pulse) for tap, pulse in self.far.items()}
        self.unit_steps = {tap: model.step(pulse) for tap, pulse in self.far.items()}
        main = self.far["main"]
        self.cursor = float(main.time[np.argmax(main.volts)])
        if not np.isfinite(self.level):
            raise LinkError("the far-end level is not finite")

    @classmethod
    def from_blocks(cls, near, units, source, pad, offset, duty, trace=channel.TRACE):
        """From each tap's near-end pulse at its simulated units, the driver's and the far pad's sweeps, and
        the near-end level midway between all ones and all zeros."""
        if set(near) != set(TAPS) or set(units) != set(TAPS):
            raise LinkError(f"a near-end pulse and its units are needed for each of {', '.join(TAPS)}")
        if any(units[tap] <= 0 for tap in TAPS):
            raise LinkError("every tap's pulse must come from a run in which it has units")
        per_unit = {tap: model.Pulse(near[tap].time, np.asarray(near[tap].volts) / units[tap]) for tap in TAPS}
        line = model.line_transfer(source, pad, trace)
        far = {tap: model.far_end(pulse, line) for tap, pulse in per_unit.items()}
        inputs = dict(near=per_unit, source=source, pad=pad, offset=offset, trace=trace)
        return cls(far, offset * float(line[0].real), duty, inputs)

    def steps(self, pre, post):
        units = tap_units(pre, post)
        return {tap: model.Pulse(step.time, step.volts * units[tap])
                for tap, step in self.unit_steps.items() if units[tap]}

    def high_time(self, duty_code):
        return self.duty.high_time(duty_code)

    def centre(self, pre, post, duty_code):
        """The bench receiver's centre: its bang-bang CDR's mean crossing phase plus half a UI, as the instant
        after a bit's launch at which it samples that bit. At a lower rate the UI is the data bit's, and the
        instant is taken from the launch of the data bit's first line bit."""
        data_ui = self.repeats * UI
        phase = crossing_phase(self.steps(pre, post), self.high_time(duty_code), self.level, repeats=self.repeats)
        return centred(phase + data_ui / 2, self.data_cursor(), data_ui)

    def data_cursor(self):
        """Peak of the main tap's far-end pulse of one data bit, from the launch of its first line bit."""
        main = self.far["main"]
        shift = int(round(UI / GRID))
        volts = main.volts.copy()
        for repeat in range(1, self.repeats):
            volts[repeat * shift:] += main.volts[:-repeat * shift]
        return float(main.time[np.argmax(volts)])

    def sampler(self, pre, post, duty_code, rx_phase=CENTRE):
        key = (pre, post, duty_code, rx_phase, self.duty.shift, self.repeats)
        if key not in self._samplers:
            if rx_phase not in PHASE_OFFSETS:
                raise LinkError(f"rx_phase {rx_phase} is none of centre, early and late")
            centre = self.sampler(pre, post, duty_code).instant if rx_phase != CENTRE else \
                self.centre(pre, post, duty_code)
            instant = round((centre + PHASE_OFFSETS[rx_phase] * self.repeats * UI) / GRID) * GRID
            found = isi(self.steps(pre, post), self.high_time(duty_code), instant)
            self._samplers[key] = dataclasses.replace(found, constant=found.constant + self.level)
        return self._samplers[key]

    def samples(self, bits, pre, post, duty_code, rx_phase=CENTRE):
        """Far-end sample of each line bit of a sequence sent from an idle line of zeros, at a lower rate
        the sample of the data bit that the line bit repeats."""
        values = self.sampler(pre, post, duty_code, rx_phase).values(bits)
        return np.repeat(values[::self.repeats], self.repeats)[:values.size]

    def lane(self, pre, post, duty_code):
        """model.Lane at the codes, for its eyes."""
        if not self.inputs:
            raise LinkError("this link was not built from the blocks, so it has no model.Lane")
        units = tap_units(pre, post)
        near = {tap: model.Pulse(pulse.time, pulse.volts * units[tap])
                for tap, pulse in self.inputs["near"].items() if units[tap]}
        return model.Lane(near, self.inputs["source"], self.inputs["pad"], self.high_time(duty_code),
                          self.inputs["offset"], self.inputs["trace"])

    def moved(self, shift=None, offset=None):
        """The same link with its duty path drifted or its comparator offset changed."""
        return Link(self.far, self.level, self.duty.moved(shift, offset), self.inputs, self.repeats)

    def at_rate(self, repeats):
        """The same link with a receiver for data bits sent `repeats` times each."""
        return Link(self.far, self.level, self.duty, self.inputs, repeats)

    def __getstate__(self):
        state = dict(self.__dict__)
        state["_samplers"] = {}
        return state


class Receiver:
    """The bench receiver on a stream of line bits: a sampler at its rx_phase, deciding each bit at 0 V.

    Bits are decided once every bit that reaches their sample has been sent. A powered-down driver sends
    nothing, so the receiver returns to an idle line and decides nothing.
    """

    def __init__(self, link):
        self.link = link
        self.codes = (0, 10, 0)
        self.phase = CENTRE
        self.flips = set()
        self.power_down()

    def power_down(self):
        self.history = np.zeros(0)
        self.base = 0
        self.decided = 0

    def send(self, bits):
        """Send line bits in order, and return the bits decided since the last call."""
        sampler = self.link.sampler(*self.codes, self.phase)
        self.history = np.concatenate((self.history, np.asarray(bits, dtype=float)))
        sent = self.base + self.history.size
        last = sent - 1 + sampler.first
        if last < self.decided:
            return np.zeros(0, dtype=np.uint8)
        width = sampler.taps.shape[1]
        wanted = np.arange(self.decided, last + 1)
        padded = np.concatenate((np.zeros(width), self.history))
        offset = width - self.base
        # at a lower rate each line bit takes the sample of its data bit, which begins on an even UI
        sampled = wanted - wanted % self.link.repeats
        values = np.empty(wanted.size)
        for parity in (0, 1):
            chosen = sampled[sampled % 2 == parity]
            if chosen.size:
                # bits b[j - m] for m from first up, newest first
                newest = chosen - sampler.first + offset
                windows = padded[newest[:, None] - np.arange(width)[None, :]]
                values[sampled % 2 == parity] = windows @ sampler.taps[parity] + sampler.constant
        decided = (values > 0).astype(np.uint8)
        for index in [j for j in self.flips if self.decided <= j <= last]:
            decided[index - self.decided] ^= 1
        self.decided = last + 1

        # keep what the next decisions can reach
        keep = width + 64
        if self.history.size > 4 * keep:
            self.base += self.history.size - keep
            self.history = self.history[-keep:]
        return decided


def error_free(lane_link, pre, post, duty_code, rx_phase=CENTRE, periods=2):
    """Whether the receiver decides every bit of PRBS7 right, over `periods` periods after the ISI memory. At a
    lower rate the bits are data bits, each sent as many times as the link's receiver expects."""
    sampler = lane_link.sampler(pre, post, duty_code, rx_phase)
    repeats = lane_link.repeats
    memory = -(-(sampler.taps.shape[1] + abs(sampler.first)) // repeats)
    count = (memory // PRBS7_PERIOD + periods + 2) * PRBS7_PERIOD
    bits = np.tile(prbs.prbs7(PRBS7_PERIOD), count // PRBS7_PERIOD)
    values = sampler.values(model.line_bits(bits, repeats))[::repeats]
    start = (memory // PRBS7_PERIOD + 1) * PRBS7_PERIOD
    compared = slice(start, start + periods * PRBS7_PERIOD)
    return bool(np.all((values[compared] > 0) == (bits[compared] == 1)))
