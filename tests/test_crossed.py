import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossed  # noqa: E402

GOOD = (ROOT / "tests/cases/crossed_div2_cml_good.txt").read_text()
SPEC = crossed.SPECS["div2_cml"]


def record(stdout=GOOD, returncode=0, stderr=""):
    return dict(deck="div2_cml_tb.sp", corner="slow_cold", returncode=returncode, stdout=stdout, stderr=stderr,
                cpu_s=53.0, started="2026-12-21T07:40:00+00:00")


def replaced(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


# reading and judging one run

def test_known_good_output_works():
    reasons, keys = crossed.judge(SPEC, record())
    assert reasons == []
    assert keys[0] == "stress 0.927 (within the design's 0.95)"
    assert "div2_cml.ck_to_q_a_ps = 20.25" in keys


def test_failed_run_fails_with_its_reason():
    stderr = ("doAnalyses: TRAN:  Timestep too small; time = 2.41875e-09, timestep = 1.25e-22: "
              'trouble with node "xa.t1"\n'
              "blockrun: div2_cml_tb.sp failed at slow_cold, see build/blocks/div2_cml_tb_crossed/slow_cold/ngspice.log\n")
    reasons, _ = crossed.judge(SPEC, record(stdout=GOOD[:400], returncode=1, stderr=stderr))
    assert reasons == ["run failed (doAnalyses: TRAN:  Timestep too small; time = 2.41875e-09, timestep = 1.25e-22: "
                       "trouble with node \"xa.t1\")"]


def test_failed_run_with_every_figure_still_fails():
    reasons, _ = crossed.judge(SPEC, record(returncode=1, stderr="blockrun: div2_cml_tb.sp failed at slow_cold\n"))
    assert reasons == ["run failed (blockrun: div2_cml_tb.sp failed at slow_cold)"]


def test_crash_without_output_fails():
    reasons, keys = crossed.judge(SPEC, record(stdout="", returncode=-11))
    assert reasons == ["run failed (returned -11)", "printed no figures"]
    assert keys == []


def test_run_that_prints_no_figures_fails():
    reasons, _ = crossed.judge(SPEC, record(stdout="Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"))
    assert reasons == ["printed no figures"]


def test_missing_figure_fails():
    reasons, _ = crossed.judge(SPEC, record(stdout=replaced("div2_cml.vce_max_v = 1.29728\n", "")))
    assert reasons == ["no div2_cml.vce_max_v"]


def test_missing_main_figure_fails():
    reasons, _ = crossed.judge(SPEC, record(stdout=replaced("div2_cml.swing_v = 0.32274\n", "")))
    assert reasons == ["no div2_cml.swing_v"]


@pytest.mark.parametrize("line", [
    "div2_cml.swing_v = 0.32.274",
    "div2_cml.swing_v = ",
    "div2_cml.swing_v = nan",
    "div2_cml.swing_v = 0.32274 volts",
])
def test_garbled_figure_fails(line):
    reasons, _ = crossed.judge(SPEC, record(stdout=replaced("div2_cml.swing_v = 0.32274", line)))
    assert reasons
    assert any("div2_cml.swing_v" in reason and "not a number" in reason for reason in reasons)


def test_garbled_line_fails():
    reasons, _ = crossed.judge(SPEC, record(stdout=GOOD + "swing of the output = 0.3\n"))
    assert reasons == ["unreadable line 'swing of the output = 0.3'"]


def test_cut_line_fails():
    reasons, _ = crossed.judge(SPEC, record(stdout=replaced("div2_cml.mos_max_v = 0.841149", "div2_cml.mos_max_v =")))
    assert any("div2_cml.mos_max_v" in reason for reason in reasons)


def test_failed_check_fails():
    reasons, _ = crossed.judge(SPEC, record(stdout=replaced("div2_cml.first_edge_b = 5", "div2_cml.first_edge_b = 6")))
    assert reasons == ["div2_cml.first_edge_b = 6, must be == 5"]


def test_device_over_its_rating_fails():
    reasons, keys = crossed.judge(SPEC, record(stdout=replaced("div2_cml.vce_max_v = 1.29728",
                                                               "div2_cml.vce_max_v = 1.45")))
    assert reasons == ["div2_cml.vce_max_v = 1.450 V, over its 1.4 V rating"]
    assert keys[0] == "stress 1.036 (over the design's 0.95)"


def test_stress_ratio_over_one_fails():
    spec = crossed.SPECS["div2_tspc"]
    stdout = ("stress_ratio = 1.012\nstress_device = xd1.xmp4 in phase 2\nck_to_q1_rise = 1.6891E-10\n"
              "q1_duty = 0.545619\nq1_period_ns = 1.6\nq2_period_ns = 3.2\nq3_period_ns = 6.4\n")
    reasons, keys = crossed.judge(spec, record(stdout=stdout))
    assert reasons == ["stress_ratio = 1.012, over 1"]
    assert keys[0] == "stress 1.012 (over the design's 0.95)"


@pytest.mark.parametrize("ratio, words", [("0.951", "over"), ("0.949", "within")])
def test_stress_target_beside_the_figure(ratio, words):
    spec = crossed.SPECS["div2_tspc"]
    stdout = (f"stress_ratio = {ratio}\nck_to_q1_rise = 1.6891E-10\n"
              "q1_duty = 0.545619\nq1_period_ns = 1.6\nq2_period_ns = 3.2\nq3_period_ns = 6.4\n")
    reasons, keys = crossed.judge(spec, record(stdout=stdout))
    assert reasons == []
    assert keys[0] == f"stress {ratio} ({words} the design's 0.95)"


@pytest.mark.parametrize("ratio, vce, reason", [
    ("0.976", "1.40272", "vce_main_max = 1.403 V, over its 1.4 V rating"),
    ("1.012", "1.34716", "stress_ratio = 1.012, over 1"),
])
def test_predriver_row_judges_the_driver_pair(ratio, vce, reason):
    spec = crossed.SPECS["mux_pdrv"]
    stdout = (f"stress_ratio = {ratio}\nstress_device = xdut.xq7 ce, running\ntx_1010_mvppd = 974.7\n"
              f"pd_high_below_vcc_v = 0.756278\nvce_main_max = {vce}\nvce_cascode_max = 0.91\n"
              "pd_pre_overshoot_pct = 17.6\npd_overshoot_pct = 5.4\n")
    reasons, _ = crossed.judge(spec, record(stdout=stdout))
    assert reasons == [reason]
    reasons, _ = crossed.judge(spec, record(stdout=stdout.replace(f"vce_main_max = {vce}\n", "")))
    assert "no vce_main_max" in reasons


def test_run_never_made_fails():
    assert crossed.judge(SPEC, None) == (["not run"], [])


def test_prefixed_and_annotated_lines():
    figures, problems = crossed.parse(
        "phase0 release_to_edge = 3.31414e-10 q1_edge = 1 q1_delay = 1.71146e-10\n"
        "stress_device = xd1.xmp4 in phase 2\n"
        "q1_period           =  1.280000e-08 targ=  2.529343e-08 trig=  1.249343e-08\n"
        "vce_master_max = 1.1 1.2 0.9\n"
        "ck_dcc.high_error_ps_code-32 = -50.888\n")
    assert problems == []
    assert figures == {"phase0.release_to_edge": [3.31414e-10], "phase0.q1_edge": [1.0],
                       "phase0.q1_delay": [1.71146e-10], "stress_device": "xd1.xmp4 in phase 2",
                       "q1_period": [1.28e-08], "vce_master_max": [1.1, 1.2, 0.9],
                       "ck_dcc.high_error_ps_code-32": [-50.888]}


# the table

@pytest.fixture
def stored(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "folder", lambda deck, corner: tmp_path / "runs" / deck.stem / corner)

    def store(deck, corner, data):
        target = crossed.folder(deck, corner)
        target.mkdir(parents=True)
        (target / "crossed.json").write_text(json.dumps(data))
    return store


def test_table_marks_every_cell(tmp_path, stored):
    deck = ROOT / "benches/blocks/div2_cml_tb.sp"
    rows = [("div2_cml", ["div2_cml"], deck),
            ("missing", ["missing"], ROOT / "benches/blocks/missing_tb.sp"),
            ("unjudged", ["unjudged"], deck)]
    stored(deck, "slow_cold", record())
    stored(deck, "fast_hot_low", record(stdout="", returncode=1, stderr="Error: no such vector\n"))
    path = tmp_path / "crossed_corners.rst"
    results = crossed.write_table(rows, path=path)
    text = path.read_text()

    assert results[("div2_cml", "slow_cold")][0] == []
    assert results[("div2_cml", "fast_hot_low")][0] == ["run failed (Error: no such vector)", "printed no figures"]
    assert results[("div2_cml", "slow_fastpassive")][0] == ["not run"]
    assert results[("missing", "slow_cold")][0] == ["no bench missing_tb.sp"]
    assert results[("unjudged", "slow_cold")][0] == ["no checks defined for this bench"]

    assert "generated by ``tools/crossed.py``" in text
    assert "Schematic, run 2026-12-21, 2 CPU minutes in all" in text
    cells = [line[len("     - "):] for line in text.splitlines()[text.splitlines().index("Results"):]
             if line.startswith("     - ") and not line.startswith("     - ``")]
    assert len(cells) == 3 * len(crossed.CORNERS)
    assert all(cell.startswith(("works", "fails: ")) for cell in cells)
    assert sum(cell.startswith("works") for cell in cells) == 1
    assert ("     - works. stress 0.927 (within the design's 0.95), div2_cml.ck_to_q_a_ps = 20.25, "
            "div2_cml.swing_v = 0.3227") in text


def test_table_without_runs_passes_nothing(tmp_path, stored):
    path = tmp_path / "crossed_corners.rst"
    results = crossed.write_table(crossed.bench_list(), path=path)
    assert all(reasons for reasons, _ in results.values())
    assert "Schematic, run never, 0 CPU minutes" in path.read_text()


def test_bench_list():
    rows = {name: (cells, deck.name) for name, cells, deck in crossed.bench_list()}
    assert rows["latch_cml_pk"] == (["latch_cml_pk"], "latch_cml_pk_short_tb.sp")
    assert rows["ck_buf"] == (["ck_buf", "ck_buf_lo"], "ck_buf_tb.sp")
    assert rows["ffe_drv"] == (["ffe_drv", "ffe_unit"], "ffe_drv_tb.sp")
    assert list(rows)[-2:] == ["clock_tree", "clock_duty"]
    assert set(rows) <= set(crossed.SPECS)


def test_clock_path_run_without_its_data_fails(tmp_path):
    spec = crossed.SPECS["clock_duty"]
    extra = crossed.clock_duty_figures(tmp_path)
    reasons, _ = crossed.judge(spec, record(stdout="clock_duty.end_ns = 45\n"), extra)
    assert reasons == ["no clock_duty.txt", "no clock_duty.ckm_high_ps", "no clock_duty.data_end_ns",
                       "no clock_duty.gear_edges"]
