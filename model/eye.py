import itertools
from dataclasses import dataclass

import numpy as np

from model.lane import (LaneParams, ModelError, check_bits, check_codes, check_number, far_weights, hybrid_output,
                        lookup, pad_weights, sampling_instant)
from model.prbs import prbs7

JITTER = 1.5e-12
NOISE = 1e-3
BER = 1e-12
VOLT_STEP = 0.1e-3
JITTER_SPAN = 8.0  # sigma each side
JITTER_POINTS = 33
SMALLEST_CURSOR = 1e-6
MIN_NOISE = 0.02e-3


# CURSORS

@dataclass(frozen=True)
class Cursors:
    """Pulse values at one sampling instant, for bit symbols b - 1/2 and edges |b_j - b_(j-1)|.

    v = mid + shift(s, F) + sum_j (a_j - 1/2) (echo_j + held[F]_j) + sum_j |a_j - a_(j-1)| edge[F]_j
        + sum_j (f_j - 1/2) far[s]_j
    where a_j is our bit j and f_j the far end's, relative to sample n. Our pad state s moves from
    bit pad - 1 to bit pad by pad_ratio, the far bit on our pad F from far bit far_pad - 1 to
    far_pad by far_ratio, and far[s], held[F] and edge[F] are blended with them. shift is
    far_level[s] without held echo cursors, else held_level[F] - (F - 1/2) far_sum[s].
    """

    mid: float
    echo_index: np.ndarray
    echo: np.ndarray
    far_index: np.ndarray
    far: np.ndarray  # (2, taps), for our pad state 0 and 1
    far_level: tuple  # for our pad state 0 and 1
    main: int  # far bit index decided at this instant
    pad: int  # our bit whose edge at the pad lies nearest
    pad_ratio: float = 1.0
    held: np.ndarray = None  # (2, echo taps): echo change with the far bit on our pad at 0 and at 1
    held_level: tuple = (0.0, 0.0)
    far_sum: tuple = (0.0, 0.0)  # far pulse DC sums for our pad state 0 and 1
    far_pad: int = 0  # far bit whose edge at our pad lies nearest
    far_ratio: float = 1.0
    edge: np.ndarray = None  # (2, echo taps): edge response with the far bit on our pad at 0 and at 1

    @property
    def state(self):
        """Our bit that holds the larger share of the pad at the instant."""
        return self.pad if self.pad_ratio >= 0.5 else self.pad - 1

    @property
    def far_state(self):
        return self.far_pad if self.far_ratio >= 0.5 else self.far_pad - 1

    def fixed(self, main=None):
        """Our bits and the far end's on which the level depends beyond independent cursors: those
        that set the two states, and both bits of every edge that reaches the instant. The decided
        far bit (main, else the one nearest its pulse peak) is left out, as it is set apart."""
        main = self.main if main is None else int(main)
        ours = _edge_bits(self.pad, self.pad_ratio)
        if self.edge is not None:
            for index, values in zip(self.echo_index, self.edge.T):
                if np.any(np.abs(values) > SMALLEST_CURSOR):
                    ours |= {int(index), int(index) - 1}
        far = _edge_bits(self.far_pad, self.far_ratio) if self.held is not None else set()
        return sorted(ours), sorted(far - {main})

    def level(self, ours, theirs):
        """Level from the fixed bits (dicts of index and bit, the decided far bit among theirs),
        with the cursors of our bits and of the far bits left random."""
        state = _blend(ours, self.pad, self.pad_ratio)
        far = (1 - state) * self.far[0] + state * self.far[1]
        echo = self.echo
        if self.held is None:
            level = self.mid + (1 - state) * self.far_level[0] + state * self.far_level[1]
        else:
            held = _blend(theirs, self.far_pad, self.far_ratio)
            echo = echo + (1 - held) * self.held[0] + held * self.held[1]
            level = (self.mid + (1 - held) * self.held_level[0] + held * self.held_level[1]
                     - (held - 0.5) * ((1 - state) * self.far_sum[0] + state * self.far_sum[1]))
            if self.edge is not None:
                edge = (1 - held) * self.edge[0] + held * self.edge[1]
                for index, value in zip(self.echo_index, edge):
                    if int(index) in ours and int(index) - 1 in ours:
                        level += abs(ours[int(index)] - ours[int(index) - 1]) * value
        fixed = np.array([int(index) in ours for index in self.echo_index])
        level += sum((ours[int(index)] - 0.5) * value for index, value in zip(self.echo_index[fixed], echo[fixed]))
        known = np.array([int(index) in theirs for index in self.far_index])
        level += sum((theirs[int(index)] - 0.5) * value for index, value in zip(self.far_index[known], far[known]))
        return level, echo[~fixed], far[~known], self.echo_index[~fixed], self.far_index[~known]

    def patterns(self, target, main=None):
        """Every setting of the fixed bits with the decided far bit at target, as (ours, theirs)."""
        main = self.main if main is None else int(main)
        ours, far = self.fixed(main)
        for our_bits in itertools.product((0, 1), repeat=len(ours)):
            for far_bits in itertools.product((0, 1), repeat=len(far)):
                yield dict(zip(ours, our_bits)), {**dict(zip(far, far_bits)), main: target}


