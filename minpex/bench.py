"""Deck pieces that the sign-off benches share: their run environment, the lane bench's sources and ngspice."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from minpex import rawfile

UI = 100e-12
CLOCK_PERIOD = 2 * UI
DATA_EDGE = 50e-12
CLOCK_DUTY = 0.45
RESET_RELEASE = 1.0e-9
KIT = "ihp-sg13g2"

# the driver's swing code out of reset: 16 mA, 800 mVppd into a double-terminated line
SWING_RESET = 1

# The duty code of each corner that centres the final muxes' clock in the clock-path sweep of `make clocks`.
# The model bench probes the detector around it, and the duty bench starts its probe there. The lane itself
# runs on the codes that the logic finds around the model.
DUTY_CODES = {"typical": 14, "slow": 13, "fast": 14}

SUPPLIES = {"vcc_clk": "vcc", "vcc_ser": "vcc", "vcc_rt": "vcc", "vcc_mux": "vcc", "vcc_drv": "vcc",
            "vdd_clk": "vdd", "vdd_ser": "vdd"}


class BenchError(Exception):
    pass


# run environment

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    header, cells, folder = (Path(os.environ[name]) for name in names)
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return header, cells, folder


def corner_volts(header):
    text = header.read_text()
    values = {}
    for name in ("vdd", "vcc"):
        found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([\d.eE+-]+)", text)
        if not found:
            raise BenchError(f"the header sets no {name}")
        values[name] = float(found[-1])
    return values


def centring_code(corner):
    if corner not in DUTY_CODES:
        raise BenchError(f"no duty code for corner {corner}")
    return DUTY_CODES[corner]


def swing_nets(code):
    """Levels of ffe_drv's swing0 and swing1 for a swing code of 0 to 3."""
    if code not in range(4):
        raise BenchError(f"swing code {code!r} is not one of 0 to 3")
    return ["vdd" if code >> bit & 1 else "vss" for bit in range(2)]


def code_nets(registers):
    pre = ["vdd" if bit < registers["pre"] else "vss" for bit in range(7)]
    post = ["vdd" if bit < registers["post"] else "vss" for bit in range(15)]
    duty = registers["duty"] & 0x3F
    dc = ["vdd" if duty >> bit & 1 else "vss" for bit in range(6)]
    return pre, post, dc


# the lane bench's sources

def clock_harmonics(duty, swing=0.6):
    """First and third harmonic amplitudes of a square wave of swing volts peak to peak a side, and the offset
    a side that gives the differential clock its duty cycle (high fraction of ckp - ckn)."""
    first = 2 * swing / np.pi
    third = first / 3
    phase = np.linspace(0, 2 * np.pi, 20001)[:-1]
    wave = first * np.sin(phase) + third * np.sin(3 * phase)
    low, high = -first, first
    for _ in range(60):
        offset = (low + high) / 2
        if np.mean(wave - offset > 0) > duty:
            low = offset
        else:
            high = offset
    return (low + high) / 2, first, third


def bench_lines(volts, idle=None):
    offset, first, third = clock_harmonics(CLOCK_DUTY)
    if idle:
        low, high = idle
        pd = f"vpd pds 0 pwl(0 0 {low:g} 0 {low + DATA_EDGE:g} {volts['vdd']} {high:g} {volts['vdd']} {high + DATA_EDGE:g} 0)"
    else:
        pd = "vpd pds 0 0"
    return [
        "* supplies, one ammeter a block group",
        f"vvcc vcc 0 {volts['vcc']}",
        f"vvdd vdd 0 {volts['vdd']}",
        "vvss vss 0 0",
        *(f"v{net} {source} {net} 0" for net, source in SUPPLIES.items()),
        "vrx vrx 0 {vcc}",
        "",
        "* 5 GHz clock, 45/55, 50 ohm a side, 1.2 Vppd open circuit around 1.5 V",
        "* as a square wave's first and third harmonics, whose edges set no breakpoints; the clock starts low,",
        "* a quarter period before its first rise, so the operating point sees a clear differential input",
        f"vckp cksp ckp3 sin({1.5 - offset:.5f} {first:.5f} {1 / CLOCK_PERIOD:g} 0 0 -90)",
        f"vckp3 ckp3 0 sin(0 {third:.5f} {3 / CLOCK_PERIOD:g} 0 0 -270)",
        f"vckn cksn ckn3 sin({1.5 + offset:.5f} {-first:.5f} {1 / CLOCK_PERIOD:g} 0 0 -90)",
        f"vckn3 ckn3 0 sin(0 {-third:.5f} {3 / CLOCK_PERIOD:g} 0 0 -270)",
        "rckp cksp ckp 50",
        "rckn cksn ckn 50",
        "",
        "* reset, reference current, idle",
        f"vrst rsts 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {volts['vdd']})",
        "rrst rsts rstb 100",
        "* a dc current source reads zero after optran, so the reference is a flat pwl",
        "iref vdd iref pwl(0 100u 1 100u)",
        pd,
        "rpd pds pd 1k",
        "",
        "* channel, far-end pads and the bench receiver's termination",
        "xch txp txn fp fn channel",
        "xfpp fp vrx vss pad_esd",
        "xfpn fn vrx vss pad_esd",
        "rterm fp fn 100",
    ]


