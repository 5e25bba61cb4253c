import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from minpex import measure, netlist
from minpex.netlist import Device

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches/driver.py")
driver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver)
CLOCK = measure.Clock((1.50, 1.49), (1.20, 1.19), 20e-12, 22e-12)


def bench_cells():
    """Netlists of the project's own cells that the sign-off configuration simulates for the driver bench: a drawn
    cell's own extraction, otherwise its schematic, which stands in too for a cell that signoff extracts itself.
    The kit's standard cells come from the kit."""
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "driver")
    own = {cell["name"]: cell.get("extracted", cell.get("schematic")) for cell in config.get("cell", [])}
    for name, value in config.get("vars", {}).items():
        own = {cell: path.replace(f"${name}", value) if path else path for cell, path in own.items()}
    own = {name: path for name, path in own.items() if path}
    library = set(config["library"]["cells"]) | set(own)
    return [ROOT / own.get(name, config["library"]["schematic"].format(cell=name))
            for name in bench["cell"] if name in library]


def test_transient_saves_every_watched_node(tmp_path):
    # the bench's own cells, with the kit devices of every instance in the deck
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(source.read_text() for source in bench_cells()))
    devices = driver.watched_devices(cells, driver.deck(tmp_path / "header.spice", cells, (0, 0), [], CLOCK))
    instances = {device.name.split(".")[0] for device in devices}
    assert instances == {"xbias", "xpre", "xmain", "xpost", "xdrv"}
    assert {"npn13G2", "sg13_lv_nmos", "sg13_hv_nmos"} <= {device.kind for device in devices}

    text = driver.deck(tmp_path / "header.spice", cells, (0, 0), driver.transient("run", netlist.stress_nodes(devices)),
                       CLOCK)
    saved = {word for line in text.splitlines() if line.startswith("save ") for word in line.split()[1:]}
    assert {f"v({node})" for node in netlist.stress_nodes(devices)} <= saved
    assert {"v(txp)", "v(txn)", "v(xdrv.em)", "v(xdrv.ep)", "v(xdrv.eo)"} <= saved
    assert "write run.raw" in text and "write run_linear.raw" in text


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    seconds = lambda time: float(time[:-1]) * 1e-12 if time.endswith("p") else float(time)
    return [(seconds(time), level) for time, level in zip(words[0::2], words[1::2])]


