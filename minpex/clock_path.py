"""The clock path as the duty bench builds it: its deck, the duty probe, the comparator and the final muxes' clock."""

import re
import resource
from pathlib import Path

import numpy as np

from minpex import measure, rawfile
from minpex.bench import CLOCK_PERIOD, SWING_RESET, BenchError, bench_lines, code_nets, run_ngspice, swing_nets

ROOT = Path(__file__).resolve().parents[1]
PERIOD = CLOCK_PERIOD
CODE_BITS = 6
LOWEST_CODE = -32
HIGHEST_CODE = 31

# probe codes either side of the corner's centring code; V is taken as linear in code between them
PROBE_SPAN = 6

# probe segments: settling, then a window of whole clock periods at the end of each. The first segment is
# longer by LEAD: from the operating point, the retime chains take about 0.4 ns to bring the static 1010 through
# to the tapped predriver, whose first 200 ps period was 178 ps high (slow corner, schematic).
SEGMENT = 0.7e-9
LEAD = 0.4e-9
WINDOW = 2 * PERIOD
SOURCE_EDGE = 50e-12
LOGIC_SOURCE = "1k"
STEP = 5e-12

# the final muxes' clock is read over the last four periods of a run of CLOCK_RUN
CLOCK_RUN = 1.2e-9
CLOCK_WINDOW = 4 * PERIOD

# comparator alone on the averager's output node, 110 kohm in parallel with the divider's 59.4 kohm, on 225 fF,
# at the common mode that the probe run finds
SOURCE_RESISTANCE = "38.6k"
SOURCE_CAPACITANCE = "225f"
SEARCH_SPAN = 64e-3
HALVINGS = 11
STROBE_AT = 0.5e-9
# the logic holds the strobe for half a 156.25 MHz cycle, and the decision is read just before it falls
STROBE_WIDTH = 3.15e-9
DECIDED_AT = STROBE_AT + 3.1e-9

# the driver's taps at the registers' reset values, which training keeps unless a margin scan moves them
RESET_TAPS = {"pre": 0, "post": 10}

LEVELS = ["spice/clock_tree.sp", "spice/serializer.sp"]
CLOCK_SOURCES = {"vvcc", "vvdd", "vvss", "vckp", "vckp3", "vckn", "vckn3", "rckp", "rckn", "iref", "vpd", "rpd"}
RESET_RELEASE = 0.1e-9
START_RELEASE = 0.3e-9

# The lane's optran start from stepped supplies is marginal in ck_dcc (doc/notes/ck_dcc-ramp.md): a deck whose
# operating point failed with one step found it with another, so a run whose operating point fails is tried
# with the next step in turn (doc/notes/duty-bench-start.md).
OPTRAN_STEPS = ("100p", "150p", "70p", "200p")
DETECTOR = {"selp": "xclk.xdcd.selp", "seln": "xclk.xdcd.seln", "ap": "xclk.xdcd.ap", "an": "xclk.xdcd.an",
            "avp": "xclk.avp", "avn": "xclk.avn"}
CLOCKS = ["cklp", "ckln", "ckmp", "ckmn"]
# what xdcd reads in spice/lane.sp: the main tap's predriver output, a 1010 while the logic calibrates
TAP = ("mainp", "mainn")

# subcircuits that the clock path's deck takes from the run's netlist
CELLS = ("bias", "ck_dcc", "ck_buf", "ck_buf_lo", "div2_cml", "ck_cml2cmos", "div2_tspc", "rst_sync", "dcd_avg",
         "cmp_sa", "latch_cml_pk", "mux_pdrv", "ffe_drv", "ffe_unit", "pad_esd", "sg13g2_buf_4", "sg13g2_buf_8",
         "sg13g2_buf_16", "sg13g2_dfrbp_1")


# waveforms

def high_time(time, wave, start, stop):
    try:
        return measure.high_time(time, wave, PERIOD, start, stop)
    except ValueError as error:
        raise BenchError(str(error)) from error


# decks

def lane_lines(volts, names):
    return [line for line in bench_lines(volts) if line and line.split()[0] in names]


def code_levels(code, vdd):
    bits = code & (2 ** CODE_BITS - 1)
    return [vdd * (bits >> bit & 1) for bit in range(CODE_BITS)]


