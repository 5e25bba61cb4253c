#!/usr/bin/env python3
"""Bench drive: the drawn ffe_drv, extracted, between the predrivers' levels and the pads, at one corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import bench, driver_deck, measure, netlist, rawfile  # noqa: E402
from minpex.bench import BenchError, nodeset_lines, settled_nodes  # noqa: E402

# predriver high level below VCC and single-ended swing, from the mux_pdrv bench at slow_cold, behind its
# 128 ohm load and about 50 um of wire, as in benches/blocks/ffe_drv_tb.sp
PD_DROP = 0.76
PD_SWING = 0.3
PD_LOAD = 128
PD_WIRE = "5f"
NEIGHBOURS = ("bias", "pad_esd")


def extracted_driver(cells):
    """The netlist's ffe_drv, which must be the flat extraction: a schematic holds its units as instances."""
    text = cells.read_text(errors="replace")
    found = re.search(r"(?ims)^\.subckt\s+ffe_drv\s.*?^\.ends", text)
    if not found:
        raise BenchError(f"{cells} holds no ffe_drv")
    if re.search(r"(?im)^x\S*\s.*\bffe_unit\s*$", found[0]):
        raise BenchError(f"{cells} holds the schematic of ffe_drv, not its extracted layout")
    return found[0]


def neighbour_files():
    files = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in NEIGHBOURS]
    if missing := [str(path) for path in files if not path.is_file()]:
        raise BenchError(f"no netlist {', '.join(missing)}; run make netlists")
    return files


def tap_sources(name, offset, bits):
    """One tap at the predriver's levels and edges, through its load."""
    shifted = [bits[min(max(n + offset, 0), len(bits) - 1)] for n in range(len(bits))]
    high, low, mid = "vcc-pd_drop", "vcc-pd_drop-pd_swing", "vcc-pd_drop-pd_swing/2"
    lines = []
    for side, polarity in (("p", 1), ("n", 0)):
        values = [bit if polarity else 1 - bit for bit in shifted]
        lines.append(f"v{name}_{side} s{name}_{side} 0 pwl({driver_deck.levels_pwl(values, driver_deck.START, high, low, mid, driver_deck.UI)})")
        lines.append(f"r{name}_{side} s{name}_{side} {name}_{side} {PD_LOAD}")
    return lines


def static_sources(name):
    """One tap steered from balanced (ctl = 0) to a static one (ctl = 1)."""
    lines = []
    for side, sign in (("p", "+"), ("n", "-")):
        lines.append(f"b{name}_{side} s{name}_{side} 0 v={{vcc-pd_drop-pd_swing/2}}{sign}{{pd_swing/2}}*v(ctl)")
        lines.append(f"r{name}_{side} s{name}_{side} {name}_{side} {PD_LOAD}")
    return lines


def deck(header, cells, codes, analysis, static=False, swing=bench.SWING_RESET):
    bits = driver_deck.PATTERN
    lines = [
        "drive bench: extracted ffe_drv between predriver levels and the pads",
        f".include {header}",
        f".include {cells}",
        *(f".include {path}" for path in neighbour_files()),
        f".param pd_drop={PD_DROP} pd_swing={PD_SWING}",
        "",
        "vvcc vcc 0 {vcc}",
        "vvcc_drv vcc vcc_drv 0",
        "vvdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "vpd pd 0 0",
        "xbias iref pd nb_clk nb nb_mux nb_rt nb_ser vcc vdd 0 bias",
        "",
    ]
    for name, offset in driver_deck.TAPS.items():
        lines += static_sources(name) if static else tap_sources(name, offset, bits)
        lines += [f"cw{name}{side} {name}_{side} 0 {PD_WIRE}" for side in "pn"]
    lines += [*driver_deck.driver_lines(codes, swing), *analysis, ".end"]
    return "\n".join(lines) + "\n"


