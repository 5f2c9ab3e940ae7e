import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from model import channel

AC_POINTS_GHZ = (1, 4, 8, 16)
MAGNITUDE_BOUND_DB = 0.05
PHASE_BOUND_DEG = 1.0
PEAK_BOUND = 0.02
PEAK_TIME_BOUND = 2e-12

PULSE_WIDTH = 62.5e-12
PULSE_EDGE = 15e-12
PULSE_START = 20e-12
TRAN_STEP = 0.1e-12
TRAN_STOP = 1e-9


# NGSPICE RUNS
def bench_text(subckt_path, analysis, output):
    return f"""* trace3mm between 50 Ohm ports
.include {subckt_path}
Vsrc src 0 dc 0 ac 1 pulse(0 1 {PULSE_START} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH - PULSE_EDGE} 1)
Rsrc src a 50
Rload b 0 50
Xtrace a b trace3mm
.control
set num_threads=1
{analysis}
wrdata {output} v(b)
.endc
.end
"""


def run_ngspice(folder, subckt_path, analysis, name):
    deck = folder / f"{name}.sp"
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    deck.write_text(bench_text(subckt_path, analysis, output))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}")
    return output


def read_columns(path, columns):
    """Numeric table written by wrdata, refusing anything short, ragged or non-finite."""
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}: expected {columns} columns, got {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return table


def read_ac(path, points_ghz=AC_POINTS_GHZ):
    """S21 at the given points from an ac run with 1 V behind 50 Ohm."""
    table = read_columns(path, 3)
    frequency = table[:, 0]
    s21 = 2 * (table[:, 1] + 1j * table[:, 2])
    picked = []
    for point in points_ghz:
        match = np.flatnonzero(np.isclose(frequency, point * 1e9, rtol=1e-6))
        if match.size != 1:
            raise ValueError(f"{path}: no single row at {point} GHz")
        picked.append(s21[match[0]])
    return np.array(picked)


def read_tran(path, stop=TRAN_STOP):
    table = read_columns(path, 2)
    time, voltage = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0) or time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: transient stopped at {time[-1]:.4g} s")
    return time, voltage


def ladder_ac(folder, subckt_path, name="ac"):
    output = run_ngspice(folder, subckt_path, "ac lin 16 1G 16G", name)
    return read_ac(output)


def ac_errors(measured, points_ghz=AC_POINTS_GHZ, line=None):
    model = channel.s21(line or channel.nominal_line(), np.array(points_ghz) * 1e9)
    magnitude = 20 * np.log10(np.abs(measured) / np.abs(model))
    phase = np.degrees(np.angle(measured / model))
    return magnitude, phase


def peak(time, voltage):
    """Peak value and time, refined by a parabola through the top three samples."""
    index = int(np.argmax(voltage))
    if index == 0 or index == voltage.size - 1:
        raise ValueError("peak at the edge of the record")
    low, mid, high = voltage[index - 1 : index + 2]
    curvature = low - 2 * mid + high
    shift = 0.5 * (low - high) / curvature if curvature < 0 else 0.0
    step = time[index + 1] - time[index]
    return mid - 0.25 * (low - high) * shift, time[index] + shift * step


# LADDER VARIANTS
def write_variant(folder, line=None, drop=None):
    """Ladder written by the model, optionally without the dielectric lines that `drop` matches."""
    path = folder / "trace3mm.sp"
    channel.write_spice(path, channel.SECTIONS, line)
    if drop:
        lines = path.read_text().splitlines()
        kept = [text for text in lines if not re.match(drop, text)]
        assert len(kept) < len(lines)
        path.write_text("\n".join(kept) + "\n")
    return path


@pytest.fixture(scope="module")
def nominal():
    return channel.nominal_line()


# MODEL
def test_loss_at_8ghz(nominal):
    assert channel.insertion_loss_db(8e9, nominal)[0] == pytest.approx(2.5, abs=0.1)


def test_dc_resistance_and_delay(nominal):
    dc = channel.s21(nominal, [1e3])[0]
    assert abs(dc) == pytest.approx(100 / 106, rel=1e-3)
    delay = np.sqrt(nominal.inductance(8e9) * nominal.capacitance(8e9)) * nominal.length
    assert delay == pytest.approx(20e-12, rel=0.01)
    assert np.sqrt(nominal.inductance(8e9) / nominal.capacitance(8e9)) == pytest.approx(50, rel=0.01)


