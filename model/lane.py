from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

UI = 62.5e-12
STEP = 0.25e-12  # pulse table grid
Z_REFERENCE = 50.0

FAULTS = ("healthy", "open", "short_mid", "short_vss", "short_vdd")
HALVES = ("up", "dn")
CODE_RANGES = {"bal": (-32, 31), "ofs_a": (-63, 63), "ofs_b": (-63, 63), "dsk": (0, 63)}


class ModelError(ValueError):
    pass


# CHECKS

def _array(name, data, ndim=1):
    if data is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name} is not numeric: {exc}") from None
    if array.ndim != ndim:
        raise ModelError(f"{name} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def _bits(name, data, count=None):
    if data is None:
        return None
    array = np.asarray(data)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ModelError(f"{name} must hold only 0 and 1")
    if count is not None and array.size != count:
        raise ModelError(f"{name} has {array.size} bits, expected {count}")
    return array.astype(np.uint8)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer code, got {value!r}")
    low, high = CODE_RANGES[name]
    if not low <= value <= high:
        raise ModelError(f"{name} = {value} is outside {low}..{high}")
    return int(value)


def check_codes(codes):
    if not isinstance(codes, dict):
        raise ModelError(f"codes must be a dict, got {type(codes).__name__}")
    missing = [name for name in CODE_RANGES if name not in codes]
    if missing:
        raise ModelError(f"codes lack {', '.join(missing)}")
    return {name: _code(name, codes[name]) for name in CODE_RANGES}


# REGISTER FORMATS

def ofs_from_field(raw):
    """Signed trim from the 7-bit sign and magnitude field (bit 6 set moves the threshold up)."""
    raw = int(raw)
    if not 0 <= raw <= 127:
        raise ModelError(f"ofs field {raw} is outside 0..127")
    magnitude = raw & 0x3F
    return magnitude if raw & 0x40 else -magnitude


def bal_from_field(raw):
    """Signed balance from the 6-bit two's complement field."""
    raw = int(raw)
    if not 0 <= raw <= 63:
        raise ModelError(f"bal field {raw} is outside 0..63")
    return raw - 64 if raw & 0x20 else raw


# PULSE TABLES

def lookup(table, step, tau):
    """Linear interpolation of a pulse table sampled at 0, step, 2 step ...; zero outside it."""
    position = tau / step
    index = np.floor(position).astype(np.int64)
    fraction = position - index
    inside = (index >= 0) & (index < table.size - 1)
    index = np.where(inside, index, 0)
    value = table[index] * (1 - fraction) + table[index + 1] * fraction
    return np.where(inside, value, 0.0)


def _interp_extended(x, xp, fp):
    """np.interp that continues the end segments instead of clamping."""
    x = np.asarray(x, dtype=float)
    value = np.interp(x, xp, fp)
    if xp.size >= 2:
        low = x < xp[0]
        high = x > xp[-1]
        value = np.where(low, fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0]), value)
        value = np.where(high, fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2]), value)
    return value


# PARAMETERS

