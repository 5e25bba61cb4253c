#!/usr/bin/env python3
"""Logic bench: lane_ctrl in Icarus under cocotb, closed around the model built from the typical blocks."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import bench, blocks, link, model, png, training  # noqa: E402
from minpex.bench import BenchError, corner_volts  # noqa: E402

CORNER = "typical"
CASES = ("cold_training", "far_end_order", "stuck_comparator", "offset_plus_3_sigma", "offset_minus_3_sigma",
         "scan_centre", "scan_clipped", "tap_clamp", "wake_range_end", "idle_wake", "injected_errors",
         "scan_idle_wake", "scan_outside", "slip", "scan_training", "rate_half", "rate_quarter", "pattern_prbs15",
         "pattern_prbs31", "polarity_both", "polarity_line", "polarity_check", "swing_codes", "bad_mode")

# cmp_sa's offset sigma, the largest of its six mismatch samples over the seven corners
# (cmp_sa: offset, kickback and device stress, section Offset)
COMPARATOR_SIGMA = 2.34e-3

# Post ranges of the scans, and the codes by which the detector misreads the eye's centre in each. With this
# channel the error-free region is bounded inside the sweep only up to post 3, and from post 4 up it fills the
# sweep. The centred scan sweeps post 2 and 3. The clipped one sweeps post 3 to 5, where the cut regions of
# post 4 and 5 outrank the bounded one at post 3 and tie with each other, so the post nearest the stored 10
# wins. A detector that reads three codes high gives the scan an offset to keep through a wake, and one that
# reads six codes low leaves its code outside the widest region, which the sweep cuts at post 3 and which
# outranks the narrower bounded one at post 2. Training in margin-scan mode sweeps the posts of
# training.SCAN_POSTS.
SCANS = {"scan_centre": dict(posts=(2, 3), misread=0), "scan_clipped": dict(posts=(3, 5), misread=0),
         "scan_idle_wake": dict(posts=(2, 3), misread=3), "scan_outside": dict(posts=(2, 3), misread=-6),
         "scan_training": dict(posts=training.SCAN_POSTS, misread=0)}
SCAN_SPAN = 8

WAKE_SHIFT = 4.0
RANGE_END_SHIFT = 20.0
ERRORS = 9
ERROR_SEED = 17


def scan_prediction(lane_link, detector, posts, pre=0, stored=training.RESET_POST, span=SCAN_SPAN):
    """The margin scan's result by lane_scan's rules on the link, with `stored` the TAPS register's post.

    Each run of codes that are error-free both early and late is a region, cut if it reaches a sweep end.
    The wider region ranks first. At equal widths a region the sweep didn't cut ranks ahead of a cut one, and
    of cut ones the post nearest the stored post, then the lower post. Of regions that still tie the first
    found is kept. The code is a bounded region's centre. A cut region keeps the detector's code when it lies
    inside, and otherwise takes the centre of the part swept."""
    low, high = max(link.LOWEST_CODE, detector - span), min(link.HIGHEST_CODE, detector + span)
    best = None
    for post in range(posts[0], min(posts[1], 14 - pre) + 1):
        runs, run, start = [], 0, low
        for code in range(low, high + 1):
            if all(link.error_free(lane_link, pre, post, code, phase) for phase in (link.EARLY, link.LATE)):
                start = code if run == 0 else start
                run += 1
            elif run:
                runs.append((start, run, start == low))
                run = 0
        if run:
            runs.append((start, run, True))
        for start, width, cut in runs:
            if best is None or outranks((width, cut, post), best[1:], stored):
                best = (start, width, cut, post)

    if best is None:
        return dict(posts=list(posts), detector=detector, region=[0, 0, 0], clipped=0, code=detector, offset=0)
    start, width, cut, post = best
    inside = start <= detector <= start + width - 1
    code = detector if cut and inside else start + (width - 1) // 2
    return dict(posts=list(posts), detector=detector, region=[start, width, post], clipped=int(cut), code=code,
                offset=code - detector)


def outranks(region, best, stored):
    """Whether a region (width, cut, post) found later ranks ahead of the best one so far."""
    width, cut, post = region
    best_width, best_cut, best_post = best
    if width != best_width:
        return width > best_width
    if cut != best_cut:
        return best_cut
    if not cut:
        return False
    return (abs(post - stored), post) < (abs(best_post - stored), best_post)


def misread(lane_link, codes):
    """The duty path as a detector that reads `codes` above the eye's centre sees it. The eye stays put."""
    return lane_link.duty.moved(shift=lane_link.duty.shift + codes)


