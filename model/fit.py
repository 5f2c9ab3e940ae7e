from dataclasses import dataclass

import numpy as np

from model.lane import REFLECTIONS, STEP, UI, LaneParams, ModelError, check_code, check_number, hybrid_output, lookup
from model.prbs import prbs7

MAX_RESIDUAL = 0.1  # of the wave's own standard deviation
MAX_TAIL = 0.05  # of the pulse peak, over the last UI of the taps
# The held echo is fitted as its change from the quiet echo, which lasts about three UI. Its rising
# and falling edges differ where the preamp compresses near a rail, which no pulse can hold, so
# the fit adds an edge response common to both edges over HELD_EDGE_TAPS, the most that the held
# runs' 12 bits can separate beside four pulse taps. It is still allowed more misfit against its
# own smaller spread; the misfits are listed in the notes.
HELD_TAPS = 4
HELD_EDGE_TAPS = 2
HELD_RESIDUAL = 0.4
HELD_FLOOR_V = 2e-3  # a change this small is judged against this misfit instead, the quiet echo's own


@dataclass(frozen=True)
class PulseFit:
    time_s: np.ndarray  # from the launch of the bit
    pulse_v: np.ndarray  # 0-to-1 bit response
    level_v: float  # wave with every bit at 0
    residual_v: float  # rms misfit over the samples used
    spread_v: float  # rms of the samples about their mean
    samples: int
    edge_v: np.ndarray = None  # response to an edge of either sense, beyond the pulse's

    def mid_level(self, ui):
        """Wave with the transmitter at mid-rail: the all-zero level plus half the DC sum."""
        per_ui = int(round(ui / (self.time_s[1] - self.time_s[0])))
        return self.level_v + 0.5 * self.pulse_v.sum() / per_ui


def _vector(name, data, least=2):
    if data is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name} is not numeric: {exc}") from None
    if array.ndim != 1 or array.size < least:
        raise ModelError(f"{name} must be 1-D with {least} or more points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return array


def pulse_from_prbs(time, wave, bits, ui, launch, taps, step=STEP, max_residual=MAX_RESIDUAL, max_tail_v=None,
                    edge_taps=0):
    """Least-squares pulse response of a linear channel driven by known bits.

    Bit k leaves at launch + k T. For every phase f on a grid of `step` inside the UI,
        wave(launch + m T + f) = c + sum_{j < taps} b_{m-j} p(j T + f)
                                   + sum_{j < edge_taps} |b_{m-j} - b_{m-j-1}| g(j T + f)
    over every m whose bits are all known, and one solve gives c, p and g for all phases at once.
    g is what a rising and a falling edge share beyond the pulse: with s the step response that
    the pulse p makes, a rising edge gives s + g and a falling one -s + g. The pulse must have
    settled in its last tap, to MAX_TAIL of its peak or to max_tail_v.
    """
    time = _vector("time", time)
    wave = _vector("wave", wave)
    if wave.size != time.size:
        raise ModelError(f"wave has {wave.size} points against {time.size} times")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not rise strictly")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a 1-D array of 0 and 1")
    for name, value in (("ui", ui), ("launch", launch), ("step", step)):
        if isinstance(value, bool) or not np.isfinite(float(value)):
            raise ModelError(f"{name} must be a finite number")
    ui, launch, step = float(ui), float(launch), float(step)
    if ui <= 0 or step <= 0:
        raise ModelError("ui and step must be positive")
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-6 * ui or per_ui < 8:
        raise ModelError(f"step {step:.3e} s must divide the UI into 8 or more equal parts")
    if isinstance(taps, bool) or not isinstance(taps, (int, np.integer)) or taps < 1:
        raise ModelError(f"taps must be a positive integer, got {taps!r}")
    if isinstance(edge_taps, bool) or not isinstance(edge_taps, (int, np.integer)) or edge_taps < 0:
        raise ModelError(f"edge_taps must be a whole number, got {edge_taps!r}")

    # Rows whose samples lie inside the wave and whose bits are all given
    phases = np.arange(per_ui) * step
    first = max(taps - 1, edge_taps, int(np.ceil((time[0] - launch) / ui)))
    last = min(bits.size - 1, int(np.floor((time[-1] - launch - phases[-1]) / ui)))
    rows = np.arange(first, last + 1)
    if rows.size < 2 * (taps + 1):
        raise ModelError(f"{rows.size} usable bits for {taps} taps; the wave or the bit list is too short")

    # PRBS7 repeats every 127 bits, so more taps than that can't be told apart.
    history = rows[:, None] - np.arange(taps)[None, :]
    columns = [np.ones((rows.size, 1)), bits[history].astype(float)]
    if edge_taps:
        recent = rows[:, None] - np.arange(edge_taps)[None, :]
        columns.append(np.abs(bits[recent].astype(float) - bits[recent - 1].astype(float)))
    design = np.hstack(columns)
    samples = np.interp(launch + rows[:, None] * ui + phases[None, :], time, wave)
    solution, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < design.shape[1]:
        raise ModelError(f"bit pattern can't separate {taps} taps and {edge_taps} edge taps (rank {rank}); "
                         "use fewer taps")

    misfit = samples - design @ solution
    residual = float(np.sqrt(np.mean(misfit**2)))
    spread = float(np.std(samples))
    if spread == 0 or residual > max_residual * spread:
        raise ModelError(f"bits explain the wave poorly: residual {residual * 1e3:.3g} mV rms against "
                         f"{spread * 1e3:.3g} mV of signal; wrong bits, lag or launch time")

    pulse = solution[1:taps + 1].reshape(-1)  # row j holds phases of tap j, so this runs in time order
    edge = solution[taps + 1:].reshape(-1) if edge_taps else None
    peak = np.max(np.abs(pulse))
    tail = np.max(np.abs(pulse[-per_ui:]))
    limit = MAX_TAIL * peak if max_tail_v is None else float(max_tail_v)
    if tail > limit:
        raise ModelError(f"pulse still at {tail * 1e3:.3g} mV ({tail / peak:.0%} of its peak) in the last of "
                         f"{taps} taps, above {limit * 1e3:.3g} mV; more taps or an earlier launch time")
    return PulseFit(np.arange(pulse.size) * step, pulse, float(np.mean(solution[0])), residual, spread,
                    int(rows.size), edge)