@dataclass
class LaneParams:
    """Lane figures at one corner. Pulses are 0-to-1 bit responses at the slicer input (V),
    sampled every step_s from the launch of the bit, and include the channel."""

    corner: str
    swing_v: float  # our own pad contribution, pp
    zq_codes: np.ndarray
    zq_up_ohm: np.ndarray
    zq_dn_ohm: np.ndarray
    echo_base: np.ndarray  # echo pulse at bal 0, far end quiet
    echo_slope: np.ndarray  # change of the echo pulse a bal step
    echo_level: tuple  # slicer input at bal 0 and its change a bal step, our driver at mid-rail
    far_pulse: np.ndarray  # (2, samples): far-end bit pulse with our pad held at 0, then at 1
    dsk_codes: np.ndarray
    dsk_delay_s: np.ndarray
    ofs_codes: np.ndarray
    ofs_threshold_v: np.ndarray
    pad_delay_s: float = 12e-12  # our launch to our pad's mid-swing
    trace_delay_s: float = 20e-12  # one way
    ui_s: float = UI
    step_s: float = STEP
    source: str = "typed-in"
    notes: list = field(default_factory=list)
    _tables: object = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.swing_v = _number("swing_v", self.swing_v)
        if self.swing_v <= 0:
            raise ModelError("swing_v must be positive")
        self.zq_codes = _array("zq_codes", self.zq_codes)
        self.zq_up_ohm = _array("zq_up_ohm", self.zq_up_ohm)
        self.zq_dn_ohm = _array("zq_dn_ohm", self.zq_dn_ohm)
        self.echo_base = _array("echo_base", self.echo_base)
        self.echo_slope = _array("echo_slope", self.echo_slope)
        self.echo_level = tuple(_number("echo_level", value) for value in self.echo_level)
        self.far_pulse = _array("far_pulse", self.far_pulse, ndim=2)
        self.dsk_codes = _array("dsk_codes", self.dsk_codes)
        self.dsk_delay_s = _array("dsk_delay_s", self.dsk_delay_s)
        self.ofs_codes = _array("ofs_codes", self.ofs_codes)
        self.ofs_threshold_v = _array("ofs_threshold_v", self.ofs_threshold_v)
        for name in ("pad_delay_s", "trace_delay_s", "ui_s", "step_s"):
            setattr(self, name, _number(name, getattr(self, name)))
        if self.ui_s <= 0 or self.step_s <= 0 or self.step_s > self.ui_s / 8:
            raise ModelError("ui_s and step_s must be positive, with 8 or more steps a UI")

        # Shapes and orders
        if len(self.echo_level) != 2:
            raise ModelError("echo_level holds the level at bal 0 and its slope")
        for table in ("zq_codes", "dsk_codes", "ofs_codes"):
            codes = getattr(self, table)
            if codes.size < 2 or np.any(np.diff(codes) <= 0):
                raise ModelError(f"{table} must rise strictly, with two or more codes")
        for codes, values in (("zq_codes", "zq_up_ohm"), ("zq_codes", "zq_dn_ohm"),
                              ("dsk_codes", "dsk_delay_s"), ("ofs_codes", "ofs_threshold_v")):
            if getattr(self, values).size != getattr(self, codes).size:
                raise ModelError(f"{values} and {codes} differ in length")
        if np.any(self.zq_up_ohm <= 0) or np.any(self.zq_dn_ohm <= 0):
            raise ModelError("impedances must be positive")
        if self.echo_slope.size != self.echo_base.size:
            raise ModelError("echo_base and echo_slope differ in length")
        if self.far_pulse.shape[0] != 2:
            raise ModelError("far_pulse needs one row for each of our own bit states")

    @classmethod
    def from_characterisation(cls, char, taps=16, step=STEP, peak_limit_s=2 * UI):
        """Params from the block runs at one corner (SI units throughout).

        echo: e(t; bal) = e0(t) + bal de(t), a least-squares line through the pulses fitted at
        each characterised bal code, and likewise the mid-rail level. far: one pulse for each of
        our own held bit states. Impedance, deskew delay and slicer threshold are interpolated.

        A bit list one or more UI late still fits, with the pulse moved later by as much, so the
        peaks of the far pulse and of the balance step de must come within peak_limit_s of the
        launch (the bit's start at the driver input).
        """
        from model.fit import pulse_from_prbs

        if not isinstance(char, dict):
            raise ModelError(f"characterisation must be a dict, got {type(char).__name__}")
        missing = [key for key in ("corner", "zq", "echo", "far", "deskew", "slicer", "swing_v") if key not in char]
        if missing:
            raise ModelError(f"characterisation lacks {', '.join(missing)}")
        section = {}
        for key, fields in (("zq", ("codes", "up_ohm", "dn_ohm")), ("echo", ("time", "waves", "bits", "launch")),
                            ("far", ("time", "waves", "bits", "launch")), ("deskew", ("codes", "delay_s")),
                            ("slicer", ("codes", "threshold_v"))):
            if not isinstance(char[key], dict):
                raise ModelError(f"characterisation {key} must be a dict")
            absent = [name for name in fields if name not in char[key]]
            if absent:
                raise ModelError(f"characterisation {key} lacks {', '.join(absent)}")
            section[key] = char[key]
        ui = UI

        def fit(name, state):
            part = section[name]
            try:
                return pulse_from_prbs(part["time"], part["waves"][state], part["bits"], ui, part["launch"],
                                       taps, step)
            except ModelError as exc:
                raise ModelError(f"{name} wave {state}: {exc}") from None

        # Echo against bal
        echo = section["echo"]
        if not isinstance(echo["waves"], dict) or len(echo["waves"]) < 2:
            raise ModelError("echo needs waves at two or more bal codes")
        bals = sorted(echo["waves"])
        for bal in bals:
            _code("bal", bal)
        fits = [fit("echo", bal) for bal in bals]
        pulses = np.vstack([item.pulse_v for item in fits])
        (slope, base) = np.polyfit(np.array(bals, dtype=float), pulses, 1)
        levels = [item.mid_level(ui) for item in fits]
        level_slope, level_base = np.polyfit(np.array(bals, dtype=float), levels, 1)
        per_ui = int(round(ui / step))
        if slope.sum() / per_ui >= 0:
            raise ModelError("residual echo rises with bal; more replica strength must reduce it, "
                             "so the replica or preamp polarity is swapped")
        if np.argmax(np.abs(slope)) * step > peak_limit_s:
            raise ModelError(f"echo balance step peaks {np.argmax(np.abs(slope)) * step * 1e12:.1f} ps after "
                             f"launch, later than {peak_limit_s * 1e12:.1f} ps; the bits or launch are late")

        # Far end at each of our own bit states
        far = section["far"]
        if not isinstance(far["waves"], dict) or sorted(far["waves"]) != [0, 1]:
            raise ModelError("far needs waves for our own bit held at 0 and at 1")
        far_pulse = np.vstack([fit("far", state).pulse_v for state in (0, 1)])
        for state in (0, 1):
            main = far_pulse[state][np.argmax(np.abs(far_pulse[state]))]
            if main <= 0:
                raise ModelError(f"far pulse with our bit at {state} has a negative main cursor; "
                                 "the preamp inputs are swapped")
            peak = np.argmax(np.abs(far_pulse[state])) * step
            if peak > peak_limit_s:
                raise ModelError(f"far pulse peaks {peak * 1e12:.1f} ps after launch, later than "
                                 f"{peak_limit_s * 1e12:.1f} ps; the bits or launch are late")

        # Tables against code
        def table(name, codes, values):
            codes = _array(f"{name} codes", codes)
            values = _array(f"{name} values", values)
            if codes.size != values.size:
                raise ModelError(f"{name} has {codes.size} codes and {values.size} values")
            order = np.argsort(codes)
            return codes[order], values[order]

        zq_codes, up = table("zq up", section["zq"]["codes"], section["zq"]["up_ohm"])
        _, down = table("zq dn", section["zq"]["codes"], section["zq"]["dn_ohm"])
        dsk_codes, delay = table("deskew", section["deskew"]["codes"], section["deskew"]["delay_s"])
        ofs_codes, threshold = table("slicer", section["slicer"]["codes"], section["slicer"]["threshold_v"])
        if np.polyfit(ofs_codes, threshold, 1)[0] <= 0:
            raise ModelError("slicer threshold falls with ofs code; its sign bit is swapped")

        return cls(
            corner=str(char["corner"]),
            swing_v=char["swing_v"],
            zq_codes=zq_codes,
            zq_up_ohm=up,
            zq_dn_ohm=down,
            echo_base=base,
            echo_slope=slope,
            echo_level=(level_base, level_slope),
            far_pulse=far_pulse,
            dsk_codes=dsk_codes,
            dsk_delay_s=delay,
            ofs_codes=ofs_codes,
            ofs_threshold_v=threshold,
            pad_delay_s=char.get("pad_delay_s", 12e-12),
            trace_delay_s=char.get("trace_delay_s", 20e-12),
            step_s=step,
            source="characterised",
            notes=[f"echo fitted at bal {bals}", f"{taps} taps a pulse"],
        )

    # Tables
    def tables(self):
        """Per-code lookups for the lane's hot path, built once. Treat the params as frozen after."""
        if self._tables is None:
            self._tables = _Tables(self)
        return self._tables

    def echo_pulse(self, bal):
        return self.echo_base + bal * self.echo_slope

    def echo_mid(self, bal):
        return self.echo_level[0] + bal * self.echo_level[1]

    def far_mean(self):
        return self.far_pulse.mean(axis=0)

    def delay(self, dsk):
        return float(_interp_extended(dsk, self.dsk_codes, self.dsk_delay_s))

    def threshold(self, ofs):
        return float(_interp_extended(ofs, self.ofs_codes, self.ofs_threshold_v))

    def impedance(self, half, code):
        if half not in HALVES:
            raise ModelError(f"half must be 'up' or 'dn', got {half!r}")
        code = _number("code", code)
        table = self.zq_up_ohm if half == "up" else self.zq_dn_ohm
        # Conductance is close to linear in code, so interpolate that.
        conductance = _interp_extended(code, self.zq_codes, 1 / table)
        if conductance <= 0:
            raise ModelError(f"code {code} lies beyond the characterised impedance range")
        return float(1 / conductance)

    def hybrid_gain(self):
        """Slicer volts a volt of far-end pad swing, from the far pulse's DC sum."""
        per_ui = int(round(self.ui_s / self.step_s))
        return float(self.far_mean().sum() / per_ui / self.swing_v)

    def far_peak_s(self):
        return float(np.argmax(self.far_mean()) * self.step_s)


