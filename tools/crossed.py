#!/usr/bin/env python3
"""Block benches at the crossed corners, and their table in doc/crossed_corners.rst."""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blockrun  # noqa: E402
from minpex import measure  # noqa: E402

ROOT = blockrun.ROOT
BENCHES = ROOT / "benches/blocks"
TABLE = ROOT / "doc/crossed_corners.rst"
CORNERS = ["slow_cold", "fast_hot_low", "slow_fastpassive", "fast_slowpassive"]
TAG = "crossed"
TARGET = measure.STRESS_TARGET

VCE = measure.NPN_VCE
VBE_REVERSE = measure.NPN_VEB
LV_MOS = measure.RATINGS["sg13_lv_nmos"]
HV_MOS = measure.RATINGS["sg13_hv_nmos"]

# cells tested inside another cell's bench, and the benches of the whole clock path
SHARED = {"ck_buf_lo": "ck_buf", "ffe_unit": "ffe_drv"}
CLOCK_PATH = ["clock_tree", "clock_duty"]


class Spec:
    def __init__(self, main=(), stress=(), checks=()):
        self.main = list(main)
        self.stress = list(stress)
        self.checks = list(checks)


def npn(prefix=""):
    return [(f"{prefix}vce_max_v", VCE), (f"{prefix}vbe_reverse_max_v", VBE_REVERSE), (f"{prefix}mos_max_v", LV_MOS)]


