from pathlib import Path

import numpy as np
import pytest

from biaspump.measure import peak_to_peak, period
from biaspump.raw import RawFileError, read_raw, read_raw_plots

CASES = Path(__file__).parent / "cases"
SAWTOOTH = CASES / "sawtooth.raw"
SAWTOOTH_ASCII = CASES / "sawtooth_ascii.raw"
FILTER = CASES / "rc_ac.raw"
FILTER_ASCII = CASES / "rc_ac_ascii.raw"


# NGSPICE CASES

@pytest.mark.parametrize("path", [SAWTOOTH, SAWTOOTH_ASCII])
def test_sawtooth_case(path):
    raw = read_raw(path)

    assert raw.plotname == "Transient Analysis"
    assert raw.scale == "time"
    assert list(raw.vectors) == ["time", "v(saw)", "v(phase)", "i(vsense)"]
    assert len(raw.time) == 114
    assert raw.time[0] == 0.0
    assert raw.time[-1] == pytest.approx(2.74e-6, rel=1e-12)

    saw = raw["saw"]
    assert saw[0] == pytest.approx(-1.2115, abs=1e-12)
    assert saw.max() == pytest.approx(-1.1885, abs=1e-12)
    assert np.allclose(raw["vsense"], saw / 1e3, rtol=1e-9, atol=0)
    assert raw["phase"].max() == pytest.approx(1.8, abs=1e-12)
    assert raw["phase"].min() == 0.0

    assert peak_to_peak(raw.time, saw) == pytest.approx(23e-3, rel=1e-6)
    assert period(raw.time, saw) == pytest.approx(1.37e-6, rel=1e-6)


def test_ascii_matches_binary():
    binary = read_raw(SAWTOOTH)
    ascii = read_raw(SAWTOOTH_ASCII)
    for name, vector in binary.vectors.items():
        assert np.allclose(ascii[name], vector, rtol=1e-13, atol=1e-25)


@pytest.mark.parametrize("path", [FILTER, FILTER_ASCII])
def test_complex_case(path):
    raw = read_raw(path)

    assert raw.plotname == "AC Analysis"
    assert raw.scale == "frequency"
    frequency = raw.vectors[raw.scale]
    assert frequency.dtype.kind == "f"
    assert len(frequency) == 13
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e6)

    response = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert raw["out"].dtype.kind == "c"
    assert np.allclose(raw["out"], response, rtol=1e-9, atol=0)


# NAMES

def test_names_match_loosely():
    raw = read_raw(SAWTOOTH)
    assert raw["saw"] is raw["v(saw)"]
    assert raw["V(SAW)"] is raw["v(saw)"]
    assert raw["i(vsense)"] is raw["VSENSE"]
    assert "saw" in raw and "vbb" not in raw


def test_missing_vector_is_named():
    raw = read_raw(SAWTOOTH)
    with pytest.raises(RawFileError, match=r"sawtooth\.raw.*no vector 'vbb'"):
        raw["vbb"]


def test_ambiguous_name(tmp_path, write_raw):
    path = write_raw(
        tmp_path / "both.raw",
        {"time": [0.0, 1.0], "v(vbb)": [0.0, -1.0], "i(vbb)": [1e-6, 2e-6], "vbb#branch": [3.0, 4.0]},
    )
    raw = read_raw(path)
    assert raw["v(vbb)"][1] == -1.0
    assert raw["vbb#branch"][0] == 3.0
    with pytest.raises(RawFileError, match="ambiguous"):
        raw["vbb"]


def test_two_plots(tmp_path, write_raw):
    first = write_raw(tmp_path / "first.raw", {"time": [0.0, 1.0], "v(a)": [1.0, 2.0]})
    second = write_raw(tmp_path / "second.raw", {"time": [0.0, 1.0, 2.0], "v(b)": [3.0, 4.0, 5.0]})
    joined = tmp_path / "joined.raw"
    joined.write_bytes(first.read_bytes() + second.read_bytes())

    plots = read_raw_plots(joined)
    assert [list(plot.vectors) for plot in plots] == [["time", "v(a)"], ["time", "v(b)"]]
    assert plots[1]["b"][2] == 5.0
    assert read_raw(joined, plot=1) is not None
    with pytest.raises(RawFileError, match="no plot 2"):
        read_raw(joined, plot=2)


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match=r"absent\.raw.*cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("source", [SAWTOOTH, SAWTOOTH_ASCII, FILTER, FILTER_ASCII])
@pytest.mark.parametrize("kept", [0.5, 0.97])
def test_truncated_copy(tmp_path, source, kept):
    data = source.read_bytes()
    header = data.index(b"Binary:\n" if b"Binary:\n" in data else b"Values:\n") + 8
    path = tmp_path / source.name
    path.write_bytes(data[: header + int(kept * (len(data) - header))])
    with pytest.raises(RawFileError, match=rf"{source.name}: truncated"):
        read_raw(path)


def _replace(old, new):
    def change(data):
        assert old in data
        return data.replace(old, new, 1)

    return change


def _nan_in_data(data):
    start = data.index(b"Binary:\n") + 8 + 5 * 4 * 8 + 8
    return data[:start] + np.array([np.nan]).tobytes() + data[start + 8 :]


def _noise_header(data):
    noise = np.random.default_rng(7).integers(0, 256, 300, dtype=np.uint8).tobytes()
    return noise + data[data.index(b"Binary:\n") :]


@pytest.mark.parametrize(
    "change, message",
    [
        (_replace(b"No. Points: 114", b"No. Points: 1l4"), "cannot read No. Points"),
        (_replace(b"No. Variables: 4", b"No. Variables: 5"), "5 but 4 variables"),
        (_replace(b"Flags: real", b"Flags: reel"), "unknown flags"),
        (_replace(b"Flags: real\n", b""), "unknown flags"),
        (_replace(b"Binary:\n", b""), "no Binary or Values"),
        (_replace(b"Variables:\n", b""), "garbled header"),
        (_replace(b"\t2\tv(phase)", b"\t7\tv(phase)"), "garbled variable"),
        (_nan_in_data, r"non-finite value in 'v\(saw\)' at point 5"),
        (_noise_header, "garbled header"),
    ],
)
def test_garbled_copy(tmp_path, change, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(change(SAWTOOTH.read_bytes()))
    with pytest.raises(RawFileError, match=rf"garbled\.raw.*{message}"):
        read_raw(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (_replace(b"-1.211500000000000e+00", b"-1.2115000000000O0e+00"), "cannot read value"),
        (_replace(b"\n 3\t", b"\n 4\t"), "expected point index 3"),
        (_replace(b" 7\t1.753600000000000e-08", b" 7\tnan"), "non-finite value in 'time' at point 7"),
    ],
)
def test_garbled_ascii_copy(tmp_path, change, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(change(SAWTOOTH_ASCII.read_bytes()))
    with pytest.raises(RawFileError, match=rf"garbled\.raw.*{message}"):
        read_raw(path)


def test_trailing_garbage(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes(SAWTOOTH.read_bytes() + b"\x01\x02garbage")
    with pytest.raises(RawFileError, match="garbled header"):
        read_raw(path)