class _Tables:
    def __init__(self, params):
        self.params = params
        self.far = np.hstack([params.far_pulse, np.zeros((2, 2))])
        self.far_mean = _padded(params.far_mean())
        self.gain = params.hybrid_gain()
        self.delay = {code: params.delay(code) for code in range(64)}
        self.threshold = {code: params.threshold(code) for code in range(-63, 64)}
        self._echo = {}

    def echo(self, bal):
        if bal not in self._echo:
            self._echo[bal] = _padded(self.params.echo_pulse(bal))
        return self._echo[bal]


# NOMINAL FIGURES

def _poles(signal, step, taus):
    for tau in taus:
        decay = np.exp(-step / tau)
        output = np.empty_like(signal)
        state = 0.0
        for index, value in enumerate(signal):
            state = decay * state + (1 - decay) * value
            output[index] = state
        signal = output
    return signal


@lru_cache(maxsize=1)
def _nominal_shapes():
    from model import channel

    duration = 1.5e-9
    count = int(round(duration / STEP))
    time = np.arange(count) * STEP
    edge = 15e-12

    # Far bit through the trace, both pads and the preamp
    _, through = channel.pulse_response(width=UI, edge=edge, start=0.0, step=STEP, duration=duration)
    far = _poles(2 * through, STEP, (3.75e-12, 3.75e-12, 14e-12))

    # Our own bit at the pad and through the preamp, for the echo terms
    pad = _poles(channel.trapezoid(time, UI, edge, 0.0), STEP, (3.75e-12, 14e-12))
    return time, far, pad, through