# main figures, stressed terminals with their ratings, and the functional checks of each bench
SPECS = {
    "bias": Spec(main=["clk_ma", "drv_ma"],
                 stress=[*((f"lifted_{group}_max", LV_MOS) for group in ("clk", "drv", "mux", "rt", "ser")),
                         ("copy_drain_max", LV_MOS), ("cascode_vds_max", HV_MOS)]),
    "ck_buf": Spec(main=["ck_buf.swing_v", "ck_buf.rise_ps"], stress=npn("ck_buf.")),
    "ck_cml2cmos": Spec(main=["ck_cml2cmos.duty_pct", "ck_cml2cmos.delay_ps"],
                        stress=[("ck_cml2cmos.mos_max_v", LV_MOS)],
                        checks=[("ck_cml2cmos.load_q_period_ns", "near", 1.6)]),
    "ck_dcc": Spec(main=["ck_dcc.code_5050", "ck_dcc.step_ps"], stress=npn("ck_dcc."),
                   checks=[("ck_dcc.nonmonotonic_steps", "==", 0)]),
    "clock_tree": Spec(main=["word_shift_ps", "gear_shift_ps"]),
    "clock_duty": Spec(main=["clock_duty.ckm_high_ps"],
                       checks=[("clock_duty.data_end_ns", ">=", 45), ("clock_duty.gear_edges", ">=", 5)]),
    "cmp_sa": Spec(main=["resolve_worst_ps", "offset_sigma_mv"], stress=[("stress_ratio", 1.0)],
                   checks=[("wrong_decisions", "==", 0)]),
    "dcd_avg": Spec(main=["dcd_avg.gain_chop0_mv_per_ps", "dcd_avg.residual_ps"],
                    stress=[("dcd_avg.stress_ratio", 1.0), ("dcd_avg.npn_stress_ratio", 1.0)]),
    "div2_cml": Spec(main=["div2_cml.ck_to_q_a_ps", "div2_cml.swing_v"], stress=npn("div2_cml."),
                     checks=[("div2_cml.held_a_v", "<", 0), ("div2_cml.held_b_v", "<", 0),
                             ("div2_cml.first_edge_a", "==", 5), ("div2_cml.first_edge_b", "==", 5)]),
    "div2_tspc": Spec(main=["ck_to_q1_rise", "q1_duty"], stress=[("stress_ratio", 1.0)],
                      checks=[("q1_period_ns", "near", 1.6), ("q2_period_ns", "near", 3.2),
                              ("q3_period_ns", "near", 6.4)]),
    "ffe_drv": Spec(main=["swing_mvppd", "deemph_post14_db"],
                    stress=[("vce_max_main_off", VCE), ("vce_max_cascode_off", VCE), ("vce_max_post_post14", VCE),
                            ("vce_max_pre_pre7", VCE), ("idle_vce_main_v", VCE), ("idle_vce_cascode_v", VCE),
                            ("idle_lv_max_v", LV_MOS)]),
    "latch_cml": Spec(main=["swing_min_diff", "clk_to_q_max_ps"], stress=[("vce_max", VCE)],
                      checks=[("bit_errors", "==", 0)]),
    "latch_cml_pk": Spec(main=["chain_eye_min_diff", "clk_to_q_max_ps"], stress=[("vce_max", VCE)],
                         checks=[("chain_bit_errors", "==", 0), ("divider_toggles_of_30", "==", 30)]),
    "lvl_cmos2cml": Spec(main=["swing_p", "delay_rise1"],
                         stress=[("vce_max1", VCE), ("vce_max2", VCE), ("idle_vce1", VCE), ("idle_vce2", VCE),
                                 ("lv_vdg_max1", LV_MOS), ("lv_vds_max1", LV_MOS), ("lv_vds_max2", LV_MOS),
                                 ("lv_vdg_max2", LV_MOS), ("lv_drain_max1", LV_MOS), ("lv_drain_max2", LV_MOS),
                                 ("idle_vdg1", LV_MOS), ("idle_vdg2", LV_MOS)]),
    "mux2_cml": Spec(main=["eye_centre_min_diff", "clk_to_q_max_ps"], stress=[("vce_max", VCE)],
                     checks=[("bit_errors", "==", 0)]),
    "mux2_tspc": Spec(main=["stage0_setup_margin", "stage1_setup_margin"], stress=[("stress_ratio", 1.0)],
                      checks=[("order_errors", "==", 0),
                              *((f"stage{stage}_{edge}_margin", ">=", 0)
                                for stage in (0, 1) for edge in ("setup", "hold"))]),
    # the stress ratio covers the driver's main pair and cascodes, driven by this predriver with every unit on main
    "mux_pdrv": Spec(main=["tx_1010_mvppd", "pd_high_below_vcc_v", "pd_pre_overshoot_pct", "pd_overshoot_pct"],
                     stress=[("stress_ratio", 1.0), ("vce_main_max", VCE), ("vce_cascode_max", VCE)],
                     checks=[("pd_high_below_vcc_v", ">=", 0.6), ("pd_high_below_vcc_v", "<=", 0.95)]),
    "pad_esd": Spec(main=["pad_ff"]),
    "rst_sync": Spec(main=["ck_to_rst_max", "assert_delay"],
                     stress=[("vce_slave_data_max", VCE), ("vce_slave_clock_max", VCE), ("vce_master_max", VCE),
                             ("idle_level_vce_max", VCE), ("sink_drain_max", LV_MOS),
                             ("level_drain_max", LV_MOS), ("idle_level_drain_max", LV_MOS),
                             ("idle_sink_drain_max", LV_MOS)],
                     checks=[("rtspc_n_edge_min", "==", 2), ("rtspc_n_edge_max", "==", 2)]),
}


# benches

def bench_list():
    """(row name, cells, deck) for every block cell, then the clock path."""
    rows = {}
    for path in sorted((ROOT / "cells").glob("*.sch")):
        cell = path.stem
        owner = SHARED.get(cell, cell)
        short = BENCHES / f"{owner}_short_tb.sp"
        deck = short if short.is_file() else BENCHES / f"{owner}_tb.sp"
        rows.setdefault(owner, (owner, [], deck))[1].append(cell)
    for name in CLOCK_PATH:
        rows[name] = (name, [], BENCHES / f"{name}_tb.sp")
    return list(rows.values())


def folder(deck, corner):
    return ROOT / "build/blocks" / f"{deck.stem}_{TAG}" / corner


