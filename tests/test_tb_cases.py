import re
from pathlib import Path

import numpy as np
import pytest

from model.prbs import prbs7
from tb.apb import REGISTERS, STATES
from tb.cases import (MARKER_WORD, START_WORD, SYMBOL_CYCLES, SYNC, dwell_code, forge_map_bit, latency_step,
                      load_params, rtl_defaults, suite, word_errors)
from tb import expect
from tb.checks import CheckError
from model.lane import LaneModel

ROOT = Path(__file__).resolve().parent.parent
LANES = 3
BITS = 5 + LANES


class Wire:
    """The parts of a link that the hooks touch: sent bits, idle flags and latencies."""

    def __init__(self, cycles):
        self.pad = 16
        self.tx = np.zeros((2, LANES, self.pad + 8 * cycles), dtype=np.uint8)
        self.idle = np.ones((2, LANES, cycles), dtype=bool)
        self.ends = [[type("End", (), {"latency": 80})() for _ in range(LANES)] for _ in (0, 1)]
        self._latency = np.full((2, LANES), 80)

    def send(self, die, first, levels):
        for index, level in enumerate(levels):
            cycle = first + index
            self.tx[die, :, self.pad + 8 * cycle:self.pad + 8 * cycle + 8] = level
            self.idle[die, :, cycle] = False


def frame(kind, count, lanes_map):
    data = [(kind >> bit) & 1 for bit in range(2)] + [(count >> bit) & 1 for bit in range(3)] + \
        [(lanes_map >> bit) & 1 for bit in range(LANES)]
    symbols = list(SYNC) + [value for bit in data for value in (bit, 1 - bit)]
    return [level for symbol in symbols for level in [symbol] * SYMBOL_CYCLES]


def decode(levels):
    """Data bits of a frame's cycle levels; None for a symbol pair that is not Manchester."""
    symbols = levels[::SYMBOL_CYCLES]
    assert tuple(symbols[:8]) == SYNC
    bits = []
    for index in range(BITS):
        first, second = symbols[8 + 2 * index], symbols[9 + 2 * index]
        bits.append(first if first != second else None)
    return bits


def run_hook(hook, wire, cycles):
    for cycle in range(cycles):
        hook(wire, cycle)


def test_forge_flips_one_map_bit_of_the_first_frame_only():
    sent = frame(0, 0, 0b000)
    wire = Wire(40 + 2 * len(sent) + 8)
    # PRBS7 before the message must not look like its sync
    wire.tx[0, :, wire.pad:wire.pad + 8 * 40] = prbs7(8 * 40, 0, "a")
    wire.idle[0, :, :40] = False
    wire.send(0, 40, sent)
    wire.send(0, 40 + len(sent), sent)
    run_hook(forge_map_bit(None, 0, 1), wire, wire.idle.shape[2])
    for lane in range(LANES):
        first = wire.tx[0, lane, wire.pad + 8 * 40:wire.pad + 8 * (40 + len(sent))][::8].tolist()
        second = wire.tx[0, lane, wire.pad + 8 * (40 + len(sent)):wire.pad + 8 * (40 + 2 * len(sent))][::8].tolist()
        assert decode(first) == decode(frame(0, 0, 0b010))
        assert decode(second) == decode(sent)
    assert not wire.tx[1].any()


def test_forge_leaves_a_stream_without_a_message_alone():
    wire = Wire(200)
    stream = prbs7(8 * 200, 3, "a")
    wire.tx[0, :, wire.pad:] = stream
    wire.idle[0] = False
    run_hook(forge_map_bit(None, 0, 1), wire, 200)
    assert np.array_equal(wire.tx[0, 0, wire.pad:], stream)


def test_latency_step_waits_for_the_state():
    case = type("Case", (), {"states": [0, 0]})()
    wire = Wire(4)
    hook = latency_step(case, 0, 1, 80, state="DSK")
    hook(wire, 0)
    assert wire._latency[0, 1] == 80
    case.states[0] = STATES.index("DSK")
    hook(wire, 1)
    hook(wire, 2)
    assert wire._latency[0, 1] == 160 and wire.ends[0][1].latency == 160
    assert wire._latency[0, 0] == 80 and wire._latency[1, 1] == 80