def nominal_params(corner="tt"):
    """Typed-in tt figures of the first transistor lane, for logic work before characterisation."""
    time, far_shape, pad_shape, line_shape = _nominal_shapes()
    per_ui = int(round(UI / STEP))
    swing = 0.35

    # Far pulse: main cursor 130 mV a side at the slicer, and 3% less gain with our pad high
    far = far_shape * (0.26 / far_shape.max())
    far_pulse = np.vstack([far * 1.015, far * 0.985])
    gain = far.sum() / per_ui / swing

    # Echo pulse: balance error, replica lag of 0.5 ps, far pad reflection 40 ps later
    unit = pad_shape / (pad_shape.sum() / per_ui)
    null, per_step, lag = 2.0, 0.0125, 0.5e-12
    reflected = np.interp(time - 20e-12, time, line_shape, left=0.0)
    reflected = reflected / (reflected.sum() / per_ui)
    slope = -per_step * swing * gain * unit
    base = (null * per_step * swing * gain * unit
            + swing * gain * lag * np.gradient(unit, STEP)
            - swing * gain * 1.2e-12 * np.gradient(reflected, STEP))

    zq_codes = np.arange(64.0)
    strength = (31 + 14.5) / (zq_codes + 14.5)
    dsk_codes = np.arange(64.0)
    ofs_codes = np.arange(-63.0, 64.0)
    return LaneParams(
        corner=corner,
        swing_v=swing,
        zq_codes=zq_codes,
        zq_up_ohm=50.4 * strength,
        zq_dn_ohm=50.2 * strength,
        echo_base=base,
        echo_slope=slope,
        echo_level=(0.0, 0.0),
        far_pulse=far_pulse,
        dsk_codes=dsk_codes,
        dsk_delay_s=48e-12 + 183e-12 * dsk_codes / 63,
        ofs_codes=ofs_codes,
        ofs_threshold_v=2.34e-3 * ofs_codes,
        source="typed-in",
        notes=["typed-in tt figures: 50.4/50.2 Ohm at zq 31, null at bal +2, 2.34 mV an ofs step, "
               "183 ps of deskew over 63 codes"],
    )


