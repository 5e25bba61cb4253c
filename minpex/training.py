"""The lane logic in Icarus under cocotb, closed around the link: runner calls and their results."""

import dataclasses
import json
import os
import pickle
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
MODULE = "lane_model_tb"
TOP = "lane_ctrl"
SEED = 5101

# the settings file's name is passed to the testbench in this variable
SETTINGS = "LANE_SETTINGS"


class TrainingError(Exception):
    pass


# The margin scan in training sweeps four posts either side of the reset post, up to the 14 that pre 0
# leaves. Around the typical model the region fills the sweep from post 4 up and is 10 codes at post 3, so
# lower posts could not win there and would add about 12 us of scan each.
RESET_POST = 10
SCAN_POSTS = (6, 14)

# rate codes of MODE for 10, 5 and 2.5 Gb/s, and the posts the scan sweeps at each
# Around the typical model the eye at 5 and 2.5 Gb/s is tallest at post 0 (274 and 458 mV without noise, against
# 204 and 215 mV at post 10) because a post tap one 100 ps UI long only sharpens the edges of a data bit two or
# four UIs long, and as the duty code moves no data edge at these rates, every open post would fill the sweep
# and the scan would keep the highest post of a wider range.
RATES = (0, 1, 2)
RATE_POSTS = {0: SCAN_POSTS, 1: (0, 0), 2: (0, 0)}

# the testbench's case for each way of training
CASES = {"scan": "scan_training", "cold": "cold_training"}


@dataclasses.dataclass
class Training:
    """Training from reset, by the margin scan over SCAN_POSTS or cold with the registers' reset taps.

    codes: (ffe_pre, ffe_post, duty_code) at the outputs once trained, duty_code signed. flips: flip codes of
    the plain and chopped polarities. trace: time in ns against codes and checker errors. words: ser_data words
    on consecutive clk_gear edges after checker lock, bit 0 first on the line. region: the scan's error-free
    region as (first code, width, post), all zero after cold training.
    """

    codes: tuple
    trained: bool
    cal_fail: bool
    locked: bool
    scan_clipped: bool
    flips: tuple
    training_us: float
    trace: dict
    words: list
    mode: str = "cold"
    region: tuple = (0, 0, 0)
    rate: int = 0


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise TrainingError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return found


def simulate(lane_link, folder, cases, options=None):
    """Build lane_ctrl in folder and run the named cases of the testbench around lane_link.

    Returns {case: result} for every case that reported, and the names of the cases that cocotb failed
    (an exception or a failed assertion inside the case). A case that neither reported nor ran is missing
    from both, and the caller counts it.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link_file, results_file, settings_file = (folder / name for name in ("link.pickle", "cases.json",
                                                                         "settings.json"))
    with open(link_file, "wb") as output:
        pickle.dump(lane_link, output)
    results_file.unlink(missing_ok=True)
    settings_file.write_text(json.dumps(dict(options or {}, link=str(link_file), results=str(results_file))))

    # cocotb's runner hands this process's sys.path to the simulator's Python
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"Icarus could not build {TOP}: {error}; see {folder / 'build.log'}") from error
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=list(cases), seed=SEED, build_dir=build,
                    test_dir=folder, extra_env={SETTINGS: str(settings_file)}, results_xml=str(xml),
                    log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"the cocotb run stopped: {error}; see {folder / 'sim.log'}") from error
    if not xml.is_file():
        raise TrainingError(f"the cocotb run wrote no results; see {folder / 'sim.log'}")
    results = json.loads(results_file.read_text()) if results_file.is_file() else {}
    return results, failed_cases(xml)


def failed_cases(xml):
    failed = []
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return failed


def training(result, mode="cold", rate=0):
    """A Training from the result of the case that trained in `mode`, at MODE's rate code `rate`."""
    if mode not in CASES:
        raise TrainingError(f"no training mode {mode}; the modes are {', '.join(CASES)}")
    try:
        figures = result["figures"]
        region = (0, 0, 0)
        if mode == "scan":
            region = tuple(int(figures[name]) for name in ("region_start", "region_width", "region_post"))
        return Training(codes=tuple(figures["codes"]), trained=bool(figures["trained"]),
                        cal_fail=bool(figures["cal_fail"]), locked=bool(figures["locked"]),
                        scan_clipped=bool(figures["scan_clipped"]), flips=tuple(figures["flips"]),
                        training_us=float(figures["training_us"]), trace=result["trace"],
                        words=[int(word) for word in result["words"]], mode=mode, region=region, rate=rate)
    except (KeyError, TypeError, ValueError) as error:
        raise TrainingError(f"the {CASES[mode]} case reported no {error}") from error


def train(lane_link, folder, mode="scan", rate=0):
    """Training from reset in folder: the margin scan over the rate's posts, or cold training with mode "cold".

    rate is MODE's rate code (0, 1 or 2 for 10, 5 and 2.5 Gb/s). At a lower rate the link's receiver samples
    each data bit once, and only the margin scan takes the rate.
    """
    if mode not in CASES:
        raise TrainingError(f"no training mode {mode}; the modes are {', '.join(CASES)}")
    if isinstance(rate, bool) or rate not in RATES:
        raise TrainingError(f"no rate code {rate!r}; the codes are {', '.join(map(str, RATES))}")
    if rate and mode != "scan":
        raise TrainingError(f"{mode} training runs at 10 Gb/s only; rate {rate} needs the margin scan")
    case = CASES[mode]
    scan = dict(posts=RATE_POSTS[rate])
    if rate:
        scan["rate"] = rate
        lane_link = lane_link.at_rate(1 << rate)
    options = dict(scans={"scan_training": scan})
    results, failed = simulate(lane_link, folder, [case], options)
    if case in failed or case not in results:
        raise TrainingError(f"the {case} case did not finish; see {Path(folder) / 'sim.log'}")
    return training(results[case], mode, rate)


def environment_settings():
    """Settings of a run, in the testbench's process."""
    name = os.environ.get(SETTINGS)
    if not name:
        raise TrainingError(f"{SETTINGS} is not set; the testbench runs under minpex.training")
    return json.loads(Path(name).read_text())
