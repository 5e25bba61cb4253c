#!/usr/bin/env python3
"""Run one block testbench at one corner, in a folder of its own under build/blocks."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

# same three corners as signoff/lane.limits.toml, plus the crossings used for corner closure
CORNERS = {
    "typical": dict(mos="tt", passive="typ", dio="tt", vdd=1.2, vcc=2.5, temp=27),
    "slow": dict(mos="ss", passive="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=100),
    "fast": dict(mos="ff", passive="bcs", dio="ff", vdd=1.26, vcc=2.625, temp=0),
    "slow_cold": dict(mos="ss", passive="wcs", dio="ss", vdd=1.14, vcc=2.375, temp=0),
    "fast_hot_low": dict(mos="ff", passive="bcs", dio="ff", vdd=1.14, vcc=2.375, temp=100),
    "slow_fastpassive": dict(mos="ss", passive="bcs", dio="ss", vdd=1.14, vcc=2.375, temp=100),
    "fast_slowpassive": dict(mos="ff", passive="wcs", dio="ff", vdd=1.26, vcc=2.625, temp=0),
}


def corner_text(name):
    corner = CORNERS[name]
    hbt = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}[corner["passive"]]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerRES.lib res_{corner['passive']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['passive']}",
        f".lib {MODELS}/cornerDIO.lib dio_{corner['dio']}",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vcc={corner['vcc']}",
    ]
    return "\n".join(lines) + "\n"


# ngspice goes on to the next method after a failed gmin or source stepping, so such a line counts
# only when no later method completes
FINAL = re.compile(r"(?i)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|iteration limit reached")
STEPPING = re.compile(r"(?i)(gmin|source) step(ping)? failed")
RECOVERED = re.compile(r"(?i)stepping completed|op finished successfully")


def failures(text):
    bad = []
    pending = None
    for line in text.splitlines():
        if STEPPING.search(line):
            pending = pending or line
        elif RECOVERED.search(line):
            pending = None
        elif FINAL.search(line) or "failed" in line.lower():
            bad.append(line)
    if pending:
        bad.append(pending)
    return bad


def parameter(text):
    name, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name.strip(), re.I) or not value.strip():
        raise argparse.ArgumentTypeError(f"not NAME=VALUE: {text!r}")
    return f".param {name.strip()}={value.strip()}"


def spiceinit():
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="benches/blocks/NAME.sp")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--tag", default="", help="extra folder name, for runs side by side")
    parser.add_argument("--param", action="append", type=parameter, default=[], metavar="NAME=VALUE",
                        help="a .param for the deck, after the corner's own")
    args = parser.parse_args()

    deck = (ROOT / args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"blockrun: no deck {args.deck}")
    folder = ROOT / "build/blocks" / (deck.stem + (f"_{args.tag}" if args.tag else "")) / args.corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.spice").write_text(corner_text(args.corner) + "".join(line + "\n" for line in args.param))
    (folder / "cells").symlink_to(ROOT / "build/xschem")
    (folder / "models").symlink_to(ROOT / "models")
    (folder / "spice").symlink_to(ROOT / "spice")
    shutil.copy(deck, folder / deck.name)

    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    bad = failures(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith(("*", " ")):
            print(line)
    if done.returncode or bad:
        print("\n".join(bad[:10]), file=sys.stderr)
        sys.exit(f"blockrun: {deck.name} failed at {args.corner}, see {folder}/ngspice.log")


if __name__ == "__main__":
    main()