def test_idle_run_drives_pd_through_both_edges(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    idle = driver.deck(header, cells, (7, 7), driver.transient("idle", set(), idle=True), CLOCK, idle=True)
    lines = idle.splitlines()
    assert "xbias iref pd nb_clk nb nb_mux nb_rt nb_ser vcc vdd 0 bias" in lines
    assert "rpd pds pd 1k" in lines

    # pd rises once the pattern has run, and falls with the pattern still to run for the wake
    source = next(line for line in lines if line.startswith("vpd "))
    points = pwl_points(source)
    assert [level for _, level in points] == ["0", "0", "{vdd}", "{vdd}", "0"]
    times = [time for time, _ in points]
    assert times[1] == pytest.approx(driver.START + len(driver.PATTERN) * driver.UI)
    assert times[2] - times[1] == pytest.approx(50e-12)
    assert times[3] - times[2] >= 3e-9 and times[4] - times[3] == pytest.approx(50e-12)
    stop = next(float(line.split()[2].rstrip("n")) * 1e-9 for line in lines if line.startswith("tran "))
    assert stop - times[4] >= 10e-9
    data = pwl_points(next(line for line in lines if line.startswith("vmain_ap ")))
    assert max(time for time, _ in data) > times[4] + 5e-9
    clock = pwl_points(next(line for line in lines if line.startswith("vckp ")))
    assert max(time for time, _ in clock) >= stop - 2 * driver.UI

    # the other runs hold pd low through the same resistor
    other = driver.deck(header, cells, (0, 0), driver.transient("ffe_off", set()), CLOCK).splitlines()
    assert "vpd pds 0 0" in other and "rpd pds pd 1k" in other
    assert "xbias iref pd nb_clk nb nb_mux nb_rt nb_ser vcc vdd 0 bias" in other
    assert not any("pwl(" in line for line in other if line.startswith("vpd "))


def test_running_deck_takes_the_corner_clock(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    lines = driver.deck(header, cells, (0, 0), driver.transient("ffe_off", set()), CLOCK).splitlines()
    clock = pwl_points(next(line for line in lines if line.startswith("vckp ")))
    assert {float(level) for _, level in clock[3:]} == {1.495, 1.195}
    rising = [time for (time, level), (_, after) in zip(clock[3:], clock[4:]) if float(level) < float(after)]
    assert rising[0] == pytest.approx(driver.START - 20e-12 / 0.6 / 2)
    static = driver.deck(header, cells, (0, 0), [], static=True).splitlines()
    assert "vckp sckp 0 {vcc-1.03}" in static and "rckp sckp ckp 100" in static
    with pytest.raises(driver.BenchError):
        driver.deck(header, cells, (0, 0), [])


TIME = np.arange(0, 10e-9, 0.5e-9)
NPN = [Device("xq1", "npn13G2", ("c", "b", "e", "0"))]


def npn_wave(peaks):
    """Emitter and base at 0 V, collector at 0.7 V with the given (time, volts) peaks."""
    collector = np.full(len(TIME), 0.7)
    for time, volts in peaks:
        collector[np.argmin(abs(TIME - time))] = volts
    return {"time": TIME, "v(c)": collector, "v(b)": np.zeros(len(TIME)), "v(e)": np.zeros(len(TIME))}


@pytest.mark.parametrize("early, late", [(1.26, 1.12), (1.12, 1.26)])
def test_window_stress_counts_only_its_window(early, late):
    wave = npn_wave([(2e-9, early), (6e-9, late)])
    found = driver.window_stress(wave, NPN, 4e-9)
    assert found.ratio == pytest.approx(late / 1.4)
    assert found.time == pytest.approx(6e-9) and found.pair == "ce" and found.device == "xq1"
    whole = driver.window_stress(wave, NPN, 0.0)
    assert whole.ratio == pytest.approx(max(early, late) / 1.4)
    assert whole.time == pytest.approx(2e-9 if early > late else 6e-9)
    assert driver.window_stress(wave, NPN, 0.0, 4e-9).ratio == pytest.approx(early / 1.4)


def test_window_keeps_every_vector_on_its_time_points():
    wave = npn_wave([(6e-9, 1.3)])
    part = driver.window(wave, 1.9e-9, 3.1e-9)
    assert list(part["time"]) == pytest.approx([2e-9, 2.5e-9, 3e-9])
    assert set(part) == set(wave) and all(len(values) == 3 for values in part.values())


def test_window_stress_fails_on_missing_or_empty_input():
    wave = npn_wave([(6e-9, 1.3)])
    with pytest.raises(driver.BenchError):
        driver.window(wave, 20e-9)
    del wave["v(e)"]
    with pytest.raises(ValueError):
        driver.window_stress(wave, NPN, 0.0)
    garbled = npn_wave([(6e-9, float("nan"))])
    with pytest.raises(ValueError):
        driver.window_stress(garbled, NPN, 0.0)


def run_bench(environment, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches/driver.py")], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", **environment})


def test_bench_stops_without_its_inputs(tmp_path):
    done = run_bench({}, tmp_path)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    done = run_bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                      "SIGNOFF_DIR": str(tmp_path / "run")}, tmp_path)
    assert done.returncode != 0 and "none.spice" in done.stderr
    assert done.stdout == ""


def driver_codes(text):
    """The code nets of the deck's ffe_drv instance, pre units first."""
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("xdrv "))
    return lines[first + 1].split()[1:]


def test_deck_sets_the_swing_code_after_the_taps(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    reset = driver_codes(driver.deck(header, cells, (0, 3), [], CLOCK))
    assert len(reset) == 24 and reset[7:10] == ["vdd"] * 3 and reset[-2:] == ["vdd", "0"]
    largest = driver_codes(driver.deck(header, cells, (2, 0), [], CLOCK, swing=3))
    assert largest[:2] == ["vdd", "vdd"] and largest[-2:] == ["vdd", "vdd"]
    assert driver_codes(driver.deck(header, cells, (0, 0), [], CLOCK, swing=2))[-2:] == ["0", "vdd"]
    with pytest.raises(driver.BenchError):
        driver.deck(header, cells, (0, 0), [], CLOCK, swing=4)
