import numpy as np
import pytest

from benches import characterise as ch
from benches import prbs

UI = ch.UI
VDD = 0.7


# IMPEDANCE FROM AN OPERATING POINT

def test_impedance_known_answers():
    assert ch.impedance("up", VDD, 0.35, 7e-3) == pytest.approx(50.0)
    assert ch.impedance("dn", VDD, 0.35, -7e-3) == pytest.approx(50.0)
    assert ch.impedance("up", VDD, 0.30, 8e-3) == pytest.approx(50.0)
    assert ch.impedance("dn", VDD, 0.30, -6e-3) == pytest.approx(50.0)


def test_impedance_catches_a_factor_of_two():
    assert ch.impedance("up", VDD, 0.35, 3.5e-3) == pytest.approx(100.0)
    assert ch.impedance("dn", VDD, 0.35, -14e-3) == pytest.approx(25.0)


@pytest.mark.parametrize("half, current", [("up", -7e-3), ("dn", 7e-3), ("up", 0.0)])
def test_impedance_current_the_wrong_way_fails(half, current):
    with pytest.raises(ch.CharacteriseError, match="wrong way"):
        ch.impedance(half, VDD, 0.35, current)


@pytest.mark.parametrize("pad, current", [(None, 7e-3), (float("nan"), 7e-3), (0.35, None),
                                          (0.8, 7e-3), (-0.1, 7e-3)])
def test_impedance_missing_or_garbled_input_fails(pad, current):
    with pytest.raises(ch.CharacteriseError):
        ch.impedance("up", VDD, pad, current)


def test_impedance_unknown_half_fails():
    with pytest.raises(ch.CharacteriseError, match="half"):
        ch.impedance("left", VDD, 0.35, 7e-3)


class FakeResult:
    def __init__(self, waves=None, log=""):
        self.waves = waves or {}
        self.log = log


def test_impedances_read_each_code_from_its_own_source():
    waves = {"v(pad0)": np.array([0.35]), "i(vpad0)": np.array([2.5e-3]),
             "v(pad31)": np.array([0.35]), "i(vpad31)": np.array([7e-3])}
    table = ch.impedances({"vdd": VDD}, FakeResult(waves), "up", [0, 31])
    assert table[0] == pytest.approx(140.0)
    assert table[31] == pytest.approx(50.0)


def test_impedances_missing_code_fails():
    waves = {"v(pad0)": np.array([0.35]), "i(vpad0)": np.array([2.5e-3])}
    with pytest.raises(ch.CharacteriseError, match="lacks"):
        ch.impedances({"vdd": VDD}, FakeResult(waves), "up", [0, 31])


def test_fifty_ohm_code_interpolates_conductance():
    table = {0: 1 / 0.005, 32: 1 / 0.021, 63: 1 / 0.030}
    assert ch.fifty_ohm_code(table) == pytest.approx(30.0)
    assert ch.nearest_code({30: 51.0, 31: 49.5, 32: 48.0}) == 31
    assert ch.nearest_code({32: 48.0, 31: 49.5, 30: 51.0}) == 31


def test_fifty_ohm_code_needs_a_rising_conductance():
    with pytest.raises(ch.CharacteriseError, match="does not rise"):
        ch.fifty_ohm_code({0: 40.0, 63: 140.0})


# RESIDUAL ECHO

def _echo_case(residual_peak_v=0.02, negative=False):
    time = np.arange(0, 4e-9, 0.5e-12)
    bits = prbs.prbs7(64)
    index = np.minimum((time / UI).astype(int), bits.size - 1)
    line = 0.175 + 0.35 * bits[index]
    replica = line.copy()
    spike = residual_peak_v * np.exp(-(((time - 2.5e-9) / 5e-12) ** 2))
    line = line + (-spike if negative else spike)
    return time, line, replica


