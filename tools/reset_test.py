#!/usr/bin/env python3
"""Reset test of lane_ctrl in Icarus: output bits left unknown after reset, and output bits examined."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/logic/reset_tb.sv"
TOP = ROOT / "rtl/lane_ctrl.sv"
PORT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(unknown_bits|output_bits) = (\d+)$", re.MULTILINE)
SAMPLED = re.compile(r"^\s*assign\s+outputs\s*=\s*\{([^}]*)\}\s*;", re.MULTILINE)


class ResetTestError(Exception):
    pass


def output_width(text):
    """Bits of every output port declared in the top module's text."""
    ports = PORT.findall(text)
    if not ports:
        raise ResetTestError("no output ports found in the top module")
    return sum(abs(int(high) - int(low)) + 1 if high else 1 for high, low, _ in ports)


def check_sampled(top_text, bench_text):
    """The bench's sampled vector must name every output port of the top module once, and nothing else."""
    ports = [name for _, _, name in PORT.findall(top_text)]
    if not ports:
        raise ResetTestError("no output ports found in the top module")
    found = SAMPLED.findall(bench_text)
    if len(found) != 1:
        raise ResetTestError(f"the bench needs exactly one 'assign outputs = {{...}};', found {len(found)}")
    sampled = [name.strip() for name in found[0].split(",")]
    missing = [name for name in ports if name not in sampled]
    repeated = sorted({name for name in sampled if sampled.count(name) > 1})
    foreign = [name for name in sampled if name not in ports]
    problems = []
    if missing:
        problems.append(f"not sampled: {', '.join(missing)}")
    if repeated:
        problems.append(f"sampled twice: {', '.join(repeated)}")
    if foreign:
        problems.append(f"not an output of the top module: {', '.join(foreign)}")
    if problems:
        raise ResetTestError("the bench's outputs vector is wrong, " + "; ".join(problems))


def figures(log):
    """unknown_bits and output_bits from the bench's log; each must appear exactly once."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise ResetTestError(f"{name} printed twice")
        found[name] = int(value)
    missing = {"unknown_bits", "output_bits"} - found.keys()
    if missing:
        raise ResetTestError(f"the bench printed no {', '.join(sorted(missing))}")
    return found


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if TOP not in sources:
        raise ResetTestError(f"{TOP} is missing")
    check_sampled(TOP.read_text(), BENCH.read_text())
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *map(str, sources), str(BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed with exit code {simulated.returncode}:\n{simulated.stdout}{simulated.stderr}")
    result = figures(simulated.stdout)
    declared = output_width(TOP.read_text())
    if result["output_bits"] != declared:
        raise ResetTestError(f"the bench examined {result['output_bits']} output bits, lane_ctrl declares {declared}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build/logic/reset", help="folder for the image and log")
    args = parser.parse_args()
    try:
        result = run(args.work)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_bits = {result['unknown_bits']}")
    print(f"output_bits = {result['output_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
