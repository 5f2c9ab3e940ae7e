import numpy as np
import pytest

from benches import characterise as ch
from benches import frame
from model import prbs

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
    assert ch.fifty_ohm_code({63: 1 / 0.030, 0: 1 / 0.005, 32: 1 / 0.021}) == pytest.approx(30.0)


def test_fifty_ohm_code_needs_a_rising_conductance():
    with pytest.raises(ch.CharacteriseError, match="does not rise"):
        ch.fifty_ohm_code({0: 40.0, 63: 140.0})


# RESIDUAL ECHO

PAD_DELAY = 37.5e-12
CHECK = ch.residual_check("residual", 31, 31, 10, prbs.prbs7(ch.CHECK_BITS, start=ch.CHECK_START))


def residual_case(gain=0.9, spike=0.03, settled=(0.003, -0.003), step=1e-12):
    """Pad, replica and preamp output of the residual check, with the far end's level
    adding to the pad alone. The output is gain times pad minus replica, plus a residual
    that sits at settled[level] and has a spike on the rising edge of bit 33, where our level
    is 1."""
    spec = CHECK.hybrid
    time = np.arange(0, ch.hybrid_stop(len(spec.our_bits)), step)
    slot = np.floor((time - ch.PATTERN_START - PAD_DELAY) / UI).astype(int)
    ours = spec.our_bits[np.clip(slot, 0, len(spec.our_bits) - 1)].astype(float)
    far_slot = slot - spec.far_from
    far = np.where(far_slot < 0, 0.5,
                   spec.far_bits[np.clip(far_slot, 0, len(spec.far_bits) - 1)])
    pad = VDD / 2 * (ours + far)
    replica = VDD / 4 + VDD / 2 * ours
    residual = np.where(ours > 0.5, settled[1], settled[0])
    edge = ch.PATTERN_START + PAD_DELAY + 33 * UI + 12e-12
    residual = residual + spike * np.exp(-(((time - edge) / 4e-12) ** 2))
    return time, pad, replica, gain * (pad - replica) + residual


def test_residual_check_schedule():
    spec = CHECK.hybrid
    assert len(spec.our_bits) == spec.far_from + 4 * ch.GAIN_HOLD_BITS
    assert spec.far == "quiet_then_send"
    assert CHECK.stop == pytest.approx(ch.PATTERN_START + (ch.CHECK_BITS + ch.RESIDUAL_TAIL_BITS)
                                       * UI)
    assert sorted((our, far) for _, our, far in CHECK.holds) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert np.array_equal(spec.our_bits[:ch.CHECK_BITS], CHECK.bits)


def test_residual_far_end_is_quiet_until_the_window_ends():
    spec = CHECK.hybrid
    points = ch.quiet_then_pattern(spec.far_bits, VDD, ch.PATTERN_START + spec.far_from * UI)
    moving = min(time for time, level in points if level != pytest.approx(VDD / 2))
    resting = max(time for time, level in points if time < moving)
    assert resting >= CHECK.stop
    assert ch.hybrid_deck({"vdd": VDD, "header": "h", "netlist": "n"}, spec).stop_time > \
        max(stop for stop, _, _ in CHECK.holds)


@pytest.mark.parametrize("gain", [0.45, 0.9, 1.8])
def test_residual_known_answers(gain):
    time, pad, _, output = residual_case(gain=gain)
    found, each = ch.far_gain(time, pad, output, CHECK.holds)
    assert found == pytest.approx(gain, rel=1e-3)
    assert each[0] == pytest.approx(gain, rel=1e-3) and each[1] == pytest.approx(gain, rel=1e-3)
    result = ch.residual_echo(time, pad, output, found, CHECK.bits, ch.PATTERN_START,
                              CHECK.start, CHECK.stop)
    assert result["swing_v"] == pytest.approx(VDD / 2, rel=1e-6)
    assert result["peak_v"] == pytest.approx(0.027 / gain, rel=1e-3)
    assert result["pct"] == pytest.approx(100 * 0.027 / gain / (VDD / 2), rel=1e-3)
    assert result["settled_v"] == pytest.approx(0.003 / gain, rel=1e-3)
    assert result["settled_pct"] == pytest.approx(100 * 0.003 / gain / (VDD / 2), rel=1e-3)