def test_lossless_line_known_answer():
    lossless = channel.Line(3e-3, 0.0, 0.0, 1e-9 / 3e-3 / 3, 400e-15 / 3e-3 / 3, 0.0)
    s21 = channel.s21(lossless, [1e9, 8e9])
    assert np.allclose(np.abs(s21), 1, atol=1e-9)
    assert np.angle(s21[1]) == pytest.approx(-2 * np.pi * 8e9 * np.sqrt(1e-9 * 400e-15) / 3, abs=1e-6)
    time, voltage = channel.pulse_response(lossless, width=200e-12, edge=10e-12, start=50e-12, duration=2e-9)
    assert voltage.max() == pytest.approx(0.5, abs=1e-3)
    delay = 20e-12 / 3
    arrival = time[np.argmax(voltage > 0.25)]
    assert arrival == pytest.approx(50e-12 + 5e-12 + delay, abs=0.2e-12)


def test_loss_tangent_in_band(nominal):
    tangent = nominal.loss_tangent(np.array([1e9, 8e9, 16e9]))
    assert np.allclose(tangent, channel.TAN_DELTA, rtol=0.1)


# LADDER IN NGSPICE
def test_committed_ladder_is_current(tmp_path, nominal):
    fresh = write_variant(tmp_path, nominal).read_text().split()
    committed = channel.DECK_PATH.read_text().split()
    assert len(fresh) == len(committed)
    for new, old in zip(fresh, committed):
        if new != old:
            assert float(new) == pytest.approx(float(old), rel=1e-4)


def test_ladder_ac_matches_model(tmp_path):
    measured = ladder_ac(tmp_path, channel.DECK_PATH)
    magnitude, phase = ac_errors(measured)
    assert np.all(np.abs(magnitude) < MAGNITUDE_BOUND_DB), magnitude
    assert np.all(np.abs(phase) < PHASE_BOUND_DEG), phase
    loss_8ghz = -20 * np.log10(abs(measured[AC_POINTS_GHZ.index(8)]))
    assert loss_8ghz == pytest.approx(2.5, abs=0.1)


@pytest.mark.parametrize(
    "fault",
    ["double_r_dc", "double_skin", "no_dielectric", "no_dielectric_branch_3"],
)
def test_ac_comparison_catches_faults(tmp_path, nominal, fault):
    if fault == "double_r_dc":
        path = write_variant(tmp_path, replace(nominal, r_dc=2 * nominal.r_dc))
    elif fault == "double_skin":
        path = write_variant(tmp_path, replace(nominal, r_skin=2 * nominal.r_skin))
    elif fault == "no_dielectric":
        path = write_variant(tmp_path, nominal, drop=r"(Rg|Cg)\d+_\d+ ")
    else:
        path = write_variant(tmp_path, nominal, drop=r"(Rg|Cg)\d+_3 ")
    magnitude, phase = ac_errors(ladder_ac(tmp_path, path))
    assert np.max(np.abs(magnitude)) > MAGNITUDE_BOUND_DB or np.max(np.abs(phase)) > PHASE_BOUND_DEG


def test_ladder_pulse_matches_model(tmp_path, nominal):
    analysis = f"tran {TRAN_STEP} {TRAN_STOP} 0 {TRAN_STEP}"
    time, voltage = read_tran(run_ngspice(tmp_path, channel.DECK_PATH, analysis, "pulse"))
    model_time, model_voltage = channel.pulse_response(
        nominal, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START, step=TRAN_STEP
    )
    value, when = peak(time, voltage)
    model_value, model_when = peak(model_time, model_voltage)
    assert value == pytest.approx(model_value, rel=PEAK_BOUND)
    assert when == pytest.approx(model_when, abs=PEAK_TIME_BOUND)


# BROKEN OUTPUT
def test_missing_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_ac(tmp_path / "absent.txt")
    with pytest.raises(RuntimeError):
        ladder_ac(tmp_path, tmp_path / "absent.sp")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "garbage\n",
        " 1.0e9 0.4 -0.07\n 2.0e9 0.4\n",
        " 1.0e9 nan -0.07\n",
        "".join(f" {f}e9 0.4 -0.07\n" for f in (1, 2, 3)),
    ],
)
def test_garbled_ac_output_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_ac(path)


def test_truncated_transient_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("".join(f" {index * 1e-12:.6e} 0.1\n" for index in range(300)))
    with pytest.raises(ValueError):
        read_tran(path)
    with pytest.raises(ValueError):
        peak(np.arange(5.0), np.array([5.0, 4, 3, 2, 1]))