def _edge_bits(index, ratio):
    """The bits that a state moving from bit index - 1 to bit index by ratio depends on."""
    bits = set()
    if ratio > 0:
        bits.add(int(index))
    if ratio < 1:
        bits.add(int(index) - 1)
    return bits


def _blend(bits, index, ratio):
    if ratio >= 1:
        return bits[int(index)]
    if ratio <= 0:
        return bits[int(index) - 1]
    return bits[int(index) - 1] + (bits[int(index)] - bits[int(index) - 1]) * ratio


def instant_of(params, codes, far_phase_s, skew_s=0.0, sample_delay_s=None):
    """Sampling instant after our bit's launch, from the deskew code unless given outright."""
    if sample_delay_s is not None:
        return check_number("sample_delay_s", sample_delay_s)
    return sampling_instant(params, codes["dsk"], check_number("far_phase_s", far_phase_s),
                            check_number("skew_s", skew_s))


def cursors(params, bal, instant, far_phase_s):
    ui = params.ui_s
    step = params.step_s
    echo_pulse = params.echo_pulse(bal)

    def taps(start, length):
        newest = int(np.floor((instant - start) / ui))
        index = newest - np.arange(int(length * step / ui) + 2)
        return index, instant - start - index * ui

    echo_index, echo_tau = taps(0.0, echo_pulse.size)
    echo = lookup(echo_pulse, step, echo_tau)
    far_index, tau = taps(far_phase_s, params.far_pulse.shape[1])
    far = np.vstack([lookup(row, step, tau) for row in params.far_pulse])
    main = int(np.round((instant - far_phase_s - params.far_peak_s()) / ui))
    pad, pad_ratio = pad_weights(params, np.array([instant]))
    far_pad, far_ratio = far_weights(params, np.array([instant]), far_phase_s)
    held = edge = None
    if params.far_echo is not None:
        held = np.vstack([lookup(row, step, echo_tau) for row in params.far_echo])
    if params.far_echo_edge is not None:
        edge = np.vstack([lookup(row, step, echo_tau) for row in params.far_echo_edge])
    return Cursors(params.echo_mid(bal), echo_index, echo, far_index, far, params.far_level, main, int(pad[0]),
                   float(pad_ratio[0]), held, params.far_echo_level, tuple(params.far_sums()), int(far_pad[0]),
                   float(far_ratio[0]), edge)


# PEAK DISTORTION

def peak_distortion_height(main, others):
    """Worst-case eye of 0-to-1 pulse cursors: main minus the sum of every other |cursor|."""
    return float(main - np.sum(np.abs(np.asarray(others, dtype=float))))


