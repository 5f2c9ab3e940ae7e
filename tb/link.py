import numpy as np

from model.lane import UI
from tb.checks import CheckError

PROBE = 35  # bits a lane in the pair's probe vector
FUTURE = 6  # later bits that can still reach a sample: deskew delay and skew under 6 UI
HISTORY = 24  # earlier bits given to the model with each sample
# A bit reaches the pad through the analog serialiser (590 ps from its 2 GHz edge to the first
# bit at tt in the lane bench, so the bit's centre is about 10 bits on), while tx_idle acts on
# the driver at once. A bit is therefore driven or idle by the die's idle 10 bits after it.
PAD_DELAY = 10
# Bits held back from the newest before a sample is decided: its idle and the far end's next
# bit, rounded up to even, because slicer A takes the even samples of the model's window
AHEAD = max(FUTURE, PAD_DELAY + 2)
AHEAD += AHEAD % 2


def min_latency(block):
    """Fewest bits from sample to receive word when the model is asked, and the receive words
    are made, once every `block` cycles."""
    return 8 * block + AHEAD + 2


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
        self.window = HISTORY + 8 * self.block + AHEAD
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

        # Bit n of a stream is stored at n + pad, so windows and latencies reaching before the
        # first bit read zeros
        self.pad = self.window + 8 * self.block + 96
        bits = self.pad + self.capacity * 8 + 16
        self.tx = np.zeros((2, self.lanes, bits), dtype=np.uint8)
        self.decided = np.zeros((2, self.lanes, bits), dtype=np.uint8)
        self.idle = np.ones((2, self.lanes, self.capacity), dtype=bool)
        self.fields = np.zeros((2, 4, self.lanes), dtype=np.int64)
        self.cycle = 0
        self.hooks = []
        self.flips = {}
        self._compare = {}
        self._bytes = (self.lanes * PROBE + 7) // 8
        self._latency = np.array([[end.latency for end in ends] for ends in self.ends])
        self._rows = np.arange(self.lanes)[:, None]
        self._pending = []
        self._ready = (0, [[0, 0]] * self.block)
        self.unpacked = 0

    @property
    def codes(self):
        """Trims of every lane as the model takes them, from the last cycle."""
        return [[{"bal": int(self.fields[die, 0, lane]), "ofs_a": int(self.fields[die, 1, lane]),
                  "ofs_b": int(self.fields[die, 2, lane]), "dsk": int(self.fields[die, 3, lane])}
                 for lane in range(self.lanes)] for die in (0, 1)]

    def zq_cmp(self, die, status):
        half = "dn" if status["zq_sel"] else "up"
        code = status["zq_dn"] if status["zq_sel"] else status["zq_up"]
        key = (die, half, code)
        if key not in self._compare:
            self._compare[key] = self.zq_models[die].zq_compare(half, code)
        return self._compare[key]

    def _unpack(self, first, values):
        """Bits, idle flags and trims of the cycles from `first` on, from their probe vectors."""
        count = len(values)
        for die in (0, 1):
            raw = b"".join(value[die].to_bytes(self._bytes, "little") for value in values)
            bits = np.unpackbits(np.frombuffer(raw, dtype=np.uint8).reshape(count, self._bytes), axis=1,
                                 bitorder="little")[:, :self.lanes * PROBE].reshape(count, self.lanes, PROBE)
            start = self.pad + 8 * first
            self.tx[die, :, start:start + 8 * count] = bits[:, :, :8].transpose(1, 0, 2).reshape(self.lanes, -1)
            self.idle[die, :, first:first + count] = bits[:, :, 34].T.astype(bool)
            last = bits[-1]
            weights = 1 << np.arange(7)
            bal = last[:, 8:14] @ weights[:6]
            ofs_a = last[:, 14:21] @ weights
            ofs_b = last[:, 21:28] @ weights
            fields = self.fields[die]
            fields[0] = np.where(bal >= 32, bal - 64, bal)
            fields[1] = np.where(ofs_a >= 64, ofs_a & 63, -(ofs_a & 63))
            fields[2] = np.where(ofs_b >= 64, ofs_b & 63, -(ofs_b & 63))
            fields[3] = last[:, 28:34] @ weights[:6]
        self.unpacked = first + count

    def step(self, lanes_a, lanes_b):
        """Takes both dies' probe vectors for one cycle and returns both dies' rx_d words."""
        if self.cycle >= self.capacity:
            raise CheckError(f"the run outgrew its {self.capacity} cycles")
        k = self.cycle
        ready, words = self._ready
        current = words[k - ready] if ready <= k < ready + self.block else [0, 0]
        self._pending.append((lanes_a, lanes_b))
        if (k + 1) % self.block == 0:
            first = k + 1 - self.block
            self._unpack(first, self._pending)
            self._pending = []
            for cycle in range(first, k + 1):
                for hook in self.hooks:
                    hook(self, cycle)
            self._decide(k, 8 * (k + 1))
            self._ready = (k + 1, self._words(k + 1))
        self.cycle += 1
        return current

    def _words(self, first):
        """Receive words of both dies for the next `block` cycles, from decisions already made."""
        out = [[0, 0] for _ in range(self.block)]
        offsets = 8 * (first + np.arange(self.block))[:, None, None] + np.arange(8)[None, None, :]
        for die in (0, 1):
            index = self.pad + offsets - self._latency[die][None, :, None]
            bits = self.decided[die][self._rows[None, :, :], index]
            packed = np.packbits(bits, axis=2, bitorder="little")[:, :, 0]
            for (flip_die, lane), flips in self.flips.items():
                if flip_die == die:
                    for bit in flips:
                        cycle, position = divmod(bit, 8)
                        if first <= cycle < first + self.block:
                            packed[cycle - first, lane] ^= 1 << position
            for row in range(self.block):
                out[row][die] = int.from_bytes(packed[row].tobytes(), "little")
        return out

    def _decide(self, k, known):
        width = self.window
        fresh = 8 * self.block
        codes = self.codes

        # Driver states over the cycles that the fresh samples read (k - block to k). A driver
        # that starts or stops inside them is taken bit by bit, because one state for the whole
        # block can erase up to a block of a message's last bits.
        span = self.idle[:, :, max(k - self.block, 0):k + 1]
        steady = span.min(axis=2) == span.max(axis=2)
        for die in (0, 1):
            far = 1 - die
            for lane, end in enumerate(self.ends[die]):
                stop = known - 1 - end.shift
                first = stop - width
                new = self.pad + stop - AHEAD - fresh
                if steady[die, lane] and steady[far, lane]:
                    states = [(not self.idle[die, lane, k], not self.idle[far, lane, k], slice(None))]
                else:
                    # A sample reads bits within two of its own number, so it takes that bit's states
                    samples = np.arange(stop - AHEAD - fresh, stop - AHEAD)
                    ours = self.driving(die, lane, samples)
                    theirs = self.driving(far, lane, samples + die)
                    states = [(our_on, far_on, (ours == our_on) & (theirs == far_on))
                              for our_on, far_on in sorted(set(zip(ours.tolist(), theirs.tolist())))]
                for our_on, far_on, chosen in states:
                    our = self._window(die, lane, first, stop) if our_on else None
                    far_bits = self._window(far, lane, first + die, stop + die) if far_on else None
                    decided = end.model.slicer_bits(our, far_bits, codes[die][lane], end.far_phase_s, count=width)
                    self.decided[die, lane, new:new + fresh][chosen] = \
                        decided[width - AHEAD - fresh:width - AHEAD][chosen]

    def driving(self, die, lane, bits):
        """True for each bit that reached the pad while the die's driver on the lane was not idle."""
        cycles = np.floor_divide(np.asarray(bits) + PAD_DELAY, 8)
        inside = (cycles >= 0) & (cycles < self.capacity)
        return inside & ~self.idle[die, lane, np.clip(cycles, 0, self.capacity - 1)]

    def _window(self, die, lane, first, stop):
        return self.tx[die, lane, self.pad + first:self.pad + stop]

    # Recorded streams
    def sent(self, die, lane, first_cycle=0):
        return self.tx[die, lane, self.pad + 8 * first_cycle:self.pad + 8 * self.unpacked]

    def received(self, die, lane, first_cycle=0):
        """Slicer decisions of the die on the lane, by sample, before the receive latency."""
        stop = max(8 * (self.cycle - self.block) - AHEAD - 1, 8 * first_cycle)
        return self.decided[die, lane, self.pad + 8 * first_cycle:self.pad + stop]