def test_residual_gain_is_the_mean_over_our_levels():
    time, pad, replica, output = residual_case(gain=1.0)
    ours = (replica - VDD / 4) / (VDD / 2)
    output = output + 0.2 * (pad - replica) * ours
    found, each = ch.far_gain(time, pad, output, CHECK.holds)
    assert each[0] == pytest.approx(1.0, rel=1e-3)
    assert each[1] == pytest.approx(1.2, rel=1e-3)
    assert found == pytest.approx(1.1, rel=1e-3)


def test_residual_settled_part_takes_the_worse_level_in_both_orders():
    for settled in ((0.002, -0.005), (0.005, -0.002)):
        time, pad, _, output = residual_case(spike=0.0, settled=settled)
        result = ch.residual_echo(time, pad, output, 0.9, CHECK.bits, ch.PATTERN_START,
                                  CHECK.start, CHECK.stop)
        assert result["settled_v"] == pytest.approx(0.005 / 0.9, rel=1e-3)


def test_residual_settled_part_misses_the_edge_spike():
    time, pad, _, output = residual_case(spike=0.05, settled=(0.0, 0.0))
    result = ch.residual_echo(time, pad, output, 1.0, CHECK.bits, ch.PATTERN_START,
                              CHECK.start, CHECK.stop)
    assert result["peak_v"] == pytest.approx(0.05, rel=1e-3)
    assert result["settled_v"] < 1e-6


def test_residual_ignores_start_up_and_the_far_steps():
    time, pad, _, output = residual_case(spike=0.0)
    output = output + 0.1 * np.exp(-(((time - 0.2e-9) / 5e-12) ** 2))
    result = ch.residual_echo(time, pad, output, 0.9, CHECK.bits, ch.PATTERN_START,
                              CHECK.start, CHECK.stop)
    assert result["peak_v"] == pytest.approx(0.003 / 0.9, rel=1e-3)


def test_settled_instants_sit_in_the_middle_of_runs():
    time, pad, _, _ = residual_case()
    instants = ch.settled_instants(time, pad, CHECK.bits, ch.PATTERN_START, CHECK.start,
                                   CHECK.stop)
    bits = CHECK.bits
    expected = [ch.PATTERN_START + PAD_DELAY + (k + 0.5) * UI for k in range(1, bits.size - 1)
                if bits[k - 1] == bits[k] == bits[k + 1]]
    expected = [instant for instant in expected if CHECK.start <= instant <= CHECK.stop]
    assert instants == pytest.approx(expected, abs=1e-12)


def test_residual_of_our_own_pad_wave_does_not_pass():
    time, pad, _, _ = residual_case()
    gain, _ = ch.far_gain(time, pad, pad, CHECK.holds)
    result = ch.residual_echo(time, pad, pad, gain, CHECK.bits, ch.PATTERN_START, CHECK.start,
                              CHECK.stop)
    assert result["pct"] > 100


def test_residual_with_rx_p_and_rx_n_swapped_fails():
    time, pad, _, output = residual_case()
    with pytest.raises(ch.CharacteriseError, match="swapped"):
        ch.far_gain(time, pad, -output, CHECK.holds)


def test_residual_unsettled_far_step_fails():
    time, pad, replica, _ = residual_case()
    slow = np.empty_like(pad)
    slow[0] = pad[0]
    alpha = (time[1] - time[0]) / 150e-12
    for index in range(1, pad.size):
        slow[index] = slow[index - 1] + alpha * (pad[index] - slow[index - 1])
    with pytest.raises(ch.CharacteriseError, match="not settled"):
        ch.far_gain(time, pad, slow - replica, CHECK.holds)


def test_residual_far_end_that_never_moves_fails():
    time, pad, replica, output = residual_case()
    with pytest.raises(ch.CharacteriseError, match="far end's step"):
        ch.far_gain(time, replica, output, CHECK.holds)


def test_settled_instants_of_another_pattern_fail():
    time, pad, _, _ = residual_case()
    other = prbs.prbs7(ch.CHECK_BITS, start=ch.CHECK_START + 5)
    with pytest.raises(ch.CharacteriseError):
        ch.settled_instants(time, pad, other, ch.PATTERN_START, CHECK.start, CHECK.stop)