def _superposed(time, bits, launch, pulse, step, ui):
    """sum_k (b_k - 1/2) pulse(t - launch - k T) on a time grid, bits outside the list at mid-rail."""
    bits = np.asarray(bits, dtype=float)
    volts = np.zeros(time.size)
    for index, bit in enumerate(bits):
        volts += (bit - 0.5) * lookup(pulse, step, time - launch - index * ui)
    return volts


# PARAMS FROM CHARACTERISATION

SECTIONS = {
    "zq": ("codes", "up_ohm", "dn_ohm"),
    "echo": ("time", "waves", "bits", "launch"),
    "echo_held": ("time", "waves", "bits", "launch"),
    "far": ("time", "waves", "bits", "launch"),
    "deskew": ("codes", "delay_s"),
    "slicer": ("codes", "threshold_v"),
    "reflection": ("time", "waves", "bits", "launch"),
}
REQUIRED = ("corner", "swing_v", "zq", "echo", "far", "deskew", "slicer")


def _table(name, codes, values):
    codes = _vector(f"{name} codes", codes)
    values = _vector(f"{name} values", values)
    if codes.size != values.size:
        raise ModelError(f"{name} has {codes.size} codes and {values.size} values")
    order = np.argsort(codes)
    return codes[order], values[order]


def clock_lag(deskew):
    """Slicer B's clock edge after slicer A's at each deskew code (s), from deskew["a_s"] and
    deskew["b_s"]. B is timed from the far clock's falling edge, so a clock with an even duty
    cycle gives 0; the model takes the mean as b_lag_s."""
    edge_a = _vector("deskew a_s", deskew.get("a_s"), least=1)
    edge_b = _vector("deskew b_s", deskew.get("b_s"), least=1)
    if edge_a.size != edge_b.size:
        raise ModelError(f"deskew has {edge_a.size} a_s and {edge_b.size} b_s")
    return edge_b - edge_a


def _fit(section, name, state, taps, step, ui, max_residual, misfits, max_tail_v=None, edge_taps=0):
    try:
        fit = pulse_from_prbs(section["time"], section["waves"][state], section["bits"], ui,
                              section["launch"], taps, step, max_residual, max_tail_v, edge_taps)
    except ModelError as exc:
        raise ModelError(f"{name} wave {state}: {exc}") from None
    misfits.append(f"{name} {state} {100 * fit.residual_v / fit.spread_v:.1f}%")
    return fit


