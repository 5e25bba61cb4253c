"""The lane's model built from block runs at one corner: the driver's tap pulses, its output impedance and the
duty path, with the logic trained around it."""

import dataclasses
import os
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from minpex import bench, clock_path, link, measure, model, rawfile, training
from minpex.bench import BenchError, corner_volts, environment

UI = model.UI
PERIOD = 2 * UI
DATA_EDGE = 50e-12

# the clock of the static decks, both sides at the level midway of the typical corner's clock
CLOCK_MID = "vcc-1.03"

# each tap in turn sends one bit, then a run of RUN ones, in a window of TAP_WINDOW UI of its own
PULSE_START = 1e-9
TAP_ORDER = ("main", "post", "pre")
TAP_WINDOW = 30
PULSE_AT = 2
RUN_AT = 12
RUN = 10
PULSE_SPAN = 10
PULSE_STEP = "1p"

# every tap carries units in the pulse run, and the model scales each pulse by its units
PULSE_CODES = (2, 10)


# decks

def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {{{value}}}" for time, value in points) + ")"


def active_taps(codes):
    """Taps that carry current at the codes (pre units, post units); a tap with no units sends nothing."""
    units = {"main": 1, "post": codes[1], "pre": codes[0]}
    return tuple(tap for tap in TAP_ORDER if units[tap] > 0)


def tap_bits(count, taps=TAP_ORDER):
    """Bit sent by each tap in each UI: zeros, apart from a lone one and a run of ones in its own window."""
    bits = {tap: np.zeros(count, dtype=int) for tap in TAP_ORDER}
    for index, tap in enumerate(taps):
        first = index * TAP_WINDOW
        bits[tap][first + PULSE_AT] = 1
        bits[tap][first + RUN_AT:first + RUN_AT + RUN] = 1
    return bits


def launch(ui_index):
    """Clock edge that launches the bit of a UI; even UIs start on a rising edge of ckp."""
    return PULSE_START + ui_index * UI


def data_sources(name, bits):
    """Half-rate inputs of one mux through 200 ohm; the bit of UI n changes half a UI before the UI starts."""
    lines = []
    for stream, parity in (("a", 0), ("b", 1)):
        for side, positive in (("p", True), ("n", False)):
            level = lambda bit: "vcc" if bool(bit) == positive else "vcc-0.3"
            points = [(0.0, "vcc-0.15"), (40e-12, "vcc-0.15"), (60e-12, level(0))]
            previous = 0
            for n in range(parity, len(bits), 2):
                if bits[n] != previous:
                    change = launch(n) - UI / 2
                    points += [(change - DATA_EDGE / 2, level(previous)), (change + DATA_EDGE / 2, level(bits[n]))]
                    previous = bits[n]
            node = f"{name}_{stream}{side}"
            lines += [f"v{node} s{node} 0 {pwl(points)}", f"r{node} s{node} {node} 200"]
    return lines


