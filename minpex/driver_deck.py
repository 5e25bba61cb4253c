"""Decks and measures that the driver benches share: the tap pattern, the transients and the driver's figures."""

import os
import subprocess
from pathlib import Path

import numpy as np

from minpex import bench, measure
from minpex.bench import BenchError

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

# The pre7_post7 run goes on into idle: pd rises through 1 kohm once the pattern has run, and the pattern
# keeps repeating through idle and the wake. The driver's current is under 1 % about 6 ns after pd rises,
# and after the wake it starts to return only after about 8 ns. The predrivers' Vce peaks while it is part
# of the way back, so the wake runs for 20 ns.
IDLE_RUN = "pre7_post7"
PD_EDGE = 50e-12
IDLE_START = START + len(PATTERN) * UI
IDLE_STOP = IDLE_START + 10e-9
IDLE_SETTLE = 8e-9
WAKE = 20e-9
IDLE_BITS = [PATTERN[bit % len(PATTERN)] for bit in range(round((IDLE_STOP + WAKE - START) / UI))]

# output pairs of ffe_drv: collector pairs, base pairs and emitter node (net names inside the cell)
PAIRS = {
    "main": (("xdrv.ctn", "main_p"), ("xdrv.ctp", "main_n"), "xdrv.em"),
    "pre": (("xdrv.ctp", "pre_p"), ("xdrv.ctn", "pre_n"), "xdrv.ep"),
    "post": (("xdrv.ctp", "post_p"), ("xdrv.ctn", "post_n"), "xdrv.eo"),
}


# decks

def levels_pwl(bits, start, high, low, mid, period):
    """PWL points from a balanced start (mid), first bit by 60 ps, changes at start + k*period."""
    level = lambda bit: high if bit else low
    points = [(0.0, mid), (40e-12, mid), (60e-12, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = start + k * period
            points += [(t - EDGE / 2, level(bits[k - 1])), (t + EDGE / 2, level(bits[k]))]
    return " ".join(f"{t * 1e12:.0f}p {{{v}}}" for t, v in points)



def run_bits(idle):
    return IDLE_BITS if idle else PATTERN



def transient(name, watched, idle=False):
    """Transient writing the stress nodes at every time point, then the figures' nodes on a 1 ps grid."""
    nodes = ["txp", "txn", "xdrv.ctp", "xdrv.ctn"] + [f"{tap}_{side}" for tap in TAPS for side in "pn"]
    nodes += [pair[2] for pair in PAIRS.values()]
    saves = ["i(vvcc_drv)"] + [f"v({node})" for node in sorted(set(nodes) | set(watched))]
    stop = START + len(run_bits(idle)) * UI
    return [
        "rline txp txn 100",
        ".control",
        "set num_threads=1",
        *("save " + " ".join(saves[index:index + 50]) for index in range(0, len(saves), 50)),
        # steps of at most 5 ps: the extracted driver took 2.4 times longer at ngspice's default of 1 ps
        f"tran 1p {stop * 1e9:.2f}n 0 5p",
        "rusage everything",
        f"write {name}.raw",
        "linearize i(vvcc_drv) " + " ".join(f"v({node})" for node in nodes),
        f"write {name}_linear.raw",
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



def impedance(raw_file, nodeset):
    # unit differential current into txp and out of txn; no line termination, so v(txp) - v(txn) is Zdiff
    return [
        "vctl ctl 0 1",
        "iac txn txp dc 0 ac 1",
        *nodeset,
        ".control",
        "set num_threads=1",
        "ac dec 40 10meg 5g",
        f"write {raw_file} v(txp) v(txn)",
        ".endc",
    ]



def driver_lines(codes, swing):
    """ffe_drv at the codes (pre units, post units) and swing code, on vcc_drv, with both pads."""
    pre_units, post_units = codes
    nets = ["vdd" if unit < pre_units else "0" for unit in range(7)]
    nets += ["vdd" if unit < post_units else "0" for unit in range(15)]
    nets += [net.replace("vss", "0") for net in bench.swing_nets(swing)]
    return ["", "xdrv pre_p pre_n main_p main_n post_p post_n txp txn", "+ " + " ".join(nets),
            "+ nb vcc_drv vdd 0 ffe_drv", "xpadp txp vcc_drv 0 pad_esd", "xpadn txn vcc_drv 0 pad_esd"]


# running

def spiceinit(folder):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    template = Path(root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not template.is_file():
        raise BenchError(f"no kit .spiceinit at {template}")
    osdi = [line.replace("$PDK_ROOT", root).replace("$PDK", KIT)
            for line in template.read_text().splitlines() if line.strip().startswith("osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")



def run(folder, name, text, outputs):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).splitlines()
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or fatal:
        raise BenchError(f"ngspice failed on {deck_path}, see {log}")
    return [folder / output for output in outputs]



# figures

def vce_extremes(wave):
    figures = {}
    for pair, (first, second, emitter) in PAIRS.items():
        emitter_voltage = wave[f"v({emitter})"]
        vce = [wave[f"v({collector})"] - emitter_voltage for collector, _ in (first, second)]
        reverse = [emitter_voltage - wave[f"v({base})"] for _, base in (first, second)]
        figures[pair] = (min(v.min() for v in vce), max(v.max() for v in vce), max(r.max() for r in reverse))
    return figures



def window(wave, start, stop=np.inf):
    """Every vector of a transient at its time points from start to stop."""
    time = wave["time"]
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise BenchError(f"the run holds no time points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return {name: values[keep] for name, values in wave.items()}



def window_stress(wave, devices, start, stop=np.inf):
    part = window(wave, start, stop)
    return measure.stress(part["time"], part, devices)



def swing_figures(wave):
    """Peak-to-peak swing (mVppd) over the 1100 and 1010 sections, and the driver's mean current (mA)."""
    time, diff = wave["time"], wave["v(txp)"] - wave["v(txn)"]
    start, stop = (START + bit * UI for bit in SWING_BITS)
    return (1000 * measure.peak_to_peak(time, diff, start + 2 * UI, stop),
            1000 * measure.time_average(time, wave["i(vvcc_drv)"], start, stop))
