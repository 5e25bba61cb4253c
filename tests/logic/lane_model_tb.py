"""Testbench of lane_ctrl closed around the link: cocotb cases, each of which records its checks and figures."""

import json
import pickle
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from minpex import link, prbs, training

GEAR_HALF_NS = 1.6
RESET_NS = 20.0

# registers
TAPS, DUTY, MODE, CONTROL, STATUS, ERRORS, FLIP, SCAN_RANGE, SCAN_RESULT, SWING = range(10)
MODE_SCAN, MODE_DUTY_MANUAL, MODE_IDLE = 0x1, 0x2, 0x8
MODE_RATE_SHIFT, MODE_PATTERN_SHIFT = 4, 8
MODE_INVERT_LINE, MODE_INVERT_CHECK = 0x1000, 0x2000
RETRAIN, CLEAR = 0x1, 0x2
STATUS_CLAMPED, STATUS_BAD_ADDRESS, STATUS_LOCK_LOST, STATUS_BAD_CODE = 4, 5, 7, 16
SWING_RESET = 1

# the patterns' order and second tap, x^order + x^tap + 1
PATTERNS = {0: (7, 6), 1: (15, 14), 2: (31, 28)}

# sequencer states
STATE_RESET = 0
STATE_DUTY, STATE_SCAN, STATE_LOCK, STATE_READY, STATE_WAKE_DUTY = 2, 4, 5, 6, 9

# the word that the logic sends while the duty loop calibrates, bit 0 first
CLOCK_WORD = 0x5555_5555

OUTCOME_WORDS = 4000
LOCKED_WORDS = 24
PRBS_SETTLE_BITS = 128
RELEASE_WORDS = 4


def signed(value, bits):
    value = int(value)
    return value - (1 << bits) if value >> (bits - 1) & 1 else value


def thermometer(value, width):
    """Units on in a thermometer code, or None when the code is not one."""
    on = bin(value).count("1")
    return on if value == (1 << on) - 1 and on <= width else None


