import numpy as np

from model.lane import UI, bal_from_field, ofs_from_field
from tb.checks import CheckError

PROBE = 35  # bits a lane in the pair's probe vector
FUTURE = 6  # later bits that can still reach a sample: deskew delay and skew under 6 UI
HISTORY = 24  # earlier bits given to the model with each sample


def min_latency(block):
    """Fewest bits from sample to receive word when the model is asked every `block` cycles."""
    return 8 * block - 6 + FUTURE

# Bit rows of 0..255, earliest bit (bit 0) first
BYTE_BITS = np.unpackbits(np.arange(256, dtype=np.uint8)[:, None], axis=1, bitorder="little")
PACK = 1 << np.arange(8, dtype=np.uint64)


def parse_lanes(value, lanes):
    """Fields of one die's probe vector: tx byte, idle flag and trims of each lane."""
    mask = (1 << PROBE) - 1
    rows = []
    for lane in range(lanes):
        word = (value >> (lane * PROBE)) & mask
        rows.append((word & 0xFF, (word >> 34) & 1, {
            "bal": bal_from_field((word >> 8) & 0x3F),
            "ofs_a": ofs_from_field((word >> 14) & 0x7F),
            "ofs_b": ofs_from_field((word >> 21) & 0x7F),
            "dsk": (word >> 28) & 0x3F,
        }))
    return rows


def parse_status(value):
    return {"zq_up": value & 0x3F, "zq_dn": (value >> 6) & 0x3F, "zq_sel": (value >> 12) & 1,
            "train_done": (value >> 13) & 1, "train_fail": (value >> 14) & 1,
            "link_up": (value >> 15) & 1}


class LaneEnd:
    """One die's receiver on one lane: the model, the far end's phase and the receive latency.

    Received bit q of the lane carries the decision of sample q - latency. Slicer A takes the
    even samples of each model window, and the window is placed so that those land on the odd
    bits of the receive word (serial order b0 a0 b1 a1 ...), whatever the latency.
    """

    def __init__(self, model, far_phase_s, latency):
        if not 0 < far_phase_s < UI:
            raise CheckError(f"far phase {far_phase_s} s lies outside one UI")
        self.model = model
        self.far_phase_s = far_phase_s
        self.latency = int(latency)
        self.shift = self.latency % 2


class Link:
    """Closes the loop of both dies around their lane models, one 2 GHz cycle at a time."""

    def __init__(self, ends_a, ends_b, cycles, zq_model_a, zq_model_b, block=1):
        if len(ends_a) != len(ends_b):
            raise CheckError("both dies need the same lane count")
        self.block = int(block)
        self.window = HISTORY + 8 * self.block + FUTURE
        for end in list(ends_a) + list(ends_b):
            if end.latency < min_latency(self.block):
                raise CheckError(f"latency {end.latency} is below the bench's minimum of "
                                 f"{min_latency(self.block)} bits")
        self.lanes = len(ends_a)
        self.ends = (ends_a, ends_b)

        # Die A's bit n + 1 is the first to leave after die B's bit n
        for end_a, end_b in zip(ends_a, ends_b):
            end_b.far_phase_s = UI - end_a.far_phase_s
        self.zq_models = (zq_model_a, zq_model_b)
        self.capacity = int(cycles)
        bits = self.capacity * 8 + 16
        self.tx = np.zeros((2, self.lanes, bits), dtype=np.uint8)
        self.decided = np.zeros((2, self.lanes, bits), dtype=np.uint8)
        self.idle = np.ones((2, self.lanes, self.capacity), dtype=bool)
        self.codes = [[None] * self.lanes, [None] * self.lanes]
        self.cycle = 0
        self.hooks = []
        self.flips = {}

    def zq_cmp(self, die, status):
        half = "dn" if status["zq_sel"] else "up"
        code = status["zq_dn"] if status["zq_sel"] else status["zq_up"]
        return self.zq_models[die].zq_compare(half, code)

    def step(self, lanes_a, lanes_b):
        """Takes both dies' probe vectors for one cycle and returns both dies' rx_d words."""
        if self.cycle >= self.capacity:
            raise CheckError(f"the run outgrew its {self.capacity} cycles")
        k = self.cycle
        start = 8 * k
        for die, value in enumerate((lanes_a, lanes_b)):
            for lane, (byte, idle, codes) in enumerate(parse_lanes(value, self.lanes)):
                self.tx[die, lane, start:start + 8] = BYTE_BITS[byte]
                self.idle[die, lane, k] = bool(idle)
                self.codes[die][lane] = codes
        for hook in self.hooks:
            hook(self, k)

        known = start + 8
        due = (k + 1) % self.block == 0
        width = self.window
        fresh = 8 * self.block
        words = []
        for die in (0, 1):
            far = 1 - die
            word = 0
            for lane, end in enumerate(self.ends[die]):
                if due:
                    stop = known - 1 - end.shift
                    first = stop - width
                    our = None if self.idle[die, lane, k] else self._window(die, lane, first, stop)
                    if self.idle[far, lane, k]:
                        theirs = None
                    elif die == 0:
                        theirs = self._window(far, lane, first, stop)
                    else:
                        theirs = self._window(far, lane, first + 1, stop + 1)
                    decided = end.model.slicer_bits(our, theirs, self.codes[die][lane], end.far_phase_s,
                                                    count=width)
                    new = stop - FUTURE - fresh
                    kept = decided[width - FUTURE - fresh:width - FUTURE]
                    if new < 0:
                        kept, new = kept[-new:], 0
                    self.decided[die, lane, new:new + kept.size] = kept
                source = start - end.latency
                if source > -8:
                    bits = self.decided[die, lane, max(source, 0):source + 8]
                    byte = int(np.dot(bits.astype(np.uint64), PACK[8 - bits.size:]))
                    for bit in self.flips.get((die, lane), ()):
                        if start <= bit < start + 8:
                            byte ^= 1 << (bit - start)
                    word |= byte << (8 * lane)
            words.append(word)
        self.cycle += 1
        return words

    def _window(self, die, lane, first, stop):
        if first >= 0:
            return self.tx[die, lane, first:stop]
        window = np.zeros(stop - first, dtype=np.uint8)
        if stop > 0:
            window[-stop:] = self.tx[die, lane, :stop]
        return window

    # Recorded streams
    def sent(self, die, lane, first_cycle=0):
        return self.tx[die, lane, 8 * first_cycle:8 * self.cycle]

    def received(self, die, lane, first_cycle=0):
        """Slicer decisions of the die on the lane, by sample, before the receive latency."""
        stop = max(8 * (self.cycle - self.block) - FUTURE - 1, 0)
        return self.decided[die, lane, 8 * first_cycle:stop]
