#!/usr/bin/env python3
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise as ch  # noqa: E402
from benches import frame  # noqa: E402
from model import fit  # noqa: E402

SEED = 1
# Lane 0's codes come out the same with three data lanes and the spare, at a quarter of
# the logic's simulation time.
LOGIC_LANES = 4
# The far waves hold 20 bits after their history, enough for 8 taps (0.5 ns) of pulse
# response. Every pulse is within 5 % of its peak by then.
TAPS = 8
CODE_RANGES = {"zq_up": (0, 63), "zq_dn": (0, 63), "bal": (-32, 31), "ofs_a": (-63, 63),
               "ofs_b": (-63, 63), "dsk": (0, 63)}


class TrainError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def lane_clock_offset():
    """The far clock edge's time after the far bit it is aligned to, as the lane bench sets it."""
    return frame.FAR_CLOCK_SKEW


# CODES FROM THE LOGIC

def trained_codes(result):
    if not isinstance(result, dict):
        raise TrainError(f"the logic returned {type(result).__name__}, not a dict")
    codes = {}
    for name, (low, high) in CODE_RANGES.items():
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise TrainError(f"the logic returned no integer {name} (got {value!r})")
        if not low <= value <= high:
            raise TrainError(f"the logic returned {name} = {value}, outside {low}..{high}")
        codes[name] = int(value)
    return codes


def logic_figures(result):
    """cal_failures, link_up and train_us from the logic's result, each checked."""
    failures = result.get("cal_failures")
    if isinstance(failures, bool) or not isinstance(failures, (int, np.integer)) or failures < 0:
        raise TrainError(f"the logic returned no count of calibration failures (got {failures!r})")
    link = result.get("link_up")
    if link not in (0, 1, True, False):
        raise TrainError(f"the logic returned link_up = {link!r}")
    figures = {"cal_failures": int(failures), "link_up": int(link)}
    micro = result.get("train_us")
    if micro is not None:
        if isinstance(micro, bool) or not np.isfinite(float(micro)) or float(micro) <= 0:
            raise TrainError(f"the logic returned train_us = {micro!r}")
        figures["model_train_us"] = round(float(micro), 3)
    return figures


def trained_timing(result):
    """Lane 0's far-end phase and skew as the logic's model was given them."""
    timing = {}
    for name in ("far_phase_s", "skew_s"):
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not np.isfinite(value) or abs(value) > 1e-9:
            raise TrainError(f"the logic returned {name} = {value!r}")
        timing[name] = float(value)
    return timing


def lane_far_phase(char, params):
    """Lane 0's far phase in the model's frame: the transistor lane's far end at its nominal phase,
    with our launch as this corner's transmit path gives it."""
    try:
        delays = frame.corner_delays(char, params)
    except frame.BenchError as error:
        raise TrainError(str(error)) from None
    return frame.model_far_phase(0.0, delays.our_edge_after_far_s)


def train_logic(params, seed, folder, far_phase0_s):
    from tb.harness import train_on_model

    # The transistor lane adds no skew of its own, so lane 0 trains with none. Its slicers have
    # no mismatch and the model's thresholds are this corner's own slicer figures, so it trains
    # with no offset beyond them either.
    return train_on_model(params, seed, lanes=LOGIC_LANES, work_dir=folder, skew0_s=0.0,
                          far_phase0_s=far_phase0_s, offsets0_mv=(0.0, 0.0))


# CHECKS ON TRANSISTORS

def residual_check(codes):
    bits = ch.our_pattern(ch.CHECK_BITS, start=ch.CHECK_START)
    return ch.residual_check("check_residual", codes["zq_up"], codes["zq_dn"], codes["bal"], bits)


def check_decks(env, codes):
    return [ch.hybrid_deck(env, residual_check(codes).hybrid),
            ch.impedance_deck(env, "check_zq_up", "up", [codes["zq_up"]]),
            ch.impedance_deck(env, "check_zq_dn", "dn", [codes["zq_dn"]])]


def check_figures(env, codes, results):
    up = ch.impedances(env, results["check_zq_up"], "up", [codes["zq_up"]])[codes["zq_up"]]
    dn = ch.impedances(env, results["check_zq_dn"], "dn", [codes["zq_dn"]])[codes["zq_dn"]]

    # Residual at the preamp output, referred to the pad by the far-end gain of the same run
    check = residual_check(codes)
    waves = results["check_residual"].waves
    time, pad = ch.vector(waves, "time"), ch.vector(waves, "v(pad)")
    output = ch.vector(waves, "v(rx_p)") - ch.vector(waves, "v(rx_n)")
    gain, _ = ch.far_gain(time, pad, output, check.holds)
    residual = ch.residual_echo(time, pad, output, gain, check.bits, ch.PATTERN_START,
                                check.start, check.stop)
    return {
        "zq_up_ohm": round(up, 3),
        "zq_down_ohm": round(dn, 3),
        "residual_echo_pct": round(residual["pct"], 3),
        "residual_echo_mv": round(residual["peak_v"] * 1e3, 3),
        "residual_echo_settled_pct": round(residual["settled_pct"], 3),
        "residual_echo_settled_mv": round(residual["settled_v"] * 1e3, 3),
        "preamp_far_gain": round(gain, 4),
        "pad_swing_mv": round(residual["swing_v"] * 1e3, 2),
        "residual_bits": ch.CHECK_BITS - ch.SETTLE_BITS,
    }


# TRIM STEP

