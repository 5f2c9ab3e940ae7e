import numpy as np
import pytest

from benches.measure import MeasureError, RawFileError, check_complete, check_log
from benches.rawfile import read_raw

RC = 1e3 * 1e-12

TRANSIENT = """rc step
v1 in 0 pwl(0 0 1p 0.7)
r1 in x.y 1k
c1 x.y 0 1p
.op
.tran 5p 5n
.end
"""

AC = """rc ac
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.ac dec 5 1e6 1e10
.control
set filetype=ascii
run
write rc_ac_ascii.raw
set filetype=binary
write rc_ac_binary.raw
.endc
.end
"""


@pytest.fixture
def transient(ngspice, tmp_path):
    log = ngspice(TRANSIENT, name="rc", raw="rc_binary.raw")
    check_log(log)
    ascii_deck = TRANSIENT.replace("rc step\n", "rc step\n.options filetype=ascii\n")
    check_log(ngspice(ascii_deck, name="rc_ascii", raw="rc_ascii.raw"))
    return tmp_path / "rc_binary.raw", tmp_path / "rc_ascii.raw"


# NGSPICE OUTPUT

def test_binary_transient(transient):
    data = read_raw(transient[0])
    time = data["time"]
    check_complete(time, 5e-9)
    step = 0.7 * (1 - np.exp(-(time - 1e-12) / RC))
    late = time > 0.5e-9
    assert np.abs(data["v(x.y)"][late] - step[late]).max() < 2e-3
    assert data["x.y"] is data["v(x.y)"]
    assert data["i(v1)"][-1] == pytest.approx(-(0.7 - data["x.y"][-1]) / 1e3, rel=1e-6)


def test_ascii_matches_binary(transient):
    binary = read_raw(transient[0])
    text = read_raw(transient[1])
    assert set(binary) == set(text)
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-18), name


def test_plot_selection(transient):
    operating = read_raw(transient[0], plot="operating point")
    assert "time" not in operating and operating["v(in)"].size == 1
    assert "time" in read_raw(transient[0])
    with pytest.raises(RawFileError, match="no plot"):
        read_raw(transient[0], plot="noise")


def test_complex_ac(ngspice, tmp_path):
    check_log(ngspice(AC, name="rc_ac"))
    for name in ("rc_ac_ascii.raw", "rc_ac_binary.raw"):
        data = read_raw(tmp_path / name)
        frequency = data["frequency"]
        assert frequency.dtype == float and frequency[0] == pytest.approx(1e6)
        expected = 1 / (1 + 2j * np.pi * frequency * RC)
        assert np.iscomplexobj(data["out"])
        assert np.allclose(data["v(out)"], expected, rtol=1e-9)


# HAND-WRITTEN FILES

def test_small_ascii(cases):
    data = read_raw(cases / "raw_small_ascii.txt")
    assert np.array_equal(data["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(data["out"], [0.0, 0.25, 0.5])
    assert np.array_equal(data["i(v1)"], [0.0, -1e-4, -2e-4])


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawFileError, match="missing"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_garbled_header(cases):
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(cases / "raw_garbled_header.txt")


def test_variable_count_mismatch(cases):
    with pytest.raises(RawFileError, match="declares 3 variables but lists 2"):
        read_raw(cases / "raw_count_mismatch.txt")


def test_truncated_binary(transient, tmp_path):
    data = transient[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-12])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii(transient, tmp_path):
    lines = transient[1].read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_garbage_after_data(transient, tmp_path):
    padded = tmp_path / "padded.raw"
    padded.write_bytes(transient[0].read_bytes() + b"\x00\x01junk\n")
    with pytest.raises(RawFileError):
        read_raw(padded)


def test_error_is_a_measure_error():
    assert issubclass(RawFileError, MeasureError)