# NOISE-FREE SLICER INPUT

def _padded(table):
    return np.concatenate([np.asarray(table, dtype=float), [0.0, 0.0]])


def _taps(params, times, bits, start, length):
    """Table positions and symbols (b_k - 1/2) of every bit k whose pulse reaches each instant.
    Bits outside the array count as mid-rail."""
    ui = params.ui_s
    reach = int(length * params.step_s / ui) + 2
    newest = np.floor((times - start) / ui).astype(np.int64)
    index = newest[:, None] - np.arange(reach)[None, :]
    position = (times[:, None] - start - index * ui) / params.step_s
    cell = np.minimum(position.astype(np.int64), length)
    fraction = position - cell
    valid = (index >= 0) & (index < bits.size)
    symbols = np.where(valid, bits.take(index, mode="clip") - 0.5, 0.0)
    return cell, fraction, symbols


def _convolve(padded, taps):
    cell, fraction, symbols = taps
    value = padded[..., cell] * (1 - fraction) + padded[..., cell + 1] * fraction
    return np.sum(symbols * value, axis=-1)


def pad_state(params, times, our_bits):
    """Our own bit on the pad at each instant, 0.5 where the driver is at mid-rail."""
    if our_bits is None:
        return np.full(times.size, 0.5)
    index = np.floor((times - params.pad_delay_s) / params.ui_s).astype(np.int64)
    valid = (index >= 0) & (index < our_bits.size)
    return np.where(valid, our_bits.take(index, mode="clip").astype(float), 0.5)


def hybrid_output(params, times, our_bits, far_bits, bal, far_phase_s, fault="healthy"):
    """Slicer input at `times` (s after our bit 0 leaves), without noise or jitter.

    v(t) = mid(bal) + sum_k (a_k - 1/2) e(t - kT; bal) + sum_k (f_k - 1/2) p_s(t - phase - kT)
    with e = e0 + bal de, p_s the far pulse for our pad state s, and bits outside the arrays at
    mid-rail. An open line returns our own pulse after one more trace delay, a mid-rail short
    returns it inverted, and a rail short holds the hybrid near the rail.
    """
    tables = params.tables()
    times = np.asarray(times, dtype=float)
    volts = np.full(times.size, params.echo_mid(bal))
    state = pad_state(params, times, our_bits)
    if our_bits is not None:
        echo = tables.echo(bal)
        volts += _convolve(echo, _taps(params, times, our_bits, 0.0, echo.size - 2))

    if fault == "healthy":
        if far_bits is not None:
            far = tables.far
            low, high = _convolve(far, _taps(params, times, far_bits, far_phase_s, far.shape[1] - 2))
            volts += (1 - state) * low + state * high
    elif fault in ("open", "short_mid"):
        if our_bits is not None:
            sign = 1.0 if fault == "open" else -1.0
            mean = tables.far_mean
            taps = _taps(params, times, our_bits, params.trace_delay_s, mean.size - 2)
            volts += sign * _convolve(mean, taps)
    elif fault in ("short_vss", "short_vdd"):
        # Pad pinned at the rail while the replica still swings: line minus replica, times the gain
        pad = 0.0 if fault == "short_vss" else 2 * params.swing_v
        replica = params.swing_v + params.swing_v * (state - 0.5)
        volts = tables.gain * (pad - replica) + params.echo_mid(bal)
    else:
        raise ModelError(f"fault must be one of {', '.join(FAULTS)}, got {fault!r}")
    return volts


def sample_times(params, count, dsk, skew_s=0.0):
    """Sample n at n T + delay(dsk) + skew after our bit n leaves."""
    return np.arange(count) * params.ui_s + params.tables().delay[dsk] + skew_s


def far_offset(params, dsk, far_phase_s, skew_s=0.0):
    """Sample n decides the far end's bit n + offset, the bit whose pulse peak lies nearest."""
    instant = params.delay(dsk) + skew_s - far_phase_s - params.far_peak_s()
    return int(np.round(instant / params.ui_s))


def echo_offset(params, dsk, skew_s=0.0):
    """With the far end open or shorted, sample n reads our own bit n + offset."""
    instant = params.delay(dsk) + skew_s - params.trace_delay_s - params.far_peak_s()
    return int(np.round(instant / params.ui_s))