def code_points(schedule, vdd):
    """PWL points of each duty code bit and of the chopper over the probe's segments."""
    bits = [stepped([vdd * ((code & 0x3F) >> bit & 1) for code, _ in schedule], SEGMENT) for bit in range(CODE_BITS)]
    chop = stepped([vdd * chop for _, chop in schedule], SEGMENT)
    return bits, chop


def stepped(values, segment):
    """PWL points holding values[k] from LEAD + k*segment (values[0] from zero), with SOURCE_EDGE edges."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = LEAD + index * segment
            points += [(change, values[index - 1]), (change + SOURCE_EDGE, values[index])]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:g}" for time, value in points) + ")"


def clock_path_lines(header, cells, volts, code_bits, chop, odd_change=0.0):
    """Bias, the whole clock path and the retime chains with static data, under the given code and chop.
    The odd streams are at one like the even ones until odd_change, and at zero after it."""
    vdd = volts["vdd"]
    lines = [f'.include "{header}"', f'.include "{cells}"', *(f'.include "{ROOT / path}"' for path in LEVELS), ""]
    lines += ["* supplies, bias reference and the lane bench's 5 GHz clock", *lane_lines(volts, CLOCK_SOURCES),
              f"vrst rsts 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + SOURCE_EDGE:g} {vdd})", "rrst rsts rstb 100",
              "xbias iref pd nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd vss bias", ""]

    lines.append("* duty code, chopper and strobe from the logic")
    for bit, points in enumerate(code_bits):
        lines += [f"vdc{bit} dcs{bit} 0 {pwl(points)}", f"rdc{bit} dcs{bit} dc{bit} {LOGIC_SOURCE}"]
    lines += [f"vchop chops 0 {pwl(chop)}", f"rchop chops chop {LOGIC_SOURCE}",
              "vstrobe strobes 0 0", f"rstrobe strobes strobe {LOGIC_SOURCE}", "cdec dec 0 5f", ""]
    lines += ["xclk ckp ckn dc0 dc1 dc2 dc3 dc4 dc5 rstb chop strobe dec mainp mainn",
              "+ cklp ckln ckmp ckmn ck2ap ck2an ck2bp ck2bn ck1ap ck1an ck1bp ck1bn",
              "+ ck625 ck312 clk_gear clk_word nb_clk vcc vdd vss clock_tree", ""]

    # The operating point has a static clock, which would start the averager 0.13 V from its running level,
    # and .ic does nothing under optran. The selector's outputs are joined by 10 ohm through the operating
    # point instead and released by a ramp with no corner before 0.3 ns (doc/notes/duty-bench-start.md).
    selp, seln = DETECTOR["selp"], DETECTOR["seln"]
    lines += ["* selector outputs joined through the operating point, released after time zero",
              f"vstart start 0 pwl(0 1 {START_RELEASE:g} 0)",
              f"bstart {selp} {seln} i=0.1*v(start)*(v({selp})-v({seln}))", ""]

    lines += ["* retime chains with the even streams at one and the odd at zero, so every final mux sends 1010",
              "vdhi dhi 0 {vcc}", "vdlo dlo 0 {vcc-0.3}", "rep dhi ep 200", "ren dlo en 200",
              *odd_lines(volts, odd_change),
              "xrt ep en op on cklp ckln ckmp ckmn prep pren mainp mainn postp postn nb_rt nb_mux vcc vcc vss retime_ffe",
              "",
              "* wire of the 2.5 and 1.25 GHz clocks and loads of the cmos clocks, in place of the stages they drive",
              *(f"cw{net} {net} 0 30f" for net in ("ck2ap", "ck2an", "ck2bp", "ck2bn", "ck1ap", "ck1an", "ck1bp", "ck1bn")),
              "cw625 ck625 0 100f", "cw312 ck312 0 200f", "cwgear clk_gear 0 300f", "cwword clk_word 0 50f", ""]
    return lines


def odd_lines(volts, change):
    if not change:
        return ["rop dlo op 200", "ron dhi on 200"]
    high, low = volts["vcc"], volts["vcc"] - 0.3
    return [f"vodp odps 0 pwl(0 {high:g} {change:g} {high:g} {change + SOURCE_EDGE:g} {low:g})", "rop odps op 200",
            f"vodn odns 0 pwl(0 {low:g} {change:g} {low:g} {change + SOURCE_EDGE:g} {high:g})", "ron odns on 200"]


def driver_lines(code):
    # The line is its 100 ohm differential impedance. Behind the channel model the near end's mean level was
    # still moving by 120 mV over the 1.5 ns after the 1010 began, which split the crossings by 8.8 ps
    # against 1.2 ps later on (typical corner, one mismatch sample).
    pre, post, _ = code_nets(dict(RESET_TAPS, duty=code))
    codes = " ".join(pre + post + swing_nets(SWING_RESET))
    return ["* driver at the lane's taps, near-end pads and the line's impedance",
            f"xdrv prep pren mainp mainn postp postn txp txn {codes} nb_drv vcc vdd vss ffe_drv",
            "xpadp txp vcc vss pad_esd", "xpadn txn vcc vss pad_esd", "rline txp txn 100", ""]


def comparator_deck(path, header, cells, volts, common, raw):
    """cmp_sa alone on the averager's output impedance; the threshold is halved HALVINGS times from +-SEARCH_SPAN."""
    lines = [f"* {path.stem}", f'.include "{header}"', f'.include "{cells}"',
             f"vvdd vdd 0 {volts['vdd']}", "vvss vss 0 0",
             f"vcm cm 0 {common:.4f}", "vdp srcp cm 0", "vdn cm srcn 0",
             f"rp srcp inp {SOURCE_RESISTANCE}", f"rn srcn inn {SOURCE_RESISTANCE}",
             f"cp inp 0 {SOURCE_CAPACITANCE}", f"cn inn 0 {SOURCE_CAPACITANCE}",
             f"vst strobes 0 pulse(0 {volts['vdd']} {STROBE_AT:g} 50p 50p {STROBE_WIDTH:g} 10n)", "rst strobes strobe 100",
             "xcmp inp inn strobe dec vdd vss cmp_sa", "cdec dec 0 5f",
             ".control",
             f"let low = {-SEARCH_SPAN}", f"let high = {SEARCH_SPAN}", "let step = 0",
             f"while step < {HALVINGS}",
             "  let middle = (low + high) / 2", "  let half = middle / 2",
             "  alter vdp dc = $&half", "  alter vdn dc = $&half",
             f"  tran 10p {DECIDED_AT:g}",
             "  let decided = v(dec)[length(time) - 1]",
             f"  if decided > {volts['vdd'] / 2}", "    let high = middle", "  else", "    let low = middle", "  end",
             "  echo search $&step input $&middle dec $&decided", "  let step = step + 1", "end",
             "echo threshold_low = $&low", "echo threshold_high = $&high",
             f"write {raw.name}", "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def write_deck(path, body, saves, stop, raw, optran_step, method):
    lines = [f"* {path.stem}", *body, f".options method={method} reltol=2e-3", ".control",
             f"optran 1 0 0 {optran_step} 60n 10n"]
    lines += ["save " + " ".join(saves[index:index + 50]) for index in range(0, len(saves), 50)]
    lines += [f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"write {raw.name}", "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, deck, body, saves, stop, raw):
    """Write and run a deck with the lane's start, and run it again if that start fails: with the next optran
    step while the operating point fails, and once under Gear's method if the transient stopped. Returns the
    CPU seconds of every attempt."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    steps = list(OPTRAN_STEPS)
    step, method = steps.pop(0), "trap"
    while True:
        write_deck(deck, body, saves, stop, raw, step, method)
        try:
            run_ngspice(folder, deck, raw)
            return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
        except BenchError:
            log = (folder / (deck.stem + ".log")).read_text()
            if "Transient op failed" in log and steps:
                step = steps.pop(0)
            elif "Transient op failed" not in log and "Timestep too small" in log and method == "trap":
                method = "gear"
            else:
                raise
            print(f"# {deck.name}: {'transient' if method == 'gear' else 'operating point'} failed, run again "
                  f"with optran steps of {step} under the {method} method")


def schedule_for(centre):
    """(code, chop) of the four probe segments. Each code is probed at both polarities back to back, in the order
    that cancels a steady drift of the detector between the two codes."""
    first = max(LOWEST_CODE, centre - PROBE_SPAN)
    second = min(HIGHEST_CODE, centre + PROBE_SPAN)
    return [(first, 0), (first, 1), (second, 1), (second, 0)]


# runs

def comparator_offset(folder, header, cells, volts, common):
    """Offset of the comparator as added to its input, in volts, or +-inf when its decision never changes."""
    deck, raw = folder / "duty_comparator.sp", folder / "duty_comparator.raw"
    comparator_deck(deck, header, cells, volts, common, raw)
    cpu = run_ngspice(folder, deck, raw)
    raw.unlink()
    text = (folder / "duty_comparator.log").read_text()
    found = {}
    for name in ("low", "high"):
        values = [float(value) for value in re.findall(rf"threshold_{name}\s*=\s*(\S+)", text)]
        if not values:
            raise BenchError(f"the comparator search printed no threshold_{name}; see duty_comparator.log")
        found[name] = values[-1]
    threshold = (found["low"] + found["high"]) / 2
    edge = SEARCH_SPAN * (1 - 2.0 ** (1 - HALVINGS))
    if threshold >= edge:
        return -np.inf, threshold, cpu
    if threshold <= -edge:
        return np.inf, threshold, cpu
    return -threshold, threshold, cpu


def probe(folder, header, cells, volts, schedule):
    """Selector output means and both clocks' high times in each segment, and the averager's ratios."""
    bits, chop = code_points(schedule, volts["vdd"])
    # the driver loads the tapped predriver as in the lane; the duty code it is given names only its tap nets
    body = clock_path_lines(header, cells, volts, bits, chop) + driver_lines(schedule[0][0])
    saves = [f"v({net})" for net in (*CLOCKS, *TAP)] + [f"v({node})" for node in DETECTOR.values()]
    deck, raw = folder / "duty_probe.sp", folder / "duty_probe.raw"
    cpu = simulate(folder, deck, body, saves, LEAD + len(schedule) * SEGMENT, raw)

    wave = rawfile.read(raw)
    time = wave["time"]
    node = {name: wave[f"v({net})"] for name, net in DETECTOR.items()}
    ratios = {side: node[f"av{side}"][0] / node[f"sel{side}"][0] for side in "pn"}
    segments = []
    for index, (code, chop_state) in enumerate(schedule):
        stop_at = LEAD + (index + 1) * SEGMENT
        start_at = stop_at - WINDOW
        means = {side: measure.time_average(time, node[f"sel{side}"], start_at, stop_at) for side in "pn"}
        segments.append(dict(
            code=code, chop=chop_state,
            level=ratios["p"] * means["p"] - ratios["n"] * means["n"],
            common=(ratios["p"] * means["p"] + ratios["n"] * means["n"]) / 2,
            detector_high=high_time(time, wave[f"v({TAP[0]})"] - wave[f"v({TAP[1]})"], start_at, stop_at),
            mux_high=high_time(time, wave["v(ckmp)"] - wave["v(ckmn)"], start_at, stop_at)))
    raw.unlink()
    return dict(segments=segments, ratios=ratios, cpu=cpu)


def missing_cells(cells):
    text = Path(cells).read_text()
    return [name for name in CELLS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]


def final_mux_clock(folder, header, cells, volts, code):
    """Levels and edges of the final muxes' clock (ckmp, ckmn) at a duty code, from a short run of the clock
    path, retime chains and driver as the probe builds them, with the chopper at rest."""
    missing = missing_cells(cells)
    if missing:
        raise BenchError(f"the run's netlist lacks {', '.join(missing)}, which the clock path needs")
    bits = [[(0.0, level)] for level in code_levels(code, volts["vdd"])]
    body = clock_path_lines(header, cells, volts, bits, [(0.0, 0.0)]) + driver_lines(code)
    deck, raw = folder / "clock.sp", folder / "clock.raw"
    cpu = simulate(folder, deck, body, ["v(ckmp)", "v(ckmn)"], CLOCK_RUN, raw)
    wave = rawfile.read(raw)
    raw.unlink()
    try:
        found = measure.clock(wave["time"], wave["v(ckmp)"], wave["v(ckmn)"], CLOCK_RUN - CLOCK_WINDOW, CLOCK_RUN)
    except (KeyError, ValueError) as error:
        raise BenchError(f"final muxes' clock in {deck.name}: {error}") from error
    return found, cpu