def run(deck, corner):
    command = [sys.executable, str(ROOT / "tools/blockrun.py"), str(deck.relative_to(ROOT)), "--corner", corner,
               "--tag", TAG]
    started = datetime.datetime.now(datetime.timezone.utc)
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stdout, stderr=stderr, text=True)
        # wait4 rather than wait, for the CPU time of blockrun and its ngspice together
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        record = dict(deck=deck.name, corner=corner, returncode=process.returncode, stdout=stdout.read(),
                      stderr=stderr.read(), cpu_s=usage.ru_utime + usage.ru_stime,
                      started=started.isoformat(timespec="seconds"))
    target = folder(deck, corner)
    target.mkdir(parents=True, exist_ok=True)
    (target / "crossed.json").write_text(json.dumps(record, indent=1))
    return record


# reading the figures

PAIR = re.compile(r"([A-Za-z_][\w.\[\]+-]*)\s*=(?=\s|$)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# meas appends the instants it used, as "at=", "from=", "to=", "trig=" and "targ="
ANNOTATIONS = {"at", "from", "to", "trig", "targ"}
TEXT_FIGURES = re.compile(r"(^|\.)(stress_device|vcm)$")
CHATTER = re.compile(r"(?i)^doing analysis at temp = ")


def parse(text):
    """Figures printed as "name = value", and the lines that could not be read."""
    figures = {}
    problems = []
    for line in text.splitlines():
        line = line.rstrip()
        if "=" not in line or CHATTER.match(line):
            continue
        pairs = list(PAIR.finditer(line))
        prefix = line[:pairs[0].start()].strip() if pairs else ""
        if not pairs or (prefix and not re.fullmatch(r"\w+", prefix)):
            problems.append(f"unreadable line '{line.strip()[:60]}'")
            continue
        for index, pair in enumerate(pairs):
            name = pair.group(1)
            end = pairs[index + 1].start() if index + 1 < len(pairs) else len(line)
            value = line[pair.end():end].strip()
            if index and name in ANNOTATIONS:
                continue
            if prefix:
                name = f"{prefix}.{name}"
            tokens = value.split()
            if tokens and all(NUMBER.fullmatch(token) for token in tokens):
                figures[name] = [float(token) for token in tokens]
            elif tokens and TEXT_FIGURES.search(name):
                figures[name] = value
            else:
                problems.append(f"{name} = '{value[:30]}' is not a number")
    return figures, problems


def clock_duty_figures(run_folder):
    """Final muxes' clock high time, clk_gear edges in the last 20 ns and the end of the data, from the
    file the clock path bench writes."""
    import numpy as np
    import clocks

    path = run_folder / "clock_duty.txt"
    if not path.is_file():
        return {}, ["no clock_duty.txt"]
    try:
        data = np.loadtxt(path)
        time = data[:, 0]
        stop = time[-1]
        rises, falls = clocks.crossings(time, data[:, 1], stop - 4e-9)
        highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1] if fall - rise < clocks.PERIOD]
        gear = data[:, 13] - 0.5 * float(np.max(data[:, 13]))
        gear_rises, _ = clocks.crossings(time, gear, stop - 20e-9)
    except (ValueError, IndexError) as error:
        return {}, [f"clock_duty.txt unreadable ({error})"]
    if not highs:
        return {}, ["no ckm edges in the last 4 ns"]
    return {"clock_duty.ckm_high_ps": [float(np.mean(highs)) * 1e12],
            "clock_duty.gear_edges": [float(len(gear_rises))],
            "clock_duty.data_end_ns": [round(float(stop) * 1e9, 6)]}, []


# judging one run

