from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

UI = 62.5e-12
STEP = 0.25e-12  # pulse table grid
# Jitter enters the lane through differences over this reach (two sigma of the benches' 1.5 ps).
# The grid's own curvature of a fitted table reached 14 mV/ps2 at tt, which moved a sample by up to
# 200 mV at 3 sigma of jitter and decided 1e-3 of bits wrong on a 121.6 mV eye.
JITTER_REACH = 3e-12
Z_REFERENCE = 50.0

FAULTS = ("healthy", "open", "short_mid", "short_vss", "short_vdd")
HALVES = ("up", "dn")
REFLECTIONS = ("open", "short_mid")
CLOCK_REFERENCES = ("ours", "far")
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


def check_number(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def check_bits(name, data, count=None):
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


def check_code(name, value):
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
    return {name: check_code(name, codes[name]) for name in CODE_RANGES}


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


def trim_threshold(ofs, codes, thresholds):
    """Slicer threshold (V) at an ofs code, straight between the characterised codes. A code
    between two integers places a null between them."""
    ofs = check_number("ofs", ofs)
    low, high = CODE_RANGES["ofs_a"]
    if not low <= ofs <= high:
        raise ModelError(f"ofs = {ofs} is outside {low}..{high}")
    return float(_interp_extended(ofs, np.asarray(codes, dtype=float), np.asarray(thresholds, dtype=float)))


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
    ofs_threshold_v: np.ndarray  # slicer A, and B too unless ofs_threshold_b_v is given
    pad_delay_s: float = 12e-12  # our launch to our pad's mid-swing
    trace_delay_s: float = 20e-12  # one way
    clock_reference: str = "ours"  # deskew delay counted from our launch, or from the far clock edge
    clock_offset_s: float = 0.0  # far clock edge after the far end's bit launch
    b_lag_s: float = 0.0  # slicer B's edge after its nominal instant (the clock's duty-cycle error)
    ofs_threshold_b_v: np.ndarray = None  # slicer B's own threshold against ofs code
    reflection_pulse: np.ndarray = None  # (2, samples): open, short_mid, beyond our own echo
    reflection_level: tuple = (0.0, 0.0)  # open, short_mid, beyond the echo's mid-rail level
    far_level: tuple = (0.0, 0.0)  # shift while the far end sends, our pad at 0, then at 1, beyond the echo's level
    far_echo: np.ndarray = None  # (2, samples): echo pulse with the far end held at 0, then at 1, less the quiet one
    far_echo_level: tuple = (0.0, 0.0)  # mid level with the far end held at 0, then at 1, less the quiet one
    far_echo_edge: np.ndarray = None  # (2, samples): what our rising and falling edges share beyond far_echo
    far_delay_s: float = 25e-12  # far launch to the far bit's mid-swing at our pad
    pad_edge_s: float = 0.0  # span over which our pad changes state, centred on its mid-swing; 0 steps
    far_edge_s: float = 0.0  # same for the far bit at our pad
    ui_s: float = UI
    step_s: float = STEP
    source: str = "typed-in"
    notes: list = field(default_factory=list)
    _tables: object = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.swing_v = check_number("swing_v", self.swing_v)
        if self.swing_v <= 0:
            raise ModelError("swing_v must be positive")
        for name in ("zq_codes", "zq_up_ohm", "zq_dn_ohm", "echo_base", "echo_slope", "dsk_codes",
                     "dsk_delay_s", "ofs_codes", "ofs_threshold_v"):
            setattr(self, name, _array(name, getattr(self, name)))
        self.far_pulse = _array("far_pulse", self.far_pulse, ndim=2)
        if self.ofs_threshold_b_v is not None:
            self.ofs_threshold_b_v = _array("ofs_threshold_b_v", self.ofs_threshold_b_v)
            if self.ofs_threshold_b_v.size != self.ofs_codes.size:
                raise ModelError("ofs_threshold_b_v and ofs_codes differ in length")
        if self.reflection_pulse is not None:
            self.reflection_pulse = _array("reflection_pulse", self.reflection_pulse, ndim=2)
            if self.reflection_pulse.shape[0] != 2:
                raise ModelError("reflection_pulse needs one row for open and one for short_mid")
        if self.far_echo is not None:
            self.far_echo = _array("far_echo", self.far_echo, ndim=2)
            if self.far_echo.shape != (2, self.echo_base.size):
                raise ModelError("far_echo needs one row of the echo's length for each far bit")
        if self.far_echo_edge is not None:
            self.far_echo_edge = _array("far_echo_edge", self.far_echo_edge, ndim=2)
            if self.far_echo is None:
                raise ModelError("far_echo_edge needs far_echo")
            if self.far_echo_edge.shape != self.far_echo.shape:
                raise ModelError("far_echo_edge needs one row of the echo's length for each far bit")
        for name in ("echo_level", "reflection_level", "far_level", "far_echo_level"):
            value = getattr(self, name)
            if np.ndim(value) != 1 or len(value) != 2:
                raise ModelError(f"{name} holds two numbers")
            setattr(self, name, tuple(check_number(name, item) for item in value))
        for name in ("pad_delay_s", "trace_delay_s", "clock_offset_s", "b_lag_s", "far_delay_s", "pad_edge_s",
                     "far_edge_s", "ui_s", "step_s"):
            setattr(self, name, check_number(name, getattr(self, name)))
        if self.ui_s <= 0 or self.step_s <= 0 or self.step_s > self.ui_s / 8:
            raise ModelError("ui_s and step_s must be positive, with 8 or more steps a UI")
        for name in ("pad_edge_s", "far_edge_s"):
            if not 0 <= getattr(self, name) <= self.ui_s:
                raise ModelError(f"{name} must lie between 0 and one UI")
        if self.clock_reference not in CLOCK_REFERENCES:
            raise ModelError(f"clock_reference must be 'ours' or 'far', got {self.clock_reference!r}")

        # Shapes and orders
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

    def __getstate__(self):
        # The lookup tables are rebuilt on first use, to keep pickles small.
        state = dict(self.__dict__)
        state["_tables"] = None
        return state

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

    def far_shift(self, state):
        """Level shift while the far end sends, for our pad state s (0.5 at mid-rail)."""
        return (1 - state) * self.far_level[0] + state * self.far_level[1]

    def far_sums(self):
        """DC sum of the far pulse a UI, for our pad at 0 and at 1."""
        per_ui = int(round(self.ui_s / self.step_s))
        return self.far_pulse.sum(axis=1) / per_ui

    def held_shift(self, state, far_state):
        """Level while the far end sends, with the echo held by the far bit on our pad (F) and the
        far pulses counted from that bit's own level: mid_F - (F - 1/2) P_s."""
        low, high = self.far_sums()
        held = (1 - far_state) * self.far_echo_level[0] + far_state * self.far_echo_level[1]
        return held - (far_state - 0.5) * ((1 - state) * low + state * high)

    def reflection(self, fault):
        """Our own bit's return from an open or shorted far end, from our launch, beyond the echo.
        Unless characterised, it is the far pulse one trace delay later, inverted for the short."""
        if fault not in REFLECTIONS:
            raise ModelError(f"no reflection for fault {fault!r}")
        row = REFLECTIONS.index(fault)
        if self.reflection_pulse is not None:
            return self.reflection_pulse[row]
        shift = int(round(self.trace_delay_s / self.step_s))
        mean = self.far_mean()
        sign = 1.0 if fault == "open" else -1.0
        return sign * np.concatenate([np.zeros(shift), mean])

    def delay(self, dsk):
        return float(_interp_extended(dsk, self.dsk_codes, self.dsk_delay_s))

    def threshold(self, ofs, slicer="a"):
        if slicer not in ("a", "b"):
            raise ModelError(f"slicer must be 'a' or 'b', got {slicer!r}")
        table = self.ofs_threshold_v
        if slicer == "b" and self.ofs_threshold_b_v is not None:
            table = self.ofs_threshold_b_v
        return trim_threshold(ofs, self.ofs_codes, table)

    def impedance(self, half, code):
        if half not in HALVES:
            raise ModelError(f"half must be 'up' or 'dn', got {half!r}")
        code = check_number("code", code)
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

    def reflection_peak_s(self, fault="open"):
        return float(np.argmax(np.abs(self.reflection(fault))) * self.step_s)


class _Tables:
    def __init__(self, params):
        self.params = params
        self.far = np.hstack([params.far_pulse, np.zeros((2, 2))])
        self.reflection = {fault: _padded(params.reflection(fault)) for fault in REFLECTIONS}
        self.far_echo = None if params.far_echo is None else [_padded(row) for row in params.far_echo]
        self.far_echo_edge = None if params.far_echo_edge is None else [_padded(row) for row in params.far_echo_edge]
        self.gain = params.hybrid_gain()
        self.delay = {code: params.delay(code) for code in range(64)}
        self.threshold = {code: params.threshold(code) for code in range(-63, 64)}
        self.threshold_b = {code: params.threshold(code, "b") for code in range(-63, 64)}
        self._echo = {}

    def echo(self, bal):
        if bal not in self._echo:
            self._echo[bal] = _padded(self.params.echo_pulse(bal))
        return self._echo[bal]


def _padded(table):
    return np.concatenate([np.asarray(table, dtype=float), [0.0, 0.0]])


# NOMINAL FIGURES

def _poles(signal, step, taus):
    """Real poles in cascade, each one a first-order lag of time constant tau."""
    # Imported here because scipy.signal takes about 1.5 CPU s to load, and the logic bench's
    # simulations import this module without calling it
    from scipy.signal import lfilter

    for tau in taus:
        decay = np.exp(-step / tau)
        signal = lfilter([1 - decay], [1, -decay], signal)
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


# SAMPLING

def sampling_instant(params, dsk, far_phase_s=0.0, skew_s=0.0):
    """Sample n is taken this long after our bit n leaves: delay(dsk) + skew, plus, when the
    deskew delay runs from the far end's forwarded clock, the far end's phase and clock offset."""
    instant = params.tables().delay[dsk] if isinstance(dsk, (int, np.integer)) else params.delay(dsk)
    instant += skew_s
    if params.clock_reference == "far":
        instant += far_phase_s + params.clock_offset_s
    return instant


def sample_times(params, count, dsk, far_phase_s=0.0, skew_s=0.0, first_index=0):
    """Instants of a window's samples; those of slicer B (odd first_index + n) come b_lag_s later."""
    times = np.arange(count) * params.ui_s + sampling_instant(params, dsk, far_phase_s, skew_s)
    if params.b_lag_s:
        times[(np.arange(count) + first_index) % 2 == 1] += params.b_lag_s
    return times


def far_offset(params, dsk, far_phase_s, skew_s=0.0):
    """Sample n decides the far end's bit n + offset, the bit whose pulse peak lies nearest."""
    instant = sampling_instant(params, dsk, far_phase_s, skew_s) - far_phase_s - params.far_peak_s()
    return int(np.round(instant / params.ui_s))


def echo_offset(params, dsk, far_phase_s=0.0, skew_s=0.0, fault="open"):
    """With the far end open or shorted, sample n reads our own bit n + offset."""
    instant = sampling_instant(params, dsk, far_phase_s, skew_s) - params.reflection_peak_s(fault)
    return int(np.round(instant / params.ui_s))


# STATES ON THE PAD
# Every term that the model picks by a bit's state on our pad (the far pulse by our bit, the held
# echo and its edges by the far bit) follows that state through the bit's edge. The state moves
# from the bit before to the bit after on a straight line over the edge's span, centred on its
# mid-swing, so that no sample near an edge jumps by the whole change of the term it picks.

def edge_weights(times, delay_s, span_s, ui):
    """Bit whose edge at the pad lies nearest each instant, and how far the state has moved
    from the bit before it (0) to that bit (1). Bit k's edge is centred on delay_s + k ui."""
    position = (np.asarray(times, dtype=float) - delay_s) / ui
    index = np.floor(position + 0.5).astype(np.int64)
    offset = (position - index) * ui
    if span_s > 0:
        ratio = np.clip(0.5 + offset / span_s, 0.0, 1.0)
    else:
        ratio = (offset >= 0).astype(float)
    return index, ratio


def _state(bits, index, ratio):
    """Bit states blended through their edges, 0.5 outside the bits."""
    if bits is None:
        return np.full(np.size(index), 0.5)
    padded = np.append(np.asarray(bits, dtype=float), 0.5)
    count = padded.size - 1
    now = padded[np.where((index >= 0) & (index < count), index, count)]
    before = padded[np.where((index >= 1) & (index <= count), index - 1, count)]
    return before + (now - before) * ratio


def pad_weights(params, times):
    return edge_weights(times, params.pad_delay_s, params.pad_edge_s, params.ui_s)


def far_weights(params, times, far_phase_s):
    return edge_weights(np.asarray(times) - far_phase_s, params.far_delay_s, params.far_edge_s, params.ui_s)


def pad_state(params, times, our_bits):
    """Our own bit on the pad at each instant, through its edges; 0.5 where the driver is at mid-rail."""
    return _state(our_bits, *pad_weights(params, times))


def far_pad_state(params, times, far_bits, far_phase_s):
    """The far end's bit on our pad at each instant, through its edges; 0.5 outside its bits."""
    return _state(far_bits, *far_weights(params, times, far_phase_s))


def edge_symbols(bits):
    """|b_k - b_(k-1)| for each bit, the one before the first at mid-rail."""
    bits = np.asarray(bits, dtype=float)
    return np.abs(bits - np.concatenate([[0.5], bits[:-1]]))


def _matrix(params, times, count, start, tables):
    """Bit indices and pulse values of every bit that reaches each instant, one value array for
    each padded table. Indices outside 0..count-1 point at slot count, which holds mid-rail."""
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


def _superpose(params, times, bits, start, table, edges=False):
    """sum_k (b_k - 1/2) table(t - start - k T), bits outside the array at mid-rail; with edges,
    sum_k |b_k - b_(k-1)| table(t - start - k T)."""
    index, (values,) = _matrix(params, times, bits.size, start, (table,))
    symbols = np.append(edge_symbols(bits) if edges else bits - 0.5, 0.0)
    return np.sum(symbols[index] * values, axis=1)


def _rail(params, fault, state, bal):
    """Pad pinned at a rail while the replica still swings: line minus replica, times the gain."""
    pad = 0.0 if fault == "short_vss" else 2 * params.swing_v
    replica = params.swing_v + params.swing_v * (state - 0.5)
    return params.tables().gain * (pad - replica) + params.echo_mid(bal)


def hybrid_output(params, times, our_bits, far_bits, bal, far_phase_s, fault="healthy"):
    """Slicer input at `times` (s after our bit 0 leaves), without noise or jitter.

    v(t) = mid(bal) + sum_k (a_k - 1/2) e(t - kT; bal) + L_s + sum_k (f_k - 1/2) p_s(t - phase - kT)
    with e = e0 + bal de, and p_s the far pulse and L_s the far level for our pad state s. L_s is
    the level's shift while the far end sends (the preamp compressing) and enters with the far
    term alone. Bits outside the arrays are at mid-rail. With the far end open or shorted to
    mid-rail the far term gives way to our own bits' reflection r(t - kT); a rail short holds the
    hybrid near the rail.

    When the echo was also taken with the far end held (far_echo), the far bit F on our pad picks
    the echo while the far end sends, and the far pulses count from F's own level:
        v(t) = mid(bal) + m_F + sum_k (a_k - 1/2) (e + d_F)(t - kT) + sum_k |a_k - a_(k-1)| g_F(t - kT)
               + sum_k (f_k - F) p_s(t - phase - kT)
    so our edge under a held far bit follows the held echo d_F, a rising edge adding g_F to it and
    a falling one taking g_F from the fall's mirror, and a far edge under a held bit of ours
    follows p_s. The sum over f_k - F is taken as the sum over f_k - 1/2 less (F - 1/2) P_s. The
    states s and F move through each edge (pad_state, far_pad_state), and every term they pick is
    blended with them.
    """
    if fault not in FAULTS:
        raise ModelError(f"fault must be one of {', '.join(FAULTS)}, got {fault!r}")
    tables = params.tables()
    times = np.asarray(times, dtype=float)
    state = pad_state(params, times, our_bits)
    if fault in ("short_vss", "short_vdd"):
        return _rail(params, fault, state, bal)

    volts = np.full(times.size, params.echo_mid(bal))
    if our_bits is not None:
        volts += _superpose(params, times, our_bits, 0.0, tables.echo(bal))
    if fault == "healthy" and far_bits is not None:
        low = _superpose(params, times, far_bits, far_phase_s, tables.far[0])
        high = _superpose(params, times, far_bits, far_phase_s, tables.far[1])
        volts += (1 - state) * low + state * high
        if tables.far_echo is None:
            volts += params.far_shift(state)
        else:
            held = far_pad_state(params, times, far_bits, far_phase_s)
            volts += params.held_shift(state, held)
            if our_bits is not None:
                for row, weight in zip(tables.far_echo, (1 - held, held)):
                    volts += weight * _superpose(params, times, our_bits, 0.0, row)
                for row, weight in zip(tables.far_echo_edge or (), (1 - held, held)):
                    volts += weight * _superpose(params, times, our_bits, 0.0, row, edges=True)
    # An idle driver on an open or shorted line rests at mid-rail as on a quiet one, so the
    # reflection's level shift comes only with our bits
    if fault in REFLECTIONS and our_bits is not None:
        volts += params.reflection_level[REFLECTIONS.index(fault)]
        volts += _superpose(params, times, our_bits, 0.0, tables.reflection[fault])
    return volts


# LANE

def _taylor(padded, step):
    """A padded pulse table with its first and second derivatives, as differences over
    JITTER_REACH either side. The fitted tables scatter from one grid phase to the next, so
    derivatives on the grid would put that scatter, amplified, into every jittered sample."""
    reach = max(1, int(round(JITTER_REACH / step)))
    ahead = np.concatenate([padded[reach:], np.zeros(reach)])
    behind = np.concatenate([np.zeros(reach), padded[:-reach]])
    slope = (ahead - behind) / (2 * reach * step)
    curvature = (ahead - 2 * padded + behind) / (reach * step) ** 2
    slope[-2:] = 0.0
    curvature[-2:] = 0.0
    return padded, slope, curvature


class _Plan:
    """Pulse values at the nominal sample instants of one call shape. Jitter d enters through the
    Taylor terms v(t + d) = v(t) + d v'(t) + d^2 v''(t) / 2."""

    def __init__(self, params, count, bal, dsk, far_phase_s, skew_s, fault, samples=None, parity=0):
        tables = params.tables()
        step = params.step_s
        first, stop = (0, count) if samples is None else samples
        times = sample_times(params, count, dsk, far_phase_s, skew_s, parity)[first:stop]
        self.params = params
        self.bal = bal
        self.fault = fault
        self.mid = params.echo_mid(bal)
        self.level = 0.0  # reflection's level shift, while our driver sends
        self.state_index, self.state_before, self.state_ratio = _slots(*pad_weights(params, times), count)
        self.far_state_index, self.far_state_before, self.far_state_ratio = \
            _slots(*far_weights(params, times, far_phase_s), count)

        # Our own bits: the echo, plus the reflection when the far end is open or shorted
        echo = tables.echo(bal)
        if fault in REFLECTIONS:
            self.level = params.reflection_level[REFLECTIONS.index(fault)]
            reflection = tables.reflection[fault]
            size = max(echo.size, reflection.size)
            echo = np.pad(echo, (0, size - echo.size)) + np.pad(reflection, (0, size - reflection.size))
        # Held echo tables ride behind the echo's, then the edge tables, on every plan of these
        # params, so that plans stack
        echo_tables = _taylor(echo, step)
        self.held = tables.far_echo is not None
        self.edged = tables.far_echo_edge is not None
        if self.held:
            for row in tables.far_echo + (tables.far_echo_edge or []):
                echo_tables += _taylor(np.pad(row, (0, echo.size - row.size)), step)
        self.echo = _matrix(params, times, count, 0.0, echo_tables)
        far = tables.far if fault == "healthy" else np.zeros_like(tables.far)
        self.far = _matrix(params, times, count, far_phase_s, _taylor(far[0], step) + _taylor(far[1], step))

    def state(self, our_bits):
        if our_bits is None:
            return np.full(self.state_index.size, 0.5)
        padded = np.append(our_bits, 0.5)
        before = padded[self.state_before]
        return before + (padded[self.state_index] - before) * self.state_ratio

    def far_state(self, far_bits):
        padded = np.append(far_bits, 0.5)
        before = padded[self.far_state_before]
        return before + (padded[self.far_state_index] - before) * self.far_state_ratio

    def volts(self, our_bits, far_bits, jitter):
        count = jitter.size
        state = self.state(our_bits)
        if self.fault in ("short_vss", "short_vdd"):
            return _rail(self.params, self.fault, state, self.bal)

        volts = np.full(count, self.mid if our_bits is None else self.mid + self.level)
        powers = np.stack([np.ones(count), jitter, jitter**2 / 2])
        held = np.zeros((2, count))
        if our_bits is not None:
            symbols = np.append(our_bits - 0.5, 0.0)
            index, values = self.echo
            terms = np.einsum("nj,knj->kn", symbols[index], values[:9])
            volts += np.sum(powers * terms[:3], axis=0)
            if self.held:
                held = np.stack([np.sum(powers * terms[3:6], axis=0), np.sum(powers * terms[6:9], axis=0)])
            if self.edged:
                edges = np.append(edge_symbols(our_bits), 0.0)
                terms = np.einsum("nj,knj->kn", edges[index], values[9:])
                held += np.stack([np.sum(powers * terms[:3], axis=0), np.sum(powers * terms[3:], axis=0)])
        if far_bits is not None and self.fault == "healthy":
            symbols = np.append(far_bits - 0.5, 0.0)
            index, values = self.far
            terms = np.einsum("nj,knj->kn", symbols[index], values)
            low = np.sum(powers * terms[:3], axis=0)
            high = np.sum(powers * terms[3:], axis=0)
            volts += (1 - state) * low + state * high
            if self.held:
                far_state = self.far_state(far_bits)
                volts += self.params.held_shift(state, far_state) + (1 - far_state) * held[0] + far_state * held[1]
            else:
                volts += self.params.far_shift(state)
        return volts


def _slots(index, ratio, count):
    """Slots of the bit at each edge and of the bit before it, count where outside the window."""
    def slot(bit):
        return np.where((bit >= 0) & (bit < count), bit, count)
    return slot(index), slot(index - 1), ratio


def _samples(samples, count):
    if samples is None:
        return None
    try:
        first, stop = (int(value) for value in samples)
    except (TypeError, ValueError):
        raise ModelError(f"samples must be a (first, stop) pair, got {samples!r}") from None
    if not 0 <= first < stop <= count:
        raise ModelError(f"samples {first}..{stop} lie outside a window of {count}")
    return first, stop


class LaneModel:
    def __init__(self, params, seed=1, offset_a_mv=0.0, offset_b_mv=0.0, skew_s=0.0, fault="healthy",
                 noise_v=1e-3, jitter_s=1.5e-12):
        if not isinstance(params, LaneParams):
            raise ModelError("params must be LaneParams")
        if fault not in FAULTS:
            raise ModelError(f"fault must be one of {', '.join(FAULTS)}, got {fault!r}")
        self.params = params
        self.fault = fault
        self.offset_v = (check_number("offset_a_mv", offset_a_mv) * 1e-3,
                         check_number("offset_b_mv", offset_b_mv) * 1e-3)
        self.skew_s = check_number("skew_s", skew_s)
        self.noise_v = check_number("noise_v", noise_v)
        self.jitter_s = check_number("jitter_s", jitter_s)
        self.random = np.random.default_rng(seed)
        self._plans = {}

    def plan(self, count, bal, dsk, far_phase_s, samples=None, first_index=0):
        parity = int(first_index) % 2 if self.params.b_lag_s else 0
        key = (count, bal, dsk, far_phase_s, samples, parity)
        plan = self._plans.get(key)
        if plan is None:
            if len(self._plans) >= 256:
                self._plans.clear()
            plan = _Plan(self.params, count, bal, dsk, far_phase_s, self.skew_s, self.fault, samples, parity)
            self._plans[key] = plan
        return plan

    def impedance(self, half, code):
        return self.params.impedance(half, code)

    def zq_compare(self, half, code):
        """1 when the half under test is above the 50 Ohm reference, so the code must go up."""
        return int(self.params.impedance(half, code) > Z_REFERENCE)

    def far_offset(self, dsk, far_phase_s):
        return far_offset(self.params, dsk, far_phase_s, self.skew_s)

    def echo_offset(self, dsk, far_phase_s=0.0):
        fault = self.fault if self.fault in REFLECTIONS else "open"
        return echo_offset(self.params, dsk, far_phase_s, self.skew_s, fault)

    def complete_samples(self, count, dsk, far_phase_s):
        """Samples first..stop-1 of a count-bit window had every bit that reaches them, allowing
        6 sigma of jitter; samples before first lack history and after stop lack later bits."""
        params = self.params
        times = sample_times(params, count, check_code("dsk", dsk), far_phase_s, self.skew_s)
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

    def slicer_input(self, our_bits, far_bits, bal, dsk, far_phase_s, count=None, samples=None, first_index=0):
        """Volts at the slicer input, one a bit, with seeded noise and sampling jitter.
        our_bits None means our driver idles at mid-rail; far_bits None means the far end is quiet.
        samples (first, stop) limits the result to those samples of the window."""
        our_bits = check_bits("our_bits", our_bits)
        far_bits = check_bits("far_bits", far_bits)
        count = self._count(our_bits, far_bits, count)
        return self._volts(our_bits, far_bits, check_code("bal", bal), check_code("dsk", dsk),
                           check_number("far_phase_s", far_phase_s), count, _samples(samples, count), first_index)

    def _volts(self, our_bits, far_bits, bal, dsk, far_phase_s, count, samples, first_index=0):
        size = count if samples is None else samples[1] - samples[0]
        jitter = self.random.normal(0.0, self.jitter_s, size)
        plan = self.plan(count, bal, dsk, far_phase_s, samples, first_index)
        volts = plan.volts(our_bits, far_bits, jitter)
        return volts + self.random.normal(0.0, self.noise_v, size)

    def thresholds(self, codes):
        """Slicer A and B thresholds in V: own offset plus trim."""
        codes = check_codes(codes)
        tables = self.params.tables()
        return (self.offset_v[0] + tables.threshold[codes["ofs_a"]],
                self.offset_v[1] + tables.threshold_b[codes["ofs_b"]])

    def slicer_bits(self, our_bits, far_bits, codes, far_phase_s, count=None, first_index=0, samples=None):
        """Decisions, even samples by slicer A and odd by slicer B, each against its own trim.
        first_index is the number of the window's first sample, which sets the parity; samples
        (first, stop) limits the result to those samples of the window."""
        our_bits = check_bits("our_bits", our_bits)
        far_bits = check_bits("far_bits", far_bits)
        count = self._count(our_bits, far_bits, count)
        samples = _samples(samples, count)
        codes = check_codes(codes)
        volts = self._volts(our_bits, far_bits, codes["bal"], codes["dsk"],
                            check_number("far_phase_s", far_phase_s), count, samples, first_index)
        threshold_a, threshold_b = self.thresholds(codes)
        first = (int(first_index) + (0 if samples is None else samples[0])) % 2
        decided = np.empty(volts.size, dtype=np.uint8)
        decided[first::2] = volts[first::2] > threshold_a
        decided[1 - first::2] = volts[1 - first::2] > threshold_b
        return decided


class LaneBank:
    """The lanes of one die, decided together in one call to keep the logic bench's loop cheap.
    Each lane keeps its own offsets, skew and fault; noise and jitter come from one seeded
    generator for the bank."""

    def __init__(self, params, lanes, seed=1, offsets_a_mv=0.0, offsets_b_mv=0.0, skews_s=0.0, faults="healthy",
                 noise_v=1e-3, jitter_s=1.5e-12):
        if isinstance(lanes, bool) or not isinstance(lanes, (int, np.integer)) or lanes < 1:
            raise ModelError(f"lanes must be a positive integer, got {lanes!r}")

        def spread(name, value):
            if isinstance(value, str) or np.ndim(value) == 0:
                return [value] * lanes
            if len(value) != lanes:
                raise ModelError(f"{name} has {len(value)} entries for {lanes} lanes")
            return list(value)

        self.lanes = int(lanes)
        self.models = [LaneModel(params, seed=0, offset_a_mv=a, offset_b_mv=b, skew_s=skew, fault=fault,
                                 noise_v=noise_v, jitter_s=jitter_s)
                       for a, b, skew, fault in zip(spread("offsets_a_mv", offsets_a_mv),
                                                    spread("offsets_b_mv", offsets_b_mv),
                                                    spread("skews_s", skews_s), spread("faults", faults))]
        self.params = params
        self.noise_v = check_number("noise_v", noise_v)
        self.jitter_s = check_number("jitter_s", jitter_s)
        self.random = np.random.default_rng(seed)
        self._stacks = {}
        self._known_codes = set()

    def _codes(self, codes):
        if not isinstance(codes, (list, tuple)) or len(codes) != self.lanes:
            raise ModelError(f"codes must be a list of {self.lanes} dicts")
        keys = []
        for entry in codes:
            try:
                key = (entry["bal"], entry["ofs_a"], entry["ofs_b"], entry["dsk"])
            except (TypeError, KeyError):
                raise ModelError(f"codes entry {entry!r} lacks bal, ofs_a, ofs_b or dsk") from None
            if key not in self._known_codes:
                check_codes(entry)
                self._known_codes.add(key)
            keys.append(key)
        return keys

    def _bits(self, name, bits, count):
        if bits is None:
            return None
        array = np.asarray(bits)
        if array.ndim != 2 or array.shape[0] != self.lanes or array.shape[1] < 1:
            raise ModelError(f"{name} must have shape ({self.lanes}, N), got {array.shape}")
        if count is not None and array.shape[1] != count:
            raise ModelError(f"{name} has {array.shape[1]} bits a lane, expected {count}")
        if array.dtype != np.uint8 or array.max() > 1:
            if not np.all((array == 0) | (array == 1)):
                raise ModelError(f"{name} must hold only 0 and 1")
            array = array.astype(np.uint8)
        return array

    def _mask(self, name, mask):
        if mask is None:
            return np.zeros(self.lanes, dtype=bool)
        array = np.asarray(mask, dtype=bool)
        if array.shape != (self.lanes,):
            raise ModelError(f"{name} must hold one flag a lane")
        return array

    def _stack(self, plans, count):
        key = tuple(id(plan) for plan in plans)
        stack = self._stacks.get(key)
        if stack is None:
            if len(self._stacks) >= 16:
                self._stacks.clear()
            lanes = np.arange(self.lanes)[:, None, None] * (count + 1)
            rail = np.array([plan.fault in ("short_vss", "short_vdd") for plan in plans])
            pad = np.array([0.0 if plan.fault == "short_vss" else 2 * self.params.swing_v for plan in plans])
            stack = {
                "plans": plans,  # keeps the ids above alive
                "mid": np.array([plan.mid for plan in plans])[:, None],
                "level": np.array([plan.level for plan in plans])[:, None],
                "state": np.stack([plan.state_index for plan in plans]) + lanes[:, :, 0],
                "state_before": np.stack([plan.state_before for plan in plans]) + lanes[:, :, 0],
                "state_ratio": np.stack([plan.state_ratio for plan in plans]),
                "far_state": np.stack([plan.far_state_index for plan in plans]) + lanes[:, :, 0],
                "far_state_before": np.stack([plan.far_state_before for plan in plans]) + lanes[:, :, 0],
                "far_state_ratio": np.stack([plan.far_state_ratio for plan in plans]),
                "held": plans[0].held,
                "edged": plans[0].edged,
                "echo_index": np.stack([plan.echo[0] for plan in plans]) + lanes,
                "echo": np.stack([plan.echo[1] for plan in plans], axis=1),
                "far_index": np.stack([plan.far[0] for plan in plans]) + lanes,
                "far": np.stack([plan.far[1] for plan in plans], axis=1),
                "healthy": np.array([plan.fault == "healthy" for plan in plans]),
                "rail": rail[:, None],
                "railed": rail.any(),
                "pad": pad[:, None],
            }
            self._stacks[key] = stack
        return stack

    def slicer_bits(self, our_bits, far_bits, codes, far_phases_s, our_idle=None, far_quiet=None, first_index=0,
                    count=None, samples=None):
        """Decisions (lanes, N) for bits (lanes, N) of each end; codes is one dict a lane and
        far_phases_s one phase or one a lane. our_idle and far_quiet flag lanes whose driver rests
        at mid-rail or whose far end is quiet; None for a whole array means every lane. samples
        (first, stop) limits the result to those samples of the window."""
        our = self._bits("our_bits", our_bits, count)
        far = self._bits("far_bits", far_bits, count)
        sizes = {array.shape[1] for array in (our, far) if array is not None}
        if count is not None:
            sizes.add(int(count))
        if len(sizes) != 1:
            raise ModelError("give bits or count, of one length for both ends")
        count = sizes.pop()
        samples = _samples(samples, count)
        first, stop = (0, count) if samples is None else samples
        keys = self._codes(codes)
        phases = np.broadcast_to(np.asarray(far_phases_s, dtype=float), (self.lanes,))
        if not np.all(np.isfinite(phases)):
            raise ModelError("far phases must be finite")
        idle = self._mask("our_idle", our_idle) | (our is None)
        quiet = self._mask("far_quiet", far_quiet) | (far is None)

        plans = [model.plan(count, key[0], key[3], float(phase), samples, first_index)
                 for model, key, phase in zip(self.models, keys, phases)]
        stack = self._stack(plans, count)
        lanes, size = self.lanes, stop - first
        jitter = self.random.normal(0.0, self.jitter_s, (lanes, size))
        powers = np.stack([np.ones_like(jitter), jitter, jitter**2 / 2])

        # Our own bits: echo and reflection, and the pad state for the far gain
        symbols = np.zeros((lanes, count + 1))
        edges = np.zeros((lanes, count + 1))
        state = np.full((lanes, count + 1), 0.5)
        if our is not None:
            symbols[:, :count] = np.where(idle[:, None], 0.0, our - 0.5)
            state[:, :count] = np.where(idle[:, None], 0.5, our)
            if stack["edged"]:
                before = np.hstack([np.full((lanes, 1), 0.5), state[:, :count - 1]])
                edges[:, :count] = np.abs(state[:, :count] - before)
        state = state.ravel()
        before = state[stack["state_before"]]
        state = before + (state[stack["state"]] - before) * stack["state_ratio"]
        gathered = symbols.ravel()[stack["echo_index"]]
        terms = np.einsum("lnj,klnj->kln", gathered, stack["echo"][:9])
        if stack["edged"]:
            gathered = edges.ravel()[stack["echo_index"]]
            terms[3:9] += np.einsum("lnj,klnj->kln", gathered, stack["echo"][9:])
        volts = stack["mid"] + np.where(idle[:, None], 0.0, stack["level"]) + np.sum(powers * terms[:3], axis=0)

        # Far-end bits
        if far is not None and not np.all(quiet):
            symbols = np.zeros((lanes, count + 1))
            symbols[:, :count] = np.where(quiet[:, None], 0.0, far - 0.5)
            gathered = symbols.ravel()[stack["far_index"]]
            far_terms = np.einsum("lnj,klnj->kln", gathered, stack["far"])
            low = np.sum(powers * far_terms[:3], axis=0)
            high = np.sum(powers * far_terms[3:], axis=0)
            sending = (stack["healthy"] & ~quiet)[:, None]
            if stack["held"]:
                far_state = np.full((lanes, count + 1), 0.5)
                far_state[:, :count] = np.where(quiet[:, None], 0.5, far)
                far_state = far_state.ravel()
                before = far_state[stack["far_state_before"]]
                far_state = before + (far_state[stack["far_state"]] - before) * stack["far_state_ratio"]
                held = [np.sum(powers * terms[3:6], axis=0), np.sum(powers * terms[6:9], axis=0)]
                shift = self.params.held_shift(state, far_state) + (1 - far_state) * held[0] + far_state * held[1]
            else:
                shift = self.params.far_shift(state)
            volts += np.where(sending, shift, 0.0) + (1 - state) * low + state * high

        # Rail shorts
        if stack["railed"]:
            swing = self.params.swing_v
            railed = self.params.tables().gain * (stack["pad"] - swing - swing * (state - 0.5)) + stack["mid"]
            volts = np.where(stack["rail"], railed, volts)
        volts += self.random.normal(0.0, self.noise_v, (lanes, size))

        # Decisions against each lane's own thresholds
        tables = self.params.tables()
        threshold = np.empty((lanes, 2))
        for lane, (model, key) in enumerate(zip(self.models, keys)):
            threshold[lane, 0] = model.offset_v[0] + tables.threshold[key[1]]
            threshold[lane, 1] = model.offset_v[1] + tables.threshold_b[key[2]]
        parity = (np.arange(first, stop) + int(first_index)) % 2
        return (volts > threshold[:, parity]).astype(np.uint8)
