import math
from collections import namedtuple

import numpy as np

Alignment = namedtuple("Alignment", "shift errors runner_up")
Clock = namedtuple("Clock", "high low rise fall")
Eye = namedtuple("Eye", "height phase width")
Energy = namedtuple("Energy", "total supplies")
Overstress = namedtuple("Overstress", "ratio device pair time volts")
Stress = namedtuple("Stress", "ratio device pair time volts top")

# npn13G2: BVCEO and BVEBO minimum, SG13G2 Process Specification, section 3.1 (npn13g2).
# sg13_lv: the project's limit for thin-oxide MOS on every terminal pair.
# sg13_hv: 3.3 V, SG13G2 Process Specification, sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS).
NPN_VCE = 1.4
NPN_VEB = 1.0
# the design's own stress target, printed beside the figure; a row holds the figure to 1.0
STRESS_TARGET = 0.95
RATINGS = {"sg13_lv_nmos": 1.5, "sg13_lv_pmos": 1.5, "sg13_hv_nmos": 3.3, "sg13_hv_pmos": 3.3}
MOS_PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")


def edges(time, wave, level=0.0):
    """Crossing times of `level` by linear interpolation, and their signs (+1 rising, -1 falling)."""
    time, wave = _trace(time, wave)
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = wave[index], wave[index + 1]
    crossing = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    return crossing, np.where(above[index + 1], 1, -1)


def sample(time, wave, start, ui, count):
    """Values at start + k*ui for k = 0 .. count-1, by linear interpolation."""
    time, wave = _trace(time, wave)
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"sample count must be a positive integer, got {count!r}")
    instants = start + np.arange(count) * ui
    slack = 1e-9 * ui
    if instants[0] < time[0] - slack or instants[-1] > time[-1] + slack:
        raise ValueError(f"samples from {instants[0]:.6g} to {instants[-1]:.6g} s fall outside "
                         f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, wave)


def peak_to_peak(time, wave, start, stop):
    """Largest minus smallest sample in [start, stop]."""
    time, wave = _trace(time, wave)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError(f"the window [{start:.6g}, {stop:.6g}] s holds fewer than three samples")
    return float(wave[window].max() - wave[window].min())


def long_runs(time, wave, ui, shortest):
    """(first-bit level, last-bit level) of every run of `shortest` bits or more between two 0 V crossings.

    Levels are read at bit centres, half a UI after the crossing that starts the run
    and half a UI before the crossing that ends it.
    """
    time, wave = _trace(time, wave)
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    crossings, _ = edges(time, wave)
    starts, stops = crossings[:-1], crossings[1:]
    long = np.round((stops - starts) / ui) >= shortest
    if not long.any():
        raise ValueError(f"no run of {shortest} bits or more in the waveform")
    first = np.interp(starts[long] + ui / 2, time, wave)
    last = np.interp(stops[long] - ui / 2, time, wave)
    return list(zip(first.tolist(), last.tolist()))


def deemphasis_db(time, wave, ui, shortest):
    """Mean ratio of transition to long-run amplitude in dB, over every long run of either sign."""
    ratios = []
    for first, last in long_runs(time, wave, ui, shortest):
        if first * last <= 0:
            raise ValueError("a long run changes sign before its end")
        ratios.append(20 * np.log10(first / last))
    return float(np.mean(ratios))


