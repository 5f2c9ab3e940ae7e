import numpy as np
import pytest

from benches import characterise as ch
from benches import frame, train
from model import prbs
from model.lane import nominal_params

CODES = {"zq_up": 31, "zq_dn": 30, "bal": -3, "ofs_a": -1, "ofs_b": 5, "dsk": 35}
ENV = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}


class FakeResult:
    def __init__(self, waves):
        self.waves = waves
        self.cpu_s = 0.0


# CODES AND FIGURES FROM THE LOGIC

def test_trained_codes_pass_through():
    assert train.trained_codes(dict(CODES, link_up=1)) == CODES


@pytest.mark.parametrize("name, value", [("bal", 32), ("bal", -33), ("ofs_a", 64), ("dsk", -1),
                                         ("zq_up", 64), ("zq_dn", None), ("dsk", 3.0),
                                         ("ofs_b", True)])
def test_trained_codes_out_of_range_or_garbled_fail(name, value):
    with pytest.raises(train.TrainError, match=name):
        train.trained_codes(dict(CODES, **{name: value}))


def test_trained_codes_missing_fail():
    codes = dict(CODES)
    del codes["ofs_b"]
    with pytest.raises(train.TrainError, match="ofs_b"):
        train.trained_codes(codes)


def test_logic_figures():
    figures = train.logic_figures({"cal_failures": 2, "link_up": 1, "train_us": 3.4567})
    assert figures == {"cal_failures": 2, "link_up": 1, "model_train_us": 3.457}
    assert "model_train_us" not in train.logic_figures({"cal_failures": 0, "link_up": 0,
                                                        "train_us": None})


@pytest.mark.parametrize("result", [{"link_up": 1}, {"cal_failures": None, "link_up": 1},
                                    {"cal_failures": -1, "link_up": 1},
                                    {"cal_failures": 0, "link_up": 2},
                                    {"cal_failures": 0, "link_up": 1, "train_us": -1.0}])
def test_logic_figures_garbled_fail(result):
    with pytest.raises(train.TrainError):
        train.logic_figures(result)


# CHECKS ON TRANSISTORS

def _check_runs(residual_v, gain=0.9, line_only=False):
    """The trained codes' check runs. The preamp output is gain times pad minus replica plus
    residual_v, with the residual's sign following our bit; line_only drops the replica."""
    spec = train.residual_check(CODES).hybrid
    time = np.arange(0, ch.hybrid_stop(len(spec.our_bits)), 0.5e-12)
    slot = np.floor((time - ch.PATTERN_START - 30e-12) / ch.UI).astype(int)
    ours = spec.our_bits[np.clip(slot, 0, len(spec.our_bits) - 1)].astype(float)
    far = np.where(slot < spec.far_from, 0.5,
                   spec.far_bits[np.clip(slot - spec.far_from, 0, len(spec.far_bits) - 1)])
    pad = 0.35 * (ours + far)
    rep = 0.175 + 0.35 * ours
    output = gain * (pad - (np.full_like(pad, 0.35) if line_only else rep))
    output = output + residual_v * (2 * ours - 1)
    return {
        "check_residual": FakeResult({"time": time, "v(pad)": pad, "v(rep)": rep,
                                      "v(rx_p)": 0.55 + output / 2, "v(rx_n)": 0.55 - output / 2}),
        "check_zq_up": FakeResult({"v(pad31)": np.array([0.35]), "i(vpad31)": np.array([7e-3])}),
        "check_zq_dn": FakeResult({"v(pad30)": np.array([0.35]),
                                   "i(vpad30)": np.array([-0.35 / 52.5])}),
    }


def test_check_figures_known_answers():
    figures = train.check_figures(ENV, CODES, _check_runs(0.014))
    assert figures["zq_up_ohm"] == pytest.approx(50.0)
    assert figures["zq_down_ohm"] == pytest.approx(52.5)
    assert figures["preamp_far_gain"] == pytest.approx(0.9, rel=1e-3)
    assert figures["residual_echo_mv"] == pytest.approx(14.0 / 0.9, abs=0.05)
    assert figures["residual_echo_pct"] == pytest.approx(100 * 0.014 / 0.9 / 0.35, rel=0.01)
    assert figures["residual_echo_settled_mv"] == pytest.approx(14.0 / 0.9, abs=0.05)
    assert figures["pad_swing_mv"] == pytest.approx(350.0)
    assert figures["residual_bits"] == ch.CHECK_BITS - ch.SETTLE_BITS


