import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import characterise as ch
from benches import frame, lane, measure
from model import prbs

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
SOME_CODES = lane.Codes(zq_up=31, zq_dn=31, bal=2, dsk=35)


def bench_environment(tmp_path, fake_mode=None, drop=()):
    kit = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    kit.mkdir(parents=True)
    (kit / "bsimcmg.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "spec" / "lane" / "tt"), SIGNOFF_VDD="0.7",
               PDK_ROOT=str(tmp_path / "pdk"))
    if fake_mode:
        env["PATH"] = f"{FAKE}{os.pathsep}{env['PATH']}"
        env["FAKE_NGSPICE"] = fake_mode
    for name in drop:
        env.pop(name, None)
    return env


def run_lane(env, bench="lane", *extra):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), bench, *extra],
                          env=env, capture_output=True, text=True, timeout=120)


# ENVIRONMENT AND SIMULATOR FAILURES

def test_missing_netlist_variable_fails(tmp_path):
    result = run_lane(bench_environment(tmp_path, drop=("SIGNOFF_NETLIST",)))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_missing_netlist_file_fails(tmp_path):
    env = bench_environment(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).unlink()
    result = run_lane(env)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


@pytest.mark.parametrize("mode, words", [
    ("no_raw", "raw"),
    ("garbled_raw", "raw"),
    ("aborted", "Timestep too small"),
    ("exit_code", "exited with 3"),
])
def test_simulator_failures_fail(tmp_path, mode, words):
    # the signature bench at a given deskew code goes straight to the lane transients
    result = run_lane(bench_environment(tmp_path, fake_mode=mode), "signature", "--dsk", "32")
    assert result.returncode != 0
    assert words.lower() in result.stderr.lower()
    assert "open_errors" not in result.stdout


@pytest.mark.parametrize("mode", ["no_raw", "garbled_raw", "aborted", "exit_code"])
def test_lane_bench_fails_when_its_simulations_fail(tmp_path, mode):
    result = run_lane(bench_environment(tmp_path, fake_mode=mode))
    assert result.returncode != 0
    assert "lane.py lane:" in result.stderr
    assert "errors_near" not in result.stdout


def test_signature_fails_on_aborted_run(tmp_path):
    result = run_lane(bench_environment(tmp_path, fake_mode="aborted"), bench="signature")
    assert result.returncode != 0
    assert "open_errors" not in result.stdout


# CODES

