#!/usr/bin/env python3
"""Driver bench for sign-off: three mux_pdrv taps into ffe_drv, both pads, at one corner."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

UI = 100e-12
EDGE = 20e-12
START = 500e-12
KIT = "ihp-sg13g2"

# tap offsets in UI: pre is one bit ahead of main, post one behind
TAPS = {"pre": 1, "main": 0, "post": -1}

# FFE-off swing comes from the 1100 and 1010 sections, de-emphasis from the long runs after them
PATTERN = [0] * 4 + [1, 1, 0, 0] * 6 + [1, 0] * 8 + ([1] * 8 + [0] * 8) * 2 + [1, 0, 1, 0]
SWING_BITS = (4, 44)
LONG_RUN = 6

# output pairs of ffe_drv: collector pairs, base pairs and emitter node (net names inside the cell)
PAIRS = {
    "main": (("txn", "main_p"), ("txp", "main_n"), "xdrv.em"),
    "pre": (("txp", "pre_p"), ("txn", "pre_n"), "xdrv.ep"),
    "post": (("txp", "post_p"), ("txn", "post_n"), "xdrv.eo"),
}


class BenchError(Exception):
    pass


# waveform measurements

def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise BenchError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")
    return time, values


def crossings(time, values):
    """Times where the waveform changes sign, by linear interpolation."""
    time, values = _check_waveform(time, values)
    sign = np.signbit(values)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def long_runs(time, values, ui=UI, shortest=LONG_RUN):
    """(first-bit level, last-bit level) of every run of at least `shortest` bits between two crossings.

    Levels are read at bit centres, half a UI after the crossing that starts the run and half a UI
    before the crossing that ends it.
    """
    time, values = _check_waveform(time, values)
    edges = crossings(time, values)
    runs = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if round((stop - start) / ui) >= shortest:
            runs.append((np.interp(start + ui / 2, time, values), np.interp(stop - ui / 2, time, values)))
    if not runs:
        raise BenchError(f"no run of {shortest} bits or more in the waveform")
    return runs


def deemphasis_db(time, values, ui=UI, shortest=LONG_RUN):
    """Mean ratio of transition to long-run amplitude, in dB, over every long run of either sign."""
    ratios = []
    for first, last in long_runs(time, values, ui, shortest):
        if first * last <= 0:
            raise BenchError("a long run changes sign before its end")
        ratios.append(20 * np.log10(first / last))
    return float(np.mean(ratios))


def peak_to_peak(time, values, start, stop):
    time, values = _check_waveform(time, values)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise BenchError("the swing window holds no samples")
    return float(values[window].max() - values[window].min())


def return_loss_db(frequency, impedance, low=10e6, high=5e9, reference=100.0):
    """Worst return loss in dB of a differential impedance against `reference`, over [low, high]."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise BenchError("impedance sweep is empty or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise BenchError("impedance sweep holds a value that is not a number")
    if frequency.min() > low * 1.001 or frequency.max() < high * 0.999:
        raise BenchError("impedance sweep does not cover the band")
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    reflection = np.abs((impedance[band] - reference) / (impedance[band] + reference))
    with np.errstate(divide="ignore"):
        return float(np.min(-20 * np.log10(reflection)))