def driver_deck(header, cells, codes, body, analysis, swing=bench.SWING_RESET):
    """Three final muxes, ffe_drv at the codes (pre units, post units) and swing code, and the near-end pads."""
    pre, post, _ = bench.code_nets(dict(pre=codes[0], post=codes[1], duty=0))
    lines = [
        "model bench: three taps, ffe_drv, pads",
        f'.include "{header}"',
        f'.include "{cells}"',
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iref vcc iref 100u",
        "xbias iref 0 nb_clk nb nb_mux nb_rt nb_ser vcc vdd vss bias",
        *body,
        *(f"x{tap} {tap}_ap {tap}_an {tap}_bp {tap}_bn ckp ckn {tap}_p {tap}_n nb_mux vcc vss mux_pdrv" for tap in TAP_ORDER),
        "* wires of about 50 um from each predriver to the driver, as in the lane",
        *(f"cw{tap}{side} {tap}_{side} vss 5f" for tap in TAP_ORDER for side in "pn"),
        "xdrv pre_p pre_n main_p main_n post_p post_n txp txn",
        "+ " + " ".join(pre + post + bench.swing_nets(swing)),
        "+ nb vcc vdd vss ffe_drv",
        "xpadp txp vcc vss pad_esd",
        "xpadn txn vcc vss pad_esd",
        *analysis,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(header, cells, codes, clock, swing=bench.SWING_RESET):
    """The taps' pulses with the final muxes' clock at the levels and edges of the corner's clock path."""
    count = TAP_WINDOW * len(active_taps(codes))
    stop = launch(count)
    bits = tap_bits(count, active_taps(codes))
    body = bench.clock_lines(clock, PULSE_START, stop)
    for tap in TAP_ORDER:
        body += data_sources(tap, bits[tap])
    analysis = ["rline txp txn 100", ".control", "set num_threads=1", "save v(txp) v(txn)",
                f"tran {PULSE_STEP} {stop * 1e9:.3f}n", "write pulses.raw", "quit", ".endc"]
    return driver_deck(header, cells, codes, body, analysis, swing), bits


def far_pad_lines():
    # a far-end pad on each side, held at the line's common mode by an inductor that no AC passes
    return ["lfp txp fp 1k", "lfn txn fn 1k", "xfpp fp vcc vss pad_esd", "xfpn fn vcc vss pad_esd"]


def static_lines():
    """Every mux steered from balanced inputs (ctl = 0) to a static zero (ctl = 1), with the far-end pads."""
    body = [f"vck{side} ck{side} 0 {{{CLOCK_MID}}}" for side in "pn"] + ["vctl ctl 0 0"]
    for tap in TAP_ORDER:
        for stream in "ab":
            for side, sign in (("p", "-"), ("n", "+")):
                node = f"{tap}_{stream}{side}"
                body += [f"b{node} s{node} 0 v={{vcc}}-0.15{sign}0.15*v(ctl)", f"r{node} s{node} {node} 200"]
    return body + far_pad_lines()


def impedance_deck(header, cells, codes, nodeset, swing=bench.SWING_RESET):
    body = [line.replace("vctl ctl 0 0", "vctl ctl 0 1") for line in static_lines()]
    analysis = ["iac txn txp dc 0 ac 1", "ipad 0 fp dc 0 ac 1", *nodeset, ".control", "set num_threads=1",
                "ac dec 40 10meg 100g", "write impedance.raw v(txp) v(txn) v(fp)", "quit", ".endc"]
    return driver_deck(header, cells, codes, body, analysis, swing)


# running

def run(folder, name, text, raw):
    """One ngspice run on one thread. A run that fails, or writes no results, stops the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / raw).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK=bench.KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text()
    failed = os.waitstatus_to_exitcode(status) != 0 or any(
        line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
        or "simulation(s) aborted" in line.lower() or "op failed" in line.lower() for line in text.splitlines())
    if failed or not (folder / raw).is_file():
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")
    return folder / raw, usage.ru_utime + usage.ru_stime


def near_end_pulses(folder, header, cells, codes, clock, swing=bench.SWING_RESET):
    text, bits = pulse_deck(header, cells, codes, clock, swing)
    # a deck whose transient stops on a too small step is run once more under Gear's method
    try:
        raw, cpu = run(folder, "pulses", text, "pulses.raw")
    except BenchError:
        if "timestep too small" not in (folder / "pulses.log").read_text().lower():
            raise
        print("# pulses.sp: the transient stopped, run again under the gear method")
        raw, cpu = run(folder, "pulses", bench.under_gear(text), "pulses.raw")
    wave = rawfile.read(raw)
    time, near = wave["time"], wave["v(txp)"] - wave["v(txn)"]
    raw.unlink()

    pulses, linearity = {}, {}
    low = measure.time_average(time, near, launch(PULSE_AT) - PERIOD, launch(PULSE_AT))
    swing = 0.0
    for index, tap in enumerate(active_taps(codes)):
        first = index * TAP_WINDOW
        pulses[tap] = model.pulse(time, near, launch(first + PULSE_AT), UI, PULSE_SPAN, PERIOD)

        # the run's last clock period against the sum of lone pulses shows how far superposition holds
        before = measure.time_average(time, near, launch(first + RUN_AT) - PERIOD, launch(first + RUN_AT))
        reached = measure.time_average(time, near, launch(first + RUN_AT + RUN) - PERIOD,
                                       launch(first + RUN_AT + RUN)) - before
        step = model.step(pulses[tap])
        late = (step.time >= (RUN - 2) * UI) & (step.time < RUN * UI)
        linearity[tap] = (float(step.volts[late].mean()), reached)
        swing += reached
    # all taps' full swing is the sum of their runs, so the level midway is the low level plus half of it
    offset = low + swing / 2
    return pulses, linearity, offset, cpu


def impedances(folder, header, cells, codes, swing=bench.SWING_RESET):
    # a direct operating point of the static driver fails in the HBT self-heating, so a DC sweep carries
    # it there from balanced inputs and its last point seeds the AC run, as in the driver bench
    analysis = [".control", "set num_threads=1", "dc vctl 0 1 0.05", "write settle.raw", "quit", ".endc"]
    settle_text = driver_deck(header, cells, codes, static_lines(), analysis, swing)
    raw, cpu = run(folder, "settle", settle_text, "settle.raw")
    nodeset = bench.nodeset_lines(bench.settled_nodes(raw))
    raw.unlink()
    raw, more = run(folder, "impedance", impedance_deck(header, cells, codes, nodeset, swing), "impedance.raw")
    sweep = rawfile.read(raw)
    raw.unlink()
    frequency = np.real(sweep["frequency"])
    source = (frequency, sweep["v(txp)"] - sweep["v(txn)"])
    pad = (frequency, 1 / sweep["v(fp)"])
    return source, pad, cpu + more


def duty_path(folder, header, cells, volts, centre):
    """The duty probe around the corner's centring code and the comparator's offset at its common mode."""
    found = clock_path.probe(folder, header, cells, volts, clock_path.schedule_for(centre))
    segments = found["segments"]
    common = float(np.mean([segment["common"] for segment in segments]))
    offset, _, _ = clock_path.comparator_offset(folder, header, cells, volts, common)
    levels = {chop: {} for chop in (0, 1)}
    highs = {}
    for segment in segments:
        levels[segment["chop"]][segment["code"]] = segment["level"]
        # the predriver's 1010 high time, which the detector reads and the driver passes to the pads
        highs.setdefault(segment["code"], []).append(segment["detector_high"])
    high = {code: float(np.mean(values)) for code, values in highs.items()}
    return link.DutyPath(high, levels, float(offset)), common


def build(folder, header, cells, volts, centre):
    """Every block run at the corner, two at a time, and the link built from them. The pulse run waits for the
    final muxes' clock at the centring code, whose levels and edges it takes."""
    with ThreadPoolExecutor(2) as pool:
        duty_job = pool.submit(duty_path, folder, header, cells, volts, centre)
        clock, _ = pool.submit(clock_path.final_mux_clock, folder, header, cells, volts, centre).result()
        pulses_job = pool.submit(near_end_pulses, folder, header, cells, PULSE_CODES, clock)
        impedance_job = pool.submit(impedances, folder, header, cells, PULSE_CODES)
        pulses, linearity, offset, cpu_pulses = pulses_job.result()
        source, pad, cpu_impedance = impedance_job.result()
        path, common = duty_job.result()
    units = link.tap_units(*PULSE_CODES)
    lane_link = link.Link.from_blocks(pulses, units, source, pad, offset, path)
    return lane_link, dict(linearity=linearity, pulses=pulses, common=common, clock=clock,
                           cpu=dict(pulses=cpu_pulses, impedance=cpu_impedance))


def train(lane_link, folder, rate=0):
    logic = folder / ("logic" if not rate else f"logic_rate{rate}")
    try:
        return training.train(lane_link, logic, rate=rate)
    except training.TrainingError as error:
        raise BenchError(f"logic: {error}") from error


@dataclasses.dataclass
class Trained:
    """What the transistor lane takes from the logic trained around the model."""

    pre: int
    post: int
    duty: int
    trained: bool
    words: list
    figures: dict
    lane_model: model.Lane = None
    clock: measure.Clock = None
    repeats: int = 1
    rates: dict = dataclasses.field(default_factory=dict)
    lane_link: object = None


# figure names of the lower rates in the blocks bench
RATE_PREFIXES = {1: "half_rate", 2: "quarter_rate"}


def at_rate(lane_link, folder, rate):
    """The logic trained around the model at MODE's rate code `rate`, and the model's eyes on the data bit at
    the codes it found."""
    result = train(lane_link, folder, rate)
    pre, post, code = result.codes
    repeats = 1 << rate
    lane_model = lane_link.lane(pre, post, code)
    clean, noisy, _ = lane_model.eyes(repeats=repeats)
    found = dict(
        trained=int(result.trained and not result.cal_fail),
        pre_code=pre,
        post_code=post,
        duty_code=code,
        eye_height_mv=clean.height * 1e3,
        eye_width_ui=clean.width,
        ber_eye_height_mv=noisy.height * 1e3,
        ber_eye_width_ui=noisy.width,
        training_us=result.training_us,
    )
    # the lane bench's comparison reads the model's figures by their 10 Gb/s names
    figures_found = dict(found, model_eye_height_mv=found["eye_height_mv"], model_eye_width_ui=found["eye_width_ui"])
    return Trained(pre, post, code, result.trained and not result.cal_fail, list(result.words), figures_found,
                   lane_model, None, repeats), found


def figures(folder, header, cells, corner, plot=None, rates=()):
    volts = corner_volts(header)
    centre = bench.centring_code(corner)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    lane_link, found = build(folder, header, cells, volts, centre)
    simulated = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = train(lane_link, folder)
    pre, post, code = result.codes
    lane_model = lane_link.lane(pre, post, code)
    clean, noisy, (phases, bathtub) = lane_model.eyes()

    path = lane_link.duty
    flips, _, _ = path.calibration()
    (first, second) = sorted(path.high)
    source_frequency, source_impedance = lane_model.source
    figures_found = dict(
        model_eye_height_mv=clean.height * 1e3,
        model_eye_width_ui=clean.width,
        ber_eye_height_mv=noisy.height * 1e3,
        ber_eye_width_ui=noisy.width,
        trained=int(result.trained),
        cal_fail=int(result.cal_fail),
        logic_trained=int(result.trained and not result.cal_fail),
        pre_code=pre,
        post_code=post,
        duty_code=code,
        flip_code_chop0=result.flips[0],
        flip_code_chop1=result.flips[1],
        model_flip_code_chop0=flips[0],
        model_flip_code_chop1=flips[1],
        detector_centre_code=path.centre(),
        training_us=result.training_us,
        tap_high_ps=lane_model.high_time * 1e12,
        mux_ps_per_code=(path.high[second] - path.high[first]) / (second - first) * 1e12,
        cmp_offset_mv=path.offset * 1e3,
        source_ohms_low=float(np.abs(source_impedance[0])),
        source_ohms_5g=float(np.abs(np.interp(5e9, source_frequency, source_impedance))),
        offset_mv=lane_model.offset * 1e3,
        **bench.clock_figures(found["clock"]),
    )
    for tap, (summed, reached) in found["linearity"].items():
        figures_found[f"{tap}_near_peak_mv"] = float(np.max(np.abs(found["pulses"][tap].volts))) * 1e3
        if abs(reached) > 1e-3:
            figures_found[f"{tap}_superposition_pct"] = 100 * (summed - reached) / reached
    figures_found.update({f"cpu_s_{name}": value for name, value in found["cpu"].items()})
    figures_found["cpu_s_ngspice"] = (simulated.ru_utime + simulated.ru_stime) - (started.ru_utime + started.ru_stime)
    logic = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures_found["cpu_s_logic"] = (logic.ru_utime + logic.ru_stime) - (simulated.ru_utime + simulated.ru_stime)

    lower = {}
    for rate in rates:
        lower[rate], found_at_rate = at_rate(lane_link, folder, rate)
        lower[rate].clock = found["clock"]
        figures_found.update({f"{RATE_PREFIXES[rate]}_{name}": value for name, value in found_at_rate.items()})

    if plot:
        centre = np.abs(phases - (noisy.phase if noisy.height > 0 else clean.phase)) < 0.5 + 1e-9
        title = (f"far-end bathtub, model from the blocks (mux_pdrv and ffe_drv extracted), {corner} corner, trained codes\n"
                 f"{model.RANDOM_JITTER * 1e12:g} ps rms jitter, {model.VOLTAGE_NOISE * 1e3:g} mV rms noise assumed")
        model.bathtub_plot(plot, phases[centre], bathtub[centre], model.BER_TARGET, title)
    return Trained(pre, post, code, result.trained, list(result.words), figures_found, lane_model, found["clock"],
                   rates=lower, lane_link=lane_link)


def modes_table(folder, header, cells, base, swings=range(4), rates=(0, 1, 2)):
    """The model at every swing code, each trained at every rate, as ((swing, rate), figures) in turn. base is the
    Trained of the reset swing code, whose link, duty path and final muxes' clock are kept; the other codes
    simulate their own pulses and impedances, all side by side."""
    links = {}
    others = [swing for swing in swings if swing != bench.SWING_RESET]
    for swing in swings:
        (folder / f"swing{swing}").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, 2 * len(others))) as pool:
        jobs = {}
        for swing in others:
            place = folder / f"swing{swing}"
            bench.spiceinit(place)
            jobs[swing] = (pool.submit(near_end_pulses, place, header, cells, PULSE_CODES, base.clock, swing),
                           pool.submit(impedances, place, header, cells, PULSE_CODES, swing))
        for swing, (pulses_job, impedance_job) in jobs.items():
            pulses, _, offset, _ = pulses_job.result()
            source, pad, _ = impedance_job.result()
            links[swing] = link.Link.from_blocks(pulses, link.tap_units(*PULSE_CODES), source, pad, offset,
                                                 base.lane_link.duty)
    for swing in swings:
        for rate in rates:
            _, found = at_rate(links.get(swing, base.lane_link), folder / f"swing{swing}", rate)
            yield (swing, rate), found