def peak_distortion(params, codes, far_phase_s, skew_s=0.0, sample_delay_s=None):
    """Worst-case noise-free eye at the sampling instant, with the bit patterns that reach it.

    Returns (height V, worst one, worst zero), each pattern a dict {"our": {j: bit}, "far": {j: bit}}
    of bit indices relative to the sample.
    """
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    instant = instant_of(params, codes, far_phase_s, skew_s, sample_delay_s)
    results = [_peak_distortion_at(params, codes["bal"], moment, far_phase_s)
               for moment in _slicer_instants(params, instant)]
    return min(results, key=lambda result: result[0])


def _slicer_instants(params, instant):
    """Slicer A samples at the instant, slicer B b_lag_s later."""
    return (instant, instant + params.b_lag_s) if params.b_lag_s else (instant,)


def _peak_distortion_at(params, bal, instant, far_phase_s):
    cursor = cursors(params, bal, instant, far_phase_s)
    worst = {}
    for target in (1, 0):
        sign = 1 if target == 1 else -1  # ones are pushed down, zeros up
        best = None
        for fixed_ours, fixed_theirs in cursor.patterns(target):
            level, echo, far, echo_index, far_index = cursor.level(fixed_ours, fixed_theirs)
            ours = {int(j): (0 if sign * value > 0 else 1) for j, value in zip(echo_index, echo)}
            theirs = {int(j): (0 if sign * value > 0 else 1) for j, value in zip(far_index, far)}
            level -= sign * 0.5 * (np.abs(echo).sum() + np.abs(far).sum())
            if best is None or sign * level < sign * best[0]:
                best = (level, {"our": {**ours, **fixed_ours}, "far": {**theirs, **fixed_theirs}})
        worst[target] = best
    return worst[1][0] - worst[0][0], worst[1][1], worst[0][1]


# STATISTICAL EYE

def level_densities(params, codes, far_phase_s, jitter_s=JITTER, noise_v=NOISE, skew_s=0.0, sample_delay_s=None,
                    main=None):
    """Voltage grid and the probability in each bin of the slicer input, given the decided far
    bit (row 0 for a zero, row 1 for a one).

    Every other bit is an independent, equiprobable symbol, so the ISI has the characteristic
    function prod_j cos(pi f c_j) for cursors c_j. With Gaussian noise of sigma it becomes
        P(f) = exp(-2 pi^2 sigma^2 f^2 - 2 pi i f L) prod_j cos(pi f c_j)
    around the level L of the decided bit, and one inverse FFT gives the density. The bits on
    which our pad state, the far bit on our pad and our own edges hang are not independent of
    their neighbours, so each setting of them is taken in turn with its share. Jitter is
    Gaussian, integrated on JITTER_POINTS instants over +/-8 sigma. main fixes the decided far
    bit (relative to the sample), else the one nearest its pulse peak is taken.
    """
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    jitter_s = check_number("jitter_s", jitter_s)
    noise_v = check_number("noise_v", noise_v)
    far_phase_s = check_number("far_phase_s", far_phase_s)
    if jitter_s < 0:
        raise ModelError("jitter must not be negative")
    if noise_v < MIN_NOISE:
        raise ModelError(f"the statistical eye needs {MIN_NOISE * 1e3:g} mV of noise or more; "
                         "use peak_distortion for a noise-free worst case")
    instant = instant_of(params, codes, far_phase_s, skew_s, sample_delay_s)
    if main is None:
        main = cursors(params, codes["bal"], instant, far_phase_s).main

    if jitter_s > 0:
        shifts = np.linspace(-JITTER_SPAN, JITTER_SPAN, JITTER_POINTS) * jitter_s
        weights = np.exp(-0.5 * (shifts / jitter_s) ** 2)
        weights /= weights.sum()
    else:
        shifts, weights = np.zeros(1), np.ones(1)

    # Every setting of the bits that the states and our edges hang on, each with the cursors of
    # the bits left random
    entries = []
    for weight, shift in zip(weights, shifts):
        item = cursors(params, codes["bal"], instant + shift, far_phase_s)
        for target in (0, 1):
            patterns = list(item.patterns(target, main))
            for ours, theirs in patterns:
                level, echo, far, _, _ = item.level(ours, theirs)
                entries.append((target, weight / len(patterns), level, echo[np.abs(echo) > SMALLEST_CURSOR],
                                far[np.abs(far) > SMALLEST_CURSOR]))

    # Grid wide enough that no level's noise wraps round
    reach = max(abs(level) + 0.5 * (np.abs(echo).sum() + np.abs(far).sum()) for _, _, level, echo, far in entries)
    step = min(VOLT_STEP, noise_v / 4)
    bins = int(np.ceil((reach + 2 * JITTER_SPAN * noise_v) / step))
    volts = (np.arange(2 * bins) - bins) * step
    frequency = np.fft.rfftfreq(volts.size, step)
    noise = np.exp(-2 * (np.pi * noise_v * frequency) ** 2)

    # Levels that share their random cursors take one product of them between them
    groups = {}
    for target, share, level, echo, far in entries:
        key = (target, echo.tobytes(), far.tobytes())
        groups.setdefault(key, (echo, far, [], []))
        groups[key][2].append(share)
        groups[key][3].append(level - volts[0])
    spectra = np.zeros((2, frequency.size), dtype=complex)
    products = {}

    def product(cursors):
        key = cursors.tobytes()
        if key not in products:
            products[key] = np.prod(np.cos(np.pi * frequency[None, :] * cursors[:, None]), axis=0)
        return products[key]

    for (target, _, _), (echo, far, shares, levels) in groups.items():
        placed = sum(share * np.exp(-2j * np.pi * frequency * level) for share, level in zip(shares, levels))
        spectra[target] += product(echo) * product(far) * noise * placed
    densities = np.fft.irfft(spectra, volts.size, axis=1)
    return volts, np.clip(densities, 0.0, None)