def options(lane_link):
    scans = {}
    for name, scan in SCANS.items():
        _, detector, _ = misread(lane_link, scan["misread"]).calibration()
        scans[name] = dict(scan_prediction(lane_link, detector, scan["posts"]), misread=scan["misread"])
    return dict(comparator_sigma=COMPARATOR_SIGMA, wake_shift=WAKE_SHIFT, range_end_shift=RANGE_END_SHIFT,
                errors=ERRORS, error_seed=ERROR_SEED, scans=scans)


def judge(results, failed, cases=CASES):
    """Failed checks, with a line for each, and the cases that ran. A case that reported nothing, or that
    cocotb failed, counts as one failure more."""
    failures, misses, ran = 0, [], 0
    for case in cases:
        result = results.get(case)
        if result is None:
            failures += 1
            misses.append(f"{case}: the case reported nothing")
            continue
        ran += 1
        checks = result.get("checks") or []
        if not checks:
            failures += 1
            misses.append(f"{case}: the case made no check")
        for text, passed in checks:
            if not passed:
                failures += 1
                misses.append(f"{case}: {text}")
        if case in failed:
            failures += 1
            misses.append(f"{case}: cocotb failed the case")
    return failures, misses, ran


def trace_plot(path, trace, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = np.asarray(trace["time_ns"]) / 1e3
    if time.size < 2:
        raise BenchError("the cold-training trace is empty")
    end = time[-1] + 0.2
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True,
                                           gridspec_kw=dict(height_ratios=[3, 1]))
    for name, colour in (("duty", "tab:blue"), ("post", "tab:orange"), ("pre", "tab:green")):
        codes.step(np.append(time, end), np.append(trace[name], trace[name][-1]), where="post", color=colour,
                   linewidth=1.0, label=f"{name} code")
    codes.set_ylabel("code")
    codes.legend(loc="lower right", fontsize=8)
    codes.grid(True, alpha=0.3)
    for name, colour, label in (("errors", "tab:red", "error count since lock"),
                                ("locked", "tab:gray", "locked")):
        errors.step(np.append(time, end), np.append(trace[name], trace[name][-1]), where="post", color=colour,
                    linewidth=1.0, label=label)
    errors.set_ylabel("checker")
    errors.set_xlabel("time from reset release (µs)")
    errors.legend(loc="upper left", fontsize=8)
    errors.grid(True, alpha=0.3)
    codes.set_title(title, fontsize=9)
    png.save(figure, path, colours=32)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also write the cold-training trace PNG here")
    args = parser.parse_args()

    header, cells, folder = blocks.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", CORNER)
    if corner not in bench.DUTY_CODES:
        raise BenchError(f"no duty code for corner {corner}")
    lane_link, _ = blocks.build(folder, header, cells, corner_volts(header), bench.DUTY_CODES[corner])
    simulated = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        results, failed = training.simulate(lane_link, folder / "logic", CASES, options(lane_link))
    except training.TrainingError as error:
        raise BenchError(f"logic: {error}") from error
    failures, misses, ran = judge(results, failed)

    for miss in misses:
        print(f"# miss: {miss}")
    print(f"failures = {failures}")
    print(f"cases_run = {ran}")
    wake = results.get("idle_wake", {}).get("figures", {}).get("wake_us")
    if wake is not None:
        print(f"wake_us = {wake:.3f}")
    cold = results.get("cold_training", {}).get("figures", {})
    for name in ("training_us", "codes", "flips"):
        if name in cold:
            print(f"# cold training {name}: {cold[name]}")
    for case in ("offset_plus_3_sigma", "offset_minus_3_sigma", "scan_centre", "scan_clipped", "wake_range_end",
                 "injected_errors", "far_end_order", "scan_idle_wake", "scan_outside", "slip", "scan_training",
                 "rate_half", "rate_quarter", "pattern_prbs15", "pattern_prbs31", "polarity_both", "polarity_line",
                 "polarity_check", "swing_codes", "bad_mode"):
        if case in results:
            print(f"# {case}: {results[case]['figures']}")
    print(f"# comparator offset sigma {COMPARATOR_SIGMA * 1e3:g} mV, cmp_sa's largest over seven corners")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s_blocks = {simulated.ru_utime + simulated.ru_stime:.1f}")
    print(f"cpu_s_logic = {usage.ru_utime + usage.ru_stime - simulated.ru_utime - simulated.ru_stime:.1f}")
    print(f"cpu_s_bench = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")

    if "cold_training" in results:
        title = ("lane_ctrl cold training in Icarus around the model built from the schematic blocks,\n"
                 f"{corner} corner, from the logic bench's run under signoff (benches/logic.py)")
        for path in [folder / "training_trace.png"] + ([Path(args.plot)] if args.plot else []):
            trace_plot(path, results["cold_training"]["trace"], title)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, FileNotFoundError, ValueError) as error:
        sys.exit(f"logic bench: {error}")