# LANE

def _matrix(params, times, count, start, tables):
    """Bit indices and pulse values (with slopes) of every bit that reaches each nominal instant.
    Indices outside 0..count-1 point at slot count, which holds a mid-rail symbol."""
    length = tables[0].size - 2
    ui = params.ui_s
    reach = int(length * params.step_s / ui) + 2
    newest = np.floor((times - start) / ui).astype(np.int64)
    index = newest[:, None] - np.arange(reach)[None, :]
    position = (times[:, None] - start - index * ui) / params.step_s
    cell = np.minimum(position.astype(np.int64), length)
    fraction = position - cell
    values = np.stack([table[cell] * (1 - fraction) + table[cell + 1] * fraction for table in tables])
    index = np.where((index >= 0) & (index < count), index, count)
    return index, values


class _Plan:
    """Pulse values at the nominal sample instants of one call shape. Jitter d enters through the
    Taylor terms v(t + d) = v(t) + d v'(t) + d^2 v''(t) / 2."""

    def __init__(self, params, count, bal, dsk, far_phase_s, skew_s, fault):
        tables = params.tables()
        times = sample_times(params, count, dsk, skew_s)
        self.mid = params.echo_mid(bal)
        self.fault = fault
        self.gain = tables.gain
        self.swing = params.swing_v
        state = np.floor((times - params.pad_delay_s) / params.ui_s).astype(np.int64)
        self.state_index = np.where((state >= 0) & (state < count), state, count)

        step = params.step_s
        self.echo = _matrix(params, times, count, 0.0, _taylor(tables.echo(bal), step))
        far = tables.far
        self.far = _matrix(params, times, count, far_phase_s, _taylor(far[0], step) + _taylor(far[1], step))
        sign = -1.0 if fault == "short_mid" else 1.0
        self.reflection = _matrix(params, times, count, params.trace_delay_s,
                                  _taylor(sign * tables.far_mean, step))

    def volts(self, our_bits, far_bits, jitter):
        count = jitter.size
        volts = np.full(count, self.mid)
        if our_bits is None:
            state = np.full(count, 0.5)
        else:
            state = np.append(our_bits, 0.5)[self.state_index]
        if self.fault in ("short_vss", "short_vdd"):
            pad = 0.0 if self.fault == "short_vss" else 2 * self.swing
            return volts + self.gain * (pad - self.swing - self.swing * (state - 0.5))

        powers = np.stack([np.ones(count), jitter, jitter**2 / 2])
        if our_bits is not None:
            symbols = np.append(our_bits - 0.5, 0.0)
            index, values = self.echo
            volts += np.sum(powers * np.einsum("nj,knj->kn", symbols[index], values), axis=0)
            if self.fault in ("open", "short_mid"):
                index, values = self.reflection
                volts += np.sum(powers * np.einsum("nj,knj->kn", symbols[index], values), axis=0)
        if far_bits is not None and self.fault == "healthy":
            symbols = np.append(far_bits - 0.5, 0.0)
            index, values = self.far
            terms = np.einsum("nj,knj->kn", symbols[index], values)
            low = np.sum(powers * terms[:3], axis=0)
            high = np.sum(powers * terms[3:], axis=0)
            volts += (1 - state) * low + state * high
        return volts


def _taylor(padded, step):
    """A padded pulse table with its first and second derivatives."""
    slope = np.gradient(padded, step)
    slope[-2:] = 0.0
    curvature = np.gradient(slope, step)
    curvature[-2:] = 0.0
    return padded, slope, curvature