class Record:
    """Checks and figures of one case."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.extra = {}

    def check(self, condition, text):
        self.checks.append([text, bool(condition)])
        if not condition:
            cocotb.log.warning(f"{self.name}: miss: {text}")

    def save(self, settings):
        path = Path(settings["results"])
        results = json.loads(path.read_text()) if path.is_file() else {}
        results[self.name] = dict(checks=self.checks, figures=self.figures, **self.extra)
        path.write_text(json.dumps(results))


class Lane:
    """lane_ctrl on the lane's clocks, with the link as its line and receiver and the link's duty path as its
    detector.

    clk_gear runs at 3.2 ns and clk_word is divided from it, both held low while rst_n is. The first TSPC stage
    takes ser_data on each rising clk_gear edge, bit 0 first on the line. Codes, chop, strobe and rx_phase are
    read in the middle of each clk_word cycle, where rx_word and dcc_dec are driven too. The comparator decides
    on the averager's value at the clk_word edge that raised the strobe.
    """

    def __init__(self, dut, lane_link, stuck=None, misread=0):
        self.dut = dut
        self.link = lane_link
        self.misread = misread
        self.receiver = link.Receiver(lane_link)
        self.averager = link.Averager(self.detector_path(), stuck=stuck)
        self.detector_state = (0, 0)
        self.pending = np.zeros(0, dtype=np.uint8)
        self.line = []
        self.received = []
        self.sent_at_power_up = 0
        self.powered = False
        self.trace = dict(time_ns=[], pre=[], post=[], duty=[], errors=[], word_errors=[], locked=[], trained=[],
                          state=[])
        self.tracing = False
        self.time_ns = 0.0
        self.words_after_lock = None
        self.lock_seen_ns = None
        self.unit_mismatches = 0

    def detector_path(self):
        """The duty path as the detector sees it, `misread` codes above the eye's centre."""
        duty = self.link.duty
        return duty.moved(shift=duty.shift + self.misread) if self.misread else duty

    def drift(self, shift=None, offset=None):
        """The duty path drifts, as the clock path may while the lane is idle."""
        self.link = self.link.moved(shift, offset)
        self.receiver.link = self.link
        self.averager.duty = self.detector_path()
        self.averager.change(self.time_ns * 1e-9, *self.detector_state)

    def slip(self):
        """Every bit from here on reaches rx_word one bit late."""
        self.pending = np.concatenate((np.zeros(1, dtype=np.uint8), self.pending))

    async def clocks(self):
        dut = self.dut
        gear = word = 0
        dut.clk_gear.value = 0
        dut.clk_word.value = 0
        while True:
            await Timer(GEAR_HALF_NS, "ns")
            self.time_ns += GEAR_HALF_NS
            if not int(dut.rst_n.value):
                gear = word = 0
                dut.clk_gear.value = 0
                dut.clk_word.value = 0
                continue
            if gear:
                gear = 0
                dut.clk_gear.value = 0
                continue
            self.capture()
            gear, word = 1, word ^ 1
            dut.clk_gear.value = 1
            dut.clk_word.value = word
            if not word:
                self.middle()

    def capture(self):
        data = int(self.dut.ser_data.value)
        bits = [(data >> bit) & 1 for bit in range(32)]
        self.line.extend(bits)
        if self.words_after_lock is not None and len(self.words_after_lock) < LOCKED_WORDS:
            self.words_after_lock.append(data)
        if int(self.dut.pd.value):
            if self.powered:
                self.receiver.power_down()
                self.pending = np.zeros(0, dtype=np.uint8)
                self.powered = False
            return
        if not self.powered:
            self.powered = True
            self.sent_at_power_up = len(self.line) - 32
            self.received = []
        decided = self.receiver.send(bits)
        self.received.extend(decided.tolist())
        self.pending = np.concatenate((self.pending, decided))

    def middle(self):
        dut = self.dut
        edge = (self.time_ns - GEAR_HALF_NS * 2) * 1e-9
        state = (signed(dut.duty_code.value, 6), int(dut.dcc_chop.value))
        if state != self.detector_state:
            self.averager.change(edge, *state)
            self.detector_state = state
        dut.dcc_dec.value = int(self.averager.decide(edge)) if int(dut.dcc_strobe.value) else 0

        self.receiver.codes = (*self.taps(), state[0])
        self.receiver.phase = int(dut.rx_phase.value)
        if int(dut.pd.value) or self.pending.size < 64:
            dut.rx_word.value = 0
        else:
            word, self.pending = self.pending[:64], self.pending[64:]
            dut.rx_word.value = int(sum(int(bit) << index for index, bit in enumerate(word)))

        locked = int(dut.locked.value)
        if locked and self.lock_seen_ns is None:
            self.lock_seen_ns = self.time_ns
            self.words_after_lock = []
        if self.tracing:
            self.record(locked)

    def record(self, locked):
        dut = self.dut
        pre, post = self.taps()
        values = dict(pre=pre, post=post, duty=signed(dut.duty_code.value, 6),
                      errors=int(dut.error_count.value), word_errors=int(dut.word_errors.value), locked=locked,
                      trained=int(dut.trained.value), state=int(dut.state.value))
        trace = self.trace
        if not trace["time_ns"] or any(trace[name][-1] != value for name, value in values.items()):
            trace["time_ns"].append(round(self.time_ns, 3))
            for name, value in values.items():
                trace[name].append(value)

    # register access and waits, driven in the middle of a clk_word cycle

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.tx_word.value = 0
        dut.rx_word.value = 0
        dut.dcc_dec.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        self.task = cocotb.start_soon(self.clocks())
        await Timer(RESET_NS, "ns")
        dut.rst_n.value = 1
        self.released_ns = self.time_ns

        # the reset synchronisers hold the logic for two more clk_word edges, and writes before then are lost
        await self.words(RELEASE_WORDS)

    def stop(self):
        self.task.cancel()

    async def write(self, address, data):
        await FallingEdge(self.dut.clk_word)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.clk_word)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk_word)
        self.dut.reg_addr.value = address
        await FallingEdge(self.dut.clk_word)
        return int(self.dut.reg_rdata.value)

    async def words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_word)

    async def outcome(self, limit=OUTCOME_WORDS):
        """Waits for trained or cal_fail; returns the words waited."""
        waited = 0
        while not (int(self.dut.trained.value) or int(self.dut.cal_fail.value)) and waited < limit:
            await RisingEdge(self.dut.clk_word)
            waited += 1
        return waited

    async def state(self, wanted, limit=OUTCOME_WORDS):
        waited = 0
        while int(self.dut.state.value) != wanted and waited < limit:
            await RisingEdge(self.dut.clk_word)
            waited += 1
        return int(self.dut.state.value) == wanted

    async def retrain(self, mode):
        await self.write(MODE, mode)
        self.lock_seen_ns = None
        self.words_after_lock = None
        await self.write(CONTROL, RETRAIN | CLEAR)
        await self.words(4)

    async def flips(self):
        value = await self.read(FLIP)
        return signed(value & 0x7F, 7), signed(value >> 8 & 0x7F, 7)

    def status(self):
        dut = self.dut
        return dict(trained=int(dut.trained.value), cal_fail=int(dut.cal_fail.value), locked=int(dut.locked.value),
                    scan_clipped=int(dut.scan_clipped.value))

    def taps(self):
        """Tap units as the driver takes them, from the thermometer outputs where lane_ctrl has them. A
        thermometer output that is not one, or that differs from the binary code, is counted."""
        dut = self.dut
        binary = (int(dut.ffe_pre.value), int(dut.ffe_post.value))
        if not hasattr(dut, "ffe_pre_units"):
            return binary
        units = (thermometer(int(dut.ffe_pre_units.value), 7), thermometer(int(dut.ffe_post_units.value), 15))
        if units != binary:
            self.unit_mismatches += 1
        return tuple(code if unit is None else unit for unit, code in zip(units, binary))

    def codes(self):
        return (*self.taps(), signed(self.dut.duty_code.value, 6))


def line_data(line, rate, inverted=False):
    """Data bits of line bits sent 2**rate times each, from the first of each repeat, and the line bits that
    differ from the first of their repeat."""
    line = np.asarray(line, dtype=np.uint8)
    repeats = 1 << rate
    if line.ndim != 1 or line.size == 0 or line.size % repeats:
        raise ValueError(f"{line.size} line bits do not fill repeats of {repeats}")
    groups = line.reshape(-1, repeats)
    unrepeated = int(np.count_nonzero(groups != groups[:, :1]))
    return groups[:, 0] ^ np.uint8(bool(inverted)), unrepeated


def recurrence_misses(data, pattern):
    """Data bits that break the pattern's recurrence, bit n = bit n - order xor bit n - tap."""
    order, tap = PATTERNS[pattern]
    data = np.asarray(data, dtype=np.uint8)
    if data.size <= order:
        raise ValueError(f"{data.size} data bits are too few for PRBS{order}")
    return int(np.count_nonzero(data[order:] != (data[:-order] ^ data[order - tap:data.size - tap])))