@pytest.mark.parametrize("change", ["nan", "short", "none", "flat", "window", "gain", "holds"])
def test_residual_garbled_input_fails(change):
    time, pad, _, output = residual_case()
    start, stop, gain, holds = CHECK.start, CHECK.stop, 0.9, list(CHECK.holds)
    if change == "nan":
        output[1000] = np.nan
    elif change == "short":
        output = output[:-5]
    elif change == "none":
        output = None
    elif change == "flat":
        pad = np.full_like(pad, 0.35)
    elif change == "window":
        start = time[-1] + 1e-9
    elif change == "gain":
        gain = float("nan")
    elif change == "holds":
        holds = holds[:3]
    with pytest.raises(ch.CharacteriseError):
        ch.far_gain(time, pad, output, holds)
        ch.residual_echo(time, pad, output, gain, CHECK.bits, ch.PATTERN_START, start, stop)


# DELAY FROM EDGES

def _clock(time, period, delay, rest_low=True, duty=0.5, edge=10e-12):
    """A clock of 0/VDD starting low, first rise at delay, with linear edges."""
    phase = (time - delay) % period
    high = np.clip(phase / edge, 0, 1) * np.clip((duty * period + edge - phase) / edge, 0, 1)
    wave = VDD * high
    if rest_low:
        wave[time < delay] = 0.0
    return wave


def test_anchored_delay_beyond_a_period():
    time = np.arange(0, 2e-9, 0.25e-12)
    period = 125e-12
    source = _clock(time, period, 100e-12)
    target = _clock(time, period, 100e-12 + 287e-12)
    delay = ch.anchored_delay(time, source, target, VDD / 2, 200e-12, time[-1], period)
    assert delay == pytest.approx(287e-12, abs=0.1e-12)