def _late(name, pulse, step, limit):
    peak = np.argmax(np.abs(pulse)) * step
    if peak > limit:
        raise ModelError(f"{name} peaks {peak * 1e12:.1f} ps after launch, later than {limit * 1e12:.1f} ps; "
                         "the bits or launch are late")


def slicer_tables(slicer):
    """ofs codes with slicer A's and B's thresholds (V at the slicer input) from char["slicer"].
    B's table is None where the section has only the shared curve."""
    codes, threshold = _table("slicer", slicer["codes"], slicer["threshold_v"])
    threshold_b = None
    if "a_v" in slicer or "b_v" in slicer:
        _, threshold = _table("slicer a", slicer["codes"], slicer.get("a_v"))
        _, threshold_b = _table("slicer b", slicer["codes"], slicer.get("b_v"))
    for table in (threshold, threshold_b):
        if table is not None and (codes.size < 2 or np.polyfit(codes, table, 1)[0] <= 0):
            raise ModelError("slicer threshold falls with ofs code; its sign bit is swapped")
    return codes, threshold, threshold_b


def params_from_characterisation(char, taps=16, step=STEP, peak_limit_s=2 * UI, fallback=None, max_residual=0.3):
    """Params from the block runs at one corner (SI units throughout).

    echo_held (optional): our bits with the far end held at 0 and at 1, at the bal the runs were
    taken at (key "bal", 0 if absent). Each fitted pulse and mid level less the quiet echo's at that
    bal gives far_echo and far_echo_level, with far_echo_edge, what our rising and falling edges
    share beyond the pulse; char["far_delay_s"], the far launch to our pad, times the far bit that
    picks them. pad_edge_s and far_edge_s (optional) are the spans over which our pad and the far
    bit at our pad change state.

    echo: e(t; bal) = e0(t) + bal de(t), a least-squares line through the pulses fitted at each
    characterised bal code, and likewise the mid-rail level. far: one pulse p_s for each of our
    own held bit states s, and the far level
        L_s = far wave's mid level - (mid(bal) + (s - 1/2) sum e(bal) / per_ui)
    which is the far wave's level beyond the echo's with our bit held at s, at the bal the far
    runs were taken at (key "bal", 0 if absent). reflection (optional): the open and
    mid-rail-shorted returns of our own bits less the echo at the bal they were taken at (key
    "bal", 0 if absent). Impedance, deskew delay and slicer threshold are interpolated. The
    deskew delay runs from the far end's forwarded clock edge, which leaves
    deskew["clock_offset_s"] (0 if absent) after its bit, and slicer B's edge comes
    deskew["b_lag_s"] (0 if absent) after its nominal instant.

    A bit list one or more UI late still fits, with the pulse moved later by as much, so the
    peaks of the far pulse and of the balance step de must come within peak_limit_s of the
    launch (the bit's start at the driver input), and the reflections within that plus the
    round trip. Sections missing from char are taken from fallback when it is given.

    Every wave must be explained by its bits to max_residual of its own spread. A wave against
    bits one UI early leaves about half of it, and the preamp's gain against data state (5% by
    its budget) far less; the misfits are listed in the notes.
    """
    if not isinstance(char, dict):
        raise ModelError(f"characterisation must be a dict, got {type(char).__name__}")
    if fallback is None:
        missing = [key for key in REQUIRED if key not in char]
        if missing:
            raise ModelError(f"characterisation lacks {', '.join(missing)}")
    elif not isinstance(fallback, LaneParams):
        raise ModelError("fallback must be LaneParams")
    for key, fields in SECTIONS.items():
        if key not in char:
            continue
        if not isinstance(char[key], dict):
            raise ModelError(f"characterisation {key} must be a dict")
        absent = [name for name in fields if name not in char[key]]
        if absent:
            raise ModelError(f"characterisation {key} lacks {', '.join(absent)}")
    unknown = set(char) - set(SECTIONS) - set(REQUIRED) - {"pad_delay_s", "trace_delay_s", "far_delay_s", "launch",
                                                           "pad_edge_s", "far_edge_s"}
    if unknown:
        raise ModelError(f"characterisation has unknown keys {sorted(unknown)}")

    ui = UI if fallback is None else fallback.ui_s
    per_ui = int(round(ui / step))
    fields = {} if fallback is None else {
        name: getattr(fallback, name) for name in fallback.__dataclass_fields__ if not name.startswith("_")}
    fields.update(ui_s=ui, step_s=step, source="characterised", notes=[])
    taken = []
    misfits = []

    if "corner" in char:
        fields["corner"] = str(char["corner"])
    if "swing_v" in char:
        fields["swing_v"] = char["swing_v"]
    for key in ("pad_delay_s", "trace_delay_s", "pad_edge_s", "far_edge_s"):
        if key in char:
            fields[key] = char[key]
        elif fallback is None:
            fields[key] = LaneParams.__dataclass_fields__[key].default
            fields["notes"].append(f"{key} typed in")

    # Far end at each of our own bit states
    if "far" in char:
        far = char["far"]
        if not isinstance(far["waves"], dict) or sorted(far["waves"]) != [0, 1]:
            raise ModelError("far needs waves for our own bit held at 0 and at 1")
        far_fits = [_fit(far, "far", state, taps, step, ui, max_residual, misfits) for state in (0, 1)]
        far_pulse = np.vstack([item.pulse_v for item in far_fits])
        for state in (0, 1):
            if far_pulse[state][np.argmax(np.abs(far_pulse[state]))] <= 0:
                raise ModelError(f"far pulse with our bit at {state} has a negative main cursor; "
                                 "the preamp inputs are swapped")
            _late("far pulse", far_pulse[state], step, peak_limit_s)
        fields["far_pulse"] = far_pulse
    else:
        taken.append("far")

    # The echo and reflections can be small beside their own tails, so their tails are judged
    # against the far pulse.
    tail_v = MAX_TAIL * np.max(np.abs(fields["far_pulse"]))

    # Echo against bal
    if "echo" in char:
        echo = char["echo"]
        if not isinstance(echo["waves"], dict) or len(echo["waves"]) < 2:
            raise ModelError("echo needs waves at two or more bal codes")
        bals = sorted(echo["waves"])
        for bal in bals:
            check_code("bal", bal)
        fits = [_fit(echo, "echo", bal, taps, step, ui, max_residual, misfits, tail_v) for bal in bals]
        slope, base = np.polyfit(np.array(bals, dtype=float), np.vstack([item.pulse_v for item in fits]), 1)
        level_slope, level_base = np.polyfit(np.array(bals, dtype=float), [item.mid_level(ui) for item in fits], 1)
        if slope.sum() / per_ui >= 0:
            raise ModelError("residual echo rises with bal; more replica strength must reduce it, "
                             "so the replica or preamp polarity is swapped")
        _late("echo balance step", slope, step, peak_limit_s)
        fields.update(echo_base=base, echo_slope=slope, echo_level=(level_base, level_slope))
        fields["notes"].append(f"echo fitted at bal {bals}, {taps} taps")
    else:
        taken.append("echo")

    # Far end's level beyond the echo's, at the bal the far runs were taken at
    if "far" in char:
        bal = check_code("bal", char["far"].get("bal", 0))
        echo_sum = (fields["echo_base"] + bal * fields["echo_slope"]).sum() / per_ui
        echo_mid = fields["echo_level"][0] + bal * fields["echo_level"][1]
        fields["far_level"] = tuple(far_fits[state].mid_level(ui) - echo_mid - (state - 0.5) * echo_sum
                                    for state in (0, 1))
        fields["notes"].append(f"far end sending shifts the level {fields['far_level'][0] * 1e3:.1f} mV "
                               f"with our pad at 0 and {fields['far_level'][1] * 1e3:.1f} mV at 1")

    # Echo with the far end held at each level, fitted as its change from the quiet echo
    if "echo_held" in char:
        if "far_delay_s" not in char:
            raise ModelError("echo_held needs far_delay_s, the far launch to our pad")
        held = char["echo_held"]
        if not isinstance(held["waves"], dict) or sorted(held["waves"]) != [0, 1]:
            raise ModelError("echo_held needs waves for the far end held at 0 and at 1")
        bal = check_code("bal", held.get("bal", 0))
        echo = fields["echo_base"] + bal * fields["echo_slope"]
        echo_mid = fields["echo_level"][0] + bal * fields["echo_level"][1]
        quiet = echo_mid + _superposed(_vector("echo_held time", held["time"]), held["bits"], held["launch"], echo,
                                       step, ui)
        changes = {state: _vector(f"echo_held wave {state}", held["waves"][state]) - quiet for state in (0, 1)}
        section = {**held, "waves": changes}
        held_fits = [_fit(section, "echo held", state, HELD_TAPS, step, ui,
                          max(HELD_RESIDUAL, HELD_FLOOR_V / max(np.std(changes[state]), 1e-12)), misfits, tail_v,
                          HELD_EDGE_TAPS)
                     for state in (0, 1)]
        levels = [item.mid_level(ui) for item in held_fits]
        far_sum = np.mean(fields["far_pulse"].sum(axis=1)) / per_ui
        step_up = levels[1] - levels[0]
        if not 0.5 * far_sum < step_up < 2 * far_sum:
            raise ModelError(f"the far end held at 1 lifts the echo's level {step_up * 1e3:.1f} mV above its level "
                             f"held at 0, against {far_sum * 1e3:.1f} mV of far pulse; the held levels are swapped "
                             "or scaled")
        fields["far_echo"] = np.vstack([np.pad(item.pulse_v, (0, max(0, echo.size - item.pulse_v.size)))[:echo.size]
                                        for item in held_fits])
        fields["far_echo_edge"] = np.vstack([np.pad(item.edge_v, (0, max(0, echo.size - item.edge_v.size)))[:echo.size]
                                             for item in held_fits])
        fields["far_echo_level"] = tuple(levels)
        fields["far_delay_s"] = check_number("far_delay_s", char["far_delay_s"])
        fields["notes"].append(f"echo held by the far bit: mid level {levels[0] * 1e3:.1f} and {levels[1] * 1e3:.1f} mV "
                               f"beyond the quiet echo's, pulse change up to "
                               f"{np.abs(fields['far_echo']).max() * 1e3:.1f} mV over {HELD_TAPS} taps, "
                               f"edge response up to {np.abs(fields['far_echo_edge']).max() * 1e3:.1f} mV over "
                               f"{HELD_EDGE_TAPS} taps")
    elif fallback is None:
        fields["far_echo"] = None
        fields["far_echo_edge"] = None
        fields["far_echo_level"] = (0.0, 0.0)

    # Tables against code
    if "zq" in char:
        fields["zq_codes"], fields["zq_up_ohm"] = _table("zq up", char["zq"]["codes"], char["zq"]["up_ohm"])
        _, fields["zq_dn_ohm"] = _table("zq dn", char["zq"]["codes"], char["zq"]["dn_ohm"])
    else:
        taken.append("zq")
    if "deskew" in char:
        deskew = char["deskew"]
        fields["dsk_codes"], fields["dsk_delay_s"] = _table("deskew", deskew["codes"], deskew["delay_s"])
        fields["clock_reference"] = "far"
        fields["clock_offset_s"] = check_number("deskew clock_offset_s", deskew.get("clock_offset_s", 0.0))
        fields["b_lag_s"] = check_number("deskew b_lag_s", deskew.get("b_lag_s", 0.0))

        # Each slicer's own edge, when both were timed
        if "a_s" in deskew or "b_s" in deskew:
            if "b_lag_s" in deskew:
                raise ModelError("deskew gives b_lag_s and a_s, b_s; give one or the other")
            _, edge_a = _table("deskew a", deskew["codes"], deskew.get("a_s"))
            _, lag = _table("deskew b lag", deskew["codes"], clock_lag(deskew))
            fields["dsk_delay_s"] = edge_a
            fields["b_lag_s"] = float(np.mean(lag))
            fields["notes"].append(f"slicer B {np.mean(lag) * 1e12:.2f} ps after its nominal instant "
                                   f"({np.ptp(lag) * 1e12:.2f} ps spread over codes)")
    else:
        taken.append("deskew")
    if "slicer" in char:
        fields["ofs_codes"], fields["ofs_threshold_v"], fields["ofs_threshold_b_v"] = \
            slicer_tables(char["slicer"])
    else:
        taken.append("slicer")

    # Reflections, less the echo at the bal they were taken at
    if "reflection" in char:
        reflection = char["reflection"]
        if not isinstance(reflection["waves"], dict) or sorted(reflection["waves"]) != sorted(REFLECTIONS):
            raise ModelError("reflection needs waves for open and short_mid")
        bal = check_code("bal", reflection.get("bal", 0))
        echo = fields["echo_base"] + bal * fields["echo_slope"]
        echo_mid = fields["echo_level"][0] + bal * fields["echo_level"][1]
        rows, levels = [], []
        for fault, sign in zip(REFLECTIONS, (1, -1)):
            fit = _fit(reflection, "reflection", fault, taps, step, ui, max_residual, misfits, tail_v)
            size = max(fit.pulse_v.size, echo.size)
            pulse = np.pad(fit.pulse_v, (0, size - fit.pulse_v.size)) - np.pad(echo, (0, size - echo.size))
            if sign * pulse[np.argmax(np.abs(pulse))] <= 0:
                raise ModelError(f"{fault} reflection has the wrong sign; an open line must return our "
                                 "bits as they were sent and a short their complement")
            _late(f"{fault} reflection", pulse, step, peak_limit_s + 2 * fields["trace_delay_s"])
            rows.append(pulse)
            levels.append(fit.mid_level(ui) - echo_mid)
        size = max(row.size for row in rows)
        fields["reflection_pulse"] = np.vstack([np.pad(row, (0, size - row.size)) for row in rows])
        fields["reflection_level"] = tuple(levels)
    elif fallback is None:
        fields["reflection_pulse"] = None
        fields["reflection_level"] = (0.0, 0.0)
    else:
        taken.append("reflection")

    if misfits:
        fields["notes"].append(f"fit residual in % of each wave's spread: {', '.join(misfits)}")
    if taken:
        fields["notes"].append(f"{', '.join(taken)} from {fallback.source} {fallback.corner} figures")
    return LaneParams(**fields)