def read_last_point(path):
    """Node voltages at the last point of an ascii raw file, skipping the simulators' own device nodes."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"no sweep in {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        last = [float(value) for value in values[-count:]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not a complete ascii raw file") from None
    if len(last) != count or not all(np.isfinite(last)):
        raise BenchError(f"{path} is not a complete ascii raw file")
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name and not name.startswith("v(n.") and name != "v(v-sweep)"}


def nodeset_lines(voltages):
    pairs = [f"v({node})={value:.6g}" for node, value in voltages.items()]
    return [".nodeset " + " ".join(pairs[:6])] + ["+ " + " ".join(pairs[k:k + 6]) for k in range(6, len(pairs), 6)]


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"no waveform in {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path} holds a value that is not a number: {error}") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(names):
        raise BenchError(f"{path} has no complete table")
    return {name: table[:, column] for column, name in enumerate(names)}


# decks

def _levels(bits, start, high, low, mid, period):
    """PWL points from a balanced start (mid), first bit by 60 ps, changes at start + k*period."""
    level = lambda bit: high if bit else low
    points = [(0.0, mid), (40e-12, mid), (60e-12, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = start + k * period
            points += [(t - EDGE / 2, level(bits[k - 1])), (t + EDGE / 2, level(bits[k]))]
    return " ".join(f"{t * 1e12:.0f}p {{{v}}}" for t, v in points)


def _clock(stop, invert):
    high, low = "vcc-0.88", "vcc-1.18"
    first, second = (low, high) if invert else (high, low)
    points = [(0.0, "vcc-1.03"), (40e-12, "vcc-1.03"), (60e-12, second)]
    t = START
    while t < stop:
        points += [(t - EDGE / 2, second), (t + EDGE / 2, first), (t + UI - EDGE / 2, first), (t + UI + EDGE / 2, second)]
        t += 2 * UI
    return " ".join(f"{t * 1e12:.0f}p {{{v}}}" for t, v in points)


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
            lines.append(f"v{node} s{node} 0 pwl({_levels(values, start, 'vcc', 'vcc-0.3', 'vcc-0.15', 2 * UI)})")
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


def deck(header, netlist, codes, analysis, static=False):
    """One bench deck with `codes` (pre units, post units) and the given analysis lines."""
    stop = START + len(PATTERN) * UI
    lines = [
        "driver bench: three taps, ffe_drv, pads",
        f".include {header}",
        f".include {netlist}",
        "",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "xbias iref 0 nb_clk nb vcc vdd 0 bias",
        "",
    ]
    if static:
        lines += ["vckp sckp 0 {vcc-1.03}", "vckn sckn 0 {vcc-1.03}"]
    else:
        lines += [f"vckp sckp 0 pwl({_clock(stop, False)})", f"vckn sckn 0 pwl({_clock(stop, True)})"]
    lines += ["rckp sckp ckp 100", "rckn sckn ckn 100"]
    for name, offset in TAPS.items():
        lines += static_sources(name) if static else tap_sources(name, offset, PATTERN)
        lines.append(f"x{name} {name}_ap {name}_an {name}_bp {name}_bn ckp ckn {name}_p {name}_n nb vcc 0 mux_pdrv")
    pre_units, post_units = codes
    codes = ["vdd" if unit < pre_units else "0" for unit in range(7)]
    codes += ["vdd" if unit < post_units else "0" for unit in range(15)]
    lines += [
        "",
        "xdrv pre_p pre_n main_p main_n post_p post_n txp txn",
        "+ " + " ".join(codes),
        "+ nb vcc vdd 0 ffe_drv",
        "xpadp txp vcc 0 pad_esd",
        "xpadn txn vcc 0 pad_esd",
        *analysis,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient(data_file):
    nodes = ["txp", "txn"] + [f"{tap}_{side}" for tap in TAPS for side in "pn"] + [pair[2] for pair in PAIRS.values()]
    stop = START + len(PATTERN) * UI
    return [
        "rline txp txn 100",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop * 1e9:.2f}n",
        "linearize " + " ".join(f"v({node})" for node in nodes),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(f"v({node})" for node in nodes),
        ".endc",
    ]


def settle(raw_file):
    return [
        "vctl ctl 0 0",
        ".control",
        "set num_threads=1",
        "dc vctl 0 1 0.05",
        "set filetype=ascii",
        f"write {raw_file}",
        ".endc",
    ]


def impedance(data_file, nodeset):
    # unit differential current into txp and out of txn; no line termination, so v(txp) - v(txn) is Zdiff
    return [
        "vctl ctl 0 1",
        "iac txn txp dc 0 ac 1",
        *nodeset,
        ".control",
        "set num_threads=1",
        "ac dec 40 10meg 5g",
        "let zr = real(v(txp) - v(txn))",
        "let zi = imag(v(txp) - v(txn))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} zr zi",
        ".endc",
    ]


# running

def spiceinit(folder):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    template = Path(root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not template.is_file():
        raise BenchError(f"no kit .spiceinit at {template}")
    osdi = [line.replace("$PDK_ROOT", root).replace("$PDK", KIT)
            for line in template.read_text().splitlines() if line.strip().startswith("osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")


def run(folder, name, text, data_file, reader=None):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    data = folder / data_file
    data.unlink(missing_ok=True)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).splitlines()
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or fatal:
        raise BenchError(f"ngspice failed on {deck_path}, see {log}")
    return (reader or read_columns)(data)


def vce_extremes(wave):
    figures = {}
    for pair, (first, second, emitter) in PAIRS.items():
        emitter_voltage = wave[f"v({emitter})"]
        vce = [wave[f"v({collector})"] - emitter_voltage for collector, _ in (first, second)]
        reverse = [emitter_voltage - wave[f"v({base})"] for _, base in (first, second)]
        figures[pair] = (min(v.min() for v in vce), max(v.max() for v in vce), max(r.max() for r in reverse))
    return figures


def measure(folder, header, netlist):
    figures = {}
    stress = {}

    wave = run(folder, "ffe_off", deck(header, netlist, (0, 0), transient("ffe_off.txt")), "ffe_off.txt")
    time, diff = wave["time"], wave["v(txp)"] - wave["v(txn)"]
    start, stop = (START + bit * UI for bit in SWING_BITS)
    figures["swing_mvppd"] = 1000 * peak_to_peak(time, diff, start + 2 * UI, stop)
    runs = long_runs(time, diff)
    figures["swing_settled_mvppd"] = 1000 * (np.mean([last for _, last in runs if last > 0])
                                             - np.mean([last for _, last in runs if last < 0]))
    figures["deemph_min_db"] = deemphasis_db(time, diff)
    stress["off"] = vce_extremes(wave)

    wave = run(folder, "post14", deck(header, netlist, (0, 14), transient("post14.txt")), "post14.txt")
    time, diff = wave["time"], wave["v(txp)"] - wave["v(txn)"]
    figures["deemph_max_db"] = deemphasis_db(time, diff)
    stress["post14"] = vce_extremes(wave)

    # every pre unit steered, for the pre pair's stress figures
    wave = run(folder, "pre7_post7", deck(header, netlist, (7, 7), transient("pre7_post7.txt")), "pre7_post7.txt")
    stress["pre7_post7"] = vce_extremes(wave)

    # The operating point for the impedance is the driver sending a static one. A direct solution of
    # that state fails in the HBT self-heating, so a DC sweep carries it there from balanced inputs
    # and its last point seeds the solution.
    voltages = run(folder, "settle", deck(header, netlist, (0, 0), settle("settle.raw"), static=True), "settle.raw",
                   read_last_point)
    text = deck(header, netlist, (0, 0), impedance("return_loss.txt", nodeset_lines(voltages)), static=True)
    sweep = run(folder, "return_loss", text, "return_loss.txt")
    figures["return_loss_db"] = return_loss_db(sweep["frequency"], sweep["zr"] + 1j * sweep["zi"])

    # a pair with no unit steered to it has a floating emitter, so its minimum Vce says nothing
    active = {"main": stress, "pre": ["pre7_post7"], "post": ["post14", "pre7_post7"]}
    for pair in PAIRS:
        figures[f"vce_min_{pair}"] = min(stress[run_name][pair][0] for run_name in active[pair])
        figures[f"vce_max_{pair}"] = max(stress[run_name][pair][1] for run_name in stress)
        figures[f"vbe_reverse_max_{pair}"] = max(stress[run_name][pair][2] for run_name in stress)
    return figures


def main():
    try:
        paths = {key: os.environ.get(key, "") for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        for key, value in paths.items():
            if not value:
                raise BenchError(f"{key} is not set")
        header, netlist = (Path(paths[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        folder = Path(paths["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        figures = measure(folder, header, netlist)
    except BenchError as error:
        sys.exit(f"driver bench at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