def test_residual_known_answer():
    time, line, replica = _echo_case(0.02)
    pct, peak, swing = ch.residual_echo_pct(time, line, replica, 0.5e-9)
    assert peak == pytest.approx(0.02, rel=1e-3)
    assert swing == pytest.approx(0.37, rel=1e-3)
    assert pct == pytest.approx(100 * 0.02 / 0.37, rel=1e-3)


def test_residual_negative_peak_counts():
    time, line, replica = _echo_case(0.03, negative=True)
    _, peak, _ = ch.residual_echo_pct(time, line, replica, 0.5e-9)
    assert peak == pytest.approx(0.03, rel=1e-3)


def test_residual_takes_the_worst_of_unequal_peaks_in_both_orders():
    time, line, replica = _echo_case(0.0)
    early = 0.01 * np.exp(-(((time - 1.5e-9) / 5e-12) ** 2))
    late = -0.03 * np.exp(-(((time - 3.0e-9) / 5e-12) ** 2))
    first, _ = ch.residual_peak(time, line + early + late, replica, 0.5e-9)
    second, _ = ch.residual_peak(time, line - early * 3 - late / 3, replica, 0.5e-9)
    assert first == pytest.approx(0.03, rel=1e-3)
    assert second == pytest.approx(0.03, rel=1e-3)


def test_residual_ignores_start_up():
    time, line, replica = _echo_case(0.0)
    line = line + 0.1 * np.exp(-(((time - 0.2e-9) / 5e-12) ** 2))
    peak, _ = ch.residual_peak(time, line, replica, 0.5e-9)
    assert peak < 1e-6


def test_residual_of_the_line_alone_does_not_pass():
    # The line instead of line minus replica must read far above the specification's 15 %
    time, line, replica = _echo_case(0.02)
    pct, _, _ = ch.residual_echo_pct(time, line, np.zeros_like(line), 0.5e-9)
    assert pct > 100


def test_residual_swing_comes_from_the_line_not_the_residual():
    time, line, replica = _echo_case(0.02)
    pct_half, _, _ = ch.residual_echo_pct(time, 0.5 * line, 0.5 * replica, 0.5e-9)
    pct, _, _ = ch.residual_echo_pct(time, line, replica, 0.5e-9)
    assert pct_half == pytest.approx(pct, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "none", "flat", "window"])
def test_residual_garbled_input_fails(change):
    time, line, replica = _echo_case(0.02)
    start = 0.5e-9
    if change == "nan":
        line[100] = np.nan
    elif change == "short":
        replica = replica[:-5]
    elif change == "none":
        replica = None
    elif change == "flat":
        line = np.full_like(line, 0.35)
        replica = line.copy()
    elif change == "window":
        start = 5e-9
    with pytest.raises(ch.CharacteriseError):
        ch.residual_peak(time, line, replica, start)


# DELAY FROM EDGES

def _clock(time, period, delay, rest_low=True, duty=0.5, edge=10e-12):
    """A clock of 0/VDD starting low, first rise at delay, with linear edges."""
    phase = (time - delay) % period
    high = np.clip(phase / edge, 0, 1) * np.clip((duty * period + edge - phase) / edge, 0, 1)
    wave = VDD * high
    if rest_low:
        wave[time < delay] = 0.0
    return wave


def test_ordered_pairs_beyond_a_period():
    time = np.arange(0, 2e-9, 0.25e-12)
    period = 125e-12
    source = _clock(time, period, 100e-12)
    target = _clock(time, period, 100e-12 + 287e-12)
    for rising in (True, False):
        starts, delays = ch.ordered_pairs(time, source, target, VDD / 2, rising)
        assert delays == pytest.approx(np.full(delays.size, 287e-12), abs=0.1e-12)
        assert starts[0] == pytest.approx(105e-12 if rising else 167.5e-12, abs=0.1e-12)


