#!/usr/bin/env python3
"""Driver bench for sign-off: three mux_pdrv taps into ffe_drv, both pads, at one corner."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import bench, clock_path, measure, netlist, rawfile  # noqa: E402
from minpex.bench import BenchError, nodeset_lines, settled_nodes  # noqa: E402
from minpex.driver_deck import (IDLE_RUN, IDLE_SETTLE, IDLE_START, IDLE_STOP, LONG_RUN, PAIRS, PATTERN,  # noqa: E402
                                PD_EDGE, START, TAPS, UI, driver_lines, impedance, levels_pwl, run, run_bits, settle,
                                spiceinit, swing_figures, transient, vce_extremes, window, window_stress)

# decks

def tap_sources(name, offset, bits):
    """Half-rate a (even bits) and b (odd bits) for one mux, at the data level, 200 ohm each."""
    shifted = [bits[min(max(n + offset, 0), len(bits) - 1)] for n in range(len(bits))]
    streams = {"a": shifted[0::2], "b": shifted[1::2]}
    lines = []
    for stream, bit_list in streams.items():
        # a changes in the middle of the b half-period before it, b in the middle of the a half-period
        start = START + (-0.5 if stream == "a" else 0.5) * UI
        for side, polarity in (("p", 1), ("n", 0)):
            values = [bit if polarity else 1 - bit for bit in bit_list]
            node = f"{name}_{stream}{side}"
            lines.append(f"v{node} s{node} 0 pwl({levels_pwl(values, start, 'vcc', 'vcc-0.3', 'vcc-0.15', 2 * UI)})")
            lines.append(f"r{node} s{node} {node} 200")
    return lines


def static_sources(name):
    """Every data input of one mux steered from balanced (ctl = 0) to a static one (ctl = 1)."""
    lines = []
    for stream in "ab":
        for side, sign in (("p", "+"), ("n", "-")):
            node = f"{name}_{stream}{side}"
            lines.append(f"b{node} s{node} 0 v={{vcc}}-0.15{sign}0.15*v(ctl)")
            lines.append(f"r{node} s{node} {node} 200")
    return lines


def pd_source(idle):
    """pd through 1 kohm: held low, or high from IDLE_START to IDLE_STOP with PD_EDGE edges."""
    if idle:
        points = [(0.0, "0"), (IDLE_START, "0"), (IDLE_START + PD_EDGE, "{vdd}"), (IDLE_STOP, "{vdd}"),
                  (IDLE_STOP + PD_EDGE, "0")]
        source = "vpd pds 0 pwl(" + " ".join(f"{t * 1e12:.0f}p {v}" for t, v in points) + ")"
    else:
        source = "vpd pds 0 0"
    return [source, "rpd pds pd 1k"]


def deck(header, cells, codes, analysis, clock=None, static=False, idle=False, swing=bench.SWING_RESET):
    """One bench deck with `codes` (pre units, post units), the swing code and the given analysis lines. The final
    muxes take the corner's clock (measure.Clock) unless the deck is static."""
    bits = run_bits(idle)
    stop = START + len(bits) * UI
    lines = [
        "driver bench: three taps, ffe_drv, pads",
        f".include {header}",
        f".include {cells}",
        "",
        "vvcc vcc 0 {vcc}",
        "vvcc_drv vcc vcc_drv 0",
        "vvdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        *pd_source(idle),
        "xbias iref pd nb_clk nb nb_mux nb_rt nb_ser vcc vdd 0 bias",
        "",
    ]
    if static:
        lines += ["vckp sckp 0 {vcc-1.03}", "vckn sckn 0 {vcc-1.03}", "rckp sckp ckp 100", "rckn sckn ckn 100"]
    elif clock is None:
        raise BenchError("a running deck needs the corner's clock")
    else:
        lines += bench.clock_lines(clock, START, stop)
    for name, offset in TAPS.items():
        lines += static_sources(name) if static else tap_sources(name, offset, bits)
        lines.append(f"x{name} {name}_ap {name}_an {name}_bp {name}_bn ckp ckn {name}_p {name}_n nb_mux vcc 0 mux_pdrv")
        # wires of about 50 um from the predriver to the driver, as in the lane
        lines += [f"cw{name}{side} {name}_{side} 0 5f" for side in "pn"]
    lines += [*driver_lines(codes, swing), *analysis, ".end"]
    return "\n".join(lines) + "\n"