# CHARACTERISATION FROM A MODEL

def characterisation_from_params(params, bals=(-8, 2, 12), count=300, far_launch=0.4e-9, seed=1):
    """The train bench's characterisation dict, made from a model's own equations on an uneven
    time grid like a simulator's. It gives known answers for params_from_characterisation. The deskew
    delays are the model's own, so with the far end at phase 0 both sample at the same instants."""
    ui = params.ui_s
    random = np.random.default_rng(seed)
    time = np.cumsum(random.uniform(0.2e-12, 1.0e-12, int(count * ui / 0.5e-12) + 4000))
    time = time[time < count * ui + far_launch]
    ours = prbs7(count, side="a")
    theirs = prbs7(count, side="b")
    held = {state: np.full(count + 40, state, dtype=np.uint8) for state in (0, 1)}

    echo = {bal: hybrid_output(params, time, ours, None, bal, far_launch) for bal in bals}
    reflection = {fault: hybrid_output(params, time, ours, None, 0, far_launch, fault) for fault in REFLECTIONS}
    # Our bit held from well before the record, so the pad state never changes
    far_bal = 2
    far = {state: hybrid_output(params, time + 20 * ui, held[state], theirs, far_bal, far_launch + 20 * ui)
           for state in (0, 1)}
    # and the far end held from well before the record to well after it
    echo_held = {state: hybrid_output(params, time, ours, held[state], far_bal, far_launch - 20 * ui)
                 for state in (0, 1)}
    zq = np.arange(0, 64, 4)
    dsk = np.arange(0, 64, 7)
    ofs = np.arange(-63, 64, 9)
    return {
        "corner": params.corner,
        "zq": {"codes": zq.tolist(), "up_ohm": [params.impedance("up", code) for code in zq],
               "dn_ohm": [params.impedance("dn", code) for code in zq]},
        "echo": {"time": time, "waves": echo, "bits": ours, "launch": 0.0},
        "far": {"time": time, "waves": far, "bits": theirs, "launch": far_launch, "bal": far_bal},
        "echo_held": {"time": time, "waves": echo_held, "bits": ours, "launch": 0.0, "bal": far_bal},
        "far_delay_s": params.far_delay_s,
        "reflection": {"time": time, "waves": reflection, "bits": ours, "launch": 0.0, "bal": 0},
        "deskew": {"codes": dsk.tolist(), "delay_s": [params.delay(code) for code in dsk], "clock_offset_s": 0.0},
        "slicer": {"codes": ofs.tolist(), "threshold_v": [params.threshold(code) for code in ofs]},
        "swing_v": params.swing_v,
        "pad_delay_s": params.pad_delay_s,
        "trace_delay_s": params.trace_delay_s,
    }
