#!/usr/bin/env python3
"""Write each npn13G2's dtemp into the cells from its mean power in a typical lane power run."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minpex import measure, netlist, rawfile  # noqa: E402

MODEL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
POWER = re.compile(r"^@q\.(.+)\.qnpn13g2\[p\]$")
SYMBOL = re.compile(r"(?m)^C \{[^}]*npn13G2\.sym\} (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}")
NOTE_START = "dtemp written by tools/dtemp.py"
NOTE = (NOTE_START + " from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each "
        "npn13G2's mean power, rounded to 0.5 K, with self-heating off")


class DtempError(Exception):
    pass


def thermal_coefficients(model_text):
    """Rth at Nx = 4 in K/W and its exponent, from the kit's npn13G2 line rth = 'selft*R*(4/Nx)**E'."""
    start = model_text.lower().find(".subckt npn13g2 ")
    if start < 0:
        raise DtempError("the model file has no npn13G2 subcircuit")
    found = re.search(r"rth\s*=\s*'[^']*selft\*([\d.eE+-]+)\*\(4/Nx\)\*\*([\d.]+)'", model_text[start:])
    if not found:
        raise DtempError("no rth = 'selft*R*(4/Nx)**E' in the npn13G2 model")
    return float(found.group(1)), float(found.group(2))


def thermal_resistance(nx, coefficients):
    base, exponent = coefficients
    return base * (4 / nx) ** exponent


def mean_powers(raw_path):
    """{instance path: mean power in W} over the whole raw file, which holds the PRBS stretch only."""
    try:
        wave = rawfile.read(raw_path)
    except rawfile.RawFileError as error:
        raise DtempError(str(error)) from error
    if "time" not in wave:
        raise DtempError(f"{raw_path} holds no transient")
    time_axis = wave["time"]
    powers = {}
    for name, values in wave.items():
        found = POWER.match(name)
        if found:
            powers[found.group(1)] = measure.time_average(time_axis, values, time_axis[0], time_axis[-1])
    if not powers:
        raise DtempError(f"{raw_path} holds no npn13G2 power (@q...qnpn13g2[p])")
    return powers


def placements(deck_path):
    """{instance path of each npn13G2: (cell, device)} from the run's deck and the files it includes."""
    deck = Path(deck_path)
    if not deck.is_file():
        raise DtempError(f"no deck {deck}")
    texts, top = [deck.read_text()], []
    for line in texts[0].splitlines():
        included = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?", line)
        if included:
            path = Path(included.group(1))
            if not path.is_absolute():
                path = deck.parent / path
            texts.append(path.read_text(errors="replace"))
        elif line.lower().startswith("xlane "):
            top.append(line)
    if not top:
        raise DtempError(f"{deck} has no xlane instance")
    text = "\n".join(texts)
    owners = owner_cells(text)
    devices = netlist.flatten(text, top)
    found = {}
    for device in devices:
        if device.kind != "npn13G2":
            continue
        parent, _, name = device.name.rpartition(".")
        if parent not in owners:
            raise DtempError(f"{device.name}: no subcircuit instance above it")
        found[device.name] = (owners[parent], name)
    return found