def test_check_figures_on_the_line_alone_fail_the_row():
    figures = train.check_figures(ENV, CODES, _check_runs(0.014, line_only=True))
    assert figures["residual_echo_pct"] > 15


def test_check_figures_without_the_preamp_output_fail():
    runs = _check_runs(0.01)
    del runs["check_residual"].waves["v(rx_n)"]
    with pytest.raises(ch.CharacteriseError, match="rx_n"):
        train.check_figures(ENV, CODES, runs)


def test_check_figures_with_a_missing_run_fail():
    runs = _check_runs(0.01)
    del runs["check_zq_dn"]
    with pytest.raises(KeyError):
        train.check_figures(ENV, CODES, runs)


def test_check_decks_use_the_trained_codes():
    decks = {deck.name: deck for deck in train.check_decks(ENV, CODES)}
    assert set(decks) == {"check_residual", "check_zq_up", "check_zq_dn"}
    residual = decks["check_residual"].text
    up, dn = " ".join(ch.zq_pins(31, 30)).split()[:6], " ".join(ch.zq_pins(31, 30)).split()[6:]
    assert f"xdriver d {' '.join(up + dn)} 0 pad vdd 0 tx_driver" in residual
    assert " ".join(ch.bal_pins(-3)) in residual
    assert "vfar_data far_src 0 pwl(" in residual and "rfar far_src far 50" in residual
    assert "cw_pad pad 0 {1f*cap_scale*rx_wire_scale}" in residual
    assert "cw_rep rep 0 {1f*cap_scale*rx_wire_scale}" in residual
    assert "xpreamp pad rep rx_p rx_n vdd 0 rx_preamp" in residual
    assert "xdriver31 d" in decks["check_zq_up"].text
    assert "xdriver30 d" in decks["check_zq_dn"].text


# TRIM STEP

SLICER = {"codes": [-63, 0, 63], "a_v": [-0.126, 0.001, 0.1], "b_v": [-0.0315, 0.0, 0.063]}


def test_trim_steps_known_answer():
    steps = train.trim_steps(SLICER)
    assert steps == {"trim_step_a_mv": pytest.approx(1.7937, abs=1e-4),
                     "trim_step_b_mv": pytest.approx(0.75, abs=1e-4)}


def test_trim_steps_keep_the_sides_and_the_sign():
    swapped = dict(SLICER, a_v=SLICER["b_v"], b_v=SLICER["a_v"])
    assert train.trim_steps(swapped)["trim_step_a_mv"] == pytest.approx(0.75, abs=1e-4)
    falling = dict(SLICER, a_v=SLICER["a_v"][::-1])
    assert train.trim_steps(falling)["trim_step_a_mv"] < 0


@pytest.mark.parametrize("slicer", [
    dict(SLICER, codes=[0, 63], a_v=[0.0, 0.1], b_v=[0.0, 0.06]),
    dict(SLICER, a_v=[-0.126, float("nan"), 0.1], b_v=[float("nan"), 0.0, 0.063]),
    dict(SLICER, b_v=[0.0, 0.063]),
    {"codes": [-63, 0, 63], "a_v": [-0.1, 0.0, 0.1]},
    None,
])
def test_trim_steps_missing_or_garbled_fail(slicer):
    with pytest.raises(train.TrainError):
        train.trim_steps(slicer)


# HYBRID DECK

def test_hybrid_deck_far_end_modes():
    bits = prbs.prbs7(8)
    texts = {mode: ch.hybrid_deck(ENV, ch.Hybrid(mode, 32, 32, 0, our_bits=bits, far=mode)).text
             for mode in ("quiet", "open", "short")}
    assert "rfar far_src far 50" in texts["quiet"]
    assert "rfar" not in texts["open"] and "vfar_short" not in texts["open"]
    assert "vfar_short far 0 {vdd/2}" in texts["short"]
    send = ch.hybrid_deck(ENV, ch.Hybrid("send", 32, 32, 0, our_level=1, far="send",
                                          far_bits=bits)).text
    assert "vfar_data far_src 0 pwl(" in send
    assert "xdata 0 vdd_bench data_src d INVx2_ASAP7_75t_R" in send


