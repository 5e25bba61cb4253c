#!/usr/bin/env python3
"""The driver bench and the lane at typical on each of the driver's netlists, side by side (make compare-extraction)."""

import argparse
import math
import re
import sys
from pathlib import Path

ROWS = [
    ("driver", "deck_mos", "MOS devices, driver deck"),
    ("driver", "deck_npn13g2", "npn13G2 devices, driver deck"),
    ("driver", "deck_capacitors", "capacitors, driver deck"),
    ("driver", "equations", "circuit equations, driver deck"),
    ("driver", "swing_mvppd", "swing at FFE off, swing code 1 (mVppd)"),
    ("driver", "deemph_min_db", "de-emphasis at FFE off (dB)"),
    ("driver", "deemph_max_db", "de-emphasis at post 14 (dB)"),
    ("driver", "return_loss_db", "return loss, 10 MHz to 5 GHz (dB)"),
    ("driver", "ffe_off_time_points", "time points, ffe_off deck"),
    ("driver", "ffe_off_rejected_points", "rejected points, ffe_off deck"),
    ("driver", "ffe_off_iterations", "iterations, ffe_off deck"),
    ("driver", "cpu_s", "CPU seconds of the driver bench's ngspice runs"),
    ("lane", "deck_mos", "MOS devices, lane deck"),
    ("lane", "deck_npn13g2", "npn13G2 devices, lane deck"),
    ("lane", "deck_capacitors", "capacitors, lane deck"),
    ("lane", "equations", "circuit equations, lane deck"),
    ("lane", "bit_errors", "PRBS7 bit errors"),
    ("lane", "eye_height_mv", "far-end eye height (mV)"),
    ("lane", "eye_width_ui", "far-end eye width (UI)"),
    ("lane", "model_error_pct", "model against transistors (%)"),
    ("lane", "time_points", "time points, lane transient"),
    ("lane", "rejected_points", "rejected points, lane transient"),
    ("lane", "iterations", "iterations, lane transient"),
    ("lane", "cpu_s_per_bit", "CPU seconds a UI, lane transient"),
]


class CompareError(Exception):
    pass


def figures(log):
    """Every `name = number` line of a bench's output."""
    if not log.is_file():
        raise CompareError(f"no bench output {log}")
    found = {}
    for name, text in re.findall(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$", log.read_text()):
        try:
            found[name] = float(text)
        except ValueError:
            continue
    return found


def table(folder, names, corner="typical"):
    columns = {}
    for name in names:
        for bench in ("driver", "lane"):
            columns[(name, bench)] = figures(folder / f"{name}-{bench}" / "spec" / bench / corner / "command.log")
    lines = ["| Figure | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    for bench, key, label in ROWS:
        cells = []
        for name in names:
            value = columns[(name, bench)].get(key)
            if value is None or not math.isfinite(value):
                raise CompareError(f"the {bench} bench on the {name} netlist printed no {key}")
            cells.append(f"{value:.0f}" if value.is_integer() else f"{value:.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/compare_extraction.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    try:
        print(table(args.folder, args.names))
    except CompareError as error:
        sys.exit(f"compare-extraction: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