def trim_steps(slicer):
    """Mean threshold step a code of slicer A and of slicer B from ofs -63 to 63, in mV at the
    slicer input, from this corner's slicer thresholds."""
    steps = {}
    for side in ("a", "b"):
        try:
            table = dict(zip(slicer["codes"], slicer[f"{side}_v"], strict=True))
        except (KeyError, TypeError, ValueError) as error:
            raise TrainError(f"the slicer thresholds can't be read: {error}") from None
        top = max(table, default=0)
        if top <= 0 or -top not in table:
            raise TrainError(f"slicer {side.upper()} lacks a code and its negative")
        step = (table[top] - table[-top]) / (2 * top) * 1e3
        if not np.isfinite(step):
            raise TrainError(f"slicer {side.upper()} thresholds are not finite")
        steps[f"trim_step_{side}_mv"] = round(float(step), 4)
    return steps


# CLOCK DUTY

def duty_error(deskew):
    """Worst distance of slicer B's clock edge from half a period after slicer A's over the
    deskew codes, in ps, from this corner's clock path runs: the lags whose mean the model takes
    as b_lag_s (model.fit.clock_lag)."""
    try:
        lag = fit.clock_lag(deskew)
    except fit.ModelError as error:
        raise TrainError(f"the clock path delays can't be read: {error}") from None
    return round(float(np.max(np.abs(lag)) * 1e12), 2)


# MODEL EYE

def model_eye(params, codes, timing):
    """The statistical eye at the trained codes and the worst phase of the far end, the
    sampling instant moving with it from where the codes were trained."""
    from model.eye import assumptions, statistical_eye, worst_phase
    model_codes = {name: codes[name] for name in ("bal", "ofs_a", "ofs_b", "dsk")}
    phase, _, heights = worst_phase(params, model_codes, trained_phase_s=timing["far_phase_s"],
                                    skew_s=timing["skew_s"])
    height = float(np.min(heights))
    if not np.isfinite(height):
        raise TrainError("the model eye is not a number")
    return height, phase, assumptions(params, model_codes, phase, skew_s=timing["skew_s"])


# BENCH

def train(env, seed=SEED, clock_offset_s=None, check=True, far_phase0_s=None):
    """Characterise at this corner, build the model, train the logic on it and, with check,
    measure the trained codes on transistors. Returns codes, params, figures, char, the
    logic's result, the eye's assumptions and the CPU seconds of each deck."""
    from model.fit import params_from_characterisation

    if clock_offset_s is None:
        clock_offset_s = lane_clock_offset()
    cpu = {}
    started = child_cpu_seconds() + own_cpu_seconds()

    char = ch.characterise(env, clock_offset_s, cpu)
    characterised = child_cpu_seconds() + own_cpu_seconds()
    params = params_from_characterisation(char, taps=TAPS)
    if far_phase0_s is None:
        far_phase0_s = lane_far_phase(char, params)

    wall = time.time()
    result = train_logic(params, seed, env["dir"] / "logic", far_phase0_s)
    wall = time.time() - wall
    trained = child_cpu_seconds() + own_cpu_seconds()
    kept = {name: value for name, value in result.items() if name != "trace"}
    (env["dir"] / "logic_result.json").write_text(json.dumps(kept, indent=1, default=str) + "\n")
    codes = trained_codes(result)
    logic = logic_figures(result)
    timing = trained_timing(result)

    figures = {}
    if check:
        checks = ch.run_decks(env, check_decks(env, codes))
        cpu.update({name: item.cpu_s for name, item in checks.items()})
        figures.update(check_figures(env, codes, checks))
    checked = child_cpu_seconds() + own_cpu_seconds()

    height, phase, notes = model_eye(params, codes, timing)
    finished = child_cpu_seconds() + own_cpu_seconds()

    figures.update({
        **logic,
        **{f"{name}_code": value for name, value in codes.items()},
        "model_eye_1e12_mv": round(height * 1e3, 2),
        "model_eye_phase_ps": round(phase * 1e12, 2),
        "trained_phase_ps": round(timing["far_phase_s"] * 1e12, 2),
        "trained_skew_ps": round(timing["skew_s"] * 1e12, 2),
        **trim_steps(char["slicer"]),
        "clock_duty_error_ps": duty_error(char["deskew"]),
        "logic_lanes": LOGIC_LANES,
        "cpu_s_characterise": round(characterised - started, 1),
        "cpu_s_logic": round(trained - characterised, 1),
        "logic_wall_s": round(wall, 1),
        "cpu_s_check": round(checked - trained, 1),
        "cpu_s_model_eye": round(finished - checked, 1),
        "cpu_s": round(finished - started, 1),
    })
    return {"codes": codes, "params": params, "figures": figures, "char": char, "cpu": cpu,
            "logic": result, "eye_assumptions": notes}


def report(outcome):
    figures = outcome["figures"]
    for name, value in figures.items():
        print(f"{name} = {value}")
    for deck, seconds in outcome["cpu"].items():
        print(f"cpu_s_{deck} = {seconds:.1f}")
    for line in outcome["eye_assumptions"].splitlines():
        print(line.replace("=", " is "))


def main():
    try:
        env = ch.environment()
        outcome = train(env)
    except Exception as error:  # every failure is the bench's failure
        print(f"train.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    report(outcome)
    print(f"cpu_s_bench = {child_cpu_seconds() + own_cpu_seconds():.1f}")
    if not outcome["figures"]["link_up"] or "model_train_us" not in outcome["figures"]:
        print("train.py: the logic never brought the link up on the model", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
