import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from minpex import link, prbs, training  # noqa: E402

import logic  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "logic"))
import lane_model_tb  # noqa: E402

CASES = ("first", "second", "third", "fourth")


# judging the cases

def test_every_failed_check_counts():
    results = {"first": {"checks": [["fine", True], ["wrong code", False], ["no lock", False]]},
               "second": {"checks": [["fine", True]]}}
    failures, misses, ran = logic.judge(results, [], CASES[:2])
    assert (failures, ran) == (2, 2)
    assert misses == ["first: wrong code", "first: no lock"]


def test_a_case_that_reported_nothing_or_crashed_counts():
    results = {"first": {"checks": [["fine", True]]}, "third": {"checks": []}, "fourth": {"checks": [["fine", True]]}}
    failures, misses, ran = logic.judge(results, ["fourth"], CASES)
    assert (failures, ran) == (3, 3)
    assert misses == ["second: the case reported nothing", "third: the case made no check",
                      "fourth: cocotb failed the case"]


# the scan's prediction

def region_link(regions):
    """error_free from {post: (lowest code good early, highest code good late)}."""
    def error_free(_, pre, post, code, phase):
        low, high = regions[post]
        return code >= low if phase == link.EARLY else code <= high
    return error_free


@pytest.mark.parametrize("regions, posts, expected", [
    ({2: (10, 14), 3: (9, 17)}, (2, 3), ([9, 9, 3], 0, 13)),
    ({2: (10, 14), 3: (11, 15)}, (2, 3), ([10, 5, 2], 0, 12)),
    ({3: (9, 17), 4: (3, 20)}, (3, 4), ([6, 15, 4], 1, 14)),
    ({3: (3, 20), 4: (9, 17)}, (3, 4), ([6, 15, 3], 1, 14)),
    ({3: (9, 25)}, (3, 3), ([9, 14, 3], 1, 14)),
    ({5: (30, 2), 6: (30, 2)}, (5, 6), ([0, 0, 0], 0, 14)),
])
def test_scan_prediction(monkeypatch, regions, posts, expected):
    # the sweep runs from 6 to 22 around the detector's 14
    monkeypatch.setattr(link, "error_free", region_link(regions))
    found = logic.scan_prediction(None, 14, posts)
    assert (found["region"], found["clipped"], found["code"]) == expected


def test_scan_prediction_moves_into_a_cut_region(monkeypatch):
    # the region 6 to 11 is cut at the sweep's low end and leaves the detector's 14 outside
    monkeypatch.setattr(link, "error_free", region_link({3: (0, 11)}))
    found = logic.scan_prediction(None, 14, (3, 3))
    assert (found["region"], found["clipped"], found["code"], found["offset"]) == ([6, 6, 3], 1, 8, -6)
    monkeypatch.setattr(link, "error_free", region_link({3: (17, 30)}))
    found = logic.scan_prediction(None, 14, (3, 3))
    assert (found["region"], found["clipped"], found["code"], found["offset"]) == ([17, 6, 3], 1, 19, 5)


def test_scan_prediction_ranks_a_wider_cut_run_ahead_within_a_post(monkeypatch):
    # at post 3 a cut run 6 to 12 and a bounded run 15 to 17; the cut one is wider and leaves 14 outside
    def error_free(_, pre, post, code, phase):
        return 6 <= code <= 12 or 15 <= code <= 17
    monkeypatch.setattr(link, "error_free", error_free)
    found = logic.scan_prediction(None, 14, (3, 3))
    assert (found["region"], found["clipped"], found["code"]) == ([6, 7, 3], 1, 9)


def test_scan_prediction_keeps_the_first_of_two_cut_runs_within_a_post(monkeypatch):
    def error_free(_, pre, post, code, phase):
        return code <= 9 or code >= 19
    monkeypatch.setattr(link, "error_free", error_free)
    found = logic.scan_prediction(None, 14, (3, 3))
    assert (found["region"], found["clipped"], found["code"]) == ([6, 4, 3], 1, 7)


@pytest.mark.parametrize("regions, expected", [
    ({3: (0, 12), 4: (10, 16)}, ([10, 7, 4], 0, 13)),
    ({3: (10, 16), 4: (0, 12)}, ([10, 7, 3], 0, 13)),
])
def test_scan_prediction_ranks_a_bounded_region_ahead_at_equal_width(monkeypatch, regions, expected):
    # 7 codes cut at the sweep's low end against 7 bounded ones, in both orders
    monkeypatch.setattr(link, "error_free", region_link(regions))
    found = logic.scan_prediction(None, 14, (3, 4))
    assert (found["region"], found["clipped"], found["code"]) == expected


