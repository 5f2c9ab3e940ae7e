import numpy as np
import pytest

from model.lane import UI
from tb.checks import CheckError
from tb.link import PAD_DELAY, PROBE, LaneEnd, Link, min_latency


class Echo:
    """Stand-in lane: slicer A and B read our own bit (or the far end's) `offset` bits on."""

    def __init__(self, offset=0, source="our", invert_b=False):
        self.offset = offset
        self.source = source
        self.invert_b = invert_b
        self.calls = 0

    def slicer_bits(self, our, far, codes, phase, count):
        self.calls += 1
        bits = our if self.source == "our" else far
        if bits is None:
            return np.zeros(count, dtype=np.uint8)
        out = np.zeros(count, dtype=np.uint8)
        index = np.arange(count) + self.offset
        good = (index >= 0) & (index < count)
        out[good] = bits[index[good]]
        if self.invert_b:
            out[1::2] ^= 1
        return out

    def zq_compare(self, half, code):
        return int(code < 31)


def probe(lanes, bytes_, idle):
    value = 0
    for lane, (byte, quiet) in enumerate(zip(bytes_, idle)):
        word = byte | (0x40 << 14) | (0x40 << 21) | (32 << 28) | (quiet << 34)
        value |= word << (PROBE * lane)
    return value


def run(link, streams, cycles):
    """Feeds both dies' streams (arrays of bits by die, lane) and collects their rx bit streams."""
    lanes = link.lanes
    out = np.zeros((2, lanes, 8 * cycles), dtype=np.uint8)
    for k in range(cycles):
        values = []
        for die in (0, 1):
            bytes_ = [int(np.dot(streams[die][lane][8 * k:8 * k + 8], 1 << np.arange(8))) for lane in range(lanes)]
            values.append(probe(lanes, bytes_, [0] * lanes))
        words = link.step(*values)
        for die in (0, 1):
            for lane in range(lanes):
                byte = (words[die] >> (8 * lane)) & 0xFF
                out[die, lane, 8 * k:8 * k + 8] = (byte >> np.arange(8)) & 1
    return out


def pair(models_a, models_b, latencies, block=1, phase=20e-12):
    ends_a = [LaneEnd(model, phase, latency) for model, latency in zip(models_a, latencies[0])]
    ends_b = [LaneEnd(model, phase, latency) for model, latency in zip(models_b, latencies[1])]
    return Link(ends_a, ends_b, 400, models_a[0], models_b[0], block=block)


def streams(lanes, cycles, seed=3):
    random = np.random.default_rng(seed)
    return [[random.integers(0, 2, 8 * cycles).astype(np.uint8) for _ in range(lanes)] for _ in (0, 1)]


@pytest.mark.parametrize("block", [1, 4])
@pytest.mark.parametrize("latency", [0, 1, 7, 15])
def test_echo_arrives_after_the_latency(block, latency):
    base = min_latency(block)
    link = pair([Echo()], [Echo()], [[base + latency], [base + latency]], block=block)
    data = streams(1, 60)
    out = run(link, data, 60)
    total = base + latency
    assert np.array_equal(out[0, 0, total:], data[0][0][:-total])
    # A lag one off disagrees on about half the bits
    assert np.count_nonzero(out[0, 0, total + 1:] != data[0][0][:-total - 1]) > 100


def test_far_bits_reach_the_other_die():
    link = pair([Echo(source="far")], [Echo(source="far")], [[26], [27]])
    data = streams(1, 60)
    out = run(link, data, 60)
    # Die B's far bit n is die A's bit n + 1; the last cycle's far bit is not known yet
    assert np.array_equal(out[0, 0, 26:], data[1][0][:-26])
    assert np.array_equal(out[1, 0, 27:-1], data[0][0][1:-27])


@pytest.mark.parametrize("latency", [22, 23, 26, 27])
def test_slicer_a_lands_on_odd_bits(latency):
    # Slicer B inverts: every received error must sit on an even bit
    link = pair([Echo(invert_b=True)], [Echo()], [[latency], [latency]])
    data = streams(1, 60)
    out = run(link, data, 60)
    wrong = np.flatnonzero(out[0, 0, latency:] != data[0][0][:-latency]) + latency
    assert wrong.size > 100
    assert np.all(wrong % 2 == 0)