def mode_word(rate=0, pattern=0, invert_line=False, invert_check=False):
    return (rate << MODE_RATE_SHIFT | pattern << MODE_PATTERN_SHIFT | (MODE_INVERT_LINE if invert_line else 0)
            | (MODE_INVERT_CHECK if invert_check else 0))


def settings():
    return training.environment_settings()


def loaded(options):
    with open(options["link"], "rb") as source:
        return pickle.load(source)


async def trained_lane(dut, record, lane_link, stuck=None, tracing=False):
    """Reset and cold training; the checks every trained case shares."""
    lane = Lane(dut, lane_link, stuck)
    lane.tracing = tracing
    await lane.start()
    waited = await lane.outcome()
    flips = await lane.flips()
    expected, midpoint, _ = lane_link.duty.calibration()
    centre = lane_link.duty.centre()
    code = lane.codes()[2]
    record.check(lane.status()["trained"] and not lane.status()["cal_fail"],
                 f"cold training reaches trained in {waited} words")
    record.check(lane.status()["locked"], "checker locked once trained")
    record.check(flips == (expected[0], expected[1]),
                 f"flip codes {flips[0]} and {flips[1]}, the duty path's {expected[0]} and {expected[1]}")
    record.check(code == midpoint and abs(code - centre) <= 1,
                 f"duty code {code}, midpoint {midpoint}, within one code of the detector centre {centre:.2f}")
    record.check(lane.averager.early == 0, f"{lane.averager.early} strobes came before the averager settled")
    record.check(lane.unit_mismatches == 0, f"thermometer units differed from the binary taps in "
                 f"{lane.unit_mismatches} words")
    return lane, waited


# cases

@cocotb.test()
async def cold_training(dut):
    options = settings()
    record = Record("cold_training")
    lane_link = loaded(options)
    lane, _ = await trained_lane(dut, record, lane_link, tracing=True)
    trained_ns = lane.time_ns
    status = lane.status()
    record.check(lane.codes()[:2] == (0, 10), f"taps {lane.codes()[:2]} are the reset values, pre 0 and post 10")
    # a lane that never locks gives no words, and its training still reports
    waited = 0
    while (lane.words_after_lock is None or len(lane.words_after_lock) < LOCKED_WORDS) and waited < OUTCOME_WORDS:
        await RisingEdge(dut.clk_word)
        waited += 1
    await lane.words(8)
    flips = await lane.flips()
    record.figures = dict(codes=list(lane.codes()), flips=list(flips),
                          training_us=(trained_ns - lane.released_ns) / 1e3,
                          **status)
    trace = dict(lane.trace, time_ns=[round(time - lane.released_ns, 3) for time in lane.trace["time_ns"]])
    record.extra = dict(trace=trace, words=lane.words_after_lock or [])
    record.save(options)


@cocotb.test()
async def scan_training(dut):
    """Training from reset in margin-scan mode, with SCAN_RANGE and MODE written while the bias settles."""
    options = settings()
    record = Record("scan_training")
    expected = options["scans"]["scan_training"]
    lane_link = loaded(options)
    lane = Lane(dut, lane_link)
    lane.tracing = True
    await lane.start()
    first, last = expected["posts"]
    await lane.write(SCAN_RANGE, first | last << 8)
    await lane.write(MODE, MODE_SCAN | mode_word(rate=int(expected.get("rate", 0))))
    record.check(int(dut.state.value) < STATE_DUTY, f"range and mode written before calibration, in step "
                 f"{int(dut.state.value)}")

    # words are taken from the lock that lasts into training, not from one during the scan
    detector = None
    waited = 0
    limit = int(dut.SCAN_TIMEOUT.value) + OUTCOME_WORDS
    while not (int(dut.trained.value) or int(dut.cal_fail.value)) and waited < limit:
        await RisingEdge(dut.clk_word)
        waited += 1
        if detector is None and int(dut.state.value) == STATE_SCAN:
            detector = signed(dut.duty_stored.value, 6)
        if not int(dut.locked.value):
            lane.lock_seen_ns = None
            lane.words_after_lock = None
    trained_ns = lane.time_ns
    status = lane.status()
    waited = 0
    while (lane.words_after_lock is None or len(lane.words_after_lock) < LOCKED_WORDS) and waited < OUTCOME_WORDS:
        await RisingEdge(dut.clk_word)
        waited += 1
    await lane.words(8)
    flips = await lane.flips()
    result = await lane.read(SCAN_RESULT)
    taps = await lane.read(TAPS)
    region = (signed(result & 0x3F, 6), result >> 8 & 0x7F, result >> 16 & 0xF)
    codes = lane.codes()

    plain, midpoint, _ = lane_link.duty.calibration()
    record.check(status["trained"] and not status["cal_fail"], f"training in scan mode reaches trained in "
                 f"{(trained_ns - lane.released_ns) / 1e3:.1f} us")
    record.check(status["locked"], "checker locked once trained")
    record.check(flips == (plain[0], plain[1]) and detector == midpoint,
                 f"flip codes {flips[0]} and {flips[1]} and scan around {detector}, the duty path's "
                 f"{plain[0]}, {plain[1]} and {midpoint}")
    record.check(first <= region[2] <= last and codes[1] == region[2] and taps >> 8 & 0xF == region[2],
                 f"post {codes[1]} at the output and {taps >> 8 & 0xF} stored, the region's {region[2]}")
    record.check(region[1] > 0 and region[0] <= codes[2] < region[0] + region[1],
                 f"duty code {codes[2]} inside the region of {region[1]} codes from {region[0]}")
    if "region" in expected:
        record.check(list(region) == list(expected["region"]) and status["scan_clipped"] == expected["clipped"]
                     and codes[2] == expected["code"], f"region {list(region)}, clipped {status['scan_clipped']} "
                     f"and code {codes[2]}, the link's {expected['region']}, {expected['clipped']} and "
                     f"{expected['code']}")
    good = all(link.error_free(lane.link, *codes, phase) for phase in (link.EARLY, link.LATE))
    record.check(good, f"the link is error-free early and late at codes {list(codes)}")
    record.check(lane.averager.early == 0, f"{lane.averager.early} strobes came before the averager settled")
    record.check(lane.unit_mismatches == 0, f"thermometer units differed from the binary taps in "
                 f"{lane.unit_mismatches} words")

    record.figures = dict(codes=list(codes), flips=list(flips), training_us=(trained_ns - lane.released_ns) / 1e3,
                          detector_code=detector, region_start=region[0], region_width=region[1],
                          region_post=region[2], **status)
    trace = dict(lane.trace, time_ns=[round(time - lane.released_ns, 3) for time in lane.trace["time_ns"]])
    record.extra = dict(trace=trace, words=lane.words_after_lock or [])
    record.save(options)