# running


def watched_devices(cells, text):
    """Every kit device below the deck's instances that the stress check rates."""
    found = netlist.flatten(cells.read_text(), text)
    return [device for device in found if device.kind != "other"]


def transient_run(folder, header, cells, clock, name, codes, devices, idle=False, swing=bench.SWING_RESET):
    """Figures' waveforms of one transient on the 1 ps grid, the stress of every watched device,
    and for a run through idle the stress from the rise of pd on."""
    text = deck(header, cells, codes, transient(name, netlist.stress_nodes(devices), idle), clock, idle=idle,
                swing=swing)
    # a deck whose transient stops on a too small step is run once more under Gear's method
    try:
        raw, linear = run(folder, name, text, [f"{name}.raw", f"{name}_linear.raw"])
    except BenchError:
        if "timestep too small" not in (folder / f"{name}.log").read_text().lower():
            raise
        print(f"# {name}.sp: the transient stopped, run again under the gear method")
        raw, linear = run(folder, name, bench.under_gear(text), [f"{name}.raw", f"{name}_linear.raw"])
    wave = rawfile.read(raw)

    # Stress counts from START. Before it every input leaves its balanced start at the same instant,
    # which the lane never does, and that step alone lifts the predriver's Vce past its rating.
    found = window_stress(wave, devices, START)
    idle_found = window_stress(wave, devices, IDLE_START) if idle else None
    raw.unlink()
    return rawfile.read(linear), found, idle_found