def engineering(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def check(figure, values, test, limit):
    """The failure of one check, or None."""
    worst = {"<": max, "<=": max, ">=": min}.get(test)
    if test == "==":
        bad = [value for value in values if value != limit]
    elif test == "near":
        bad = [value for value in values if abs(value - limit) > 0.01 * abs(limit)]
    else:
        value = worst(values)
        passed = {"<": value < limit, "<=": value <= limit, ">=": value >= limit}[test]
        bad = [] if passed else [value]
    if not bad:
        return None
    wanted = f"within 1% of {engineering(float(limit))}" if test == "near" else f"{test} {engineering(float(limit))}"
    return f"{figure} = {engineering(bad[0])}, must be {wanted}"


def judge(spec, record, extra=None):
    """(failure reasons, key figures) of one run; no reasons means it works."""
    if record is None:
        return ["not run"], []
    figures, problems = parse(record.get("stdout", ""))
    if extra:
        more, extra_problems = extra
        figures.update(more)
        problems += extra_problems
    reasons = []
    failed = record.get("returncode") != 0
    if failed:
        reasons.append(f"run failed ({failure_detail(record)})")
    if not figures:
        reasons.append("printed no figures")
    reasons += problems

    keys = []
    worst = None
    for figure, rating in spec.stress:
        values = figures.get(figure)
        if not isinstance(values, list):
            if figures:
                reasons.append(f"no {figure}")
            continue
        ratio = max(values) / rating
        if worst is None or ratio > worst[0]:
            worst = (ratio, figure, max(values), rating)
    if worst:
        ratio, figure, value, rating = worst
        side = "within" if measure.meets_stress_target(ratio) else "over"
        keys.append(f"stress {ratio:.3f} ({side} the design's {TARGET})")
        if ratio > 1.0:
            if rating == 1.0:
                reasons.append(f"{figure} = {value:.3f}, over 1")
            else:
                reasons.append(f"{figure} = {value:.3f} V, over its {rating} V rating")
    for figure in spec.main:
        values = figures.get(figure)
        if isinstance(values, list):
            keys.append(f"{figure} = {engineering(values[0])}")
        elif figures:
            reasons.append(f"no {figure}")
    for figure, test, limit in spec.checks:
        values = figures.get(figure)
        if not isinstance(values, list):
            if figures:
                reasons.append(f"no {figure}")
            continue
        failure = check(figure, values, test, limit)
        if failure:
            reasons.append(failure)
    # after a failed run the other reasons are its consequences
    if failed:
        return reasons[:2 if not figures else 1], []
    return reasons, keys


# ngspice names the cause of a stop after the measurements that then failed, so the cause is looked for first
CAUSE = re.compile(r"(?i)timestep too small|op failed|simulation\(s\) aborted|iteration limit|singular")


def failure_detail(record):
    lines = [line.strip() for line in record.get("log_failures") or [] if line.strip()]
    lines += [line.strip() for line in record.get("stderr", "").splitlines() if blockrun.failures(line)]
    tail = [line.strip() for line in record.get("stderr", "").splitlines() if line.strip()]
    fallback = lines[0] if lines else tail[-1] if tail else ""
    detail = next((line for line in lines if "trouble with" in line), None)
    detail = detail or next((line for line in lines if CAUSE.search(line)), fallback)
    return detail[:160] if detail else f"returned {record.get('returncode')}"


# the table

def load(deck, corner):
    path = folder(deck, corner) / "crossed.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


def cell_text(reasons, keys):
    verdict = "works" if not reasons else "fails: " + "; ".join(reasons)
    return ". ".join([verdict] + ([", ".join(keys)] if keys else []))


def render(rows, results, corners, started, cpu_minutes):
    """The reStructuredText page; results maps (row, corner) to (reasons, keys)."""
    header = ["Bench", *(f"``{corner}``" for corner in corners)]
    lines = [
        "Crossed corners",
        "===============",
        "",
        "This page is generated by ``tools/crossed.py`` (``make crossed``) from its own runs and is not",
        "edited by hand. Every figure is from the schematic, mux_pdrv's too although it is drawn: each block",
        "bench of ``benches/blocks`` runs once a corner through ``tools/blockrun.py`` on the netlists of",
        "``cells/``. A block with a long and a short bench is run by the short one, and the clock path is",
        "run whole by ``clock_tree_tb.sp`` and ``clock_duty_tb.sp``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - MOS",
        "     - Resistors, capacitors, HBT",
        "     - VDD, VCC",
        "     - Temperature",
    ]
    for corner in corners:
        setting = blockrun.CORNERS[corner]
        lines += [
            f"   * - ``{corner}``",
            f"     - {setting['mos']}",
            f"     - {setting['passive']}",
            f"     - {setting['vdd']} V, {setting['vcc']} V",
            f"     - {setting['temp']} °C",
        ]
    lines += [
        "",
        "A bench works at a corner when its run ends without an ngspice error, every line it prints as",
        "``name = value`` reads as a number (or names a device, where the bench names its worst one), and",
        "the figures it is judged by are all printed and hold:",
        "",
        "* no device beyond its rating (npn13G2 Vce 1.4 V and reverse Vbe 1.0 V, 1.5 V across any",
        "  pair of terminals of an sg13_lv MOS, 3.3 V for sg13_hv), or a stress ratio of at most 1 where",
        "  the bench prints one",
        "* no bit errors, and every divider toggle counted, where the bench counts them",
        "* the bench's own functional figures (division periods, reset hold, release edge, code",
        "  monotonicity, comparator decisions), as listed in ``tools/crossed.py``",
        "",
        "A run that fails, stops or prints nothing is a failure, and so is a bench that was not run.",
        "",
        "The stress shown is the largest device voltage over its rating among the figures the bench",
        f"prints, with the design's own target of {TARGET} beside it, which is printed and gates nothing.",
        "The other figures are the bench's main performance figures, shown for reference and not judged",
        "against a limit here, since the block benches have none of their own. The pad bench and the two",
        "clock-path benches print no stress figure, since every active device they hold has a block",
        "bench of its own that does.",
        "",
        "Run",
        "---",
        "",
        f"Schematic, run {started}, {cpu_minutes:.0f} CPU minutes in all, one ngspice thread a run.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for index, title in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + title)
    for name, cells, deck in rows:
        lines.append(f"   * - ``{deck.name}``")
        for corner in corners:
            lines.append(f"     - {cell_text(*results[(name, corner)])}")
    return "\n".join(lines) + "\n"


def write_table(rows, corners=CORNERS, path=TABLE):
    results = {}
    dates = []
    cpu = 0.0
    for name, cells, deck in rows:
        spec = SPECS.get(name)
        for corner in corners:
            record = load(deck, corner) if deck.is_file() else None
            if not deck.is_file():
                results[(name, corner)] = ([f"no bench {deck.name}"], [])
                continue
            if spec is None:
                results[(name, corner)] = (["no checks defined for this bench"], [])
                continue
            log = folder(deck, corner) / "ngspice.log"
            if record and record.get("returncode") != 0 and log.is_file():
                record["log_failures"] = blockrun.failures(log.read_text(errors="replace"))
            extra = clock_duty_figures(folder(deck, corner)) if name == "clock_duty" and record else None
            results[(name, corner)] = judge(spec, record, extra)
            if record:
                dates.append(record["started"][:10])
                cpu += record.get("cpu_s") or 0.0
    days = sorted(set(dates))
    started = " to ".join([days[0], days[-1]] if len(days) > 1 else days) or "never"
    path.write_text(render(rows, results, corners, started, cpu / 60))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=sorted(blockrun.CORNERS))
    parser.add_argument("--benches", nargs="+", help="row names to run, all by default")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already stored")
    args = parser.parse_args()

    rows = bench_list()
    if not args.table_only:
        chosen = [row for row in rows if not args.benches or row[0] in args.benches]
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(run, deck, corner)
                    for _, _, deck in chosen if deck.is_file() for corner in args.corners]
            for job in jobs:
                record = job.result()
                print(f"{record['deck']:28s} {record['corner']:18s} returned {record['returncode']}"
                      f"  ({record['cpu_s']:.0f} cpu s)", flush=True)
    write_table(rows)


if __name__ == "__main__":
    main()