def eye_from_densities(volts, densities, ber=BER):
    """Height between the ber quantiles: P(v < top | one) = ber and P(v > bottom | zero) = ber."""
    ber = check_number("ber", ber)
    if not 0 < ber < 0.5:
        raise ModelError(f"ber must lie between 0 and 0.5, got {ber}")
    # Each sum runs to the far edge of its bin, half a step beyond the bin's centre.
    half = (volts[1] - volts[0]) / 2
    ones = np.cumsum(densities[1])
    zeros = np.cumsum(densities[0][::-1])
    top = np.interp(ber, ones, volts + half)
    bottom = np.interp(ber, zeros, volts[::-1] - half)
    return float(top - bottom)


def statistical_eye(params, codes, far_phase_s, jitter_s=JITTER, noise_v=NOISE, ber=BER, skew_s=0.0,
                    sample_delay_s=None, main=None):
    """Eye height in V at the sampling instant that the codes give, at the given BER; the smaller
    of the two slicers' when slicer B's edge lags."""
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    instant = instant_of(params, codes, far_phase_s, skew_s, sample_delay_s)
    if main is None:
        main = cursors(params, codes["bal"], instant, far_phase_s).main
    heights = []
    for moment in _slicer_instants(params, instant):
        volts, densities = level_densities(params, codes, far_phase_s, jitter_s, noise_v, sample_delay_s=moment,
                                           main=main)
        heights.append(eye_from_densities(volts, densities, ber))
    return min(heights)


