import subprocess

import numpy as np
import pytest

from minpex import rawfile
from minpex.rawfile import RawFileError

DECK = """tiny rc
v1 in 0 dc 0 ac 1 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
vs s 0 dc 2
rs1 s mid 1k
rs2 mid 0 3k
.control
set num_threads=1
tran 10p 6n 0 10p
write tran_binary.raw
set filetype=ascii
write tran_ascii.raw
ac dec 5 1e6 1e10
write ac_ascii.raw
set filetype=binary
write ac_binary.raw
.endc
.end
"""

MULTI = """op and tran
vs s 0 dc 2
rs1 s mid 1k
rs2 mid 0 3k
.op
.tran 0.1n 1n
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(DECK)
    (folder / "multi.sp").write_text(MULTI)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    subprocess.run(["ngspice", "-b", "-r", "multi.raw", "multi.sp"], cwd=folder, check=True,
                   capture_output=True)
    return folder


@pytest.mark.parametrize("layout", ["binary", "ascii"])
def test_transient_values(raws, layout):
    data = rawfile.read(raws / f"tran_{layout}.raw")
    assert list(data) == ["time", "v(in)", "v(mid)", "v(out)", "v(s)", "i(v1)", "i(vs)"]
    time = data["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(6e-9)

    np.testing.assert_allclose(data["v(mid)"], 1.5, rtol=1e-12)
    # a source that delivers current shows it negative
    np.testing.assert_allclose(data["i(vs)"], -0.5e-3, rtol=1e-9)
    np.testing.assert_allclose(data["i(v1)"], -(data["v(in)"] - data["v(out)"]) / 1e3, atol=1e-12)

    late = time > 1.5e-9
    expected = 1 - np.exp(-(time[late] - 1.005e-9) / 1e-9)
    np.testing.assert_allclose(data["v(out)"][late], expected, atol=2e-3)


@pytest.mark.parametrize("layout", ["binary", "ascii"])
def test_ac_values(raws, layout):
    data = rawfile.read(raws / f"ac_{layout}.raw")
    frequency = data["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    assert np.iscomplexobj(data["v(out)"])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-9)
    np.testing.assert_allclose(data["i(v1)"], -(1 - expected) / 1e3, rtol=1e-9)


def test_formats_agree(raws):
    binary = rawfile.read(raws / "tran_binary.raw")
    ascii_ = rawfile.read(raws / "tran_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-14, atol=1e-30)


def test_chosen_names(raws):
    data = rawfile.read(raws / "tran_binary.raw", names=["V(OUT)", "time"])
    assert list(data) == ["v(out)", "time"]


def test_several_plots(raws):
    last = rawfile.read(raws / "multi.raw")
    assert len(last["time"]) > 2
    point = rawfile.read(raws / "multi.raw", plot="operating")
    assert "time" not in point
    np.testing.assert_allclose(point["v(mid)"], [1.5])
    with pytest.raises(RawFileError, match="no plot"):
        rawfile.read(raws / "multi.raw", plot="noise")


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "none.raw")


def test_missing_name(raws):
    with pytest.raises(RawFileError, match="v\\(nothere\\)"):
        rawfile.read(raws / "tran_binary.raw", names=["v(nothere)"])


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw", "ac_binary.raw", "ac_ascii.raw"])
@pytest.mark.parametrize("keep", [0, 60, 0.3, 0.7, -10])
def test_truncated(raws, tmp_path, name, keep):
    whole = (raws / name).read_bytes()
    end = keep if isinstance(keep, int) else int(len(whole) * keep)
    cut = tmp_path / name
    cut.write_bytes(whole[:end])
    with pytest.raises(RawFileError):
        rawfile.read(cut)


def test_trailing_bytes(raws, tmp_path):
    extra = tmp_path / "extra.raw"
    extra.write_bytes((raws / "tran_binary.raw").read_bytes() + b"\x00\x01junk")
    with pytest.raises(RawFileError):
        rawfile.read(extra)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"Flags: real", b"Flags: odd"),
    (b"No. Variables: 7", b"No. Variables: 9"),
    (b"No. Variables: 7", b"No. Variables: x"),
    (b"\t3\tv(out)", b"\t5\tv(out)"),
])
def test_garbled_header(raws, tmp_path, old, new):
    whole = (raws / "tran_binary.raw").read_bytes()
    assert old in whole
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(whole.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(garbled)


def test_garbled_value(raws, tmp_path):
    text = (raws / "tran_ascii.raw").read_text()
    lines = text.splitlines()
    index = lines.index("Values:") + 3
    lines[index] = lines[index].replace("e", "x")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(RawFileError, match="garbled"):
        rawfile.read(garbled)


def test_not_a_raw_file(tmp_path):
    other = tmp_path / "deck.raw"
    other.write_text(DECK)
    with pytest.raises(RawFileError):
        rawfile.read(other)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_no_points(raws, tmp_path, name):
    whole = (raws / name).read_bytes()
    marker = b"Binary:\n" if b"Binary:\n" in whole else b"Values:\n"
    header = whole[: whole.index(marker) + len(marker)]
    points = header.split(b"No. Points:")[1].split(b"\n")[0]
    empty = tmp_path / name
    empty.write_bytes(header.replace(b"No. Points:" + points, b"No. Points: 0"))
    with pytest.raises(RawFileError, match="no points"):
        rawfile.read(empty)