def owner_cells(text):
    """{instance path: subcircuit} for every subcircuit instance below xlane."""
    definitions = {}
    current = None
    for line in netlist._statements(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            definitions[current] = []
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            head = [word for word in words[1:] if "=" not in word]
            definitions[current].append((words[0], head[-1]))
    owners = {"xlane": "lane"}
    pending = ["xlane"]
    while pending:
        path = pending.pop()
        for name, cell in definitions.get(owners[path], []):
            if cell in definitions:
                owners[f"{path}.{name}"] = cell
                pending.append(f"{path}.{name}")
    return owners


def cell_powers(powers, mapping):
    """{(cell, device): [power of each placement]}."""
    unmapped = sorted(set(powers) - set(mapping))
    if unmapped:
        raise DtempError(f"{len(unmapped)} npn13G2 powers belong to no device of the deck, first {unmapped[0]}")
    grouped = defaultdict(list)
    for path, (cell, device) in mapping.items():
        if path not in powers:
            raise DtempError(f"no power for {path} ({device} of {cell}) in the raw file")
        grouped[(cell, device)].append(powers[path])
    return grouped


def round_half(value):
    return float(np.floor(2 * value + 0.5) / 2)


def format_kelvin(value):
    return f"{value:g}"


def rewrite(text, cell, values):
    """The .sch text with dtemp=X in each npn13G2's format string and the dtemp note; values {device: dtemp}."""
    left = set(values)
    corners = []

    def replace(match):
        attributes = match.group(5)
        name = re.search(r"\bname=(\S+)", attributes)
        if not name:
            raise DtempError(f"{cell}: an npn13G2 without a name")
        device = "x" + name.group(1).lower()
        if device not in values:
            raise DtempError(f"{cell}: {name.group(1)} has no power in the lane run")
        left.discard(device)
        form = re.search(r'format="([^"]*)"', attributes)
        if not form or not re.search(r"\bselft=0\b", form.group(1)):
            raise DtempError(f"{cell}: {name.group(1)} lacks selft=0 in its format string")
        kept = re.sub(r"\s*\bdtemp=\S+", "", form.group(1))
        updated = attributes.replace(form.group(0), f'format="{kept} dtemp={format_kelvin(values[device])}"')
        corners.append((float(match.group(1)), float(match.group(2))))
        return match.group(0).replace("{" + attributes + "}", "{" + updated + "}")

    text = SYMBOL.sub(replace, text)
    if left:
        raise DtempError(f"{cell}: the lane run has {', '.join(sorted(left))}, which the schematic lacks")

    note = re.compile(r"(?m)^T \{" + re.escape(NOTE_START) + r"[^}]*\}")
    if note.search(text):
        return note.sub("T {" + NOTE + "}", text)
    x = min(corner[0] for corner in corners)
    y = min(corner[1] for corner in corners) - 140
    if not text.endswith("\n"):
        text += "\n"
    return text + f"T {{{NOTE}}} {x:g} {y:g} 0 0 0.2 0.2 {{}}\n"


def schematic_devices(text):
    """{device: (Nx, dtemp or None)} of the npn13G2s of a .sch text."""
    devices = {}
    for match in SYMBOL.finditer(text):
        attributes = match.group(5)
        name = re.search(r"\bname=(\S+)", attributes)
        nx = re.search(r"\bNx=(\d+)", attributes)
        if not name or not nx:
            raise DtempError(f"an npn13G2 without name or Nx: {attributes[:60]}")
        dtemp = re.search(r"\bdtemp=([\d.]+)", attributes)
        devices["x" + name.group(1).lower()] = (int(nx.group(1)), float(dtemp.group(1)) if dtemp else None)
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True, type=Path, help="lane_prbs.raw of a LANE_POWER=1 lane run")
    parser.add_argument("--deck", type=Path, help="that run's deck (default: lane_prbs.sp beside the raw file)")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of the .sch files to write")
    parser.add_argument("--model", type=Path, default=MODEL)
    args = parser.parse_args(argv)

    if not args.raw.is_file():
        raise DtempError(f"no raw file {args.raw}")
    if not args.model.is_file():
        raise DtempError(f"no model file {args.model}")
    coefficients = thermal_coefficients(args.model.read_text(errors="replace"))
    powers = mean_powers(args.raw)
    mapping = placements(args.deck or args.raw.with_name("lane_prbs.sp"))
    grouped = cell_powers(powers, mapping)

    by_cell = defaultdict(dict)
    for (cell, device), values in grouped.items():
        by_cell[cell][device] = values
    schematics = {path.stem: path for path in sorted(args.cells.glob("*.sch"))}
    missing = sorted(set(by_cell) - set(schematics))
    if missing:
        raise DtempError(f"no schematic in {args.cells} for {', '.join(missing)}")

    print(f"Rth = {coefficients[0] / 1e3:g} K/mW x (4/Nx)^{coefficients[1]:g}, from {args.model.name}")
    print(f"{'cell':14} {'device':7} {'Nx':>3} {'n':>3} {'P mW':>7} {'spread mW':>13} {'Rth K/mW':>9} "
          f"{'rise K':>7} {'old':>5} {'new':>5}")
    rewritten = {}
    for cell in sorted(by_cell):
        text = schematics[cell].read_text()
        present = schematic_devices(text)
        values = {}
        for device in sorted(by_cell[cell], key=lambda name: (len(name), name)):
            if device not in present:
                raise DtempError(f"{cell}: the lane run has {device}, which the schematic lacks")
            nx, old = present[device]
            samples = np.array(by_cell[cell][device])
            rth = thermal_resistance(nx, coefficients)
            rise = rth * samples.mean()
            values[device] = round_half(rise)
            spread = f"{samples.min() * 1e3:.3f}-{samples.max() * 1e3:.3f}"
            old_text = "none" if old is None else format_kelvin(old)
            print(f"{cell:14} {device[1:].upper():7} {nx:3d} {len(samples):3d} {samples.mean() * 1e3:7.3f} "
                  f"{spread:>13} {rth / 1e3:9.2f} {rise:7.2f} {old_text:>5} {format_kelvin(values[device]):>5}")
        rewritten[cell] = rewrite(text, cell, values)

    # every cell is checked before the first is written
    for cell, text in rewritten.items():
        schematics[cell].write_text(text)

    for cell, path in schematics.items():
        if cell not in by_cell and SYMBOL.search(path.read_text()):
            print(f"{cell}: not in the lane, its dtemp values are kept")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DtempError, FileNotFoundError, ValueError, KeyError) as error:
        sys.exit(f"dtemp: {error}")