@pytest.mark.parametrize("spec", [
    ch.Hybrid("x", 32, 32, 0),
    ch.Hybrid("x", 32, 32, 0, our_bits=prbs.prbs7(8), far="send"),
    ch.Hybrid("x", 32, 32, 0, our_bits=prbs.prbs7(8), far_bits=prbs.prbs7(8)),
    ch.Hybrid("x", 32, 32, 0, our_bits=prbs.prbs7(8), far="sideways"),
    ch.Hybrid("x", 32, 32, 40, our_bits=prbs.prbs7(8)),
    ch.Hybrid("x", 32, 32, 0, our_level=2, far="send", far_bits=prbs.prbs7(8)),
    ch.Hybrid("x", 32, 32, 0, our_bits=prbs.prbs7(8), far_from=4),
    ch.Hybrid("x", 32, 32, 0, our_bits=prbs.prbs7(8), far="quiet_then_send"),
    ch.Hybrid("x", 32, 32, 0, our_bits=prbs.prbs7(8), far="quiet_then_send",
              far_bits=prbs.prbs7(8), far_from=-1),
])
def test_hybrid_deck_inconsistent_spec_fails(spec):
    with pytest.raises(ch.CharacteriseError):
        ch.hybrid_deck(ENV, spec)


# SLICER AND CLOCK PATH DECKS

def test_deskew_deck_sets_the_code_and_runs_past_the_slowest_path():
    deck = ch.deskew_deck(ENV, "deskew32", 32, 0.63e-9)
    assert f"xdeskew ck {' '.join(ch.unsigned_pins(32))} ckd vdd 0 clk_deskew" in deck.text
    assert "xrx pad ck vdd 0 clk_rx" in deck.text
    assert deck.stop_time == pytest.approx(0.63e-9)
    for code, stop in ch.DESKEW_STOPS.items():
        assert stop > ch.CLOCK_START + ch.PERIOD_8G + 0.24e-9 + code * 4e-12


def test_trained_timing():
    timing = train.trained_timing({"far_phase_s": 23e-12, "skew_s": -4e-12})
    assert timing == {"far_phase_s": 23e-12, "skew_s": -4e-12}


@pytest.mark.parametrize("result", [{"skew_s": 0.0}, {"far_phase_s": None, "skew_s": 0.0},
                                    {"far_phase_s": 23.0, "skew_s": 0.0},
                                    {"far_phase_s": float("nan"), "skew_s": 0.0}])
def test_trained_timing_missing_or_garbled_fails(result):
    with pytest.raises(train.TrainError):
        train.trained_timing(result)


# LANE 0 AS THE TRANSISTOR LANE HAS IT

def test_lane_zero_trains_with_the_corner_slicer_figures(tmp_path, monkeypatch):
    from tb import harness

    seen = {}
    monkeypatch.setattr(harness, "train_on_model", lambda *args, **kwargs: seen.update(kwargs) or {})
    train.train_logic(nominal_params(), 1, tmp_path, 30e-12)
    assert seen["offsets0_mv"] == (0.0, 0.0)
    assert seen["skew0_s"] == 0.0 and seen["far_phase0_s"] == 30e-12


def test_lane_zero_offsets_reach_the_logic_case(tmp_path, monkeypatch):
    from tb import harness

    specs = []
    monkeypatch.setattr(harness, "_BUILT", {4: ("runner", tmp_path)})
    monkeypatch.setattr(harness.sim, "run", lambda runner, build, name, given, folder:
                        specs.extend(given) or [{"figures": {}, "checks": []}])
    harness.train_on_model(nominal_params(), 1, lanes=4, work_dir=tmp_path, offsets0_mv=(1.5, -2.5))
    assert specs[0]["offsets"] == [[0, 0, [1.5, -2.5]]]
    harness.train_on_model(nominal_params(), 1, lanes=4, work_dir=tmp_path)
    assert "offsets" not in specs[1]


@pytest.mark.parametrize("offsets", [(1.0,), (0.0, 0.0, 0.0), (90.0, 0.0)])
def test_lane_zero_offsets_garbled_fail(tmp_path, offsets):
    from tb import harness

    with pytest.raises(ValueError):
        harness.train_on_model(nominal_params(), 1, lanes=4, work_dir=tmp_path, offsets0_mv=offsets)


def test_lane_zero_far_phase_follows_the_corner_launch():
    params = nominal_params()
    char = {"launch": {"tx_data_s": frame.TX_START + 8 * frame.UI + 47.1e-12}, "pad_delay_s": 12e-12,
            "trace_delay_s": 20e-12, "far_delay_s": 25e-12}
    slow = train.lane_far_phase(char, params)
    fast = train.lane_far_phase({**char, "launch": {"tx_data_s": char["launch"]["tx_data_s"] - 16.7e-12}}, params)
    assert slow == pytest.approx((-47.1e-12) % frame.UI, abs=1e-16)
    assert (fast - slow) % frame.UI == pytest.approx(16.7e-12, abs=1e-16)
    with pytest.raises(train.TrainError):
        train.lane_far_phase({key: value for key, value in char.items() if key != "launch"}, params)