def assumptions(params, codes, far_phase_s, jitter_s=JITTER, noise_v=NOISE, ber=BER, skew_s=0.0):
    """What statistical_eye assumes, as text for a bench log."""
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    far_phase_s = check_number("far_phase_s", far_phase_s)
    instant = instant_of(params, codes, far_phase_s, skew_s)
    taps = int(round(params.far_pulse.shape[1] * params.step_s / params.ui_s))
    return "\n".join([
        f"model eye ({params.source} figures, corner {params.corner}): estimate, not a measurement",
        f"  pulses at the slicer input, {taps} UI long on a {params.step_s * 1e12:g} ps grid, superposed linearly",
        "  far-end pulse chosen by our own bit on the pad at the instant (gain against data state)",
        *([f"  far end sending shifts the level {params.far_level[0] * 1e3:.1f} mV with our pad at 0 and "
           f"{params.far_level[1] * 1e3:.1f} mV at 1, beyond the echo's"] if params.far_echo is None else
          [f"  echo chosen by the far bit on our pad, {params.far_delay_s * 1e12:.1f} ps after its launch; "
           f"far end held at 0 moves the mid level {params.far_echo_level[0] * 1e3:.1f} mV and at 1 "
           f"{params.far_echo_level[1] * 1e3:.1f} mV"]),
        f"  residual echo pulse linear in bal, evaluated at bal {codes['bal']}",
        f"  sampling {instant * 1e12:.2f} ps after our launch (dsk {codes['dsk']}), far end "
        f"{far_phase_s * 1e12:.2f} ps after ours",
        "  every bit other than the decided one is independent and equiprobable",
        f"  jitter Gaussian {jitter_s * 1e12:g} ps rms, unbounded to 8 sigma",
        f"  noise Gaussian {noise_v * 1e3:g} mV rms",
        f"  height between the {ber:g} quantiles of ones and of zeros; slicer offset not included",
    ] + [f"  {note}" for note in params.notes])


# EYE AT GIVEN BITS

def eye_at(params, codes, our_bits, far_bits, far_phase_s, skew_s=0.0, sample_delay_s=None, index=None,
           instants_s=None):
    """Noise-free eye height at the slicer instants: min over ones minus max over zeros.

    Sample n is taken at n T + delay(dsk) + skew (or sample_delay_s) after our bit n leaves, odd
    ones (slicer B) b_lag_s later, or
    at instants_s[n] (s after our bit 0 leaves) when those are given, as a transistor run's clock
    edges would be. Each sample decides the far end's bit whose pulse peak lies nearest. index
    picks the samples judged; by default every sample whose decided bit and later bits lie
    inside the arrays, after the first 16 UI.
    """
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    our_bits = check_bits("our_bits", our_bits)
    far_bits = check_bits("far_bits", far_bits)
    if our_bits is None or far_bits is None:
        raise ModelError("eye_at needs both our bits and the far end's bits")
    if our_bits.size != far_bits.size:
        raise ModelError(f"{our_bits.size} of our bits against {far_bits.size} far bits")
    far_phase_s = check_number("far_phase_s", far_phase_s)
    ui = params.ui_s
    count = our_bits.size
    if instants_s is None:
        times = np.arange(count) * ui + instant_of(params, codes, far_phase_s, skew_s, sample_delay_s)
        times[1::2] += params.b_lag_s
    else:
        times = np.asarray(instants_s, dtype=float)
        if times.ndim != 1 or times.size < 4 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ModelError("instants_s must be four or more rising, finite times")
    decided = np.round((times - far_phase_s - params.far_peak_s()) / ui).astype(np.int64)

    if index is None:
        newest = np.floor(np.maximum(times, times - far_phase_s) / ui) + 1
        index = np.flatnonzero((newest < count) & (times > 16 * ui) & (decided >= 0))
    index = np.asarray(index, dtype=np.int64)
    if index.size == 0 or np.any(index < 0) or np.any(index >= times.size):
        raise ModelError("no valid samples to judge")
    truth_index = decided[index]
    if np.any(truth_index < 0) or np.any(truth_index >= count):
        raise ModelError("a judged sample decides a far bit outside the array")
    truth = far_bits[truth_index]
    if np.count_nonzero(truth) < 2 or np.count_nonzero(truth == 0) < 2:
        raise ModelError("eye needs at least two ones and two zeros")

    volts = hybrid_output(params, times[index], our_bits, far_bits, codes["bal"], far_phase_s)
    return float(volts[truth == 1].min() - volts[truth == 0].max())


