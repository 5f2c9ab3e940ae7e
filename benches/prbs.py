import numpy as np

from benches.measure import InputError

PERIOD = 127


def _period():
    # Each bit is the feedback of x^7 + x^6 + 1, so the period ends on the seven ones it started from
    state = [1] * 7
    bits = []
    for _ in range(PERIOD):
        bit = state[-7] ^ state[-6]
        bits.append(bit)
        state.append(bit)
    return np.array(bits, dtype=np.uint8)


SEQUENCE = _period()


def prbs7(count, start=0):
    for name, number in (("count", count), ("start", start)):
        if isinstance(number, bool) or not isinstance(number, (int, np.integer)):
            raise InputError(f"{name} must be an integer, got {number!r}")
    if count < 1:
        raise InputError(f"count must be at least 1, got {count}")
    if start < 0:
        raise InputError(f"start must not be negative, got {start}")
    index = (int(start) + np.arange(int(count))) % PERIOD
    return SEQUENCE[index].copy()