def run_folder():
    header, cells, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)
    return header, cells, folder


def trained_lane(plot=None, rates=()):
    """The model at the signoff run's corner with the codes its logic found, and 24 ser_data
    words of PRBS after checker lock, bit 0 first on the line, for the transistor lane. rates are MODE's rate
    codes at which the logic is trained once more, each giving its Trained in the result's rates."""
    header, cells, folder = run_folder()
    return figures(folder, header, cells, os.environ.get("SIGNOFF_CORNER", "unknown"), plot, rates)


def compare(transistor_height_mv, plot=None, trained=None, window=None):
    """The model at the signoff run's corner against the transistor lane's far-end eye height.

    Returns model_error_pct and the model's figures at the trained codes. trained is what trained_lane gave,
    when the lane bench has already built the model; otherwise the blocks are simulated in the run's folder.
    window, (prbs7 phase, UI parity) of the transistor lane's 127 compared bits, puts the model's eye over
    the same bits for the comparison; without it the model's eye over both parities is compared.
    """
    found = trained if trained is not None else trained_lane(plot)
    result = dict(found.figures)
    if window is not None:
        if found.lane_model is None:
            raise BenchError("the trained model carries no lane for an eye over the lane's window")
        eye = found.lane_model.window_eye(*window, repeats=found.repeats)
        result["model_window_eye_height_mv"] = eye.height * 1e3
    if transistor_height_mv is not None:
        height = result["model_window_eye_height_mv" if window is not None else "model_eye_height_mv"]
        result["model_error_pct"] = model.model_error_pct(height, transistor_height_mv)
    return result.get("model_error_pct"), result