@cocotb.test()
async def far_end_order(dut):
    options = settings()
    record = Record("far_end_order")
    lane_link = loaded(options)
    lane, _ = await trained_lane(dut, record, lane_link)
    await lane.words(64)

    # the generator runs on through the duty step, whose words carry 1010 instead
    line = np.array(lane.line, dtype=np.uint8)
    first = int(np.flatnonzero(line)[0]) // 32 * 32 if line.any() else 0
    words = line[first:first + (line.size - first) // 32 * 32].reshape(-1, 32)
    clock = np.flatnonzero(words @ (1 << np.arange(32, dtype=np.int64)) == CLOCK_WORD)
    expected = prbs.prbs7(words.size).reshape(-1, 32)
    data = np.ones(len(words), dtype=bool)
    data[clock] = False
    one_block = clock.size > 100 and clock[-1] - clock[0] + 1 == clock.size
    record.check(one_block, f"{clock.size} words of 1010 in one block for the duty step")
    record.check(np.array_equal(words[data], expected[data]), f"ser_data stream of {words.size} bits is PRBS7 "
                 f"from its first word outside the duty step, bit 0 first")

    # the receiver may miss 1010 bits at the codes that the duty search tries, and those bits carry no data
    received = np.array(lane.received, dtype=np.uint8)[PRBS_SETTLE_BITS:]
    start = lane.sent_at_power_up + PRBS_SETTLE_BITS
    reference = line[start:start + received.size]
    compared = np.ones(reference.size, dtype=bool)
    if clock.size:
        compared[max(first + clock[0] * 32 - start, 0):max(first + (clock[-1] + 3) * 32 - start, 0)] = False
    wrong = int(np.count_nonzero((received[:reference.size] != reference)[compared]))
    record.check(reference.size == received.size and np.count_nonzero(compared) > 1000 and wrong == 0,
                 f"{np.count_nonzero(compared)} data bits at the far end follow the line in order with {wrong} wrong")
    record.figures = dict(far_end_bits=int(np.count_nonzero(compared)), far_end_wrong=wrong,
                          clock_words=int(clock.size))
    record.save(options)


@cocotb.test()
async def stuck_comparator(dut):
    options = settings()
    record = Record("stuck_comparator")
    lane_link = loaded(options)
    timeout = int(dut.DUTY_TIMEOUT.value)
    for stuck in (0, 1):
        lane = Lane(dut, lane_link, stuck=stuck)
        await lane.start()
        reached = await lane.state(STATE_DUTY)
        waited = 0
        while not int(dut.cal_fail.value) and waited < timeout + 4:
            await RisingEdge(dut.clk_word)
            waited += 1
        status = await lane.read(STATUS)
        record.check(reached and int(dut.cal_fail.value) and status >> 12 & 0xF == STATE_DUTY,
                     f"comparator stuck at {stuck}: cal_fail in the duty step after {waited} words, time-out {timeout}")
        await lane.words(200)
        record.check(not int(dut.trained.value), f"comparator stuck at {stuck}: never trained")
        record.figures[f"stuck{stuck}_words"] = waited
        lane.stop()
    record.save(options)


async def offset_case(dut, name, sign):
    options = settings()
    record = Record(name)
    nominal = loaded(options)
    sigma = float(options["comparator_sigma"])
    lane_link = nominal.moved(offset=nominal.duty.offset + sign * 3 * sigma)
    lane, _ = await trained_lane(dut, record, lane_link)
    flips = await lane.flips()
    plain, _, _ = nominal.duty.calibration()
    record.check(sign * (plain[0] - flips[0]) >= 3,
                 f"the offset moved the plain flip code from {plain[0]} to {flips[0]}")
    record.figures = dict(offset_mv=lane_link.duty.offset * 1e3, duty_code=lane.codes()[2], flips=list(flips),
                          centre=lane_link.duty.centre())
    record.save(options)


@cocotb.test()
async def offset_plus_3_sigma(dut):
    await offset_case(dut, "offset_plus_3_sigma", 1)


@cocotb.test()
async def offset_minus_3_sigma(dut):
    await offset_case(dut, "offset_minus_3_sigma", -1)


async def scanned_lane(dut, record, expected):
    """Margin scan from the detector's code over expected["posts"], checked against the region that the link
    predicts by the scan's own rules."""
    lane = Lane(dut, loaded(settings()), misread=expected["misread"])
    await lane.start()
    first, last = expected["posts"]
    await lane.write(SCAN_RANGE, first | last << 8)
    await lane.retrain(MODE_SCAN)
    phases = set()
    detector = None
    waited = 0
    limit = int(dut.SCAN_TIMEOUT.value) + OUTCOME_WORDS
    while not (int(dut.trained.value) or int(dut.cal_fail.value)) and waited < limit:
        await RisingEdge(dut.clk_word)
        waited += 1
        if int(dut.state.value) == STATE_SCAN:
            phases.add(int(dut.rx_phase.value))
            if detector is None:
                detector = signed(dut.duty_stored.value, 6)
    result = await lane.read(SCAN_RESULT)
    taps = await lane.read(TAPS)
    found = dict(detector_code=detector, duty_code=lane.codes()[2], post=taps >> 8 & 0xF,
                 region_start=signed(result & 0x3F, 6), region_width=result >> 8 & 0x7F,
                 region_post=result >> 16 & 0xF, clipped=int(dut.scan_clipped.value))
    record.check(int(dut.trained.value) and not int(dut.cal_fail.value), f"scan ends trained after {waited} words")
    record.check({link.EARLY, link.LATE} <= phases, "the receiver sampled early and late during the scan")
    record.check(int(dut.rx_phase.value) == link.CENTRE, "the receiver is back at the centre")
    record.check(detector == expected["detector"], f"scan around the detector's code {detector}, "
                 f"the duty path's {expected['detector']}")
    record.check((found["region_start"], found["region_width"], found["region_post"])
                 == tuple(expected["region"]), f"error-free region of {found['region_width']} codes from "
                 f"{found['region_start']} at post {found['region_post']}, the link's {expected['region'][1]} from "
                 f"{expected['region'][0]} at post {expected['region'][2]}")
    record.check(found["clipped"] == expected["clipped"], f"scan_clipped {found['clipped']}, "
                 f"the link's {int(expected['clipped'])}")
    # a detector that reads the eye's centre leaves the scan within one code of it
    near = expected["misread"] != 0 or detector is not None and abs(found["duty_code"] - detector) <= 1
    record.check(found["duty_code"] == expected["code"] and near, f"duty code {found['duty_code']} after the "
                 f"scan, the link's {expected['code']}, detector's {detector}")
    record.check(found["post"] == expected["region"][2] and lane.codes()[1] == found["post"],
                 f"post {found['post']} stored and {lane.codes()[1]} at the output")
    good = all(link.error_free(lane.link, lane.codes()[0], lane.codes()[1], lane.codes()[2], phase)
               for phase in (link.EARLY, link.LATE))
    record.check(good, f"the link is error-free early and late at duty code {lane.codes()[2]}, post "
                 f"{lane.codes()[1]}")
    return lane, found, result


async def scan_case(dut, name):
    options = settings()
    record = Record(name)
    _, found, _ = await scanned_lane(dut, record, options["scans"][name])
    record.figures = found
    record.save(options)


@cocotb.test()
async def scan_centre(dut):
    await scan_case(dut, "scan_centre")


@cocotb.test()
async def scan_clipped(dut):
    await scan_case(dut, "scan_clipped")


@cocotb.test()
async def scan_outside(dut):
    await scan_case(dut, "scan_outside")


@cocotb.test()
async def scan_idle_wake(dut):
    """A scan with a detector that misreads the eye's centre, then idle, a drift of the duty path and a wake:
    the wake's recheck moves the code by the drift and keeps the scan's offset from the detector's code."""
    options = settings()
    expected = options["scans"]["scan_idle_wake"]
    record = Record("scan_idle_wake")
    lane, scanned, result = await scanned_lane(dut, record, expected)
    before = lane.codes()
    await lane.write(MODE, MODE_SCAN | MODE_IDLE)
    await lane.words(10)
    lane.drift(shift=lane.link.duty.shift + float(options["wake_shift"]))
    await lane.write(MODE, MODE_SCAN)
    waited = await lane.outcome()
    _, midpoint, _ = lane.detector_path().calibration()
    wanted = min(max(midpoint + expected["offset"], link.LOWEST_CODE), link.HIGHEST_CODE)
    code = lane.codes()[2]
    record.check(int(dut.trained.value) and int(dut.locked.value) and not int(dut.cal_fail.value),
                 f"wake reaches trained and checker lock in {waited} words")
    record.check(code == wanted, f"duty code {code} after wake, the recheck's midpoint {midpoint} with the "
                 f"scan's offset {expected['offset']:+d}")
    record.check(lane.codes()[:2] == before[:2], f"taps {lane.codes()[:2]} kept through the wake")
    after = await lane.read(SCAN_RESULT)
    record.check(after == result and int(dut.scan_clipped.value) == scanned["clipped"],
                 "the scan's result registers and scan_clipped unchanged by the wake")
    good = all(link.error_free(lane.link, *lane.codes(), phase) for phase in (link.EARLY, link.LATE))
    record.check(good, f"the drifted link is error-free early and late at duty code {code}")
    record.figures = dict(scanned, duty_after=code, midpoint_after=midpoint, offset=expected["offset"])
    record.save(options)


@cocotb.test()
async def slip(dut):
    """The received stream falls one bit late for good once the lane is trained."""
    options = settings()
    record = Record("slip")
    lane_link = loaded(options)
    lane, _ = await trained_lane(dut, record, lane_link)
    await lane.write(CONTROL, CLEAR)
    await lane.words(40)
    status = await lane.read(STATUS)
    record.check(not status >> STATUS_LOCK_LOST & 1, "no loss of lock flagged before the slip")

    lane.slip()
    dropped = 0
    while int(dut.locked.value) and dropped < 40:
        await RisingEdge(dut.clk_word)
        dropped += 1
    record.check(not int(dut.locked.value) and dropped <= 10, f"lock dropped {dropped} words after the slip")
    states = set()
    relocked = 0
    while relocked < 1000:
        await RisingEdge(dut.clk_word)
        relocked += 1
        states.add(int(dut.state.value))
        if int(dut.trained.value) and int(dut.locked.value):
            break
    status = await lane.read(STATUS)
    count = await lane.read(ERRORS)
    record.check(STATE_LOCK in states and int(dut.trained.value) and int(dut.state.value) == STATE_READY,
                 f"back in READY through the lock step {relocked} words after the drop")
    record.check(status >> STATUS_LOCK_LOST & 1, "the loss of lock is flagged")
    record.check(0 < count <= 6 * 64, f"{count} bit errors counted across the slip")
    await lane.words(1000)
    later = await lane.read(ERRORS)
    record.check(later == count and int(dut.locked.value) and int(dut.state.value) == STATE_READY,
                 f"1000 words on: locked in READY, errors {later}")
    await lane.write(CONTROL, CLEAR)
    status = await lane.read(STATUS)
    record.check(not status >> STATUS_LOCK_LOST & 1, "clear drops the flag")
    record.figures = dict(drop_words=dropped, relock_words=relocked, errors=count)
    record.save(options)


@cocotb.test()
async def tap_clamp(dut):
    options = settings()
    record = Record("tap_clamp")
    lane = Lane(dut, loaded(options))
    await lane.start()
    await lane.write(TAPS, 7 | 15 << 8)
    taps = await lane.read(TAPS)
    status = await lane.read(STATUS)
    pre, post = taps & 0x7, taps >> 8 & 0xF
    record.check(pre + post == 14 and post == 14, f"pre 7 post 15 stored as pre {pre} post {post}")
    record.check(status >> STATUS_CLAMPED & 1, "the clamp is flagged")
    await lane.words(2)
    record.check(lane.codes()[:2] == (pre, post), f"clamped taps {lane.codes()[:2]} at the outputs")
    await lane.write(TAPS, 3 | 10 << 8)
    status = await lane.read(STATUS)
    record.check(not status >> STATUS_CLAMPED & 1, "a write within the clamp clears the flag")
    record.figures = dict(pre=pre, post=post)
    record.save(options)


@cocotb.test()
async def idle_wake(dut):
    options = settings()
    record = Record("idle_wake")
    lane_link = loaded(options)
    lane, _ = await trained_lane(dut, record, lane_link)
    before = lane.codes()
    await lane.write(MODE, MODE_IDLE)
    await lane.words(4)
    record.check(int(dut.pd.value) and not int(dut.trained.value) and not int(dut.locked.value),
                 "idle powers down and drops trained and locked")

    # the clock path drifts while idle, so the flip codes move
    shift = float(options["wake_shift"])
    lane.drift(shift=lane_link.duty.shift + shift)
    kept = 0
    for _ in range(200):
        await RisingEdge(dut.clk_word)
        kept += lane.codes() == before
    record.check(kept == 200, f"codes kept through idle in {kept} of 200 words")

    await lane.write(MODE, 0)
    started = lane.time_ns
    waited = await lane.outcome()
    wake_us = (lane.time_ns - started) / 1e3
    flips = await lane.flips()
    expected, midpoint, _ = lane.link.duty.calibration()
    record.check(int(dut.trained.value) and int(dut.locked.value) and not int(dut.pd.value),
                 f"wake reaches trained and checker lock in {waited} words")
    record.check(flips == (expected[0], expected[1]),
                 f"flip codes after wake {flips[0]} and {flips[1]}, moved ones {expected[0]} and {expected[1]}")
    record.check(lane.codes()[2] == midpoint and abs(lane.codes()[2] - lane.link.duty.centre()) <= 1,
                 f"duty code {lane.codes()[2]} after wake, moved centre {lane.link.duty.centre():.2f}")
    record.check(lane.codes()[:2] == before[:2], "taps restored")
    record.check(lane.averager.early == 0, f"{lane.averager.early} strobes came before the averager settled")
    record.figures = dict(wake_us=wake_us, duty_before=before[2], duty_after=lane.codes()[2], flips=list(flips))
    record.save(options)


@cocotb.test()
async def wake_range_end(dut):
    options = settings()
    record = Record("wake_range_end")
    lane_link = loaded(options)
    lane = Lane(dut, lane_link)
    await lane.start()
    await lane.write(DUTY, 30)
    await lane.retrain(MODE_DUTY_MANUAL)
    waited = await lane.outcome()
    record.check(int(dut.trained.value) and lane.codes()[2] == 30, f"trained with stored duty code {lane.codes()[2]}")

    # idle, then the flip codes move past the top of the range
    await lane.write(MODE, MODE_IDLE)
    await lane.words(10)
    lane.drift(shift=lane_link.duty.shift + float(options["range_end_shift"]))
    lowest = 31
    await lane.write(MODE, 0)
    waited = 0
    while not (int(dut.trained.value) or int(dut.cal_fail.value)) and waited < OUTCOME_WORDS:
        await RisingEdge(dut.clk_word)
        waited += 1
        if int(dut.state.value) == STATE_WAKE_DUTY:
            continue
        lowest = min(lowest, lane.codes()[2])
    status = await lane.read(STATUS)
    flips = await lane.flips()
    stored = signed(dut.duty_stored.value, 6)
    record.check(int(dut.cal_fail.value) and not int(dut.trained.value),
                 "a flip code past the range end raises cal_fail")
    record.check(status >> 12 & 0xF == STATE_WAKE_DUTY, f"failed in the wake recheck, step {status >> 12 & 0xF}")
    record.check(max(flips) >= 31 and min(flips) > 0, f"flip codes {flips[0]} and {flips[1]} saturate at the top")
    record.check(stored == 30 and lane.codes()[2] == 30 and lowest == 30,
                 f"stored code {stored}, output {lane.codes()[2]}, lowest output outside the recheck {lowest}")
    record.figures = dict(flips=list(flips), stored=stored)
    record.save(options)


@cocotb.test()
async def injected_errors(dut):
    options = settings()
    record = Record("injected_errors")
    lane_link = loaded(options)
    lane, _ = await trained_lane(dut, record, lane_link)
    await lane.write(CONTROL, CLEAR)
    await lane.words(40)
    clean = await lane.read(ERRORS)
    record.check(clean == 0, f"no errors on the line for 40 words after lock, read {clean}")

    # bits well past the receiver's current position, two of them in one word and both ends of a word
    chooser = random.Random(int(options["error_seed"]))
    start = (len(lane.received) // 64 + 8) * 64
    chosen = {start + 3, start + 17, start + 64 * 3, start + 64 * 5 + 63}
    while len(chosen) < int(options["errors"]):
        chosen.add(start + chooser.randrange(64 * 40))
    lane.receiver.flips = set(chosen)
    await lane.words(80)
    count = await lane.read(ERRORS)
    record.check(count == len(chosen), f"{len(chosen)} flipped bits counted as {count}")
    record.check(int(dut.locked.value), "checker still locked")
    record.figures = dict(injected=len(chosen), counted=count)
    record.save(options)


# modes

async def mode_lane(dut, record, rate=0, pattern=0, invert_line=False, invert_check=False):
    """Training from reset in one mode, then the line's repeats and data and the checker's count, or for a
    checker that disagrees with the line, cal_fail in the lock step."""
    lane = Lane(dut, loaded(settings()))
    await lane.start()
    mode = mode_word(rate, pattern, invert_line, invert_check)
    await lane.retrain(mode)
    started = lane.time_ns
    waited = await lane.outcome()
    training_us = (lane.time_ns - started) / 1e3
    status = await lane.read(STATUS)
    read_mode = await lane.read(MODE)
    name = f"PRBS{PATTERNS[pattern][0]} at {10 / (1 << rate):g} Gb/s"
    figures = dict(training_us=training_us, trained=int(dut.trained.value), cal_fail=int(dut.cal_fail.value),
                   fail_step=status >> 12 & 0xF)
    record.check(read_mode == mode, f"{name}: MODE reads {read_mode:#x}, written {mode:#x}")
    if invert_line != invert_check:
        record.check(int(dut.cal_fail.value) and not int(dut.trained.value) and status >> 12 & 0xF == STATE_LOCK,
                     f"{name}, line inverted {int(invert_line)}, checker {int(invert_check)}: cal_fail in the "
                     f"lock step after {waited} words, step {status >> 12 & 0xF}")
        return lane, figures

    record.check(int(dut.trained.value) and int(dut.locked.value) and not int(dut.cal_fail.value),
                 f"{name}: trained and locked in {waited} words")
    await lane.write(CONTROL, CLEAR)
    await lane.words(200)
    data, unrepeated = line_data(lane.line[-128 * 32:], rate, invert_line)
    misses = recurrence_misses(data, pattern)
    record.check(unrepeated == 0 and misses == 0, f"{name}: {128 * 32} line bits, {unrepeated} not repeated "
                 f"{1 << rate} times, {misses} of {data.size} data bits off the pattern")
    clean = await lane.read(ERRORS)
    record.check(clean == 0, f"{name}: no errors in 200 words after lock, read {clean}")

    # flips at the far end: one on a checked bit of a repeat and one beside it, in each of four words
    repeats = 1 << rate
    start = (len(lane.received) // 64 + 8) * 64
    checked = {start + 64 * word + repeats * (3 + 5 * word) for word in range(4)}
    beside = {bit + 1 for bit in checked} if repeats > 1 else set()
    lane.receiver.flips = checked | beside
    await lane.words(40)
    count = await lane.read(ERRORS)
    record.check(count == len(checked) and int(dut.locked.value),
                 f"{name}: {len(checked)} flips on checked bits and {len(beside)} beside them counted as {count}")
    figures.update(line_bits=128 * 32, unrepeated=unrepeated, pattern_misses=misses, injected=len(checked),
                   counted=count)
    return lane, figures


async def mode_case(dut, name, **mode):
    options = settings()
    record = Record(name)
    _, record.figures = await mode_lane(dut, record, **mode)
    record.save(options)


@cocotb.test()
async def rate_half(dut):
    await mode_case(dut, "rate_half", rate=1)


@cocotb.test()
async def rate_quarter(dut):
    await mode_case(dut, "rate_quarter", rate=2)


async def pattern_case(dut, name, pattern, rate):
    """A pattern's training, count and loss of lock: a slip of one data bit drops lock, which comes back."""
    options = settings()
    record = Record(name)
    lane, figures = await mode_lane(dut, record, rate=rate, pattern=pattern)
    await lane.write(CONTROL, CLEAR)
    for _ in range(1 << rate):
        lane.slip()
    dropped = 0
    while int(dut.locked.value) and dropped < 40:
        await RisingEdge(dut.clk_word)
        dropped += 1
    relocked = 0
    while relocked < 1000 and not (int(dut.trained.value) and int(dut.locked.value)):
        await RisingEdge(dut.clk_word)
        relocked += 1
    status = await lane.read(STATUS)
    record.check(dropped <= 14 and int(dut.trained.value) and int(dut.state.value) == STATE_READY
                 and status >> STATUS_LOCK_LOST & 1, f"PRBS{PATTERNS[pattern][0]}: lock dropped {dropped} words "
                 f"after a slip, READY again {relocked} words later, lock_lost {status >> STATUS_LOCK_LOST & 1}")
    record.figures = dict(figures, drop_words=dropped, relock_words=relocked)
    record.save(options)


@cocotb.test()
async def pattern_prbs15(dut):
    await pattern_case(dut, "pattern_prbs15", 1, 0)


@cocotb.test()
async def pattern_prbs31(dut):
    await pattern_case(dut, "pattern_prbs31", 2, 2)


@cocotb.test()
async def polarity_both(dut):
    """Line and checker inverted train as a plain lane, and the duty step's 1010 is sent as it is."""
    options = settings()
    record = Record("polarity_both")
    lane, record.figures = await mode_lane(dut, record, invert_line=True, invert_check=True)
    words = np.array(lane.line[:len(lane.line) // 32 * 32], dtype=np.uint8).reshape(-1, 32)
    clock = np.flatnonzero(words @ (1 << np.arange(32, dtype=np.int64)) == CLOCK_WORD)
    record.check(clock.size > 100 and clock[-1] - clock[0] + 1 == clock.size,
                 f"{clock.size} words of 1010 in one block for the duty step on the inverted line")
    record.figures["clock_words"] = int(clock.size)
    record.save(options)


@cocotb.test()
async def polarity_line(dut):
    await mode_case(dut, "polarity_line", invert_line=True)


@cocotb.test()
async def polarity_check(dut):
    await mode_case(dut, "polarity_check", invert_check=True)


@cocotb.test()
async def swing_codes(dut):
    """Each swing code through the register to swing_code, and the codes past 3 refused."""
    options = settings()
    record = Record("swing_codes")
    lane = Lane(dut, loaded(options))
    await lane.start()
    stored = await lane.read(SWING)
    record.check(stored == SWING_RESET and int(dut.swing_code.value) == SWING_RESET,
                 f"swing {stored} stored and {int(dut.swing_code.value)} at the output after reset")
    seen = []
    for code in range(4):
        await lane.write(SWING, code)
        await FallingEdge(dut.clk_word)
        seen.append(int(dut.swing_code.value))
        stored = await lane.read(SWING)
        status = await lane.read(STATUS)
        record.check(seen[-1] == code and stored == code and not status >> STATUS_BAD_CODE & 1,
                     f"swing {code}: {seen[-1]} at the output a word after the write, {stored} stored")
    for code in range(4, 8):
        await lane.write(SWING, code)
        stored = await lane.read(SWING)
        status = await lane.read(STATUS)
        record.check(stored == 3 and int(dut.swing_code.value) == 3 and status >> STATUS_BAD_CODE & 1
                     and not status >> STATUS_BAD_ADDRESS & 1,
                     f"swing {code} refused and flagged: {stored} stored, {int(dut.swing_code.value)} at the output")
    await lane.write(CONTROL, CLEAR)
    status = await lane.read(STATUS)
    record.check(not status >> STATUS_BAD_CODE & 1, "clear drops the flag")
    record.figures = dict(outputs=seen)
    record.save(options)


@cocotb.test()
async def bad_mode(dut):
    """Undefined rate and pattern codes are refused, and a new rate or pattern during training restarts it."""
    options = settings()
    record = Record("bad_mode")
    lane = Lane(dut, loaded(options))
    await lane.start()
    kept = await lane.read(MODE)
    for rate, pattern in ((3, 0), (1, 3)):
        await lane.write(CONTROL, CLEAR)
        await lane.write(MODE, mode_word(rate, pattern) | MODE_IDLE)
        value = await lane.read(MODE)
        status = await lane.read(STATUS)
        record.check(value == kept and status >> STATUS_BAD_CODE & 1 and not status >> STATUS_BAD_ADDRESS & 1,
                     f"rate {rate} pattern {pattern} refused and flagged: MODE {value:#x}, was {kept:#x}")
    await lane.write(CONTROL, CLEAR)

    steps = []
    await lane.retrain(0)
    for step, mode in ((STATE_DUTY, mode_word(1, 0)), (STATE_LOCK, mode_word(1, 2))):
        reached = await lane.state(step)
        await lane.words(20)
        await lane.write(MODE, mode)
        await FallingEdge(dut.clk_word)
        steps.append(int(dut.state.value))
        record.check(reached and steps[-1] == STATE_RESET,
                     f"MODE {mode:#x} written in step {step}: step {steps[-1]} next, reset expected")
    waited = await lane.outcome()
    record.check(int(dut.trained.value) and int(dut.locked.value),
                 f"PRBS31 at 5 Gb/s after two restarts: trained in {waited} words")
    await lane.write(MODE, mode_word(0, 1))
    await FallingEdge(dut.clk_word)
    step = int(dut.state.value)
    relocked = await lane.outcome()
    record.check(step == STATE_LOCK and int(dut.trained.value) and int(dut.locked.value),
                 f"PRBS15 once trained: step {step}, then READY in {relocked} words")
    record.figures = dict(restart_steps=steps, trained_words=waited, relock_words=relocked)
    record.save(options)