# PHASE SWEEPS

def worst_phase(params, codes, trained_phase_s=0.0, phases=None, skew_s=0.0, jitter_s=JITTER, noise_v=NOISE,
                ber=BER):
    """Relative phase of our transmitter against the far end's that gives the smallest eye.

    The forwarded clock ties the sampling instant to the far end's bits, so the instant moves
    with the far end: at phase p it lies p - trained phase later than the codes put it at the
    trained phase. Returns (worst phase s, phases s, heights V).
    """
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    trained_phase_s = check_number("trained_phase_s", trained_phase_s)
    if phases is None:
        phases = trained_phase_s + np.arange(0.0, params.ui_s, 2e-12)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ModelError("phases must be a non-empty list of finite times")
    base = instant_of(params, codes, trained_phase_s, skew_s) - trained_phase_s
    heights = np.array([statistical_eye(params, codes, phase, jitter_s, noise_v, ber,
                                        sample_delay_s=base + phase) for phase in phases])
    worst = int(np.argmin(heights))
    return float(phases[worst]), phases, heights


def bathtub(params, codes, far_phase_s, offsets_s=None, skew_s=0.0, jitter_s=JITTER, noise_v=NOISE, ber=BER):
    """Eye height against the sampling instant's offset from where the codes put it.
    Returns (offsets s, heights V); a closed eye reads negative."""
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    codes = check_codes(codes)
    if offsets_s is None:
        offsets_s = np.arange(-0.5, 0.5 + 1e-9, 1 / 25) * params.ui_s
    offsets_s = np.asarray(offsets_s, dtype=float)
    instant = instant_of(params, codes, far_phase_s, skew_s)
    main = cursors(params, codes["bal"], instant, far_phase_s).main
    heights = np.array([statistical_eye(params, codes, far_phase_s, jitter_s, noise_v, ber,
                                        sample_delay_s=instant + offset, main=main) for offset in offsets_s])
    return offsets_s, heights


# RESIDUAL ECHO

def residual_echo_pct(params, bal, bits=None, step=1e-12):
    """Peak residual echo with the far end quiet, over the whole waveform, in % of our own pad
    swing. The slicer-input residual is referred back to the hybrid through the far pulse's DC
    gain, so it includes the hybrid's static offset."""
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    if bits is None:
        bits = prbs7(3 * 127, side="a")
    bits = check_bits("bits", bits)
    span = params.echo_base.size * params.step_s
    settled = np.arange(span, bits.size * params.ui_s, check_number("step", step))
    if settled.size == 0:
        raise ModelError("too few bits to pass the echo pulse's length")
    volts = hybrid_output(params, settled, bits, None, bal, 0.0)
    return float(100 * np.max(np.abs(volts)) / params.hybrid_gain() / params.swing_v)


# SUMMARY

def summary(params, codes, far_phase_s=0.0):
    """The model's eye figures at one set of codes, as text."""
    height = statistical_eye(params, codes, far_phase_s)
    worst, _, _ = peak_distortion(params, codes, far_phase_s)
    phase, _, heights = worst_phase(params, codes, trained_phase_s=far_phase_s)
    lines = [
        f"statistical eye at 1e-12: {height * 1e3:.1f} mV (estimate)",
        f"peak-distortion eye, no noise or jitter: {worst * 1e3:.1f} mV",
        f"residual echo at bal {codes['bal']}: {residual_echo_pct(params, codes['bal']):.1f} % of our swing",
        f"worst transmitter phase: {phase * 1e12:.1f} ps, eye {heights.min() * 1e3:.1f} mV "
        f"(best {heights.max() * 1e3:.1f} mV)",
        assumptions(params, codes, far_phase_s),
    ]
    return "\n".join(lines)


def main():
    from model.lane import nominal_params

    print(summary(nominal_params(), {"bal": 2, "ofs_a": 0, "ofs_b": 0, "dsk": 35}))


if __name__ == "__main__":
    main()