def bench_figures(folder, header, cells, clock):
    figures = {}
    ranges = {}
    overstress = {}
    text = deck(header, cells, (0, 0), [], clock)
    devices = watched_devices(cells, text)
    counted = netlist.element_counts(cells.read_text(), [line for line in text.splitlines()[1:] if line.strip()])
    figures.update({f"deck_{name}": value for name, value in counted.items()})

    wave, overstress["ffe_off"], _ = transient_run(folder, header, cells, clock, "ffe_off", (0, 0), devices)
    time, diff = wave["time"], wave["v(txp)"] - wave["v(txn)"]
    figures["swing_mvppd"], figures["driver_current_ma"] = swing_figures(wave)
    runs = measure.long_runs(time, diff, UI, LONG_RUN)
    figures["swing_settled_mvppd"] = 1000 * (np.mean([last for _, last in runs if last > 0])
                                             - np.mean([last for _, last in runs if last < 0]))
    figures["deemph_min_db"] = measure.deemphasis_db(time, diff, UI, LONG_RUN)
    ranges["off"] = vce_extremes(wave)

    wave, overstress["post14"], _ = transient_run(folder, header, cells, clock, "post14", (0, 14), devices)
    figures["deemph_max_db"] = measure.deemphasis_db(wave["time"], wave["v(txp)"] - wave["v(txn)"], UI, LONG_RUN)
    ranges["post14"] = vce_extremes(wave)

    # every swing code at FFE off, and the largest with the largest de-emphasis for its stress
    vcc = bench.corner_volts(header)["vcc"]
    for code in range(4):
        if code == bench.SWING_RESET:
            swing, current = figures["swing_mvppd"], figures["driver_current_ma"]
        else:
            name = f"ffe_off_swing{code}"
            wave, overstress[name], _ = transient_run(folder, header, cells, clock, name, (0, 0), devices, swing=code)
            ranges[name] = vce_extremes(wave)
            swing, current = swing_figures(wave)
        figures[f"swing{code}_mvppd"] = swing
        figures[f"swing{code}_driver_current_ma"] = current
        figures[f"swing{code}_driver_pj_bit"] = current * 1e-3 * vcc * UI * 1e12
    name = "post14_swing3"
    wave, overstress[name], _ = transient_run(folder, header, cells, clock, name, (0, 14), devices, swing=3)
    ranges[name] = vce_extremes(wave)

    # every pre unit steered, for the pre pair's stress figures, then idle and the wake
    wave, overstress[IDLE_RUN], idle_stress = transient_run(folder, header, cells, clock, IDLE_RUN, (7, 7),
                                                            devices, idle=True)
    ranges[IDLE_RUN] = vce_extremes(window(wave, 0.0, IDLE_START))
    idle_current = measure.time_average(wave["time"], wave["i(vvcc_drv)"], IDLE_START + IDLE_SETTLE, IDLE_STOP)

    # The operating point for the impedance is the driver sending a static one. A direct solution of
    # that state fails in the HBT self-heating, so a DC sweep carries it there from balanced inputs
    # and its last point seeds the solution.
    settled, = run(folder, "settle", deck(header, cells, (0, 0), settle("settle.raw"), static=True), ["settle.raw"])
    text = deck(header, cells, (0, 0), impedance("return_loss.raw", nodeset_lines(settled_nodes(settled))), static=True)
    sweep = rawfile.read(run(folder, "return_loss", text, ["return_loss.raw"])[0])
    figures["return_loss_db"] = measure.return_loss_db(sweep["frequency"], sweep["v(txp)"] - sweep["v(txn)"], 10e6, 5e9)

    # a pair with no unit steered to it has a floating emitter, so its minimum Vce says nothing
    active = {"main": ranges, "pre": ["pre7_post7"], "post": ["post14", "post14_swing3", "pre7_post7"]}
    for pair in PAIRS:
        figures[f"vce_min_{pair}"] = min(ranges[run_name][pair][0] for run_name in active[pair])
        figures[f"vce_max_{pair}"] = max(ranges[run_name][pair][1] for run_name in ranges)
        figures[f"vbe_reverse_max_{pair}"] = max(ranges[run_name][pair][2] for run_name in ranges)

    # every device of the deck over the three transients, both pd edges included
    worst = max(overstress, key=lambda name: overstress[name].ratio)
    figures["stress_ratio"] = overstress[worst].ratio
    figures["idle_stress_ratio"] = idle_stress.ratio
    figures["idle_driver_current_ma"] = 1000 * idle_current
    figures.update(bench.clock_figures(clock))
    # ngspice's own counts of each transient, from its log
    statistics = {name: bench.ngspice_statistics((folder / f"{name}.log").read_text()) for name in overstress}
    figures["equations"] = max(counts["equations"] for counts in statistics.values())
    for name, counts in statistics.items():
        figures.update({f"{name}_{key}": value for key, value in counts.items() if key != "equations"})
    return figures, (worst, overstress[worst]), idle_stress


def main():
    try:
        paths = {key: os.environ.get(key, "") for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        for key, value in paths.items():
            if not value:
                raise BenchError(f"{key} is not set")
        header, cells = (Path(paths[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        for path in (header, cells):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        folder = Path(paths["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)

        # the final muxes' clock at this corner, from the clock path at its centring code
        code = bench.centring_code(os.environ.get("SIGNOFF_CORNER", "unknown"))
        clock, _ = clock_path.final_mux_clock(folder, header, cells, bench.corner_volts(header), code)
        figures, (run_name, worst), idle_worst = bench_figures(folder, header, cells, clock)
    except (BenchError, ValueError, FileNotFoundError) as error:
        sys.exit(f"driver bench at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    idle_window = f"pd high from {IDLE_START * 1e9:.2f} to {IDLE_STOP * 1e9:.2f} ns"
    where = f"{run_name}, {idle_window}" if run_name == IDLE_RUN else run_name
    print(f"# worst stress: {worst.device} {worst.pair} {worst.volts:.3f} V at {worst.time * 1e9:.3f} ns in {where}")
    print(f"# worst stress from the rise of pd: {idle_worst.device} {idle_worst.pair} {idle_worst.volts:.3f} V "
          f"at {idle_worst.time * 1e9:.3f} ns in {IDLE_RUN}, {idle_window}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(measure.stress_target_line(worst.ratio))
    print(bench.clock_comment(clock, code))


if __name__ == "__main__":
    main()