class LaneModel:
    def __init__(self, params, seed=1, offset_a_mv=0.0, offset_b_mv=0.0, skew_s=0.0, fault="healthy",
                 noise_v=1e-3, jitter_s=1.5e-12):
        if not isinstance(params, LaneParams):
            raise ModelError("params must be LaneParams")
        if fault not in FAULTS:
            raise ModelError(f"fault must be one of {', '.join(FAULTS)}, got {fault!r}")
        self.params = params
        self.fault = fault
        self.offset_v = (_number("offset_a_mv", offset_a_mv) * 1e-3, _number("offset_b_mv", offset_b_mv) * 1e-3)
        self.skew_s = _number("skew_s", skew_s)
        self.noise_v = _number("noise_v", noise_v)
        self.jitter_s = _number("jitter_s", jitter_s)
        self.random = np.random.default_rng(seed)
        self._plans = {}

    def _plan(self, count, bal, dsk, far_phase_s):
        key = (count, bal, dsk, far_phase_s)
        plan = self._plans.get(key)
        if plan is None:
            if len(self._plans) >= 256:
                self._plans.clear()
            plan = _Plan(self.params, count, bal, dsk, far_phase_s, self.skew_s, self.fault)
            self._plans[key] = plan
        return plan

    def impedance(self, half, code):
        return self.params.impedance(half, code)

    def zq_compare(self, half, code):
        """1 when the half under test is above the 50 Ohm reference, so the code must go up."""
        return int(self.params.impedance(half, code) > Z_REFERENCE)

    def far_offset(self, dsk, far_phase_s):
        return far_offset(self.params, dsk, far_phase_s, self.skew_s)

    def echo_offset(self, dsk):
        return echo_offset(self.params, dsk, self.skew_s)

    def complete_samples(self, count, dsk, far_phase_s):
        """Samples first..stop-1 of a count-bit window had every bit that reaches them, allowing
        6 sigma of jitter; samples before first lack history and after stop lack later bits."""
        params = self.params
        times = sample_times(params, count, _code("dsk", dsk), self.skew_s)
        margin = 6 * self.jitter_s
        span = max(params.far_pulse.shape[1], params.echo_base.size) * params.step_s
        earliest = np.minimum(times, times - far_phase_s) - margin - span
        latest = np.maximum(times, times - far_phase_s) + margin
        good = np.flatnonzero(latest < count * params.ui_s)
        stop = int(good[-1]) + 1 if good.size else 0
        first = int(np.flatnonzero(earliest >= 0)[0]) if np.any(earliest >= 0) else stop
        return first, stop

    def _count(self, our_bits, far_bits, count):
        sizes = {array.size for array in (our_bits, far_bits) if array is not None}
        if count is not None:
            if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
                raise ModelError(f"count must be a positive integer, got {count!r}")
            sizes.add(int(count))
        if not sizes:
            raise ModelError("give our_bits, far_bits or count")
        if len(sizes) > 1:
            raise ModelError(f"bit arrays and count disagree in length: {sorted(sizes)}")
        return sizes.pop()

    def slicer_input(self, our_bits, far_bits, bal, dsk, far_phase_s, count=None):
        """Volts at the slicer input, one a bit, with seeded noise and sampling jitter.
        our_bits None means our driver idles at mid-rail; far_bits None means the far end is quiet."""
        our_bits = _bits("our_bits", our_bits)
        far_bits = _bits("far_bits", far_bits)
        count = self._count(our_bits, far_bits, count)
        return self._volts(our_bits, far_bits, _code("bal", bal), _code("dsk", dsk),
                           _number("far_phase_s", far_phase_s), count)

    def _volts(self, our_bits, far_bits, bal, dsk, far_phase_s, count):
        jitter = self.random.normal(0.0, self.jitter_s, count)
        volts = self._plan(count, bal, dsk, far_phase_s).volts(our_bits, far_bits, jitter)
        return volts + self.random.normal(0.0, self.noise_v, count)

    def thresholds(self, codes):
        """Slicer A and B thresholds in V: own offset plus trim."""
        codes = check_codes(codes)
        threshold = self.params.tables().threshold
        return (self.offset_v[0] + threshold[codes["ofs_a"]],
                self.offset_v[1] + threshold[codes["ofs_b"]])

    def slicer_bits(self, our_bits, far_bits, codes, far_phase_s, count=None):
        """Decisions, even samples by slicer A and odd by slicer B, each against its own trim."""
        our_bits = _bits("our_bits", our_bits)
        far_bits = _bits("far_bits", far_bits)
        count = self._count(our_bits, far_bits, count)
        codes = check_codes(codes)
        volts = self._volts(our_bits, far_bits, codes["bal"], codes["dsk"],
                            _number("far_phase_s", far_phase_s), count)
        threshold_a, threshold_b = self.thresholds(codes)
        decided = np.empty(count, dtype=np.uint8)
        decided[0::2] = volts[0::2] > threshold_a
        decided[1::2] = volts[1::2] > threshold_b
        return decided
