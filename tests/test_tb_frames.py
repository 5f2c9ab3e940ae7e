import numpy as np
import pytest

from tb.cases import SYMBOL_BITS, SYNC, Checks, frame_starts


def frame(lanes, data):
    """Sent bits of one in-band frame for a die with `lanes` lanes: sync, then each data bit
    and its complement."""
    bits = 5 + lanes
    assert len(data) == bits
    symbols = list(SYNC)
    for bit in data:
        symbols += [bit, 1 - bit]
    return np.repeat(np.array(symbols, dtype=np.uint8), SYMBOL_BITS)


def test_frames_found_back_to_back_and_alone():
    random = np.random.default_rng(4)
    first = frame(3, random.integers(0, 2, 8))
    second = frame(3, random.integers(0, 2, 8))
    quiet = np.zeros(1000, dtype=np.uint8)
    stream = np.concatenate([quiet, first, second, quiet, first, quiet])
    length = first.size
    assert frame_starts(stream) == [1000, 1000 + length, 2000 + 2 * length]


def test_sync_after_a_one_symbol_is_found():
    # Data ending in a one symbol runs into the sync's leading ones
    data = [1, 0, 1, 1, 0, 0, 1, 0]
    body = frame(3, data)
    stream = np.concatenate([np.ones(300, dtype=np.uint8), body, np.zeros(200, dtype=np.uint8)])
    assert frame_starts(stream) == [300]


@pytest.mark.parametrize("zeros", [2, 4])
def test_garbled_sync_is_not_a_frame(zeros):
    symbols = [1, 1, 1] + [0] * zeros + [1, 0, 1, 0]
    stream = np.concatenate([np.zeros(100, dtype=np.uint8),
                             np.repeat(np.array(symbols, dtype=np.uint8), SYMBOL_BITS)])
    assert frame_starts(stream) == []


def test_training_stream_holds_no_frame():
    stream = np.random.default_rng(5).integers(0, 2, 20000).astype(np.uint8)
    assert frame_starts(stream) == []


class StubLink:
    def __init__(self, streams, idle_bits):
        self.streams = streams
        self.idle_bits = idle_bits

    def sent(self, die, lane):
        return self.streams[die][lane]

    def driving(self, die, lane, bits):
        return ~np.isin(bits, list(self.idle_bits.get((die, lane), ())))


class StubCase:
    def __init__(self, link, lanes):
        self.link = link
        self.lanes = lanes


def frames_check(idle_bits, lanes=3, with_frames=True):
    body = frame(lanes, [0, 1, 1, 0, 1, 0, 0, 1][:5 + lanes])
    quiet = np.zeros(500, dtype=np.uint8)
    stream = np.concatenate([quiet, body, quiet]) if with_frames else np.zeros(3000, dtype=np.uint8)
    link = StubLink([[stream] * lanes, [stream] * lanes], idle_bits)
    check = Checks(StubCase(link, lanes), None, None)
    check.frames_whole()
    return check.results, body.size


def test_whole_frames_pass():
    results, _length = frames_check({})
    assert [ok for _label, ok, _detail in results] == [True, True]


def test_last_bits_idle_fail_on_that_die_only():
    _results, length = frames_check({})
    end = 500 + length
    results, _length = frames_check({(1, 2): range(end - 8, end)})
    assert [ok for _label, ok, _detail in results] == [True, False]
    assert "8 of 64 bits idle" in results[1][2]
    assert "1 of 3 frames cut" in results[1][2]


def test_first_bit_of_the_last_symbol_idle_fails():
    _results, length = frames_check({})
    start = 500 + length - SYMBOL_BITS
    results, _length = frames_check({(0, 0): [start]})
    assert [ok for _label, ok, _detail in results] == [False, True]


def test_frame_left_early_is_passed_over():
    lanes = 3
    body = frame(lanes, [0, 1, 1, 0, 1, 0, 0, 1])
    whole = np.concatenate([np.zeros(500, dtype=np.uint8), body, np.zeros(500, dtype=np.uint8)])
    early = whole.copy()
    early[500 + body.size - 5 * SYMBOL_BITS:] = 0
    link = StubLink([[early, whole, whole], [whole] * lanes], {(0, 0): range(0, 4000)})
    check = Checks(StubCase(link, lanes), None, None)
    check.frames_whole()
    assert [ok for _label, ok, _detail in check.results] == [True, True]
    assert check.figures == {"frames_a": 2, "frames_b": 3}


def test_no_frame_fails():
    results, _length = frames_check({}, with_frames=False)
    assert [ok for _label, ok, _detail in results] == [False, False]
