#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, train  # noqa: E402
from benches.frame import FAR_CLOCK_SKEW, UI, BenchError, corner_delays, lane_far_phase  # noqa: E402

PHASES = 8
RUNS_AT_ONCE = 2


def lane_phases(worst_model_phase_s, our_edge_after_far_s, count=PHASES):
    """Lane far phases over one UI in equal steps, the first at the model's worst phase."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise BenchError(f"the phase count must be an integer of 2 or more, got {count!r}")
    return [lane_far_phase(worst_model_phase_s + index * UI / count, our_edge_after_far_s) for index in range(count)]


def worst_of(phases, heights):
    """Index of the smallest eye, the first of equal ones."""
    if len(phases) != len(heights) or not heights:
        raise BenchError("one eye a phase is needed")
    return min(range(len(heights)), key=lambda index: (heights[index], index))


def steps_apart(first, second, count):
    """Steps between two phase indices around one UI."""
    gap = abs(first - second) % count
    return min(gap, count - gap)


def run(env, count=PHASES):
    from model.eye import instant_of, statistical_eye

    before = lane.bench_cpu_seconds()
    outcome = train.train(env, clock_offset_s=FAR_CLOCK_SKEW, check=False)
    if not outcome["figures"]["link_up"]:
        raise BenchError("the logic never brought the link up on the model")
    params = outcome["params"]
    codes = lane.trained_codes(outcome["codes"])
    model_codes = {name: outcome["codes"][name] for name in ("bal", "ofs_a", "ofs_b", "dsk")}
    delays = corner_delays(outcome["char"], params)
    worst = outcome["figures"]["model_eye_phase_ps"] * 1e-12
    trained = outcome["figures"]["trained_phase_ps"] * 1e-12
    skew = outcome["figures"]["trained_skew_ps"] * 1e-12
    phases = lane_phases(worst, delays.our_edge_after_far_s, count)
    trained_cpu = lane.bench_cpu_seconds() - before

    # Transistor lanes two at a time, each read at its own bits and slicer instants
    heights, modelled, statistical = [], [], []
    for first in range(0, count, RUNS_AT_ONCE):
        batch = list(enumerate(phases))[first:first + RUNS_AT_ONCE]
        runs = [(index, phase, lane.start_ngspice(env, f"lane_phase{index}", lane.lane_deck(env, "send", codes, phase)))
                for index, phase in batch]
        for index, phase, started in runs:
            waves = lane.finish_ngspice(started, lane.STOP_TIME)
            figures = lane.lane_figures(waves, env["vdd"], phase, delays)
            height = figures["eye_height_mv"] * 1e-3
            if height <= 0:
                raise BenchError(f"the transistor eye is shut at lane far phase {phase * 1e12:.2f} ps")
            model_eye, error, model_phase = lane.model_error(params, codes, waves, env["vdd"], phase, height, delays)
            # The sampling instant moves with the far end from where the codes were trained
            base = instant_of(params, model_codes, trained, skew) - trained
            eye = statistical_eye(params, model_codes, model_phase, sample_delay_s=base + model_phase)
            heights.append(height)
            modelled.append(model_eye)
            statistical.append(eye)
            print(f"lane phase {phase * 1e12:6.2f} ps, model phase {model_phase * 1e12:5.2f} ps: transistors "
                  f"{height * 1e3:.1f} mV, model at the same bits {model_eye * 1e3:.1f} mV ({error:.1f}%), "
                  f"statistical eye {eye * 1e3:.1f} mV, errors near {figures['errors_near']}", flush=True)

    lowest = worst_of(phases, heights)
    model_lowest = worst_of(phases, statistical)
    apart = steps_apart(lowest, model_lowest, count)
    print(f"transistor_worst_eye_mv = {heights[lowest] * 1e3:.2f}")
    print(f"transistor_worst_phase_ps = {phases[lowest] * 1e12:.2f}")
    print(f"model_worst_phase_ps = {phases[model_lowest] * 1e12:.2f}")
    print(f"worst_phase_steps_apart = {apart}")
    print(f"cpu_s_train = {trained_cpu:.1f}")
    print(f"cpu_s = {lane.bench_cpu_seconds() - before:.1f}")
    return apart


def main():
    try:
        env = lane.environment()
        apart = run(env)
    except Exception as error:  # every failure is the bench's failure
        print(f"lane_phases.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    if apart > 1:
        print(f"lane_phases.py: the model's worst far phase lies {apart} steps from the transistors'", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
