#!/usr/bin/env python3
"""Lane bench: PRBS7 through the transistor lane, pads and channel to a bench receiver."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from minpex import blocks, channel, measure, model, netlist, png, prbs, rawfile  # noqa: E402
from minpex.bench import (DATA_EDGE, SUPPLIES, SWING_RESET, UI, BenchError, bench_lines, code_nets,  # noqa: E402
                          corner_volts, environment, ngspice_statistics, run_ngspice, spiceinit, swing_nets)

WORD_PERIOD = 32 * UI
COMPARED = 127
PRBS7_PERIOD = 127
STEP = 5e-12
CHANNEL = ROOT / "models/channel.spice"

# The line is static until the first data reaches it, and the far end carries the board's long skin-effect
# tail for a while after. Summed linearly from the trace's pulse with post-tap ratios of 0.1 to 0.4, the compared
# window's eye lies within 3% of its steady-state worst from twice the board's memory on, at 6 to 24 dB, and 6 to
# 26% below it at once the memory at 14 dB (doc/notes/lane-settling.md).
SETTLE_MEMORIES = 2

# PIPELINE is the slow corner's first_data_ns (12.195 ns, clean-clone run of 76d3c35, extracted driver) less its
# 14 dB board's far-end delay (2.0605 ns), the latest start of the three corners; typical started 0.82 ns earlier.
# RUN_MARGIN_UI keeps a start that one more drawn block delays, and the receiver's sampling phase, inside the run.
PIPELINE = 10.14e-9
RUN_MARGIN_UI = 20

# Idle run (make lane-idle, LANE_IDLE=1): pd high from IDLE_START to IDLE_STOP in a run of IDLE_RUN, for the
# stress through both pd edges and the supply currents in idle. The PRBS compare is left out.
IDLE_START = 14e-9
IDLE_STOP = 24e-9
IDLE_RUN = 40e-9
IDLE_SETTLE = 4e-9

# Power run (LANE_POWER=1): the run stops POWER_UI UIs after POWER_START and writes only that PRBS stretch,
# with every npn13G2's own dissipation, to lane_prbs.raw, which it keeps for tools/dtemp.py. No PRBS compare.
POWER_START = 15e-9
POWER_UI = 100

# first rising edge of ck312 at the typical corner; data words change half a word period away from it
FIRST_CAPTURE_EDGE = 3.68e-9

LEVELS = ["spice/clock_tree.sp", "spice/serializer.sp", "spice/lane.sp"]


def lane_rate(environment=os.environ):
    """MODE's rate code from LANE_RATE: 0 (or unset) for 10 Gb/s, 1 for 5 Gb/s and 2 for 2.5 Gb/s, at which every
    data bit is sent two or four times."""
    text = environment.get("LANE_RATE", "").strip()
    if text in ("", "0"):
        return 0
    if text not in ("1", "2"):
        raise BenchError(f"LANE_RATE={text!r} is none of 0, 1 and 2 (10, 5 and 2.5 Gb/s)")
    return int(text)


def settle_ui(memory):
    """UIs that the far end settles for after the first data, from the board's memory in UI."""
    if not (isinstance(memory, int) and memory > 0):
        raise BenchError(f"the board's memory of {memory!r} UI is not a positive whole number")
    return SETTLE_MEMORIES * memory


def run_stop(channel_delay, settle, repeats=1):
    """End of the PRBS run for a channel of channel_delay (s), rounded up to a whole UI, with `settle` UIs
    between the first data and the compared bits. At a lower rate the COMPARED bits are data bits of `repeats`
    UIs each, and the receiver's phase may lie a data bit later."""
    if not (math.isfinite(channel_delay) and channel_delay > 0):
        raise BenchError(f"the channel's far-end delay of {channel_delay!r} s is not a positive time")
    if not (isinstance(settle, int) and settle > 0):
        raise BenchError(f"{settle!r} settling UIs is not a positive whole number")
    if repeats not in (1, 2, 4):
        raise BenchError(f"a data bit is sent 1, 2 or 4 times, not {repeats!r}")
    needed = PIPELINE + channel_delay + (settle + COMPARED * repeats + RUN_MARGIN_UI + repeats - 1) * UI
    return math.ceil(round(needed / UI, 6)) * UI


def run_words(stop_time):
    """ser_data words whose change comes before stop_time, and one more."""
    return int((stop_time - FIRST_CAPTURE_EDGE + WORD_PERIOD / 2) / WORD_PERIOD) + 2