def clock_lines(clock, first_rise, stop, resistance=100):
    """The final muxes' clock as a PWL a side through `resistance`, at the common mode, swing and 20-80% edge
    times of a measured clock (measure.Clock), and at exactly 50% duty: ckp rises at first_rise + k * CLOCK_PERIOD
    and falls a UI later. Both sides start at the common mode and take their first level by 60 ps."""
    # a linear ramp spends 60% of its time between its 20% and 80% points
    rise, fall = clock.rise / 0.6, clock.fall / 0.6
    if not (0 < rise < UI and 0 < fall < UI):
        raise BenchError(f"clock edges of {clock.rise * 1e12:.1f} and {clock.fall * 1e12:.1f} ps don't fit in a UI")

    # Both sides take the same levels. A difference between them would move the zero crossings of the
    # differential off the ramps' centres, and so the duty off 50%.
    middle = (sum(clock.high) + sum(clock.low)) / 4
    swing = (sum(clock.high) - sum(clock.low)) / 2
    if not swing > 0:
        raise BenchError(f"the clock's high level is not above its low level ({swing * 1e3:.1f} mV a side)")
    high, low = middle + swing / 2, middle - swing / 2

    lines = []
    for side in "pn":
        # ckp rises and ckn falls over the differential's rising edge
        first, second = (low, high) if side == "p" else (high, low)
        points = [(0.0, middle), (40e-12, middle), (60e-12, first)]
        edge = first_rise
        while edge < stop:
            points += [(edge - rise / 2, first), (edge + rise / 2, second),
                       (edge + UI - fall / 2, second), (edge + UI + fall / 2, first)]
            edge += CLOCK_PERIOD
        text = " ".join(f"{time:.5e} {value:.5f}" for time, value in points)
        lines += [f"vck{side} sck{side} 0 pwl({text})", f"rck{side} sck{side} ck{side} {resistance}"]
    return lines


def clock_figures(clock):
    return dict(clock_high_v=sum(clock.high) / 2, clock_low_v=sum(clock.low) / 2,
                clock_edge_ps=(clock.rise + clock.fall) / 2 * 1e12)


def clock_comment(clock, code):
    return (f"# final muxes' clock at duty code {code}: ckmp {clock.high[0]:.4f} / {clock.low[0]:.4f} V, "
            f"ckmn {clock.high[1]:.4f} / {clock.low[1]:.4f} V, 20-80% of ckmp - ckmn {clock.rise * 1e12:.1f} ps "
            f"rising, {clock.fall * 1e12:.1f} ps falling")


# ngspice

def run_ngspice(folder, deck, raw):
    log = folder / (deck.stem + ".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    text = log.read_text()
    if done.returncode or re.search(r"(?im)^(error|fatal)|timestep too small|simulation\(s\) aborted|op failed", text):
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no {raw.name}")
    return spent


# what `rusage everything` prints after a transient, by the figure names that the benches give them
STATISTICS = {"equations": "Circuit Equations", "time_points": "Transient timepoints",
              "rejected_points": "Rejected timepoints", "iterations": "Transient iterations"}


def ngspice_statistics(log_text):
    """The circuit's equations and its transient's time points, rejected points and Newton iterations, from
    the log of a deck whose control section runs `rusage everything` after its transient."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"(?m)^{label} = (\S+)\s*$", log_text)
        if not values:
            raise BenchError(f"the ngspice log gives no '{label}', so the deck ran no rusage after its transient")
        if not values[-1].isdigit():
            raise BenchError(f"the ngspice log gives '{label} = {values[-1]}', not a count")
        found[key] = int(values[-1])
    if not found["equations"] or not found["time_points"] or not found["iterations"]:
        raise BenchError(f"the ngspice log counts no transient: {found}")
    return found


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in sorted(kit.glob("*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def settled_nodes(path):
    """Circuit node voltages at the last point of a sweep, without the simulator's own device nodes."""
    voltages = {name[2:-1]: float(values[-1]) for name, values in rawfile.read(path).items()
                if name.startswith("v(") and "#" not in name and not name.startswith("v(n.") and name != "v(v-sweep)"}
    if not voltages or not np.isfinite(list(voltages.values())).all():
        raise BenchError(f"{path} holds no finite node voltages")
    return voltages


def nodeset_lines(voltages):
    pairs = [f"v({node})={value:.6g}" for node, value in voltages.items()]
    return [".nodeset " + " ".join(pairs[:6])] + ["+ " + " ".join(pairs[k:k + 6]) for k in range(6, len(pairs), 6)]


def under_gear(text):
    """A deck's text with Gear's method of order two and a tighter reltol ahead of its control section, for
    a second run of a deck whose transient stopped on a too small step. With the driver's post pair
    uncrossed, the trapezoidal rule and plain Gear both stopped at the first data edge of the pulse deck
    (1.1 ns, typical corner); this setting ran through."""
    if ".control\n" not in text:
        raise BenchError("the deck has no control section to run again under Gear's method")
    return text.replace(".control\n", ".options method=gear maxord=2 reltol=1e-4\n.control\n", 1)

