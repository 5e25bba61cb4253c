import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from minpex import netlist

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches/driver.py")
driver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver)


def bench_cells():
    """Netlists that the sign-off configuration simulates for the driver bench: a drawn cell's extraction,
    otherwise its schematic."""
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "driver")
    own = {cell["name"]: cell.get("extracted", cell.get("schematic")) for cell in config.get("cell", [])}
    return [ROOT / own.get(name, config["library"]["schematic"].format(cell=name)) for name in bench["cell"]]


SWEEP = """Title: settle
Date: Mon Dec 21 00:00:00 2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(txp)\tvoltage
\t2\tv(n.xq#bi)\tvoltage
\t3\ti(vvcc)\tcurrent
Values:
0\t0
\t2.0
\t0.1
\t-1e-3
1\t1
\t2.3
\t0.2
\t-2e-3
"""


def test_settled_nodes_keep_circuit_nodes(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(SWEEP)
    assert driver.settled_nodes(raw) == {"txp": 2.3}
    assert driver.nodeset_lines({"txp": 2.3, "txn": 1.9}) == [".nodeset v(txp)=2.3 v(txn)=1.9"]
    raw.write_text(SWEEP.replace("\t2.3\n", "\tnan\n"))
    with pytest.raises(driver.BenchError):
        driver.settled_nodes(raw)
    raw.write_text(SWEEP[:SWEEP.index("Values:")])
    with pytest.raises(ValueError):
        driver.settled_nodes(raw)


def test_transient_saves_every_watched_node(tmp_path):
    # the bench's own cells, with the kit devices of every instance in the deck
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(source.read_text() for source in bench_cells()))
    devices = driver.watched_devices(cells, driver.deck(tmp_path / "header.spice", cells, (0, 0), []))
    instances = {device.name.split(".")[0] for device in devices}
    assert instances == {"xbias", "xpre", "xmain", "xpost", "xdrv"}
    assert {"npn13G2", "sg13_lv_nmos", "sg13_hv_nmos"} <= {device.kind for device in devices}

    text = driver.deck(tmp_path / "header.spice", cells, (0, 0), driver.transient("run", netlist.stress_nodes(devices)))
    saved = {word for line in text.splitlines() if line.startswith("save ") for word in line.split()[1:]}
    assert {f"v({node})" for node in netlist.stress_nodes(devices)} <= saved
    assert {"v(txp)", "v(txn)", "v(xdrv.em)", "v(xdrv.ep)", "v(xdrv.eo)"} <= saved
    assert "write run.raw" in text and "write run_linear.raw" in text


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