def logic_line(words, count):
    """Line bits of the logic's first `count` ser_data words, bit 0 first."""
    if len(words) < count:
        raise BenchError(f"the logic gave {len(words)} ser_data words, fewer than the {count} the run needs")
    return prbs.unpack(np.array(words[:count], dtype=np.int64), "lsb")


def word_sources(bits, vdd):
    """PWL data on the 32 serialiser inputs, one word a word period, through 200 ohm.

    Every input is low until the first word, as from a logic held in reset.
    """
    words = len(bits) // 32
    first_change = FIRST_CAPTURE_EDGE - WORD_PERIOD / 2
    lines = []
    for lane_bit in range(32):
        points = [(0.0, 0.0)]
        for word in range(words):
            level = bits[32 * word + lane_bit] * vdd
            if level != points[-1][1]:
                change = first_change + word * WORD_PERIOD
                points += [(change, points[-1][1]), (change + DATA_EDGE, level)]
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"vd{lane_bit} ds{lane_bit} 0 pwl({text})")
        lines.append(f"rd{lane_bit} ds{lane_bit} ser{lane_bit} 200")
    return lines


def lane_instance(registers):
    pre, post, dc = code_nets(registers)
    swing = swing_nets(registers.get("swing", SWING_RESET))
    ser = " ".join(f"ser{bit}" for bit in range(32))
    return (f"xlane ckp ckn rstb iref pd {ser} {' '.join(pre + post + swing + dc)} vss vss dec gear word txp txn "
            "vcc_clk vcc_ser vcc_rt vcc_mux vcc_drv vdd_clk vdd_ser vss lane")


def devices_to_watch(cells_text, level_text, top_line):
    """Every kit device of the lane. The kit's standard cells come first, so the cells' own text wins."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    found = netlist.flatten("\n".join([kit.read_text(), cells_text, level_text]), [top_line])
    return [device for device in found if device.kind != "other"]


# optran's steps; a start that fails is tried with the next step in turn (doc/notes/lane-slow-start.md)
OPTRAN_STEPS = ("100p", "150p", "70p", "200p")


def write_deck(path, body, saves, analysis, raw, optran_step=OPTRAN_STEPS[0]):
    """A deck whose control section finds the operating point by optran's transient, then runs and writes the raw file.

    ngspice's gmin and source stepping did not converge on the whole lane. Note that optran's ramp scales DC
    current sources only, so the supplies step from zero at its start (doc/notes/ck_dcc-ramp.md).
    """
    lines = [f"* {path.stem}", *body, ".options method=trap reltol=2e-3", ".control",
             f"optran 1 0 0 {optran_step} 60n 10n"]
    lines += ["save " + " ".join(saves[index:index + 50]) for index in range(0, len(saves), 50)]
    lines += [analysis, "rusage everything", f"write {raw.name}", "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def receive(time_axis, far, sent, repeats, settle):
    """Bench receiver: sampler at the eye centre over the last COMPARED UIs before the end of the run.

    At a lower rate sent holds data bits, each on the line for `repeats` UIs, and the receiver samples each
    data bit once at the centre of its own eye. Fewer than `settle` UIs of the sent sequence ahead of the
    compared window fail the run.
    """
    if repeats not in (1, 2, 4):
        raise BenchError(f"a data bit is sent 1, 2 or 4 times, not {repeats!r}")
    ui = repeats * UI
    crossings, _ = measure.edges(time_axis, far, 0.0)
    if len(crossings) < 20:
        raise BenchError("the far end shows no data")
    stop = time_axis[-1] - ui
    window_start = stop - COMPARED * ui
    late = crossings[crossings >= window_start]
    phases = np.angle(np.mean(np.exp(2j * np.pi * (late % ui) / ui)))
    centre = (phases / (2 * np.pi) % 1) * ui + ui / 2
    first_sample = window_start + ((centre - window_start) % ui)
    samples = measure.sample(time_axis, far, first_sample, ui, COMPARED)
    received = (samples > 0).astype(int)
    shift, errors, runner_up = measure.align(sent, received)
    bits = np.asarray(sent[shift:shift + COMPARED])
    eye = measure.eye(time_axis, far, bits, first_sample - ui / 2, ui)

    # walk back from the window while the far end still carries the sent sequence, which repeats every 127 bits
    earlier = int((first_sample - time_axis[0]) / ui) - 1
    back = measure.sample(time_axis, far, first_sample - earlier * ui, ui, earlier)[::-1] > 0
    expected = [sent[(shift - 1 - k) % PRBS7_PERIOD] for k in range(earlier)]
    matching = next((k for k, (got, want) in enumerate(zip(back, expected)) if got != want), earlier)
    first_data = first_sample - ui / 2 - matching * ui
    if errors == 0 and matching * repeats < settle:
        raise BenchError(f"fewer bits than asked: the sent sequence reaches the far end at {first_data * 1e9:.2f} ns, "
                         f"so {COMPARED} bits after {settle} settling UIs don't fit before {stop * 1e9:.2f} ns")
    return dict(errors=errors, runner_up=runner_up, start=first_sample - ui / 2, bits=bits, eye=eye,
                first_data=first_data, compared=len(received), shift=shift)


def capture_check(time_axis, capture, vdd):
    """Every capture edge of the first TSPC stage must sit at least a quarter word period from a data change."""
    crossings, signs = measure.edges(time_axis, capture, vdd / 2)
    rising = crossings[signs > 0]
    if not len(rising):
        raise BenchError("ck312 never rose: the dividers did not start")
    first_change = FIRST_CAPTURE_EDGE - WORD_PERIOD / 2
    for edge in rising:
        offset = (edge - first_change) % WORD_PERIOD
        if not WORD_PERIOD / 4 <= offset <= 3 * WORD_PERIOD / 4:
            raise BenchError(f"ck312 edge at {edge * 1e9:.3f} ns is {offset * 1e12:.0f} ps into a data word")
    return rising


def eye_plot(path, time_axis, far, start, title, repeats=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keep = time_axis >= start
    phase = ((time_axis[keep] - start) % (2 * repeats * UI)) / (repeats * UI)
    values = far[keep] * 1e3
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(values, breaks)):
        axis.plot(piece_t, piece_v, color="tab:blue", linewidth=0.6, alpha=0.5)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("far-end differential (mV)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    png.save(figure, path)
    plt.close(figure)


def idle_figures(time_axis, wave, devices, volts, cpu_per_ui):
    """Stress over the whole idle run, and the supply currents once idle has settled."""
    stress = measure.stress(time_axis, wave, devices)
    start, stop = IDLE_START + IDLE_SETTLE, IDLE_STOP
    print(f"idle_vcc_ma = {-measure.time_average(time_axis, wave['i(vvcc)'], start, stop) * 1e3:.3f}")
    print(f"idle_vdd_ma = {-measure.time_average(time_axis, wave['i(vvdd)'], start, stop) * 1e3:.3f}")
    for net in SUPPLIES:
        print(f"idle_{net}_ma = {measure.time_average(time_axis, wave[f'i(v{net})'], start, stop) * 1e3:.3f}")
    print(f"stress_ratio = {stress.ratio:.3f}")
    print(f"cpu_s_per_bit = {cpu_per_ui:.3f}")
    print(f"# worst stress: {stress.device} {stress.pair} {stress.volts:.3f} V at {stress.time * 1e9:.3f} ns, "
          f"pd high from {IDLE_START * 1e9:g} to {IDLE_STOP * 1e9:g} ns")
    print(measure.stress_target_line(stress.ratio))


def power_vectors(devices):
    """The kit's VBIC instance inside each npn13G2 subcircuit reports its own dissipation as p."""
    return [f"@q.{device.name}.qnpn13g2[p]" for device in devices if device.kind == "npn13G2"]