@pytest.mark.parametrize("posts, stored, post", [
    ((3, 4), 10, 4),
    ((3, 4), 3, 3),
    ((9, 11), 12, 11),
    ((9, 11), 10, 9),
    ((9, 11), 0, 9),
])
def test_scan_prediction_ranks_equal_cut_regions_by_the_stored_post(monkeypatch, posts, stored, post):
    # every post fills the sweep but post 10, which has no good code
    monkeypatch.setattr(link, "error_free", region_link({code: (40, -40) if code == 10 else (0, 40)
                                                         for code in range(16)}))
    found = logic.scan_prediction(None, 14, posts, stored=stored)
    assert (found["region"], found["clipped"], found["code"]) == ([6, 17, post], 1, 14)


def test_scan_prediction_saturates_at_the_range_end(monkeypatch):
    monkeypatch.setattr(link, "error_free", region_link({3: (20, 40)}))
    found = logic.scan_prediction(None, 28, (3, 3))
    assert found["region"] == [20, 12, 3] and found["clipped"] == 1 and found["code"] == 28


def test_scan_prediction_keeps_post_within_the_clamp(monkeypatch):
    monkeypatch.setattr(link, "error_free", region_link({post: (9, 17) if post >= 12 else (12, 14)
                                                         for post in range(16)}))
    assert logic.scan_prediction(None, 14, (10, 15), pre=3)["region"] == [12, 3, 10]
    assert logic.scan_prediction(None, 14, (10, 15), pre=0)["region"] == [9, 9, 12]


# the runner's results

def test_failed_cases_from_the_results(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite name="all">'
                   '<testcase name="good" classname="lane_model_tb"/>'
                   '<testcase name="bad" classname="lane_model_tb"><failure message="raised"/></testcase>'
                   '<testcase name="broken" classname="lane_model_tb"><error message="crashed"/></testcase>'
                   '</testsuite></testsuites>')
    assert training.failed_cases(xml) == ["bad", "broken"]


def test_cold_training_result_missing_a_figure():
    result = {"figures": {"codes": [0, 10, 14], "trained": 1}, "trace": {}, "words": []}
    with pytest.raises(training.TrainingError, match="cal_fail"):
        training.training(result)


def test_cold_training_result():
    figures = dict(codes=[0, 10, 14], trained=1, cal_fail=0, locked=1, scan_clipped=0, flips=[14, 15],
                   training_us=5.05)
    found = training.training({"figures": figures, "trace": {"time_ns": [0.0]}, "words": [3, 4]})
    assert found.codes == (0, 10, 14) and found.flips == (14, 15) and found.words == [3, 4]
    assert found.trained and not found.cal_fail


def test_scan_training_result():
    figures = dict(codes=[0, 10, 13], trained=1, cal_fail=0, locked=1, scan_clipped=1, flips=[14, 13],
                   training_us=120.5, region_start=5, region_width=17, region_post=10)
    found = training.training({"figures": figures, "trace": {}, "words": [3]}, "scan")
    assert found.mode == "scan" and found.region == (5, 17, 10) and found.scan_clipped
    assert training.training({"figures": figures, "trace": {}, "words": [3]}).region == (0, 0, 0)


def test_scan_training_result_missing_the_region():
    figures = dict(codes=[0, 10, 13], trained=1, cal_fail=0, locked=1, scan_clipped=1, flips=[14, 13],
                   training_us=120.5, region_start=5, region_width=17)
    with pytest.raises(training.TrainingError, match="region_post"):
        training.training({"figures": figures, "trace": {}, "words": []}, "scan")