def test_ordered_pairs_tell_apart_factor_two():
    time = np.arange(0, 2e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    _, short = ch.ordered_pairs(time, source, _clock(time, 125e-12, 240e-12), VDD / 2, True)
    _, long = ch.ordered_pairs(time, source, _clock(time, 125e-12, 380e-12), VDD / 2, True)
    assert short[-1] == pytest.approx(140e-12, abs=0.1e-12)
    assert long[-1] == pytest.approx(280e-12, abs=0.1e-12)


def test_ordered_pairs_inverted_target_fails():
    time = np.arange(0, 2e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    inverted = VDD - _clock(time, 125e-12, 150e-12, rest_low=False)
    with pytest.raises(ch.CharacteriseError):
        ch.ordered_pairs(time, source, inverted, VDD / 2, True)


def test_ordered_pairs_without_target_edges_fail():
    time = np.arange(0, 0.5e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    with pytest.raises(ch.CharacteriseError, match="no rising edge"):
        ch.ordered_pairs(time, source, np.zeros_like(time), VDD / 2, True)


def test_delay_in_window_takes_the_last_pair_inside():
    starts = np.array([100, 225, 350, 475, 600]) * 1e-12
    delays = np.array([200, 201, 202, 260, 261]) * 1e-12
    assert ch.delay_in_window(starts, delays, 200e-12, 560e-12) == pytest.approx(202e-12)
    assert ch.delay_in_window(starts, delays, 400e-12, 900e-12) == pytest.approx(261e-12)
    with pytest.raises(ch.CharacteriseError, match="no edge pair"):
        ch.delay_in_window(starts, delays, 500e-12, 700e-12)


def test_delay_near_resolves_whole_periods_and_the_edge_sense():
    time = np.arange(0, 2e-9, 0.25e-12)
    period = 125e-12
    source = _clock(time, period, 100e-12)
    # clkb rises on the source's falls, 290 ps later
    clkb = VDD - _clock(time, period, 100e-12 + 290e-12, rest_low=False)
    delay = ch.delay_near(time, source, clkb, VDD / 2, False, True, 200e-12, 1.9e-9, 287e-12,
                          period)
    assert delay == pytest.approx(290e-12, abs=0.1e-12)
    # the source's rising edges are a half period away from any clkb rise and fail
    with pytest.raises(ch.CharacteriseError, match="quarter period"):
        ch.delay_near(time, source, clkb, VDD / 2, True, True, 200e-12, 1.9e-9, 287e-12, period)


def _stepped_path(time, period, steps, path, offset=0.0, invert=False):
    """A clock whose every edge follows the source's by the path delay of the code that was
    set when the source edge left, as a deskew line stepped through codes behaves."""
    ramp = 10e-12
    points = [(0.0, 0.0)]
    count = int((time[-1] - ch.CLOCK_START) / period) + 1
    for index in range(count):
        for edge, level in ((0.0, VDD), (period / 2, 0.0)):
            launch = ch.CLOCK_START + index * period + edge
            code = [code for code, when in steps if when <= launch][-1]
            at = launch + path[code] + offset
            points += [(at, VDD - level), (at + ramp, level)]
    wave = np.interp(time, [p for p, _ in points], [v for _, v in points])
    return VDD - wave if invert else wave


def test_deskew_delays_from_a_running_clock_at_each_code():
    time = np.arange(0, 1.75e-9, 0.25e-12)
    period = ch.PERIOD_8G
    steps = ((0, 0.0), (32, 0.5e-9), (63, 1.1e-9))
    path = {0: 170e-12, 32: 260e-12, 63: 350e-12}
    line = {code: value - 55e-12 for code, value in path.items()}
    waves = {"time": time, "v(clock_src)": _clock(time, period, ch.CLOCK_START)}
    waves["v(ck)"] = _clock(time, period, ch.CLOCK_START + 40e-12)
    waves["v(ckd)"] = _stepped_path(time, period, steps, line, 40e-12)
    waves["v(clk)"] = _stepped_path(time, period, steps, path)
    # B's clock 2 ps later than A's
    waves["v(clkb)"] = _stepped_path(time, period, steps, path, 2e-12, invert=True)
    table = ch.deskew_delays({"vdd": VDD}, FakeResult(waves), steps)
    assert table["codes"] == [0, 32, 63]
    assert table["a_s"] == pytest.approx([170e-12, 260e-12, 350e-12], abs=0.2e-12)
    assert table["b_s"] == pytest.approx([172e-12, 262e-12, 352e-12], abs=0.2e-12)
    assert table["delay_s"] == pytest.approx([171e-12, 261e-12, 351e-12], abs=0.2e-12)
    assert table["line_s"] == pytest.approx([115e-12, 205e-12, 295e-12], abs=0.2e-12)


def test_deskew_delays_falling_with_code_fails():
    time = np.arange(0, 1.75e-9, 0.25e-12)
    period = ch.PERIOD_8G
    steps = ((0, 0.0), (32, 0.5e-9), (63, 1.1e-9))
    path = {0: 350e-12, 32: 260e-12, 63: 170e-12}
    waves = {"time": time, "v(clock_src)": _clock(time, period, ch.CLOCK_START)}
    waves["v(ck)"] = _clock(time, period, ch.CLOCK_START + 40e-12)
    waves["v(ckd)"] = _stepped_path(time, period, steps, path, -15e-12)
    waves["v(clk)"] = _stepped_path(time, period, steps, path)
    waves["v(clkb)"] = _stepped_path(time, period, steps, path, invert=True)
    with pytest.raises(ch.CharacteriseError):
        ch.deskew_delays({"vdd": VDD}, FakeResult(waves), steps)


def test_crossing_delay_known_answer_and_factor_two():
    time = np.arange(0, 3e-9, 0.25e-12)
    bits = prbs.prbs7(40)
    ramp = 15e-12

    def wave(delay, low, high):
        values = np.zeros_like(time)
        for index, bit in enumerate(bits):
            start = 100e-12 + index * UI + delay
            values = np.where(time >= start - ramp / 2, low + (high - low) * bit, values)
        return values

    source = wave(0.0, 0.0, VDD)
    assert ch.crossing_delay(time, source, wave(12e-12, 0.2, 0.5), 0.3e-9) == \
        pytest.approx(12e-12, abs=0.3e-12)
    assert ch.crossing_delay(time, source, wave(24e-12, 0.2, 0.5), 0.3e-9) == \
        pytest.approx(24e-12, abs=0.3e-12)


def test_launch_time_from_driver_input_edges():
    time = np.arange(0, 2e-9, 0.25e-12)
    bits = prbs.prbs7(24, start=100)
    points = ch.pattern_points(bits, VDD, ch.PATTERN_START)
    d = np.interp(time - 7e-12, [t for t, _ in points], [v for _, v in points])
    assert ch.launch_time(time, d, VDD, bits) == pytest.approx(ch.PATTERN_START + 7e-12, abs=0.1e-12)


def test_launch_time_fails_on_the_wrong_pattern():
    time = np.arange(0, 2e-9, 0.25e-12)
    bits = prbs.prbs7(24, start=100)
    points = ch.pattern_points(1 - bits, VDD, ch.PATTERN_START)
    d = np.interp(time, [t for t, _ in points], [v for _, v in points])
    with pytest.raises(ch.CharacteriseError, match="no"):
        ch.launch_time(time, d, VDD, bits)


# SLICER THRESHOLDS FROM THE LOG

SLICERS = [("a", 0), ("b", 0), ("a", 63), ("b", -63)]


def _slicer_log(values, common="0.54"):
    lines = ["Circuit: slicer threshold against offset code", f"common_mode = {common}"]
    lines += [f"threshold{index} = {value}" for index, value in enumerate(values)]
    lines.append("slicer search finished")
    return "\n".join(lines)


def test_slicer_thresholds_known_answer_with_mirror():
    result = FakeResult(log=_slicer_log([0.0005, -0.0001, 0.2665, -0.2378]))
    table = ch.slicer_thresholds(result, SLICERS)
    assert table["codes"] == [-63, 0, 63]
    assert table["a_v"] == pytest.approx([-0.2655, 0.0005, 0.2665])
    assert table["b_v"] == pytest.approx([-0.2378, -0.0001, 0.2376])
    assert table["threshold_v"] == pytest.approx([-0.25165, 0.0002, 0.25205])


def test_slicer_threshold_at_the_end_of_its_search_fails():
    low, high = ch.threshold_bracket(63)
    result = FakeResult(log=_slicer_log([0.0005, -0.0001, high - 1e-5, -0.2378]))
    with pytest.raises(ch.CharacteriseError, match="end of"):
        ch.slicer_thresholds(result, SLICERS)


@pytest.mark.parametrize("log", [
    _slicer_log([0.0005, -0.0001, 0.2665]),
    _slicer_log([0.0005, -0.0001, "banana", -0.2378]),
    _slicer_log([0.0005, -0.0001, "nan", -0.2378]),
    _slicer_log([0.0005, -0.0001, 0.2665, -0.2378]) + "\nthreshold1 = 0.001",
    "",
])
def test_slicer_thresholds_missing_or_garbled_log_fails(log):
    with pytest.raises(ch.CharacteriseError):
        ch.slicer_thresholds(FakeResult(log=log), SLICERS)


def test_slicer_thresholds_need_code_zero_on_both_slicers():
    slicers = [("a", 0), ("b", 16), ("a", 63), ("b", -63)]
    result = FakeResult(log=_slicer_log([0.0005, 0.06, 0.2665, -0.2378]))
    with pytest.raises(ch.CharacteriseError, match="ofs 0"):
        ch.slicer_thresholds(result, slicers)


# BALANCE NULL

def test_balance_null_known_answer_in_both_orders():
    time = np.arange(0, 2e-9, 0.5e-12)
    echo = 0.02 * np.sin(2 * np.pi * time / 0.3e-9)
    # the echo shrinks by a sixth of itself each 2 codes and vanishes at bal 12
    waves = {0: echo, 16: echo * (1 - 16 / 12)}
    assert ch.balance_null(time, waves, 0.2e-9) == 12
    assert ch.balance_null(time, {16: waves[16], 0: waves[0]}, 0.2e-9) == 12
    flipped = {0: echo, 16: echo * (1 + 16 / 12)}
    assert ch.balance_null(time, flipped, 0.2e-9) == -12


def test_balance_null_needs_two_codes():
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(ch.CharacteriseError, match="two bal"):
        ch.balance_null(time, {0: np.zeros_like(time)}, 0.1e-9)


# CODE PINS

def test_code_pins():
    assert ch.unsigned_pins(35) == ["vdd", "0", "0", "0", "vdd", "vdd"]
    assert ch.bal_pins(-1) == ["vdd"] * 6
    assert ch.bal_pins(-32) == ["vdd"] + ["0"] * 5
    assert ch.bal_pins(2) == ["0", "0", "0", "0", "vdd", "0"]
    assert ch.ofs_pins(5) == ["vdd", "0", "0", "0", "vdd", "0", "vdd"]
    assert ch.ofs_pins(-5) == ["0", "0", "0", "0", "vdd", "0", "vdd"]


@pytest.mark.parametrize("call, value", [(ch.unsigned_pins, 64), (ch.unsigned_pins, -1),
                                         (ch.bal_pins, 32), (ch.ofs_pins, -64),
                                         (ch.unsigned_pins, 3.0), (ch.bal_pins, True)])
def test_code_pins_out_of_range_fail(call, value):
    with pytest.raises(ch.CharacteriseError):
        call(value)
