import shutil

import numpy as np
import pytest

from benches import margin_scan, measure
from benches.run_log import RunError

UI = 62.5e-12
AMPLITUDE = 0.1
SKEW = 3e-12
OFFSETS = np.arange(-20, 21) * 1e-12


def alternating(count=40, skew=SKEW):
    """A 1010 pattern as a cosine whose ones peak skew after each sampling instant, so that
    the eye height at offset o is exactly 2 A cos(pi (o - skew) / UI)."""
    first = 5 * UI
    time = np.arange(0.0, (count + 10) * UI, 0.25e-12)
    value = AMPLITUDE * np.cos(np.pi * (time - first - skew) / UI)
    instants = first + np.arange(count) * UI
    bits = (np.arange(count) % 2 == 0).astype(np.uint8)
    return time, value, instants, bits


def test_scan_known_answer():
    heights = margin_scan.scan(*alternating(), OFFSETS)
    expected = 2 * AMPLITUDE * np.cos(np.pi * (OFFSETS - SKEW) / UI)
    assert np.allclose(heights, expected, rtol=0, atol=1e-5)
    # the eye opens late, not early
    assert OFFSETS[np.argmax(heights)] == pytest.approx(SKEW)


def test_scan_of_the_wrong_bits_is_shut():
    time, value, instants, bits = alternating()
    heights = margin_scan.scan(time, value, instants, 1 - bits, OFFSETS)
    assert np.all(heights < 0)
    with pytest.raises(RunError, match="bench printed"):
        margin_scan.check_centre(OFFSETS, heights, 2e3 * AMPLITUDE * np.cos(np.pi * SKEW / UI), "case")


def test_scan_beyond_the_wave_fails():
    time, value, instants, bits = alternating()
    with pytest.raises(measure.InputError, match="outside the waveform"):
        margin_scan.scan(time, value, instants, bits, [6 * UI])


def test_scan_with_no_offsets_fails():
    with pytest.raises(measure.InputError, match="offsets"):
        margin_scan.scan(*alternating(), [])


def test_centre_must_match_the_printed_eye():
    heights = np.array([0.100, 0.13539, 0.120])
    offsets = np.array([-1e-12, 0.0, 1e-12])
    margin_scan.check_centre(offsets, heights, 135.39, "case")
    margin_scan.check_centre(offsets, heights, 135.393, "case")
    for printed in (135.41, 135.37, 67.70, 270.78):
        with pytest.raises(RunError, match="bench printed"):
            margin_scan.check_centre(offsets, heights, printed, "case")


def test_centre_needs_offset_zero():
    with pytest.raises(RunError, match="offset zero"):
        margin_scan.check_centre(np.array([-1e-12, 1e-12]), np.array([0.1, 0.1]), 100.0, "case")


def test_offsets():
    offsets = margin_scan.offsets_ps(20, 1)
    assert offsets.size == 41 and offsets[0] == -20 and offsets[-1] == 20 and 0 in offsets
    with pytest.raises(RunError, match="whole number"):
        margin_scan.offsets_ps(20, 3)
    with pytest.raises(RunError, match="whole number"):
        margin_scan.offsets_ps(0, 1)


def test_eye_limit_from_the_limits_file():
    assert margin_scan.eye_limit_mv("ss_hot") == 45
    # no eye height row judges the typical corner
    with pytest.raises(RunError, match="0 eye height limits"):
        margin_scan.eye_limit_mv("tt")


def test_lane_run_without_its_deck_or_waves_fails(tmp_path, cases):
    folder = tmp_path / "ss_hot"
    shutil.copytree(cases / "wire_run" / "lane" / "ss_hot", folder)
    with pytest.raises(RunError, match="lane.sp is missing"):
        margin_scan.lane_scan(folder, OFFSETS)
    (folder / "lane.sp").write_text("* lane\n.tran 1e-12 1.06e-08 0 1.25e-12 uic\n.end\n")
    with pytest.raises(RunError, match="lane.raw is missing"):
        margin_scan.lane_scan(folder, OFFSETS)


@pytest.mark.parametrize("lines, message", [
    (".tran 1e-12 1.06e-08 0 1.25e-12 uic", None),
    (".TRAN 1e-12 1e-08", None),
    (".tran 1e-12 10.6n", "not a plain number"),
    (".tran 1e-12", "not one with a stop time"),
    ("* no analysis", "0 .tran lines"),
    (".tran 1e-12 1e-08\n.tran 1e-12 2e-08", "2 .tran lines"),
])
def test_stop_time(tmp_path, lines, message):
    deck = tmp_path / "lane.sp"
    deck.write_text(f"* lane\n{lines}\n.end\n")
    if message is None:
        assert margin_scan.stop_time(deck) > 0
    else:
        with pytest.raises(RunError, match=message):
            margin_scan.stop_time(deck)


def test_delays_from_the_printed_figures():
    figures = {"tx_delay_ps": 593.65, "trace_delay_ps": 23.51, "far_delay_ps": 29.37,
               "rx_delay_ps": 9.88, "our_edge_after_far_ps": 50.46}
    delays = margin_scan.run_delays(figures, "case")
    assert delays.far_s == pytest.approx(29.37e-12) and delays.rx_s == pytest.approx(9.88e-12)
    assert delays.our_edge_after_far_s == pytest.approx(50.46e-12)
    del figures["rx_delay_ps"]
    with pytest.raises(RunError, match="rx_delay_ps"):
        margin_scan.run_delays(figures, "case")


def test_eye_limits_that_disagree_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "eye"\nfigure = "lane.eye_height_mv"\nmin = 45\n'
                      'corners = ["ss_hot"]\n\n[[spec]]\nname = "eye_x2"\n'
                      'figure = "lane.eye_height_mv"\nmin = 40\ncorners = ["ss_hot"]\n'
                      'at = {rx_wire_scale = 2}\n')
    with pytest.raises(RunError, match="2 eye height limits"):
        margin_scan.eye_limit_mv("ss_hot", limits)
