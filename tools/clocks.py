#!/usr/bin/env python3
"""Clock path at each corner over duty codes: high time of the final muxes' clock, centring code, ps a code."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blockrun  # noqa: E402
from minpex import measure  # noqa: E402

ROOT = blockrun.ROOT
DECK = ROOT / "benches/blocks/clock_duty_tb.sp"
PERIOD = 200e-12
HALF = 100e-12
CODE_LIMIT = 23
STEP_LIMIT = 1.5


def run(corner, code, stop, window, tag):
    folder = ROOT / "build/clocks" / tag / corner / f"code{code}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(blockrun.spiceinit())
    (folder / "corner.spice").write_text(blockrun.corner_text(corner))
    # copies, not links: the run keeps the netlists it was given while the tree changes
    for name, target in (("cells", "build/xschem"), ("models", "models"), ("spice", "spice")):
        shutil.copytree(ROOT / target, folder / name, ignore=shutil.ignore_patterns("*.log"))
    text = re.sub(r"(?m)^\.param code=\S+ tstop=\S+$", f".param code={code} tstop={stop * 1e9:g}n", DECK.read_text())
    (folder / DECK.name).write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", "-o", "ngspice.log", DECK.name], cwd=folder, env=environment,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = (folder / "ngspice.log").read_text()
    result = dict(corner=corner, code=code, cpu_s=cpu, folder=folder)

    # the hbt model's nan on the first iteration, ahead of the ramped operating point, is the known start-up one
    running = log.split("Transient op started", 1)[-1]
    stops = [line for line in running.splitlines() if re.search(r"(?i)^(error|fatal)|timestep too small|nan|aborted", line)]
    data_file = folder / "clock_duty.txt"
    if process.returncode or stops or not data_file.is_file():
        result["failure"] = "; ".join(stops[:3]) or f"ngspice returned {process.returncode}"
        return result

    data = np.loadtxt(data_file)
    time = data[:, 0]
    columns = dict(vm=1, vl=3, v2=5, v1=7, vpre=9, icc=11)
    result["end_ns"] = time[-1] * 1e9
    if time[-1] < stop - 1e-12:
        result["failure"] = f"run ended at {time[-1] * 1e9:.3f} ns"
        return result
    inside = time >= stop - window
    result["icc_ma"] = float(np.mean(data[inside, columns["icc"]])) * 1e3
    for name in ("vm", "vl"):
        rises, falls = crossings(time, data[:, columns[name]], stop - window)
        highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1] if fall - rise < PERIOD]
        result[f"{name}_high_ps"] = float(np.mean(highs)) * 1e12
        result[f"{name}_spread_ps"] = float(np.ptp(highs)) * 1e12
        result[f"{name}_swing_v"] = float(np.ptp(data[inside, columns[name]])) / 2
    for name in ("v2", "v1"):
        result[f"{name}_swing_v"] = float(np.ptp(data[inside, columns[name]])) / 2
    gear = data[:, 13] - 0.5 * float(np.max(data[:, 13]))
    gear_rises, _ = crossings(time, gear, stop - window)
    result["gear_edges"] = len(gear_rises)
    if len(gear_rises) < int(window / (32 * HALF)) - 1:
        result["failure"] = f"clk_gear rose {len(gear_rises)} times in the last {window * 1e9:g} ns"
    return result


def crossings(time, wave, start):
    """Rising and falling zero crossings after start."""
    times, signs = measure.edges(time, wave)
    late = times >= start
    return times[late & (signs > 0)], times[late & (signs < 0)]


def centre(codes, highs):
    """Code that brings the high time to half a period, from a quadratic through the sweep (a line through two codes)."""
    degree = min(2, len(codes) - 1)
    fit = np.polyfit(codes, np.asarray(highs) - HALF * 1e12, degree)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and -40 <= root.real <= 40]
    if not roots:
        slope = np.polyval(np.polyder(fit), 0.0)
        return -np.polyval(fit, 0.0) / slope
    return min(roots, key=abs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["typical", "slow", "fast"], choices=sorted(blockrun.CORNERS))
    parser.add_argument("--codes", nargs="+", type=int, default=[-16, 0, 16])
    parser.add_argument("--stop", type=float, default=8e-9, help="transient length, s")
    parser.add_argument("--window", type=float, default=4e-9, help="measured at the end of the run, s")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--tag", default="sweep")
    parser.add_argument("--no-check", action="store_true", help="run the codes given and skip the centring run")
    args = parser.parse_args()

    failed = []
    summary = []
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {(corner, code): pool.submit(run, corner, code, args.stop, args.window, args.tag)
                for corner in args.corners for code in args.codes}
        results = {key: job.result() for key, job in jobs.items()}
        for key, result in sorted(results.items()):
            show(result)
            if "failure" in result:
                failed.append(f"{key[0]} code {key[1]}: {result['failure']}")
        if failed or args.no_check:
            finish(failed, summary)
            return

        # the two codes either side of the centre, which also give the local step
        picks = {}
        for corner in args.corners:
            highs = [results[(corner, code)]["vm_high_ps"] for code in args.codes]
            exact = centre(args.codes, highs)
            below = int(np.clip(np.floor(exact), -32, 30))
            picks[corner] = (exact, below)
        checks = {(corner, code): pool.submit(run, corner, code, args.stop, args.window, args.tag)
                  for corner, (exact, below) in picks.items() for code in (below, below + 1)}
        checked = {key: job.result() for key, job in checks.items()}

        # walk on a code at a time while both codes sit on one side of half a period
        for corner, (exact, below) in picks.items():
            for _ in range(4):
                pair = [checked[(corner, below)], checked[(corner, below + 1)]]
                if any("failure" in result for result in pair):
                    break
                lower, upper = (result["vm_high_ps"] - HALF * 1e12 for result in pair)
                if lower <= 0 <= upper or upper <= 0 <= lower or not -32 < below < 30:
                    break
                below += 1 if (upper < 0) == (upper > lower) else -1
                for code in (below, below + 1):
                    if (corner, code) not in checked:
                        checked[(corner, code)] = run(corner, code, args.stop, args.window, args.tag)
            picks[corner] = (exact, below)

        for corner, (exact, below) in picks.items():
            pair = [checked[(corner, below)], checked[(corner, below + 1)]]
            for result in pair:
                show(result)
                if "failure" in result:
                    failed.append(f"{corner} code {result['code']}: {result['failure']}")
            if any("failure" in result for result in pair):
                continue
            step = pair[1]["vm_high_ps"] - pair[0]["vm_high_ps"]
            best = min(pair, key=lambda result: abs(result["vm_high_ps"] - HALF * 1e12))
            summary.append((corner, best["code"], exact, step, best["vm_high_ps"], best["vl_high_ps"]))
            if abs(best["code"]) > CODE_LIMIT:
                failed.append(f"{corner}: centring code {best['code']} outside +-{CODE_LIMIT}")
            if not 0 < step <= STEP_LIMIT:
                failed.append(f"{corner}: {step:.2f} ps a code, outside 0 to {STEP_LIMIT}")
    finish(failed, summary)


def show(result):
    if "failure" in result:
        print(f"{result['corner']:8s} code {result['code']:4d}  FAILED {result['failure']}  ({result['cpu_s']:.0f} cpu s)")
        return
    print(f"{result['corner']:8s} code {result['code']:4d}  ckm high {result['vm_high_ps']:7.2f} ps"
          f" (spread {result['vm_spread_ps']:.2f})  ckl high {result['vl_high_ps']:7.2f} ps"
          f"  swing ckm {result['vm_swing_v']:.3f} ckl {result['vl_swing_v']:.3f} ck2 {result['v2_swing_v']:.3f}"
          f" ck1 {result['v1_swing_v']:.3f} V  vcc {result['icc_ma']:.2f} mA  ({result['cpu_s']:.0f} cpu s)")


def finish(failed, summary):
    if summary:
        print("\n| corner | code | exact | ps a code | ckm high time, ps | ckl high time, ps |")
        print("| --- | --- | --- | --- | --- | --- |")
        for corner, code, exact, step, high, low in summary:
            print(f"| {corner} | {code} | {exact:.1f} | {step:.2f} | {high:.2f} | {low:.2f} |")
    if failed:
        print("\n" + "\n".join(failed), file=sys.stderr)
        sys.exit("clocks: failed")


if __name__ == "__main__":
    main()