# DECK SELECTION

class ThirdBatch(Exception):
    pass


def third_batch(monkeypatch, **selection):
    """Names of the decks that characterise() runs after the impedance and DC balance runs."""
    def run_decks(env, decks):
        names = [deck.name for deck in decks]
        if "zq_up_spread" in names:
            codes = ch.ZQ_FIRST_CODES
            return {"zq_up_spread": FakeResult({**{f"v(pad{code})": np.array([0.35]) for code in codes},
                                                **{f"i(vpad{code})": np.array([1e-4 * (code + 1)]) for code in codes}}),
                    "zq_dn_spread": FakeResult({**{f"v(pad{code})": np.array([0.35]) for code in codes},
                                                **{f"i(vpad{code})": np.array([-1e-4 * (code + 1)]) for code in codes}})}
        if "balance_dc" in names:
            waves = {}
            for code in ch.DC_BAL_CODES:
                waves[f"v(pad{code})"] = np.array([0.40])
                waves[f"v(rep{code})"] = np.array([0.39 + 0.001 * code])
            window = [name for name in names if name.startswith("zq_")]
            found = {"balance_dc": FakeResult(waves)}
            for name in window:
                sign = 1 if "up" in name else -1
                found[name] = FakeResult({key: np.array([value]) for code in range(64)
                                          for key, value in ((f"v(pad{code})", 0.35),
                                                             (f"i(vpad{code})", sign * 1e-4 * (code + 1)))})
            return found
        raise ThirdBatch(names)

    monkeypatch.setattr(ch, "run_decks", run_decks)
    env = dict(ENV, dir="unused", osdi="unused")
    with pytest.raises(ThirdBatch) as caught:
        ch.characterise(env, **selection)
    return caught.value.args[0]


def test_every_deck_runs_by_default(monkeypatch):
    names = third_batch(monkeypatch)
    assert {"echo_far0", "echo_far1", "launch", "far_hold0", "far_hold1", "slicer"} <= set(names)
    assert sum(name.startswith("echo_bal") for name in names) == 2
    assert sum(name.startswith("deskew") for name in names) == len(ch.DESKEW_STOPS)


@pytest.mark.parametrize("selection, left_out", [
    ({"held": False}, {"echo_far0", "echo_far1"}),
    ({"launch": False}, {"launch"}),
    ({"held": False, "launch": False}, {"echo_far0", "echo_far1", "launch"}),
])
def test_a_bench_leaves_out_only_what_its_model_does_not_read(monkeypatch, selection, left_out):
    every = set(third_batch(monkeypatch))
    assert set(third_batch(monkeypatch, **selection)) == every - left_out


# CLOCK DUTY

def test_duty_error_known_answer():
    deskew = {"a_s": [100e-12, 110e-12, 120e-12], "b_s": [101e-12, 113e-12, 119.5e-12]}
    assert train.duty_error(deskew) == pytest.approx(3.0)


@pytest.mark.parametrize("lag", [17e-12, -17e-12])
def test_duty_error_takes_either_sign(lag):
    deskew = {"a_s": [100e-12, 110e-12], "b_s": [100e-12 + lag, 110e-12 + lag / 2]}
    assert train.duty_error(deskew) == pytest.approx(17.0)


def test_duty_error_of_an_even_clock_is_zero_and_catches_a_factor_of_two():
    assert train.duty_error({"a_s": [50e-12, 60e-12], "b_s": [50e-12, 60e-12]}) == 0.0
    assert train.duty_error({"a_s": [50e-12], "b_s": [54e-12]}) == pytest.approx(
        2 * train.duty_error({"a_s": [50e-12], "b_s": [52e-12]}))


@pytest.mark.parametrize("deskew", [{}, {"a_s": [1e-12]}, {"a_s": [1e-12, 2e-12], "b_s": [1e-12]},
                                    {"a_s": [], "b_s": []}, {"a_s": ["x"], "b_s": [1e-12]},
                                    {"a_s": [float("nan")], "b_s": [1e-12]}])
def test_duty_error_of_missing_or_garbled_delays_fails(deskew):
    with pytest.raises(train.TrainError):
        train.duty_error(deskew)