def transient(folder, header, cells, name, codes, devices, swing=bench.SWING_RESET):
    """The figures' waveforms on the 1 ps grid and the stress of every watched device from the first bit on."""
    text = deck(header, cells, codes, driver_deck.transient(name, netlist.stress_nodes(devices)), swing=swing)
    outputs = [f"{name}.raw", f"{name}_linear.raw"]
    try:
        raw, linear = driver_deck.run(folder, name, text, outputs)
    except BenchError:
        if "timestep too small" not in (folder / f"{name}.log").read_text().lower():
            raise
        print(f"# {name}.sp: the transient stopped, run again under the gear method")
        raw, linear = driver_deck.run(folder, name, bench.under_gear(text), outputs)
    found = driver_deck.window_stress(rawfile.read(raw), devices, driver_deck.START)
    raw.unlink()
    return rawfile.read(linear), found


def figures(folder, header, cells):
    extracted_driver(cells)
    text = "\n".join(path.read_text() for path in [cells, *neighbour_files()])
    devices = [device for device in netlist.flatten(text, deck(header, cells, (0, 0), [])) if device.kind != "other"]
    found, stress, ranges = {}, {}, {}

    wave, stress["ffe_off"] = transient(folder, header, cells, "ffe_off", (0, 0), devices)
    time, diff = wave["time"], wave["v(txp)"] - wave["v(txn)"]
    found["swing_mvppd"], found["driver_current_ma"] = driver_deck.swing_figures(wave)
    runs = measure.long_runs(time, diff, driver_deck.UI, driver_deck.LONG_RUN)
    found["swing_settled_mvppd"] = 1000 * (np.mean([last for _, last in runs if last > 0])
                                           - np.mean([last for _, last in runs if last < 0]))
    found["deemph_min_db"] = measure.deemphasis_db(time, diff, driver_deck.UI, driver_deck.LONG_RUN)
    ranges["ffe_off"] = driver_deck.vce_extremes(wave)

    wave, stress["post14"] = transient(folder, header, cells, "post14", (0, 14), devices)
    found["deemph_max_db"] = measure.deemphasis_db(wave["time"], wave["v(txp)"] - wave["v(txn)"], driver_deck.UI,
                                                   driver_deck.LONG_RUN)
    ranges["post14"] = driver_deck.vce_extremes(wave)

    wave, stress["post14_swing3"] = transient(folder, header, cells, "post14_swing3", (0, 14), devices, swing=3)
    ranges["post14_swing3"] = driver_deck.vce_extremes(wave)

    # return loss at a static one, reached by a DC sweep from balanced inputs as in the driver bench
    settled, = driver_deck.run(folder, "settle", deck(header, cells, (0, 0), driver_deck.settle("settle.raw"), static=True),
                          ["settle.raw"])
    text = deck(header, cells, (0, 0), driver_deck.impedance("return_loss.raw", nodeset_lines(settled_nodes(settled))),
                static=True)
    sweep = rawfile.read(driver_deck.run(folder, "return_loss", text, ["return_loss.raw"])[0])
    found["return_loss_db"] = measure.return_loss_db(sweep["frequency"], sweep["v(txp)"] - sweep["v(txn)"], 10e6, 5e9)

    # pre carries no unit in these runs, so its pair's figures are left out
    for pair in ("main", "post"):
        active = ranges if pair == "main" else ["post14", "post14_swing3"]
        found[f"vce_min_{pair}"] = min(ranges[run][pair][0] for run in active)
        found[f"vce_max_{pair}"] = max(ranges[run][pair][1] for run in ranges)
    worst = max(stress, key=lambda run: stress[run].ratio)
    found["stress_ratio"] = stress[worst].ratio
    return found, worst, stress[worst]


def main():
    try:
        paths = {key: os.environ.get(key, "") for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        if unset := [key for key, value in paths.items() if not value]:
            raise BenchError(f"{', '.join(unset)} not set")
        header, cells = (Path(paths[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        for path in (header, cells):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        folder = Path(paths["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        driver_deck.spiceinit(folder)
        found, run_name, worst = figures(folder, header, cells)
    except (BenchError, ValueError, FileNotFoundError) as error:
        sys.exit(f"drive bench at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    print(f"# worst stress: {worst.device} {worst.pair} {worst.volts:.3f} V at {worst.time * 1e9:.3f} ns in {run_name}")


if __name__ == "__main__":
    main()