def power_figures(time_axis, wave, devices, registers, cpu_per_ui):
    vectors = power_vectors(devices)
    missing = [name for name in vectors if name not in wave]
    if missing:
        raise BenchError(f"the raw file lacks {len(missing)} of {len(vectors)} npn13G2 powers, first {missing[0]}")
    if time_axis[-1] - time_axis[0] < 0.9 * POWER_UI * UI:
        raise BenchError(f"the power run covers {(time_axis[-1] - time_axis[0]) * 1e9:.2f} ns only")
    start, stop = time_axis[0], time_axis[-1]
    total = sum(measure.time_average(time_axis, wave[name], start, stop) for name in vectors)
    far = wave["v(fp)"] - wave["v(fn)"]
    print(f"npn_count = {len(vectors)}")
    print(f"npn_power_mw = {total * 1e3:.3f}")
    print(f"vcc_ma = {-measure.time_average(time_axis, wave['i(vvcc)'], start, stop) * 1e3:.3f}")
    print(f"far_end_swing_mv = {(np.percentile(far, 95) - np.percentile(far, 5)) * 1e3:.1f}")
    for name in ("pre", "post", "duty"):
        print(f"{name}_code = {registers[name]}")
    print(f"cpu_s_per_bit = {cpu_per_ui:.3f}")
    print(f"# npn13G2 powers from {start * 1e9:.2f} to {stop * 1e9:.2f} ns kept in lane_prbs.raw for tools/dtemp.py")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also write the eye PNG here")
    args = parser.parse_args()

    rate = lane_rate()
    repeats = 1 << rate
    idle = os.environ.get("LANE_IDLE") == "1"
    power = os.environ.get("LANE_POWER") == "1"
    if rate and (idle or power):
        raise BenchError("LANE_RATE is for the PRBS run, not the idle or power runs")

    header, cells, folder = environment()
    volts = corner_volts(header)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    spiceinit(folder)

    level_text = "\n".join((ROOT / path).read_text() for path in LEVELS)
    includes = [f'.include "{header}"', f'.include "{cells}"', *(f'.include "{ROOT / path}"' for path in LEVELS),
                f'.include "{CHANNEL}"']
    # the logic trained around this corner's model gives the codes and the data words
    try:
        trained = blocks.trained_lane(rates=(rate,) if rate else ())
    except (BenchError, model.ModelError) as error:
        raise BenchError(f"model: {error}") from error
    if rate:
        trained = trained.rates[rate]
    if not trained.trained:
        raise BenchError(f"the logic did not train around the model (codes pre {trained.pre}, post {trained.post}, "
                         f"duty {trained.duty})")
    registers = dict(pre=trained.pre, post=trained.post, duty=trained.duty)
    top_line = lane_instance(registers)

    # ser_data of lane_ctrl in Icarus drives the serialiser, and the far end is compared with PRBS7 itself,
    # so a slip in the logic's bit order shows as errors
    settle = settle_ui(channel.header_memory(CHANNEL))
    prbs_stop = run_stop(channel.header_delay(CHANNEL), settle, repeats)
    stop_time = IDLE_RUN if idle else prbs_stop
    if power:
        stop_time = POWER_START + POWER_UI * UI
    words = run_words(stop_time)
    if rate:
        logic_bits = logic_line(trained.words, words)
        sent = prbs.prbs7(3 * PRBS7_PERIOD)
    else:
        if len(trained.words) < min(words, run_words(prbs_stop)):
            raise BenchError(f"the logic gave {len(trained.words)} ser_data words, fewer than the {words} the run "
                             "needs")
        # the idle run checks stress only, so its data may repeat
        logic_bits = prbs.unpack(np.resize(np.array(trained.words, dtype=np.int64), words), "lsb")
        sent = prbs.prbs7(32 * words)
    devices = devices_to_watch(cells.read_text(), level_text, top_line)
    nodes = sorted(netlist.stress_nodes(devices) - {"0"})
    probes = ["v(fp)", "v(fn)", "v(xlane.ck312)", "v(word)", "v(txp)", "v(txn)",
              "i(vvcc)", "i(vvdd)", *(f"i(v{net})" for net in SUPPLIES)]
    saves = probes + [f"v({node})" for node in nodes]
    analysis = f"tran {STEP} {stop_time}"
    if power:
        saves = ["v(fp)", "v(fn)", "i(vvcc)", "i(vvdd)", *power_vectors(devices)]
        analysis = f"tran {STEP} {stop_time} {POWER_START}"

    body = [*includes, *word_sources(logic_bits, volts["vdd"]), top_line,
            *bench_lines(volts, (IDLE_START, IDLE_STOP) if idle else None)]
    run_deck = folder / "lane_prbs.sp"
    cpu = 0.0
    for attempt, optran_step in enumerate(OPTRAN_STEPS):
        write_deck(run_deck, body, saves, analysis, folder / "lane_prbs.raw", optran_step)
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            cpu += run_ngspice(folder, run_deck, folder / "lane_prbs.raw")
            break
        except BenchError:
            cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
            log = (folder / "lane_prbs.log").read_text()
            if attempt == len(OPTRAN_STEPS) - 1 or "Transient op failed" not in log:
                raise
            print(f"# lane_prbs.sp: operating point failed with optran steps of {optran_step}, tried again")

    # devices and ngspice's own counts, which hold from machine to machine where CPU seconds don't
    try:
        counted = netlist.element_counts("\n".join([cells.read_text(), level_text, CHANNEL.read_text()]), body)
    except ValueError as error:
        raise BenchError(f"the deck's devices can't be counted: {error}") from error
    for name, value in counted.items():
        print(f"deck_{name} = {value}")
    for name, value in ngspice_statistics((folder / "lane_prbs.log").read_text()).items():
        print(f"{name} = {value}")

    wave = rawfile.read(folder / "lane_prbs.raw")
    time_axis = wave["time"]
    if idle:
        idle_figures(time_axis, wave, devices, volts, cpu / (stop_time / UI))
        return
    if power:
        power_figures(time_axis, wave, devices, registers, cpu / (stop_time / UI))
        return
    far = wave["v(fp)"] - wave["v(fn)"]
    rising = capture_check(time_axis, wave["v(xlane.ck312)"], volts["vdd"])
    result = receive(time_axis, far, sent, repeats, settle)

    start, stop = result["start"], result["start"] + COMPARED * repeats * UI
    # a source that delivers power shows a negative current
    supplies = [(-wave["i(vvcc)"], volts["vcc"]), (-wave["i(vvdd)"], volts["vdd"])]
    energy = measure.energy_per_bit(time_axis, supplies, start, stop, COMPARED).total
    # each group's ammeter runs from its supply into the group, so its current is positive
    groups = {net: measure.time_average(time_axis, wave[f"i(v{net})"], start, stop) for net in SUPPLIES}

    stress = measure.stress(time_axis, wave, devices)
    near = wave["v(txp)"] - wave["v(txn)"]
    # at a lower rate the line changes on even UI boundaries only, so alternate UIs can't be told apart
    split = measure.crossing_split(time_axis, near, UI, start, stop) if not rate else None

    eye = result["eye"]
    bits_sent = 32 * len(rising) // repeats
    if rate:
        print(f"rate_gbps = {10 / repeats:g}")
    print(f"bits_sent = {bits_sent}")
    print(f"window_start_ns = {start * 1e9:.3f}")
    print(f"first_data_ns = {result['first_data'] * 1e9:.3f}")
    print(f"settle_ui = {settle}")
    print(f"settle_spare_ui = {(start - result['first_data']) / UI - settle:.1f}")
    print(f"bits_checked = {result['compared']}")
    print(f"bit_errors = {result['errors']}")
    print(f"next_alignment_errors = {result['runner_up']}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_phase_ui = {eye.phase:.3f}")
    print(f"eye_width_ui = {eye.width:.3f}")
    print(f"duty_code = {registers['duty']}")
    print(f"pre_code = {registers['pre']}")
    print(f"post_code = {registers['post']}")
    print(f"logic_words = {words}")
    if split is not None:
        print(f"crossing_split_ps = {split * 1e12:.2f}")
    print(f"energy_pj_bit = {energy:.3f}")
    for net, current in groups.items():
        print(f"current_{net}_ma = {current * 1e3:.3f}")
    print(f"driver_current_ma = {groups['vcc_drv'] * 1e3:.3f}")
    print(f"stress_ratio = {stress.ratio:.3f}")
    print(f"cpu_s_per_bit = {cpu / (stop_time / UI):.3f}")
    print(f"# run of {stop_time * 1e9:.1f} ns for the channel's far-end delay of "
          f"{channel.header_delay(CHANNEL) * 1e9:.4f} ns")
    if rate:
        print(f"# {10 / repeats:g} Gb/s: each data bit sent {repeats} times; bits, eye and energy are on the "
              f"{repeats * UI * 1e12:.0f} ps data bit, cpu_s_per_bit on the 100 ps UI of transient; "
              "crossing split left out, every line edge falls on an even UI boundary")
    print(f"# worst stress: {stress.device} {stress.pair} {stress.volts:.3f} V at {stress.time * 1e9:.3f} ns")
    print(measure.stress_target_line(stress.ratio))

    # the model at the same codes, against the transistor lane's far-end eye
    try:
        window = (prbs.prbs7_phase(result["bits"]), result["shift"] * repeats % 2)
        error_pct, predicted = blocks.compare(eye.height * 1e3, trained=trained, window=window)
    except (BenchError, model.ModelError) as error:
        raise BenchError(f"model: {error}") from error
    print(f"model_error_pct = {error_pct:.2f}")
    over = "both parities" if not rate else "a whole period"
    print(f"# model over the same {COMPARED} bits (PRBS7 index {window[0]}, UI parity {window[1]}): eye height "
          f"{predicted['model_window_eye_height_mv']:.2f} mV; over {over} {predicted['model_eye_height_mv']:.2f} mV, "
          f"width {predicted['model_eye_width_ui']:.3f} UI")

    title = f"far-end eye, {corner} corner, {COMPARED} bits\nschematic lane, final muxes, predrivers and driver extracted"
    if rate:
        title = (f"far-end eye at {10 / repeats:g} Gb/s, {corner} corner, {COMPARED} data bits\n"
                 "schematic lane, final muxes, predrivers and driver extracted")
    for path in [folder / "eye.png"] + ([Path(args.plot)] if args.plot else []):
        eye_plot(path, time_axis, far, start, title, repeats)
    for raw in folder.glob("*.raw"):
        raw.unlink()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError, ValueError) as error:
        sys.exit(f"lane bench: {error}")
