import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import compare_extraction  # noqa: E402


def write_runs(folder, name, scale, skip=None):
    for bench in ("driver", "lane"):
        log = folder / f"{name}-{bench}" / "spec" / bench / "typical" / "command.log"
        log.parent.mkdir(parents=True)
        lines = [f"{key} = {1000 * scale + index}" for index, (row_bench, key, _) in enumerate(compare_extraction.ROWS)
                 if row_bench == bench and key != skip]
        log.write_text("# a comment = not a figure\n" + "\n".join(lines) + "\nrow eye, met\n")


def test_table_puts_each_netlist_in_its_own_column(tmp_path):
    write_runs(tmp_path, "flat", 2)
    write_runs(tmp_path, "merged", 1)
    text = compare_extraction.table(tmp_path, ["flat", "merged"])
    lines = text.splitlines()
    assert lines[0] == "| Figure | flat | merged |"
    assert len(lines) == 2 + len(compare_extraction.ROWS)
    assert lines[2] == "| MOS devices, driver deck | 2000 | 1000 |"
    assert "| far-end eye height (mV) | 2017 | 1017 |" in lines


def test_a_missing_figure_or_run_fails(tmp_path):
    write_runs(tmp_path, "flat", 2, skip="eye_height_mv")
    write_runs(tmp_path, "merged", 1)
    with pytest.raises(compare_extraction.CompareError, match="flat netlist printed no eye_height_mv"):
        compare_extraction.table(tmp_path, ["flat", "merged"])
    with pytest.raises(compare_extraction.CompareError, match="no bench output"):
        compare_extraction.table(tmp_path, ["merged", "fingers"])


def test_a_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, "merged", 1)
    log = tmp_path / "merged-lane" / "spec" / "lane" / "typical" / "command.log"
    for garbled in ("eye_height_mv = nan", "eye_height_mv = twelve"):
        log.write_text(log.read_text().replace("eye_height_mv = 1017", garbled).replace("= nan", "= nan"))
        with pytest.raises(compare_extraction.CompareError, match="eye_height_mv"):
            compare_extraction.table(tmp_path, ["merged"])
        log.write_text(log.read_text().replace(garbled, "eye_height_mv = 1017"))