def test_anchored_delay_tells_apart_factor_two():
    time = np.arange(0, 2e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    short = ch.anchored_delay(time, source, _clock(time, 125e-12, 240e-12), VDD / 2,
                              200e-12, time[-1], 125e-12)
    long = ch.anchored_delay(time, source, _clock(time, 125e-12, 380e-12), VDD / 2,
                             200e-12, time[-1], 125e-12)
    assert short == pytest.approx(140e-12, abs=0.1e-12)
    assert long == pytest.approx(280e-12, abs=0.1e-12)


def test_anchored_delay_survives_a_lost_second_pulse():
    # the path loses the pulse launched at 225 ps, and the first edge arrives 30 ps slower
    # than the running edges, as the deskew line does from rest at its top codes
    time = np.arange(0, 2e-9, 0.25e-12)
    period = 125e-12
    source = _clock(time, period, 100e-12)
    target = _clock(time, period, 100e-12 + 380e-12)
    target[time < 510e-12] = 0.0
    target[(time >= 510e-12) & (time < 590e-12)] = VDD
    target[(time >= 590e-12) & (time < 720e-12)] = 0.0
    delay = ch.anchored_delay(time, source, target, VDD / 2, 130e-12, time[-1], period)
    assert delay == pytest.approx(380e-12, abs=0.1e-12)


def test_anchored_delay_inverted_target_fails():
    time = np.arange(0, 2e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    inverted = VDD - _clock(time, 125e-12, 150e-12, rest_low=False)
    with pytest.raises(ch.CharacteriseError):
        ch.anchored_delay(time, source, inverted, VDD / 2, 130e-12, time[-1], 125e-12)


def test_anchored_delay_without_target_edges_fails():
    time = np.arange(0, 0.5e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    with pytest.raises(ch.ShortRun, match="no rising edge"):
        ch.anchored_delay(time, source, np.zeros_like(time), VDD / 2, 130e-12, time[-1],
                          125e-12)


def test_anchored_delay_needs_an_edge_launched_after_the_first():
    time = np.arange(0, 2e-9, 0.25e-12)
    source = _clock(time, 125e-12, 100e-12)
    target = _clock(time, 125e-12, 100e-12 + 380e-12)
    # only the first pulse has arrived by 500 ps
    with pytest.raises(ch.ShortRun):
        ch.anchored_delay(time, source, target, VDD / 2, 130e-12, 500e-12, 125e-12)
    assert ch.anchored_delay(time, source, target, VDD / 2, 130e-12, 620e-12, 125e-12) == \
        pytest.approx(380e-12, abs=0.1e-12)


@pytest.mark.parametrize("delays, shifts", [
    ((215.7, 327.1, 586.1), [0, 0, 1]),   # ss_hot, the first pulse lost at code 63
    ((191.0, 288.6, 534.0), [0, 0, 1]),   # ss_cold, the same
    ((166.2, 248.2, 350.5), [0, 0, 0]),   # tt
    ((215.7, 327.1, 711.1), [0, 0, 2]),
])
def test_whole_periods_continue_the_steps(delays, shifts):
    codes = [0, 32, 63]
    assert ch.whole_periods(codes, [value * 1e-12 for value in delays], 125e-12) == shifts


def test_whole_periods_leave_two_codes_alone():
    assert ch.whole_periods([0, 63], [200e-12, 700e-12], 125e-12) == [0, 0]


def test_deskew_table_takes_a_lost_first_pulse_off_every_delay_of_its_code():
    time = np.arange(0, 1.2e-9, 0.25e-12)
    runs = {0: FakeResult(_path_waves(time, 215e-12)), 32: FakeResult(_path_waves(time, 327e-12)),
            63: FakeResult(_path_waves(time, 461e-12 + ch.PERIOD_8G))}
    table = ch.deskew_table({"vdd": VDD}, runs)
    assert table["a_s"][2] == pytest.approx(461e-12, abs=0.2e-12)
    assert table["b_s"][2] == pytest.approx(461e-12, abs=0.2e-12)
    assert table["delay_s"][2] == pytest.approx(461e-12, abs=0.2e-12)
    assert table["line_s"][2] == pytest.approx(406e-12, abs=0.2e-12)
    assert table["a_s"][:2] == pytest.approx([215e-12, 327e-12], abs=0.2e-12)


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


def _path_waves(time, path, clkb_offset=0.0, line=None):
    """Waves of one clock path: ck 40 ps after the source, ckd `line` after ck, clk `path`
    after the source, clkb rising on the source's falls."""
    period = ch.PERIOD_8G
    line = path - 55e-12 if line is None else line
    return {"time": time, "v(clock_src)": _clock(time, period, ch.CLOCK_START),
            "v(ck)": _clock(time, period, ch.CLOCK_START + 40e-12),
            "v(ckd)": _clock(time, period, ch.CLOCK_START + 40e-12 + line),
            "v(clk)": _clock(time, period, ch.CLOCK_START + path),
            "v(clkb)": VDD - _clock(time, period, ch.CLOCK_START + path + clkb_offset,
                                    rest_low=False)}


def test_path_delays_known_answer_beyond_a_period():
    time = np.arange(0, 0.8e-9, 0.25e-12)
    figures = ch.path_delays({"vdd": VDD}, FakeResult(_path_waves(time, 350e-12, 2e-12)))
    assert figures["a_s"] == pytest.approx(350e-12, abs=0.1e-12)
    assert figures["b_s"] == pytest.approx(352e-12, abs=0.1e-12)
    assert figures["delay_s"] == pytest.approx(351e-12, abs=0.1e-12)
    assert figures["line_s"] == pytest.approx(295e-12, abs=0.1e-12)


def test_path_delays_tell_apart_factor_two():
    time = np.arange(0, 0.8e-9, 0.25e-12)
    short = ch.path_delays({"vdd": VDD}, FakeResult(_path_waves(time, 170e-12)))
    long = ch.path_delays({"vdd": VDD}, FakeResult(_path_waves(time, 340e-12)))
    assert long["delay_s"] == pytest.approx(2 * short["delay_s"], abs=0.2e-12)


def test_path_delays_fail_when_the_run_ends_before_the_edge():
    time = np.arange(0, 0.4e-9, 0.25e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.path_delays({"vdd": VDD}, FakeResult(_path_waves(time, 350e-12)))


def test_path_delays_fail_on_clkb_of_the_wrong_sense():
    time = np.arange(0, 0.8e-9, 0.25e-12)
    waves = _path_waves(time, 300e-12)
    waves["v(clkb)"] = waves["v(clk)"].copy()
    with pytest.raises(ch.CharacteriseError, match="quarter period"):
        ch.path_delays({"vdd": VDD}, FakeResult(waves))


def test_deskew_table_in_code_order_and_rising():
    time = np.arange(0, 0.8e-9, 0.25e-12)
    runs = {63: FakeResult(_path_waves(time, 350e-12)), 0: FakeResult(_path_waves(time, 166e-12)),
            32: FakeResult(_path_waves(time, 248e-12))}
    table = ch.deskew_table({"vdd": VDD}, runs)
    assert table["codes"] == [0, 32, 63]
    assert table["delay_s"] == pytest.approx([166e-12, 248e-12, 350e-12], abs=0.1e-12)


def test_deskew_table_falling_with_code_fails():
    time = np.arange(0, 0.8e-9, 0.25e-12)
    runs = {0: FakeResult(_path_waves(time, 350e-12)), 63: FakeResult(_path_waves(time, 166e-12))}
    with pytest.raises(ch.CharacteriseError, match="does not rise"):
        ch.deskew_table({"vdd": VDD}, runs)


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


# NULL AT DC

def _dc_result(pad, rep_at_0, rep_at_16):
    return FakeResult({"v(pad0)": np.array([pad]), "v(rep0)": np.array([rep_at_0]),
                       "v(pad16)": np.array([pad]), "v(rep16)": np.array([rep_at_16])})


def test_dc_null_known_answer():
    # the replica's share rises 2.1 mV a code and meets the pad at bal 5
    code, exact = ch.dc_null(_dc_result(0.534, 0.534 - 5 * 0.0021, 0.534 + 11 * 0.0021))
    assert exact == pytest.approx(5.0)
    assert code == 5


def test_dc_null_is_kept_inside_the_range():
    code, exact = ch.dc_null(_dc_result(0.534, 0.534 - 25 * 0.0021, 0.534 - 9 * 0.0021))
    assert exact == pytest.approx(25.0)
    assert code == 31 - ch.BAL_SPREAD


def test_dc_null_with_the_replica_sign_swapped_fails():
    with pytest.raises(ch.CharacteriseError, match="swapped"):
        ch.dc_null(_dc_result(0.534, 0.534 + 5 * 0.0021, 0.534 - 11 * 0.0021))


def test_dc_null_missing_copy_fails():
    result = _dc_result(0.534, 0.52, 0.55)
    del result.waves["v(rep16)"]
    with pytest.raises(ch.CharacteriseError, match="lacks"):
        ch.dc_null(result)


def test_deskew_section_runs_a_short_path_again_longer():
    short = np.arange(0, 0.5e-9, 0.25e-12)
    long = np.arange(0, 1.0e-9, 0.25e-12)
    paths = {0: 166e-12, 32: 248e-12, 63: 350e-12}
    results = {f"deskew{code}": FakeResult(_path_waves(short, path)) for code, path in paths.items()}
    results["deskew0"] = FakeResult(_path_waves(long, paths[0]))
    results["deskew32"] = FakeResult(_path_waves(long, paths[32]))
    asked = []

    def run(decks):
        asked.extend(deck.name for deck in decks)
        return {deck.name: FakeResult(_path_waves(long, paths[63])) for deck in decks}

    table = ch.deskew_section({"vdd": VDD, "header": "h", "netlist": "n"}, results, -2e-12, run)
    assert asked == ["deskew63_longer"]
    assert table["delay_s"] == pytest.approx([166e-12, 248e-12, 350e-12], abs=0.1e-12)
    assert table["clock_offset_s"] == -2e-12


def test_deskew_section_fails_when_the_longer_run_is_short_too():
    short = np.arange(0, 0.5e-9, 0.25e-12)
    long = np.arange(0, 1.0e-9, 0.25e-12)
    results = {"deskew0": FakeResult(_path_waves(long, 166e-12)),
               "deskew32": FakeResult(_path_waves(long, 248e-12)),
               "deskew63": FakeResult(_path_waves(short, 900e-12))}

    def run(decks):
        return {deck.name: FakeResult(_path_waves(long, 900e-12)) for deck in decks}

    with pytest.raises(ch.CharacteriseError):
        ch.deskew_section({"vdd": VDD, "header": "h", "netlist": "n"}, results, 0.0, run)


# FAR ARRIVAL AT OUR PAD

def _far_at_pad(bits, delay, swing=0.35, edge=15e-12, step=0.5e-12, invert=False):
    """Pad wave of far bits whose edges are centred on PATTERN_START + k UI, moved by delay."""
    time = np.arange(0.0, ch.PATTERN_START + (len(bits) + 2) * ch.UI, step)
    index = np.clip(np.floor((time - ch.PATTERN_START - delay) / ch.UI).astype(int), 0, len(bits) - 1)
    level = swing * np.asarray(bits)[index].astype(float)
    kernel = np.ones(int(edge / step)) / int(edge / step)
    value = np.convolve(np.pad(level, (len(kernel), len(kernel)), mode="edge"), kernel, mode="same")
    value = value[len(kernel):-len(kernel)]
    return time, (swing - value if invert else value)


FAR_BITS = ch.far_pattern(ch.FAR_BITS)
SETTLED = ch.PATTERN_START + 4 * ch.UI


@pytest.mark.parametrize("delay", [12e-12, 24e-12, 41e-12])
def test_arrival_delay_known_answer(delay):
    time, pad = _far_at_pad(FAR_BITS, delay)
    assert ch.arrival_delay(time, pad, FAR_BITS, SETTLED) == pytest.approx(delay, abs=0.5e-12)


def test_arrival_delay_tells_apart_factor_two():
    time, pad = _far_at_pad(FAR_BITS, 24e-12)
    assert abs(ch.arrival_delay(time, pad, FAR_BITS, SETTLED) - 12e-12) > 10e-12


def test_arrival_delay_of_an_inverted_pad_fails():
    time, pad = _far_at_pad(FAR_BITS, 24e-12, invert=True)
    with pytest.raises(ch.CharacteriseError):
        ch.arrival_delay(time, pad, FAR_BITS, SETTLED)


def test_arrival_delay_of_our_own_stream_fails():
    ours = ch.our_pattern(ch.FAR_BITS, start=ch.OUR_WAVE_START)
    time, pad = _far_at_pad(ours, 24e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.arrival_delay(time, pad, FAR_BITS, SETTLED)


def test_arrival_delay_of_a_flat_pad_fails():
    time, pad = _far_at_pad(FAR_BITS, 24e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.arrival_delay(time, np.full_like(pad, 0.2), FAR_BITS, SETTLED)


# OUR LAUNCH

def launch_waves(phase, stop=ch.LAUNCH_STOP, every=1, rise_late=0.0):
    """tx_data of the launch deck: an edge every `every` UI at TX_START + phase + k UI, rising edges
    rise_late later."""
    step = 0.25e-12
    time = np.arange(0.0, stop + step / 2, step)
    level = np.zeros_like(time)
    for index in range(int((stop - frame.TX_START) / ch.UI) + 1):
        start = frame.TX_START + phase + index * ch.UI
        high = (index // every) % 2 == 0
        level[time >= start + (rise_late if high else 0.0)] = 0.7 if high else 0.0
    kernel = np.ones(40) / 40
    smooth = np.convolve(np.pad(level, 20, mode="edge"), kernel, mode="same")[20:-20]
    return {"time": time, "v(tx_data)": smooth}


@pytest.mark.parametrize("phase", [30.8e-12, 38.3e-12, 50.5e-12, 61.0e-12, 1.5e-12])
def test_launch_figures_known_answer(phase):
    found = ch.launch_figures(launch_waves(phase), 0.7)
    expected = frame.TX_START + frame.SERIALISER_BITS * ch.UI + phase
    assert found["tx_data_s"] == pytest.approx(expected, abs=0.3e-12)


def test_launch_figures_tell_apart_a_later_phase():
    early = ch.launch_figures(launch_waves(20e-12), 0.7)["tx_data_s"]
    late = ch.launch_figures(launch_waves(40e-12), 0.7)["tx_data_s"]
    assert late - early == pytest.approx(20e-12, abs=0.2e-12)


def test_launch_figures_refuse_edges_off_one_phase():
    with pytest.raises(frame.BenchError, match="mean phase"):
        ch.launch_figures(launch_waves(30e-12, every=1, rise_late=12e-12), 0.7)


@pytest.mark.parametrize("change", ["flat", "short", "missing"])
def test_launch_figures_missing_or_garbled_input_fails(change):
    waves = launch_waves(30e-12)
    if change == "flat":
        waves["v(tx_data)"] = np.full_like(waves["time"], 0.7)
    elif change == "short":
        waves = launch_waves(30e-12, stop=0.5e-9)
    else:
        del waves["v(tx_data)"]
    with pytest.raises(frame.BenchError):
        ch.launch_figures(waves, 0.7)