def test_rtl_defaults_are_the_parameters_of_duplex_phy():
    defaults = rtl_defaults()
    assert defaults["TIMEOUT"] == 16384
    assert {"DWELL_ZQ", "DWELL_OFS", "DWELL_BAL", "DWELL_SIG", "DWELL_DSK"} <= set(defaults)


def test_ctrl_write_mask_keeps_exactly_the_stored_fields():
    text = (ROOT / "rtl" / "duplex_regs.sv").read_text()
    mask = int(re.search(r"ctrl <= pwdata & 32'h([0-9a-f_]+);", text).group(1).replace("_", ""), 16)
    pulses = {"start", "resume", "clear_errors"}
    stored = 0
    for field, lsb, width, _reset, _text in REGISTERS["CTRL"][5]:
        if field not in pulses:
            stored |= ((1 << width) - 1) << lsb
    assert mask == stored


def words_bits(words):
    return np.array([(word >> bit) & 1 for word in words for bit in range(16)], dtype=np.uint8)


def test_word_errors_change_the_last_marker_and_the_start_word_once():
    case = type("Case", (), {})()
    words = [0x1234, 0xABCD] + [MARKER_WORD] * 4 + [0x08CB, 0x1376, START_WORD, START_WORD, 0x5555]
    wire = Wire(2 * len(words) + 4)
    sent = words_bits(words)
    wire.tx[1, 2, wire.pad + 16:wire.pad + 16 + sent.size] = sent
    wire.idle[1, 2] = False
    run_hook(word_errors(case, 1, 2, 4), wire, wire.idle.shape[2])
    changed = np.flatnonzero(wire.tx[1, 2, wire.pad + 16:wire.pad + 16 + sent.size] != sent)
    # bit 11 of the fourth marker (word 5) and of the first start word 0xFA84 (word 8)
    assert changed.tolist() == [5 * 16 + 11, 8 * 16 + 11]
    assert case.word_flips == [1 + 2 * 6, 1 + 2 * 9]
    assert not wire.tx[0].any() and not wire.tx[1, :2].any()


def test_word_errors_leave_a_stream_with_too_few_markers_alone():
    case = type("Case", (), {})()
    sent = words_bits([MARKER_WORD] * 3 + [START_WORD])
    wire = Wire(sent.size // 8 + 2)
    wire.tx[1, 1, wire.pad:wire.pad + sent.size] = sent
    wire.idle[1] = False
    run_hook(word_errors(case, 1, 1, 4), wire, wire.idle.shape[2])
    assert np.array_equal(wire.tx[1, 1, wire.pad:wire.pad + sent.size], sent) and case.word_flips == []


def test_marker_and_last_start_word_are_those_of_the_logic():
    text = (ROOT / "rtl" / "duplex_pkg.sv").read_text()
    assert f"MARKER = 16'h{MARKER_WORD:04x};" in text
    assert re.search(rf"START_WORDS = 48'h{START_WORD:04x}_", text)


def test_moved_balance_puts_the_lane_null_where_asked():
    spec = next(spec for spec in suite() if spec["name"] == "take_back")
    die, lane, code = spec["bal_null"]
    model = LaneModel(load_params(spec), noise_v=0.0, jitter_s=0.0, skew_s=spec["skews"][0][2])
    phase = spec["phases"][0][1]
    assert die == 0 and expect.bal_crossing(model, 32, phase) == pytest.approx(code, abs=0.01)
    # Down as well as up from the nominal null near 2
    spec = dict(spec, bal_null=[0, 1, -5.25])
    model = LaneModel(load_params(spec), noise_v=0.0, jitter_s=0.0, skew_s=spec["skews"][0][2])
    assert expect.bal_crossing(model, 32, phase) == pytest.approx(-5.25, abs=0.01)


def test_moved_balance_needs_the_lane_skew_and_phase():
    spec = dict(next(spec for spec in suite() if spec["name"] == "take_back"), skews=[])
    with pytest.raises(CheckError):
        load_params(spec)


@pytest.mark.parametrize("code, wanted", [(21, 21), (-21, -21), (22, 21), (-22, -23), (0, -1), (2, 1),
                                          (-63, -63), (63, 63)])
def test_dwell_code_follows_the_end_decision(code, wanted):
    assert dwell_code(code) == wanted