def return_loss_db(frequency, impedance, low, high, reference=100.0):
    """Worst return loss in dB of an impedance against `reference` over [low, high]."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise ValueError("impedance sweep is empty or its columns differ in length")
    if not (np.isfinite(frequency).all() and np.isfinite(impedance).all()):
        raise ValueError("impedance sweep holds values that are not finite")
    if frequency.min() > low * 1.001 or frequency.max() < high * 0.999:
        raise ValueError(f"impedance sweep does not cover {low:.6g} to {high:.6g} Hz")
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    reflection = np.abs((impedance[band] - reference) / (impedance[band] + reference))
    with np.errstate(divide="ignore"):
        return float(np.min(-20 * np.log10(reflection)))


def align(sent, received):
    """Find the received bits in the sent ones.

    Returns the shift into `sent` with the fewest errors (the earliest of equals),
    its error count, and the fewest errors of any shift whose sent bits differ from
    the best one's. A periodic pattern repeats its best match one period on, and
    that repeat is not a rival. runner_up is None when no other pattern fits.
    """
    sent, received = _bits(sent, "sent"), _bits(received, "received")
    if len(received) < 16:
        raise ValueError(f"{len(received)} received bits are too few to align (16 at least)")
    if len(received) > len(sent):
        raise ValueError(f"{len(received)} received bits are more than the {len(sent)} sent")

    windows = np.lib.stride_tricks.sliding_window_view(sent, len(received))
    errors = (windows != received).sum(axis=1)
    shift = int(np.argmin(errors))
    rivals = (windows != windows[shift]).any(axis=1)
    runner_up = int(errors[rivals].min()) if rivals.any() else None
    return Alignment(shift, int(errors[shift]), runner_up)


def eye(time, wave, bits, start, ui, steps=200):
    """Inner eye of a differential waveform whose k-th UI from `start` carries bits[k].

    height is the best, over sampling phases, of the lowest one minus the highest
    zero, negative when the eye is closed. phase (in UI from the start of each UI)
    is where it occurs. width is the longest span of phases, in UI, at which every
    bit is on its own side of 0 V.
    """
    time, wave = _trace(time, wave)
    bits = _bits(bits, "bits")
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    if not isinstance(steps, (int, np.integer)) or steps < 200:
        raise ValueError("the phase grid needs at least 200 steps a UI")
    if bits.all() or not bits.any():
        raise ValueError("an eye needs both ones and zeros")
    count = len(bits)
    if start < time[0] or start + (count - 1 / steps) * ui > time[-1]:
        raise ValueError("the compared bits lie partly outside the waveform")

    # phases run a UI beyond each edge of the UI, so the width window can wrap
    phases = np.arange(-steps, 2 * steps) / steps
    instants = start + (np.arange(count)[None, :] + phases[:, None]) * ui
    values = np.interp(instants, time, wave)
    one = bits == 1
    lowest_one = np.where(one, values, np.inf).min(axis=1)
    highest_zero = np.where(one, -np.inf, values).max(axis=1)
    height = lowest_one - highest_zero
    correct = (lowest_one > 0) & (highest_zero < 0)

    # a flat top (a synthetic eye) is centred on the whole of its run, wrapped or not
    peak = steps + int(np.argmax(height[steps: 2 * steps]))
    first = last = peak
    while first > 0 and height[first - 1] == height[peak]:
        first -= 1
    while last < len(height) - 1 and height[last + 1] == height[peak]:
        last += 1
    middle = (first + last) // 2
    window = correct[max(middle - steps // 2, 0):][:steps]
    return Eye(float(height[peak]), (middle - steps) / steps % 1.0, _longest_run(window) / steps)


def energy_per_bit(time, currents_and_volts, start, stop, bits):
    """Energy drawn from the supplies over [start, stop], in pJ a bit.

    Each supply is a pair (current into the circuit, supply volts), the volts a
    number or a waveform. An ngspice voltage source's current is positive into its
    + terminal, so a supply that delivers power is passed as -i(vsupply).
    Returns the total and the figure of each supply.
    """
    time = _time(time)
    if not currents_and_volts:
        raise ValueError("no supply given")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bit count must be a positive integer, got {bits!r}")

    supplies = []
    for current, volts in currents_and_volts:
        current = _samples(current, time, "supply current")
        volts = _samples(volts, time, "supply volts") if np.ndim(volts) else np.full(len(time), float(volts))
        joules = time_average(time, current * volts, start, stop) * (stop - start)
        supplies.append(joules / bits * 1e12)
    return Energy(sum(supplies), supplies)


def time_average(time, wave, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoid rule, whatever its time steps."""
    time, wave = _trace(time, wave)
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s lies outside the waveform "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    keep = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def high_time(time, wave, period, start, stop):
    """Time above zero a period over [start, stop], a window of whole periods."""
    time, wave = _trace(time, wave)
    if not period > 0 or not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"high time needs a positive period and a window [{start:.6g}, {stop:.6g}] s "
                         f"inside the waveform")
    periods = round((stop - start) / period)
    crossings, signs = edges(time, wave)
    inside = (crossings > start) & (crossings < stop)
    if periods < 1 or inside.sum() < 2 * periods - 1:
        raise ValueError(f"the clock crosses zero {inside.sum()} times from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    above, last, total = np.interp(start, time, wave) > 0, start, 0.0
    for crossing, sign in zip(crossings[inside], signs[inside]):
        if above:
            total += crossing - last
        above, last = sign > 0, crossing
    if above:
        total += stop - last
    return total / periods


def clock(time, positive, negative, start, stop):
    """Levels of each side of a differential clock over [start, stop], and its edges' 20-80% times.

    high and low are (positive side, negative side), each side read midway between two crossings of the
    differential, high where that side is above the other. rise and fall are the mean 20-80% times of the
    differential's rising and falling edges, taken between its own high and low levels.
    """
    time, positive = _trace(time, positive)
    negative = _samples(negative, time, "negative side")
    differential = positive - negative
    crossings, signs = edges(time, differential)
    inside = (crossings >= start) & (crossings <= stop)
    crossings, signs = crossings[inside], signs[inside]
    if len(crossings) < 5:
        raise ValueError(f"the clock crosses {len(crossings)} times from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                         "too few for its levels and edges")

    middles = (crossings[:-1] + crossings[1:]) / 2
    above = signs[:-1] > 0
    sides = np.interp(middles, time, positive), np.interp(middles, time, negative)
    high = (float(sides[0][above].mean()), float(sides[1][~above].mean()))
    low = (float(sides[0][~above].mean()), float(sides[1][above].mean()))
    top, bottom = (sides[0] - sides[1])[above].mean(), (sides[0] - sides[1])[~above].mean()
    if not top > 0 > bottom:
        raise ValueError("the clock's sides do not swap between its crossings")

    times = {}
    for name, sign, first, second in (("rise", 1, 0.2, 0.8), ("fall", -1, 0.8, 0.2)):
        before, before_signs = edges(time, differential, bottom + first * (top - bottom))
        after, after_signs = edges(time, differential, bottom + second * (top - bottom))
        before, after = before[before_signs == sign], after[after_signs == sign]
        spans = []
        for crossing in crossings[signs == sign]:
            leaving, reaching = before[before <= crossing], after[after >= crossing]
            if len(leaving) and len(reaching):
                spans.append(reaching[0] - leaving[-1])
        if not spans:
            raise ValueError(f"no whole {'rising' if sign > 0 else 'falling'} edge of the clock in the window")
        times[name] = float(np.mean(spans))
    return Clock(high, low, times["rise"], times["fall"])


def meets_stress_target(ratio):
    if not math.isfinite(ratio):
        raise ValueError(f"stress ratio {ratio} is not a number")
    return ratio <= STRESS_TARGET


def stress_target_line(ratio):
    """Comment line that sets a stress ratio against the design's own target."""
    verdict = "met" if meets_stress_target(ratio) else "not met"
    return f"# stress {ratio:.3f} against the design's {STRESS_TARGET}: {verdict}"


def stress(time, voltages, devices, top=5):
    """Largest device voltage over its rating, over all devices, terminal pairs and times.

    voltages maps node names to waveforms, either bare ("xlane.net5") or as ngspice
    writes them ("v(xlane.net5)"). Node 0 is ground. devices come from
    netlist.flatten, and devices of kind "other" are skipped. Returns the worst
    ratio with its device, pair, time and volts, and the `top` devices, worst first,
    each at its own worst pair.
    """
    time = _time(time)
    waves = {}
    worst = []
    for device in devices:
        if device.kind == "other":
            continue
        if device.kind != "npn13G2" and device.kind not in RATINGS:
            raise ValueError(f"{device.name}: unknown device kind {device.kind!r}")
        if len(device.nodes) < (3 if device.kind == "npn13G2" else 4):
            raise ValueError(f"{device.name}: too few nodes for a {device.kind}")
        if device.kind == "npn13G2":
            collector, base, emitter = (_node(voltages, waves, name, time, device.name)
                                        for name in device.nodes[:3])
            pairs = {"ce": (collector - emitter, NPN_VCE, True),
                     "eb": (emitter - base, NPN_VEB, True)}
        else:
            terminals = {terminal: _node(voltages, waves, name, time, device.name)
                         for terminal, name in zip("dgsb", device.nodes)}
            pairs = {pair: (terminals[pair[0]] - terminals[pair[1]], RATINGS[device.kind], False)
                     for pair in MOS_PAIRS}

        found = None
        for pair, (volts, rating, forward_only) in pairs.items():
            ratio = (np.maximum(volts, 0.0) if forward_only else np.abs(volts)) / rating
            index = int(np.argmax(ratio))
            if found is None or ratio[index] > found.ratio:
                found = Overstress(float(ratio[index]), device.name, pair, float(time[index]),
                                   float(volts[index]))
        worst.append(found)

    if not worst:
        raise ValueError("no device to check for stress")
    worst.sort(key=lambda entry: -entry.ratio)
    return Stress(*worst[0], worst[:top])


def _node(voltages, waves, name, time, device):
    if name not in waves:
        if name == "0":
            waves[name] = np.zeros(len(time))
        else:
            key = name if name in voltages else f"v({name})"
            if key not in voltages:
                raise ValueError(f"{device}: no waveform for node {name}")
            waves[name] = _samples(voltages[key], time, f"v({name})")
    return waves[name]


def _trace(time, wave):
    time = _time(time)
    return time, _samples(wave, time, "waveform")


def _time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be a one-dimensional array of two points or more")
    if not np.isfinite(time).all() or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must be finite and increasing")
    return time


def _samples(values, time, label):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise ValueError(f"{label} has {values.size} points against {len(time)} time points")
    if not np.isfinite(values).all():
        raise ValueError(f"{label} holds values that are not finite")
    return values


def _bits(bits, label):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not bits.size:
        raise ValueError(f"{label} must be a non-empty one-dimensional array")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{label} must be 0 or 1")
    return bits.astype(np.uint8)


def _longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def crossing_split(time, wave, ui, start, stop):
    """Spacing of the two groups of zero crossings that alternate UIs of unequal width give.

    Crossings in [start, stop] are placed on the UI grid that fits them best, and the
    mean offset of those on odd grid lines is taken from that of those on even ones.
    A 1010 pattern whose UIs alternate between ui + d and ui - d gives d.
    """
    crossings, _ = edges(time, wave, 0.0)
    if not ui > 0 or not stop > start:
        raise ValueError("crossing split needs a positive unit interval and stop after start")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 8:
        raise ValueError(f"{len(crossings)} crossings are too few to split into two groups")
    centre = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui))) / (2 * np.pi) * ui
    lines = np.round((crossings - centre) / ui).astype(int)
    offsets = crossings - centre - lines * ui
    odd = lines % 2 == 1
    if odd.sum() < 4 or (~odd).sum() < 4:
        raise ValueError(f"{len(crossings)} crossings are too few to split into two groups")
    return float(abs(offsets[odd].mean() - offsets[~odd].mean()))
