#!/usr/bin/env python3
"""Duty bench: the detector's flip codes from the clock path, then the pads' duty error at the code the logic sets."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import bench, measure, rawfile  # noqa: E402
from minpex.bench import BenchError, corner_volts, environment, spiceinit  # noqa: E402
from minpex.clock_path import (CLOCKS, CODE_BITS, DETECTOR, HIGHEST_CODE, PERIOD, SEARCH_SPAN, TAP,  # noqa: E402
                               clock_path_lines, code_levels, comparator_offset, driver_lines, high_time, probe,
                               schedule_for, simulate)
from minpex.link import at_range_end, flip_code  # noqa: E402

UI = bench.UI

# Final run. The odd streams start at one, as the even ones, and change to zero at ODD_CHANGE, so the 1010
# begins on a running clock as the lane's data do. The change reaches the last mux input five latches later,
# and the pads are measured over FINAL_WINDOW, a whole number of clock periods, from FINAL_SETTLE.
ODD_CHANGE = 0.1e-9
FINAL_SETTLE = 1.0e-9
FINAL_WINDOW = 12 * PERIOD


# search and midpoint, as the logic's duty loop does them

def wrap_code(value):
    """A signed value as the logic's six-bit two's complement duty code."""
    value = int(value) & (2 ** CODE_BITS - 1)
    return value - 2 ** CODE_BITS if value >= 2 ** (CODE_BITS - 1) else value


def midpoint(flip_plain, flip_chopped):
    """Code the logic sets from the two flip codes: the halved sum, held at +31 when both never flip."""
    return wrap_code(min((flip_plain + flip_chopped) >> 1, HIGHEST_CODE))


def detector_levels(levels, code):
    """Comparator input at a code, on the straight line through the two probe codes."""
    (first, v_first), (second, v_second) = sorted(levels.items())
    return v_first + (code - first) * (v_second - v_first) / (second - first)


def calibrate(levels, offset):
    """Flip codes and midpoint from the comparator input at two codes of each polarity.

    levels maps chop (0, 1) to {code: volts at the comparator input}. The comparator decides high when
    the input plus its offset is positive, and the chopper inverts the decision of polarity 1.
    """
    flips = {}
    for chop in (0, 1):
        def above(code, chop=chop):
            return (detector_levels(levels[chop], code) + offset > 0) != bool(chop)
        flips[chop] = flip_code(above)
    code = midpoint(flips[0], flips[1])
    return flips, code, at_range_end(flips[0]) or at_range_end(flips[1])


# duty error at the pads

def duty_error(time, differential, start, stop):
    """Half the difference between alternate UIs of a 1010 pattern, in UI, from its zero crossings."""
    return measure.crossing_split(time, differential, UI, start, stop) / UI


# waveforms

def ripple(time, wave, start, stop):
    """Largest peak-to-peak over any one clock period in [start, stop]."""
    periods = int(round((stop - start) / PERIOD))
    return max(measure.peak_to_peak(time, wave, start + k * PERIOD, start + (k + 1) * PERIOD) for k in range(periods))


# runs

def final(folder, header, cells, volts, code):
    """Clock path, final muxes, driver and pads at one duty code with the chopper at rest."""
    bits = [[(0.0, level)] for level in code_levels(code, volts["vdd"])]
    body = clock_path_lines(header, cells, volts, bits, [(0.0, 0.0)], ODD_CHANGE) + driver_lines(code)
    saves = ["v(txp)", "v(txn)", *(f"v({net})" for net in (*CLOCKS, *TAP)), *(f"v({node})" for node in DETECTOR.values())]
    deck, raw = folder / "duty_final.sp", folder / "duty_final.raw"
    stop = FINAL_SETTLE + FINAL_WINDOW
    cpu = simulate(folder, deck, body, saves, stop, raw)

    wave = rawfile.read(raw)
    time = wave["time"]
    start = stop - FINAL_WINDOW
    detector = wave[f"v({DETECTOR['avp']})"] - wave[f"v({DETECTOR['avn']})"]
    result = dict(
        duty_error=duty_error(time, wave["v(txp)"] - wave["v(txn)"], start, stop),
        ripple=ripple(time, detector, start, stop),
        mux_high=high_time(time, wave["v(ckmp)"] - wave["v(ckmn)"], start, stop),
        tap_high=high_time(time, wave[f"v({TAP[0]})"] - wave[f"v({TAP[1]})"], start, stop),
        cpu=cpu)
    raw.unlink()
    return result


def main():
    header, cells, folder = environment()
    volts = corner_volts(header)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if corner not in bench.DUTY_CODES:
        raise BenchError(f"no centring code for corner {corner}")
    spiceinit(folder)

    schedule = schedule_for(bench.DUTY_CODES[corner])
    found = probe(folder, header, cells, volts, schedule)
    segments = found["segments"]
    common = np.mean([segment["common"] for segment in segments])
    offset, threshold, cpu_comparator = comparator_offset(folder, header, cells, volts, common)
    levels = {chop: {} for chop in (0, 1)}
    for segment in segments:
        levels[segment["chop"]][segment["code"]] = segment["level"]
    flips, code, range_end = calibrate(levels, offset)

    (first, second) = sorted(levels[0])
    by_code = {(segment["code"], segment["chop"]): segment for segment in segments}
    detector_step = np.mean([by_code[(second, chop)]["detector_high"] - by_code[(first, chop)]["detector_high"]
                             for chop in (0, 1)])
    mux_step = np.mean([by_code[(second, chop)]["mux_high"] - by_code[(first, chop)]["mux_high"] for chop in (0, 1)])
    gain = (abs(levels[0][second] - levels[0][first]) + abs(levels[1][second] - levels[1][first])) / 2 / detector_step
    predicted = detector_levels(levels[0], code)
    highs = {name: {probe_code: np.mean([by_code[(probe_code, chop)][name] for chop in (0, 1)])
                    for probe_code in (first, second)} for name in ("detector_high", "mux_high")}

    result = final(folder, header, cells, volts, code)
    cpu = cpu_comparator + found["cpu"] + result["cpu"]

    print(f"cmp_offset_mv = {-threshold * 1e3:.3f}")
    print(f"cmp_flips = {int(np.isfinite(offset))}")
    print(f"probe_code_low = {first}")
    print(f"probe_code_high = {second}")
    for segment in segments:
        tag = f"code{segment['code']}_chop{segment['chop']}".replace("-", "_m")
        print(f"detector_{tag}_mv = {segment['level'] * 1e3:.3f}")
    print(f"detector_cm_v = {common:.4f}")
    print(f"divider_ratio_p = {found['ratios']['p']:.5f}")
    print(f"divider_ratio_n = {found['ratios']['n']:.5f}")
    print(f"detector_ps_per_code = {detector_step * 1e12 / (second - first):.3f}")
    print(f"mux_ps_per_code = {mux_step * 1e12 / (second - first):.3f}")
    print(f"detector_gain_mv_ps = {gain * 1e3 / 1e12:.3f}")
    print(f"flip_code_chop0 = {flips[0]}")
    print(f"flip_code_chop1 = {flips[1]}")
    print(f"duty_code = {code}")
    print(f"range_end = {int(range_end)}")
    if not np.isfinite(offset):
        print(f"# the comparator never flips: it decides {'high' if offset > 0 else 'low'} at +-{SEARCH_SPAN * 1e3:g} mV")
    if range_end:
        print(f"# the logic would raise cal_fail: flip codes {flips[0]} and {flips[1]}; the pads are run at code {code}, "
              f"where the search stopped")
    print(f"detector_at_code_mv = {predicted * 1e3:.3f}")
    print(f"ripple_mv = {result['ripple'] * 1e3:.3f}")
    for name, values in highs.items():
        for probe_code, high in values.items():
            print(f"{name}_code{probe_code}_ps = {high * 1e12:.2f}".replace("code-", "code_m"))
    print(f"mux_high_expected_ps = {detector_levels(highs['mux_high'], code) * 1e12:.2f}")
    print(f"mux_high_ps = {result['mux_high'] * 1e12:.2f}")
    print(f"tap_high_expected_ps = {detector_levels(highs['detector_high'], code) * 1e12:.2f}")
    print(f"tap_high_ps = {result['tap_high'] * 1e12:.2f}")
    print(f"duty_error_ui = {result['duty_error']:.4f}")
    print(f"cpu_s_comparator = {cpu_comparator:.1f}")
    print(f"cpu_s_probe = {found['cpu']:.1f}")
    print(f"cpu_s_final = {result['cpu']:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError, ValueError) as error:
        sys.exit(f"duty bench: {error}")