def test_code_pins():
    levels = lane.Codes(zq_up=37, zq_dn=5, bal=-3, ofs_a=-5, ofs_b=9, dsk=40).bits()
    assert [levels[f"zq_up{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"bal{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 1]
    assert levels["ofs_a6"] == 0 and [levels[f"ofs_a{bit}"] for bit in range(3)] == [1, 0, 1]
    assert levels["ofs_b6"] == 1
    assert [levels[f"dsk{bit}"] for bit in range(6)] == [0, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("codes", [lane.Codes(zq_up=64), lane.Codes(bal=32), lane.Codes(ofs_a=-64),
                                   lane.Codes(dsk=-1)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        codes.bits()


# RECEIVED WORDS

def test_tx_streams_follow_serial_order():
    streams = lane.tx_word_streams(4)
    serial = prbs.prbs7(32, start=lane.OUR_PRBS_START, side=lane.OUR_SIDE)
    rebuilt = np.array([streams[pin][word] for word in range(4) for pin in lane.TX_ORDER])
    assert np.array_equal(rebuilt, serial)


def test_the_two_ends_send_different_polynomials():
    ours = lane.our_serial_bits(254)
    theirs = lane.far_serial_bits(254)
    assert np.array_equal(ours, prbs.prbs7(254, start=lane.OUR_PRBS_START, side="a"))
    assert np.array_equal(theirs, prbs.prbs7(254, start=lane.FAR_PRBS_START, side="b"))


def word_waves(bits, vdd=0.7, lead=None):
    """rx_clk2g and the logic's inputs for a known serial stream, in RX_ORDER. rx_clk2g
    rises at SETTLE_TIME + k PERIOD_2G, and word k holds the inputs from lead before edge k
    until lead before edge k + 1."""
    lead = lane.PERIOD_2G / 2 if lead is None else lead
    step = 1e-12
    words = len(bits) // 8
    time = np.arange(0.0, (words + 1) * lane.PERIOD_2G + lane.SETTLE_TIME, step)
    clock = np.where(((time - lane.SETTLE_TIME) % lane.PERIOD_2G) < lane.PERIOD_2G / 2, vdd, 0.0)
    waves = {"time": time, "v(rx_clk2g)": clock}
    for position, name in enumerate(lane.RX_ORDER):
        level = np.zeros_like(time)
        for word in range(words):
            start = lane.SETTLE_TIME + word * lane.PERIOD_2G - lead
            inside = (time >= start) & (time < start + lane.PERIOD_2G)
            level[inside] = vdd * bits[8 * word + position]
        waves[f"v({name})"] = level
    return waves


def far_stream(count, lag):
    return prbs.prbs7(count, start=(lane.FAR_PRBS_START + lag) % prbs.PERIOD, side=lane.FAR_SIDE)


def our_stream(count, lag):
    return prbs.prbs7(count, start=(lane.OUR_PRBS_START + lag) % prbs.PERIOD, side=lane.OUR_SIDE)


def test_received_words_rebuild_the_stream():
    bits = far_stream(160, 5)
    received, first_edge, unsettled = lane.received_words(word_waves(bits), 0.7,
                                                          lane.SETTLE_TIME - 100e-12)
    assert first_edge == pytest.approx(lane.SETTLE_TIME, abs=1e-12)
    assert not unsettled.any()
    lag, errors, compared = lane.word_errors(received, unsettled, lane.FAR_PRBS_START, 5,
                                             lane.FAR_SIDE)
    assert (lag, errors) == (5, 0)
    assert compared == len(received) >= 127


def test_received_words_count_a_flipped_bit():
    bits = far_stream(160, 0)
    bits[77] ^= 1
    received, _, unsettled = lane.received_words(word_waves(bits), 0.7, lane.SETTLE_TIME - 100e-12)
    _, errors, _ = lane.word_errors(received, unsettled, lane.FAR_PRBS_START, 0, lane.FAR_SIDE)
    assert errors == 1


def test_received_words_complement():
    bits = 1 - our_stream(160, 3)
    received, _, unsettled = lane.received_words(word_waves(bits), 0.7, lane.SETTLE_TIME - 100e-12)
    assert lane.word_errors(received, unsettled, 0, 3, "a", complement=True)[1] == 0
    with pytest.raises(measure.LagError):
        lane.word_errors(received, unsettled, 0, 3, "a", complement=False)


def test_received_words_need_the_clock():
    waves = word_waves(prbs.prbs7(160))
    del waves["v(rx_clk2g)"]
    with pytest.raises(lane.BenchError):
        lane.received_words(waves, 0.7, 0.0)


def test_received_words_need_every_input():
    waves = word_waves(prbs.prbs7(160))
    del waves["v(rx_b2)"]
    with pytest.raises(lane.BenchError):
        lane.received_words(waves, 0.7, 0.0)


# Bit 77 is word 9 at RX_ORDER position 5. Each case flips it over a span around its capture
# edge, so the level at the edge is still right.
@pytest.mark.parametrize("start, stop, unsettled_bits", [
    (10e-12, 250e-12, [77]),                   # moves inside the hold window
    (-20e-12, -10e-12, [77]),                  # glitch inside the setup window
    (2 * lane.FLOP_HOLD, 250e-12, []),         # moves after the window
])
def test_a_bit_moving_near_its_capture_edge(start, stop, unsettled_bits):
    bits = far_stream(160, 0)
    waves = word_waves(bits)
    edge = lane.SETTLE_TIME + 9 * lane.PERIOD_2G
    span = (waves["time"] >= edge + start) & (waves["time"] < edge + stop)
    waves[f"v({lane.RX_ORDER[77 % 8]})"][span] = 0.7 * (1 - bits[77])
    received, _, unsettled = lane.received_words(waves, 0.7, lane.SETTLE_TIME - 100e-12)
    assert received[77] == bits[77]
    assert np.flatnonzero(unsettled).tolist() == unsettled_bits
    _, errors, _ = lane.word_errors(received, unsettled, lane.FAR_PRBS_START, 0, lane.FAR_SIDE)
    assert errors == len(unsettled_bits)


@pytest.mark.parametrize("lead", [100e-12, 400e-12])
def test_capture_margins_split_the_period(lead):
    waves = word_waves(far_stream(160, 0), lead=lead)
    setup, hold = lane.capture_margins(waves, 0.7, lane.SETTLE_TIME - 100e-12)
    assert setup == pytest.approx(lead, abs=2e-12)
    assert hold == pytest.approx(lane.PERIOD_2G - lead, abs=2e-12)


def test_capture_on_the_falling_clock_edge_fails():
    bits = far_stream(160, 0)
    waves = word_waves(bits)
    waves["v(rx_clk2g)"] = 0.7 - waves["v(rx_clk2g)"]
    received, _, unsettled = lane.received_words(waves, 0.7, lane.SETTLE_TIME - 100e-12)
    assert unsettled.mean() > 0.3
    try:
        _, errors, _ = lane.word_errors(received, unsettled, lane.FAR_PRBS_START, 0,
                                        lane.FAR_SIDE)
    except measure.LagError:
        return
    assert errors > 20


# OUR ECHO AGAINST THE FAR END'S REFERENCE

@pytest.mark.parametrize("complement", [False, True])
def test_our_stream_never_passes_as_far_data(complement):
    # Every latency of our own echo, with the window placed on it or far from it
    for latency in range(prbs.PERIOD):
        received = our_stream(144, latency)
        if complement:
            received = 1 - received
        for expected in (latency, latency + 40):
            try:
                _, errors, _ = lane.compare_with_prbs(received, lane.FAR_PRBS_START, expected,
                                                      lane.FAR_SIDE)
            except measure.LagError:
                continue
            assert errors >= 40


def test_far_stream_never_passes_as_our_echo():
    for latency in range(prbs.PERIOD):
        received = far_stream(144, latency)
        for complement in (False, True):
            try:
                _, errors, _ = lane.compare_with_prbs(received, lane.OUR_PRBS_START, latency,
                                                      lane.OUR_SIDE, complement=complement)
            except measure.LagError:
                continue
            assert errors >= 40


# LAG WINDOW

@pytest.mark.parametrize("latency", [0, 17, 63, 126])
def test_right_stream_at_right_lag_passes(latency):
    lag, errors, compared = lane.compare_with_prbs(our_stream(144, latency), lane.OUR_PRBS_START,
                                                   latency, lane.OUR_SIDE)
    assert (lag, errors, compared) == (latency, 0, 144)


@pytest.mark.parametrize("shift", [-lane.LAG_WINDOW, lane.LAG_WINDOW])
def test_window_edge_passes(shift):
    lag, errors, _ = lane.compare_with_prbs(our_stream(144, 30 + shift), lane.OUR_PRBS_START, 30,
                                            lane.OUR_SIDE)
    assert (lag, errors) == (30 + shift, 0)


@pytest.mark.parametrize("shift", [-lane.LAG_WINDOW - 1, lane.LAG_WINDOW + 1, 5, -40, 63])
def test_open_line_stream_at_wrong_lag_fails(shift):
    with pytest.raises(measure.LagError, match=f"best lag {(30 + shift) % prbs.PERIOD} "):
        lane.compare_with_prbs(our_stream(144, 30 + shift), lane.OUR_PRBS_START, 30,
                               lane.OUR_SIDE)


def test_shorted_line_stream_at_wrong_lag_fails():
    received = 1 - our_stream(144, 33)
    assert lane.compare_with_prbs(received, 0, 32, "a", complement=True)[:2] == (33, 0)
    with pytest.raises(measure.LagError):
        lane.compare_with_prbs(received, 0, 30, "a", complement=True)


@pytest.mark.parametrize("latency, expected", [(126, 1), (1, 126), (0, 127 + 2)])
def test_window_wraps_with_the_period(latency, expected):
    lag, errors, _ = lane.compare_with_prbs(our_stream(144, latency), lane.OUR_PRBS_START,
                                            expected, lane.OUR_SIDE)
    assert (lag, errors) == (latency, 0)


def test_expected_lag_must_be_an_integer():
    with pytest.raises(lane.BenchError):
        lane.compare_with_prbs(our_stream(144, 0), 0, 1.5, "a")


# LATENCY FROM THE BENCH TIMING

def test_far_bit_at_slicer():
    centre = lane.FAR_START + lane.TRACE_DELAY + lane.RX_DELAY + 20.5 * lane.UI
    assert lane.far_bit_at_slicer(centre) == 20
    assert lane.far_bit_at_slicer(centre + 0.45 * lane.UI) == 20
    assert lane.far_bit_at_slicer(centre - 0.45 * lane.UI) == 20
    assert lane.far_bit_at_slicer(centre + lane.UI) == 21
    assert lane.far_bit_at_slicer(centre, far_phase_s=lane.UI) == 19
    assert lane.far_bit_at_slicer(centre, far_phase_s=-lane.UI) == 21


def test_our_bit_at_far_end_and_reflected():
    launch = lane.TX_START + lane.TX_DELAY
    at_far = launch + lane.TRACE_DELAY + 30.5 * lane.UI
    assert lane.our_bit_at_far_end(at_far) == 30
    # the reflection has one more trace and the preamp to cross
    back = at_far + lane.TRACE_DELAY + lane.RX_DELAY
    assert lane.our_bit_reflected_at_slicer(back) == 30
    assert lane.our_bit_reflected_at_slicer(at_far) == 30 - round(
        (lane.TRACE_DELAY + lane.RX_DELAY) / lane.UI)


# DECK

def fake_env(tmp_path):
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "dir": tmp_path, "vdd": 0.7, "osdi": tmp_path / "bsimcmg.osdi"}


def source_times(deck, name):
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    fields = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        fields += line[1:].split()
    return np.array([float(text) for text in fields[0::2]])


def test_far_phase_moves_data_and_clock_together(tmp_path):
    env = fake_env(tmp_path)
    phase = 10e-12
    base = lane.lane_deck(env, "send", SOME_CODES)
    moved = lane.lane_deck(env, "send", SOME_CODES, far_phase_s=phase)
    for source in ("vfar_data", "vfar_clock"):
        before, after = source_times(base, source), source_times(moved, source)
        assert after[5] - before[5] == pytest.approx(phase, abs=1e-16)
    # our own transmitter stays put
    assert np.array_equal(source_times(base, "vin_tx_clk2g"), source_times(moved, "vin_tx_clk2g"))


@pytest.mark.parametrize("phase", [2 * lane.UI, -1.5 * lane.UI, float("nan"), "late"])
def test_far_phase_outside_one_ui_fails(tmp_path, phase):
    with pytest.raises(lane.BenchError):
        lane.lane_deck(fake_env(tmp_path), "send", SOME_CODES, far_phase_s=phase)


def test_signature_uses_the_lane_bench_clock(tmp_path):
    env = fake_env(tmp_path)
    lane_text = lane.lane_deck(env, "send", SOME_CODES)
    for mode in ("open", "short"):
        signature = lane.lane_deck(env, mode, lane.RESET_CODES)
        assert np.array_equal(source_times(lane_text, "vfar_clock"),
                              source_times(signature, "vfar_clock"))


def test_deck_carries_the_codes_and_step_ceiling(tmp_path):
    deck = lane.lane_deck(fake_env(tmp_path), "open", lane.Codes(dsk=25))
    line = next(line for line in deck.splitlines() if line.startswith("xlane "))
    ports = line.split()[1:-1]
    pins = dict(zip(lane.LANE_PORTS, ports))
    assert [pins[f"dsk{bit}"] for bit in range(6)] == ["vdd", "0", "0", "vdd", "vdd", "0"]
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[4]) == pytest.approx(1.25e-12, rel=1e-6)
    options = next(line for line in deck.splitlines() if line.startswith(".options"))
    assert "minbreak=2.5e-12" in options.split()


@pytest.mark.parametrize("mode", ["send", "open", "short"])
def test_every_lane_source_ends_at_the_stop(tmp_path, mode):
    stop = 3.3e-9
    deck = lane.lane_deck(fake_env(tmp_path), mode, lane.Codes(), far_phase_s=-20e-12,
                          stop_time=stop)
    names = [line.split()[0] for line in deck.splitlines() if line.endswith(" pwl(")]
    assert len(names) >= 15 and "vfar_clock" in names
    if mode == "send":
        assert "vfar_data" in names
    for name in names:
        times = source_times(deck, name)
        assert times[-1] == pytest.approx(stop, abs=1e-16)
        assert max(times) <= stop


# POWER

def test_supply_power_known_current():
    time = np.linspace(0.0, 6e-9, 6001)
    current = -np.where((time % 500e-12) < 250e-12, 2e-3, 0.0)
    power = lane.supply_power({"time": time, "i(vip)": current}, 0.7, 1e-9)
    assert power == pytest.approx(0.7e-3, rel=0.01)


def test_supply_power_sign():
    time = np.linspace(0.0, 6e-9, 6001)
    power = lane.supply_power({"time": time, "i(vip)": np.full_like(time, -1e-3)}, 0.7, 1e-9)
    assert power > 0


# MODEL FRAME

def driver_input(bits, launch, vdd=0.7, step=0.5e-12, edge=12e-12):
    time = np.arange(0.0, launch + (len(bits) + 2) * lane.UI, step)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = launch + index * lane.UI
        level[(time >= start) & (time < start + lane.UI)] = vdd * bit
    # finite edges, centred on each bit boundary
    kernel = np.ones(int(edge / step)) / int(edge / step)
    smooth = np.convolve(level, kernel, mode="same")
    return time, smooth


@pytest.mark.parametrize("launch", [700.3e-12, 652.0e-12, 731.9e-12])
def test_our_launch_finds_bit_zero(launch):
    bits = lane.our_serial_bits(160)
    time, value = driver_input(bits, launch)
    found = lane.our_launch(time, value, 0.7, bits, guess=690e-12)
    assert abs(found - launch) < 1e-12


def test_our_launch_refuses_the_far_end_stream():
    ours = lane.our_serial_bits(160)
    time, value = driver_input(lane.far_serial_bits(160), 700e-12)
    with pytest.raises(lane.BenchError):
        lane.our_launch(time, value, 0.7, ours, guess=690e-12)


def test_our_launch_refuses_a_flat_input():
    time = np.arange(0.0, 12e-9, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.our_launch(time, np.full_like(time, 0.7), 0.7, lane.our_serial_bits(160), 690e-12)


# LAUNCH AND DELAYS AT THE CORNER

def test_typed_delays_keep_the_tt_figures():
    assert lane.TYPED_DELAYS.our_edge_after_far_s == pytest.approx(frame.OUR_EDGE_AFTER_FAR, abs=1e-16)
    assert lane.TYPED_DELAYS.tx_s == lane.TX_DELAY and lane.TYPED_DELAYS.rx_s == lane.RX_DELAY


def test_launch_deck_is_the_lane_transmit_path(tmp_path):
    deck = ch.launch_deck(fake_env(tmp_path), 31, 30, -3)
    lines = deck.text.splitlines()
    assert deck.kind == "tran" and deck.stop_time == ch.LAUNCH_STOP
    for name in ("xser4 ", "xdriver ", "xreplica ", "xdata_pad ", "rline "):
        assert any(line.startswith(name) for line in lines), name
    driver = next(line for line in lines if line.startswith("xdriver ")).split()
    assert driver[1] == "tx_data" and driver[2:14] == ["0", "vdd", "vdd", "vdd", "vdd", "vdd",
                                                       "0", "vdd", "vdd", "vdd", "vdd", "0"]
    tran = next(line for line in lines if line.startswith(".tran"))
    assert tran.split()[-1] == "uic" and float(tran.split()[2]) == pytest.approx(ch.LAUNCH_STOP)
    # the 4:1 phases are the lane bench's own
    lane_text = lane.lane_deck(fake_env(tmp_path), "send", SOME_CODES)
    for phase in range(4):
        assert np.array_equal(source_times(deck.text, f"vin_tx_ck{phase}")[:8],
                              source_times(lane_text, f"vin_tx_ck{phase}")[:8])

# SIGNATURE MODEL AND CODES

@pytest.fixture(scope="module")
def corner_figures():
    from model.fit import characterisation_from_params
    from model.lane import nominal_params
    return characterisation_from_params(nominal_params())


def test_signature_model_from_the_corner_figures(corner_figures):
    params = lane.signature_params(corner_figures)
    assert params.source == "characterised"
    assert params.reflection_pulse is not None
    assert not any("typed-in" in note or " from " in note for note in params.notes)


@pytest.mark.parametrize("figure", lane.SIGNATURE_FIGURES)
def test_signature_model_without_a_corner_figure_fails(corner_figures, figure):
    partial = {name: value for name, value in corner_figures.items() if name != figure}
    with pytest.raises(lane.BenchError, match=figure):
        lane.signature_params(partial)


def test_signature_model_with_a_garbled_figure_fails(corner_figures):
    garbled = dict(corner_figures, slicer={"codes": [0, 1], "threshold_v": [0.01, -0.01]})
    with pytest.raises(lane.BenchError):
        lane.signature_params(garbled)


LOGIC_RESULTS = {
    "open": {"zq_up": 39, "zq_dn": 38, "bal": 0, "ofs_a": -3, "ofs_b": 5, "dsk": 32, "sig_dsk": 36,
             "sig_kind": 1},
    "short_mid": {"zq_up": 41, "zq_dn": 37, "bal": -4, "ofs_a": 2, "ofs_b": -6, "dsk": 32, "sig_dsk": 21,
                  "sig_kind": 2},
}


# An ss_cold launch: our edge 47.2 ps after the far end's, against the tt 38.3 ps
CORNER_DELAYS = lane.Delays(launch_s=lane.FAR_START + lane.SERIALISER_BITS * lane.UI + 47.2e-12,
                            tx_s=586e-12, trace_s=23.5e-12, far_s=29.4e-12, rx_s=9.9e-12)


class StopBench(Exception):
    pass


def deck_codes(deck):
    line = next(line for line in deck.splitlines() if line.startswith("xlane "))
    pins = dict(zip(lane.LANE_PORTS, line.split()[1:-1]))
    return {name: 1 if pins[name] == "vdd" else 0 for name in lane.Codes().bits()}


def test_signature_decks_carry_the_codes_the_logic_held(tmp_path, monkeypatch):
    import tb.harness

    decks = {}

    class Finished:
        def poll(self):
            return 0

    def fake_start(env, name, deck):
        decks[name] = deck
        return lane.Run(Finished(), None, None, None)

    def fake_finish(run, stop_time):
        raise StopBench

    launches = []

    def train_at_corner(params, seed, fault0, far_phase0_s=None, offsets0_mv=None, **_):
        assert offsets0_mv == (0.0, 0.0)
        launches.append(far_phase0_s)
        return LOGIC_RESULTS[fault0]

    monkeypatch.setattr(lane, "signature_characterisation", lambda env, cpu=None: {})
    monkeypatch.setattr(lane, "signature_params", lambda char: "params")
    monkeypatch.setattr(lane, "corner_delays", lambda char, params: CORNER_DELAYS)
    monkeypatch.setattr(tb.harness, "train_on_model", train_at_corner)
    monkeypatch.setattr(lane, "start_ngspice", fake_start)
    monkeypatch.setattr(lane, "finish_ngspice", fake_finish)
    with pytest.raises(StopBench):
        lane.bench_signature(fake_env(tmp_path))

    assert launches == [lane.model_far_phase(0.0, CORNER_DELAYS.our_edge_after_far_s)] * 2
    assert launches[0] != lane.model_far_phase(0.0)
    for mode, fault in lane.SIGNATURE_MODES.items():
        result = LOGIC_RESULTS[fault]
        held = lane.Codes(zq_up=result["zq_up"], zq_dn=result["zq_dn"], bal=result["bal"],
                          ofs_a=result["ofs_a"], ofs_b=result["ofs_b"], dsk=result["sig_dsk"])
        assert deck_codes(decks[f"signature_{mode}"]) == held.bits()
        assert deck_codes(decks[f"signature_{mode}"]) != lane.RESET_CODES.bits()


@pytest.mark.parametrize("change", [{"sig_dsk": None}, {"sig_dsk": 64}, {"bal": 40}, {"ofs_a": None},
                                    {"zq_up": True}])
def test_held_codes_refuse_a_missing_or_garbled_code(change):
    result = dict(LOGIC_RESULTS["open"], **change)
    with pytest.raises(lane.BenchError):
        lane.held_codes(result, "open")
