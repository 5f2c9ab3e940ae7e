import numpy as np

from model.lane import CODE_RANGES
from model.prbs import prbs7
from tb.checks import CheckError, inner_centre, near_widest, run_mask

Z_TARGET = 50.0


def zq_null(model, half):
    """Code whose impedance lies nearest the 50 Ohm reference."""
    codes = np.arange(64)
    return int(codes[np.argmin([abs(model.impedance(half, code) - Z_TARGET) for code in codes])])


def ofs_null(model, slicer):
    """Signed trim whose threshold, with the slicer's own offset, lies nearest 0 V."""
    low, high = CODE_RANGES["ofs_a"]
    codes = np.arange(low, high + 1)
    index = 0 if slicer == "a" else 1
    thresholds = [model.thresholds({"bal": 0, "ofs_a": code, "ofs_b": code, "dsk": 0})[index]
                  for code in codes]
    return int(codes[np.argmin(np.abs(thresholds))])


def ofs_crossing(model, slicer):
    """Trim code, between two whole codes, at which the slicer's threshold with its own offset
    crosses 0 V, by linear interpolation of the trim table."""
    low, high = CODE_RANGES["ofs_a"]
    index = 0 if slicer == "a" else 1
    codes = np.arange(low, high + 1)
    thresholds = np.array([model.thresholds({"bal": 0, "ofs_a": code, "ofs_b": code, "dsk": 0})[index]
                           for code in codes])
    return _crossing(codes, thresholds, "the threshold")


def bal_crossing(model, dsk, far_phase_s=1e-12):
    """Balance code, between two whole codes, at which the echo on run bits crosses zero, by
    linear interpolation between the whole codes either side of bal_null's code."""
    code, _tried = bal_null(model, dsk, far_phase_s)
    offset = echo_lag(model, dsk, far_phase_s=far_phase_s)
    low, high = CODE_RANGES["bal"]
    codes = np.arange(max(low, code - 1), min(high, code + 1) + 1)
    echoes = np.array([echo_on_runs(model, int(value), dsk, offset=offset, far_phase_s=far_phase_s)
                       for value in codes])
    return _crossing(codes, echoes, "the echo on run bits")