def test_block_calls_the_model_less_often():
    models = [Echo(), Echo()]
    link = pair([models[0]], [models[1]], [[min_latency(8)], [min_latency(8)]], block=8)
    run(link, streams(1, 64), 64)
    assert models[0].calls == 8


def test_driver_starts_and_stops_inside_a_block():
    # Die B drives cycles 21 to 44 only, neither edge on a block boundary
    link = pair([Echo(source="far")], [Echo(source="far")], [[min_latency(8)], [min_latency(8)]], block=8)
    data = streams(1, 64)
    driving = [21 <= k < 45 for k in range(64)]
    out = np.zeros(8 * 64, dtype=np.uint8)
    for k in range(64):
        bytes_ = [int(np.dot(data[die][0][8 * k:8 * k + 8], 1 << np.arange(8))) for die in (0, 1)]
        words = link.step(probe(1, [bytes_[0]], [0]), probe(1, [bytes_[1]], [int(not driving[k])]))
        out[8 * k:8 * k + 8] = (words[0] >> np.arange(8)) & 1
    latency = min_latency(8)
    # A bit is driven by the idle of the cycle in which it reaches the pad
    at_pad = np.repeat(driving + [False, False], 8)[PAD_DELAY:PAD_DELAY + 8 * 64]
    expected = np.where(at_pad, data[1][0], 0)
    assert np.array_equal(out[latency:8 * 56], expected[:8 * 56 - latency])
    # The last bits launched before idle are cut, and bits launched before the driver starts get out
    assert not at_pad[8 * 45 - PAD_DELAY] and at_pad[8 * 45 - PAD_DELAY - 1]
    assert at_pad[8 * 21 - PAD_DELAY] and not at_pad[8 * 21 - PAD_DELAY - 1]


def test_model_window_keeps_slicer_a_on_even_samples():
    for block in (1, 4, 8):
        assert pair([Echo()], [Echo()], [[min_latency(block)], [min_latency(block)]], block=block).window % 2 == 0


def test_driving_reads_the_idle_at_the_pad():
    link = pair([Echo()], [Echo()], [[min_latency(1)], [min_latency(1)]])
    link.idle[0, 0, :] = True
    link.idle[0, 0, 3] = False
    bits = np.arange(48)
    driven = np.flatnonzero(link.driving(0, 0, bits))
    assert driven.tolist() == list(range(24 - PAD_DELAY, 32 - PAD_DELAY))


def test_latency_below_the_minimum_fails():
    with pytest.raises(CheckError):
        pair([Echo()], [Echo()], [[min_latency(4) - 1], [40]], block=4)


def test_far_phase_outside_a_ui_fails():
    with pytest.raises(CheckError):
        LaneEnd(Echo(), UI, 20)
    with pytest.raises(CheckError):
        LaneEnd(Echo(), 0.0, 20)


def test_flip_reaches_one_bit():
    link = pair([Echo()], [Echo()], [[26], [26]])
    link.flips[(0, 0)] = {203}
    data = streams(1, 60)
    out = run(link, data, 60)
    wrong = np.flatnonzero(out[0, 0, 26:] != data[0][0][:-26]) + 26
    assert list(wrong) == [203]


def test_probe_fields():
    link = pair([Echo(), Echo()], [Echo(), Echo()], [[26, 26], [26, 26]])
    value = (0xA5 | (0x3E << 8) | (0x45 << 14) | (0x05 << 21) | (17 << 28) | (1 << 34)) << PROBE
    link.step(value, 0)
    assert link.codes[0][1] == {"bal": -2, "ofs_a": 5, "ofs_b": -5, "dsk": 17}
    assert link.codes[0][0] == {"bal": 0, "ofs_a": 0, "ofs_b": 0, "dsk": 0}
    assert list(link.sent(0, 1)) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert link.idle[0, :, 0].tolist() == [False, True]


def test_run_outgrowing_capacity_fails():
    link = pair([Echo()], [Echo()], [[26], [26]])
    link.capacity = 2
    link.step(0, 0)
    link.step(0, 0)
    with pytest.raises(CheckError):
        link.step(0, 0)
