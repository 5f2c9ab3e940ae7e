from dataclasses import dataclass

import numpy as np

from model.lane import STEP, ModelError

MAX_RESIDUAL = 0.1  # of the wave's own standard deviation
MAX_TAIL = 0.05  # of the pulse peak, over the last UI of the taps


@dataclass(frozen=True)
class PulseFit:
    time_s: np.ndarray  # from the launch of the bit
    pulse_v: np.ndarray  # 0-to-1 bit response
    level_v: float  # wave with every bit at 0
    residual_v: float  # rms misfit over the samples used
    samples: int

    def mid_level(self, ui):
        """Wave with the transmitter at mid-rail: the all-zero level plus half the DC sum."""
        per_ui = int(round(ui / (self.time_s[1] - self.time_s[0])))
        return self.level_v + 0.5 * self.pulse_v.sum() / per_ui


def _vector(name, data):
    if data is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name} is not numeric: {exc}") from None
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{name} must be 1-D with two or more points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return array


def pulse_from_prbs(time, wave, bits, ui, launch, taps, step=STEP, max_residual=MAX_RESIDUAL):
    """Least-squares pulse response of a linear channel driven by known bits.

    Bit k leaves at launch + k T. For every phase f on a grid of `step` inside the UI,
        wave(launch + m T + f) = c + sum_{j < taps} b_{m-j} p(j T + f)
    over every m whose bits are all known, and one solve gives c and p for all phases at once.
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

    # Rows whose samples lie inside the wave and whose bits are all given
    phases = np.arange(per_ui) * step
    first = max(taps - 1, int(np.ceil((time[0] - launch) / ui)))
    last = min(bits.size - 1, int(np.floor((time[-1] - launch - phases[-1]) / ui)))
    rows = np.arange(first, last + 1)
    if rows.size < 2 * (taps + 1):
        raise ModelError(f"{rows.size} usable bits for {taps} taps; the wave or the bit list is too short")

    # PRBS7 repeats every 127 bits, so more taps than that can't be told apart.
    history = rows[:, None] - np.arange(taps)[None, :]
    design = np.hstack([np.ones((rows.size, 1)), bits[history].astype(float)])
    samples = np.interp(launch + rows[:, None] * ui + phases[None, :], time, wave)
    solution, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < design.shape[1]:
        raise ModelError(f"bit pattern can't separate {taps} taps (rank {rank}); use fewer taps")

    misfit = samples - design @ solution
    residual = float(np.sqrt(np.mean(misfit**2)))
    spread = float(np.std(samples))
    if spread == 0 or residual > max_residual * spread:
        raise ModelError(f"bits explain the wave poorly: residual {residual * 1e3:.3g} mV rms against "
                         f"{spread * 1e3:.3g} mV of signal; wrong bits, lag or launch time")

    pulse = solution[1:].reshape(-1)  # row j holds phases of tap j, so this runs in time order
    peak = np.max(np.abs(pulse))
    tail = np.max(np.abs(pulse[-per_ui:]))
    if tail > MAX_TAIL * peak:
        raise ModelError(f"pulse still at {tail / peak:.0%} of its peak in the last of {taps} taps; "
                         "more taps or an earlier launch time")
    return PulseFit(np.arange(pulse.size) * step, pulse, float(np.mean(solution[0])), residual, int(rows.size))


# CHARACTERISATION FROM A MODEL

def characterisation_from_params(params, bals=(-8, 2, 12), count=300, far_launch=0.4e-9, seed=1):
    """The train bench's characterisation dict, made from a model's own equations on an uneven
    time grid like a simulator's. It gives known answers for from_characterisation."""
    from benches.prbs import prbs7
    from model.lane import hybrid_output

    ui = params.ui_s
    random = np.random.default_rng(seed)
    time = np.cumsum(random.uniform(0.2e-12, 1.0e-12, int(count * ui / 0.5e-12) + 4000))
    time = time[time < count * ui + far_launch]
    ours = prbs7(count, side="a")
    theirs = prbs7(count, side="b")
    held = {state: np.full(count + 40, state, dtype=np.uint8) for state in (0, 1)}

    echo = {bal: hybrid_output(params, time, ours, None, bal, far_launch) for bal in bals}
    # Our bit held from well before the record, so the pad state never changes
    far = {state: hybrid_output(params, time + 20 * ui, held[state], theirs, 2, far_launch + 20 * ui)
           for state in (0, 1)}
    zq = np.arange(0, 64, 4)
    dsk = np.arange(0, 64, 7)
    ofs = np.arange(-63, 64, 9)
    return {
        "corner": params.corner,
        "zq": {"codes": zq.tolist(), "up_ohm": [params.impedance("up", code) for code in zq],
               "dn_ohm": [params.impedance("dn", code) for code in zq]},
        "echo": {"time": time, "waves": echo, "bits": ours, "launch": 0.0},
        "far": {"time": time, "waves": far, "bits": theirs, "launch": far_launch},
        "deskew": {"codes": dsk.tolist(), "delay_s": [params.delay(code) for code in dsk]},
        "slicer": {"codes": ofs.tolist(), "threshold_v": [params.threshold(code) for code in ofs]},
        "swing_v": params.swing_v,
        "pad_delay_s": params.pad_delay_s,
        "trace_delay_s": params.trace_delay_s,
    }