def _crossing(codes, values, what):
    """Where values, taken at codes, first change sign."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise CheckError(f"{what} needs two or more finite values")
    for index in range(values.size - 1):
        first, second = values[index], values[index + 1]
        if first == 0:
            return float(codes[index])
        if (first < 0) != (second < 0):
            return float(codes[index] + first / (first - second))
    raise CheckError(f"{what} does not cross zero between codes {codes[0]} and {codes[-1]}")


def echo_lag(model, dsk, bits=508, far_phase_s=1e-12):
    """Bits from our bit to the sample that carries its echo: the shift, within one of the
    model's own rounding, at which all bits agree best with the slicer input at the lowest
    balance code, where the echo is largest."""
    ours = prbs7(bits, 0, "a")
    volts = model.slicer_input(ours, None, CODE_RANGES["bal"][0], dsk, far_phase_s)
    index = np.arange(40, bits - 8)
    signs = 2.0 * ours - 1.0
    nominal = model.echo_offset(dsk, far_phase_s)
    scores = {shift: abs(np.mean(volts[index] * signs[index + shift]))
              for shift in (nominal - 1, nominal, nominal + 1)}
    return max(scores, key=scores.get)


def echo_on_runs(model, bal, dsk, bits=508, offset=None, far_phase_s=1e-12):
    """Mean slicer input on run bits with our PRBS7 and the far end quiet: the half difference
    between our ones and our zeros, so the sign says which way the replica is off. The far
    phase moves the sampling instant where the deskew line runs from the far clock."""
    ours = prbs7(bits, 0, "a")
    volts = model.slicer_input(ours, None, bal, dsk, far_phase_s)
    if offset is None:
        offset = echo_lag(model, dsk, bits, far_phase_s)
    first, stop = 40, bits - 8
    index = np.arange(first, stop)
    source = index + offset
    mask = run_mask(ours)[source]
    ones = volts[index][mask & (ours[source] == 1)]
    zeros = volts[index][mask & (ours[source] == 0)]
    if ones.size < 8 or zeros.size < 8:
        raise CheckError("too few run bits to judge the echo")
    return (ones.mean() - zeros.mean()) / 2


def bal_null(model, dsk, far_phase_s=1e-12):
    """Balance code with the smallest echo on run bits. The echo falls as the code rises, so the
    sign change is found by bisection; returns the code and the echo at each code tried."""
    low, high = CODE_RANGES["bal"]
    tried = {}
    offset = echo_lag(model, dsk, far_phase_s=far_phase_s)

    def echo(code):
        if code not in tried:
            tried[code] = echo_on_runs(model, int(code), dsk, offset=offset, far_phase_s=far_phase_s)
        return tried[code]

    if echo(low) <= 0:
        return low, tried
    if echo(high) >= 0:
        return high, tried
    while high - low > 1:
        middle = (low + high) // 2
        if echo(middle) > 0:
            low = middle
        else:
            high = middle
    return (low if abs(echo(low)) <= abs(echo(high)) else high), tried


def eye_scan(model, codes, far_phase_s, bits=254):
    """Passing deskew codes: no error over `bits` of both PRBS7 streams, at the given trims."""
    ours = prbs7(bits, 0, "a")
    far = prbs7(bits, 0, "b")
    passing = np.zeros(64, dtype=bool)
    for dsk in range(64):
        trial = dict(codes, dsk=dsk)
        decided = model.slicer_bits(ours, far, trial, far_phase_s)
        offset = model.far_offset(dsk, far_phase_s)
        index = np.arange(32, bits - 16)
        passing[dsk] = np.array_equal(decided[index], far[index + offset])
    return passing


def eye_centre(model, codes, far_phase_s):
    """Centre and window of the widest inner eye, the centres of every inner eye nearly as
    wide, and the passing codes."""
    passing = eye_scan(model, codes, far_phase_s)
    centre, window = inner_centre(passing)
    return centre, window, near_widest(passing), passing


def eye_around(model, codes, far_phase_s, bits=254):
    """The passing window that holds the trained deskew code, found by walking out from it;
    None when the code itself fails."""
    ours = prbs7(bits, 0, "a")
    far = prbs7(bits, 0, "b")
    index = np.arange(32, bits - 16)

    def passes(dsk):
        decided = model.slicer_bits(ours, far, dict(codes, dsk=dsk), far_phase_s)
        return np.array_equal(decided[index], far[index + model.far_offset(dsk, far_phase_s)])

    start = codes["dsk"]
    if not passes(start):
        return None
    first = start
    while first > 0 and passes(first - 1):
        first -= 1
    last = start
    while last < 63 and passes(last + 1):
        last += 1
    return first, last



def reflection_window(model, codes, far_phase_s, bits=254):
    """The deskew codes around codes["dsk"] at which every decision, with the far end open or
    shorted to mid-rail and quiet, equals our own bit (its complement for the short) at one
    fixed lag, found by walking out from that code at each lag near the reflection's. None when
    the code itself fails at every lag."""
    ours = prbs7(bits, 0, "a")
    index = np.arange(32, bits - 16)
    start = codes["dsk"]
    nominal = model.echo_offset(start, far_phase_s)

    def passes(dsk, offset):
        decided = model.slicer_bits(ours, None, dict(codes, dsk=dsk), far_phase_s)
        wanted = ours[index + offset]
        if model.fault == "short_mid":
            wanted = 1 - wanted
        return np.array_equal(decided[index], wanted)

    best = None
    for offset in range(nominal - 2, nominal + 3):
        if not passes(start, offset):
            continue
        first = last = start
        while first > 0 and passes(first - 1, offset):
            first -= 1
        while last < 63 and passes(last + 1, offset):
            last += 1
        if best is None or min(start - first, last - start) > min(start - best[0], best[1] - start):
            best = (first, last)
    return best