@pytest.mark.parametrize("mode, case", [("scan", "scan_training"), ("cold", "cold_training")])
def test_train_runs_the_case_of_its_mode(monkeypatch, tmp_path, mode, case):
    figures = dict(codes=[0, 9, 12], trained=1, cal_fail=0, locked=1, scan_clipped=0, flips=[14, 13],
                   training_us=9.0, region_start=8, region_width=9, region_post=9)
    calls = []

    def simulate(lane_link, folder, cases, options=None):
        calls.append((list(cases), options))
        return {case: {"figures": figures, "trace": {}, "words": [1, 2]}}, []
    monkeypatch.setattr(training, "simulate", simulate)
    found = training.train(None, tmp_path, mode) if mode == "cold" else training.train(None, tmp_path)
    assert calls[0][0] == [case] and calls[0][1]["scans"]["scan_training"]["posts"] == training.SCAN_POSTS
    assert found.codes == (0, 9, 12) and found.mode == mode
    assert found.region == ((8, 9, 9) if mode == "scan" else (0, 0, 0))


def test_train_fails_on_a_failed_case_or_an_unknown_mode(monkeypatch, tmp_path):
    monkeypatch.setattr(training, "simulate", lambda *arguments: ({}, ["scan_training"]))
    with pytest.raises(training.TrainingError, match="did not finish"):
        training.train(None, tmp_path)
    with pytest.raises(training.TrainingError, match="no training mode"):
        training.train(None, tmp_path, "warm")


def test_testbench_outside_a_run(monkeypatch):
    monkeypatch.delenv(training.SETTINGS, raising=False)
    with pytest.raises(training.TrainingError, match="not set"):
        training.environment_settings()


def test_empty_trace(tmp_path):
    with pytest.raises(logic.BenchError, match="empty"):
        logic.trace_plot(tmp_path / "trace.png", {"time_ns": [1.0]}, "title")


# line bits of the modes

def shift_register(count, order, tap):
    """count bits of x^order + x^tap + 1 from an all-ones register, the newest bit at the low end."""
    register, bits = (1 << order) - 1, []
    for _ in range(count):
        bit = (register >> (order - 1) ^ register >> (tap - 1)) & 1
        register = (register << 1 | bit) & ((1 << order) - 1)
        bits.append(bit)
    return np.array(bits, dtype=np.uint8)


def test_prbs7_shift_register_is_minpex_prbs7():
    assert np.array_equal(shift_register(300, 7, 6), prbs.prbs7(300))


@pytest.mark.parametrize("pattern, order, tap", [(0, 7, 6), (1, 15, 14), (2, 31, 28)])
def test_each_pattern_keeps_its_own_recurrence(pattern, order, tap):
    data = shift_register(600, order, tap)
    assert lane_model_tb.recurrence_misses(data, pattern) == 0
    others = [other for other in lane_model_tb.PATTERNS if other != pattern]
    assert all(lane_model_tb.recurrence_misses(data, other) > 50 for other in others)
    data[400] ^= 1
    # a wrong bit breaks the recurrence at itself and at the two bits that it feeds
    assert lane_model_tb.recurrence_misses(data, pattern) == 3


@pytest.mark.parametrize("rate", [0, 1, 2])
def test_line_data_takes_one_bit_of_each_repeat(rate):
    data = shift_register(256, 15, 14)
    line = np.repeat(data, 1 << rate)
    found, unrepeated = lane_model_tb.line_data(line, rate)
    assert np.array_equal(found, data) and unrepeated == 0
    found, _ = lane_model_tb.line_data(line ^ 1, rate, inverted=True)
    assert np.array_equal(found, data)
    line[(1 << rate) * 40] ^= 1
    found, unrepeated = lane_model_tb.line_data(line, rate)
    assert unrepeated == (0 if rate == 0 else (1 << rate) - 1)
    assert lane_model_tb.recurrence_misses(found, 1) == 3


def test_line_data_sees_a_repeat_one_bit_out():
    line = np.repeat(shift_register(64, 7, 6), 2)
    _, unrepeated = lane_model_tb.line_data(np.roll(line, 1), 1)
    assert unrepeated > 20


def test_line_data_refuses_a_broken_or_empty_line():
    with pytest.raises(ValueError):
        lane_model_tb.line_data(np.zeros(30, dtype=np.uint8), 2)
    with pytest.raises(ValueError):
        lane_model_tb.line_data([], 0)
    with pytest.raises(ValueError):
        lane_model_tb.recurrence_misses(np.zeros(31, dtype=np.uint8), 2)


def test_mode_word_fields():
    assert lane_model_tb.mode_word() == 0
    assert lane_model_tb.mode_word(2, 1, invert_line=True) == 0x1120
    assert lane_model_tb.mode_word(1, 2, invert_check=True) == 0x2210
