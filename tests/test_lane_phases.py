import numpy as np
import pytest

from benches import lane_phases
from benches.frame import UI, BenchError, model_far_phase


def test_phases_step_over_one_ui_from_the_models_worst():
    phases = lane_phases.lane_phases(10e-12, 38e-12, 8)
    assert len(phases) == 8
    model = [model_far_phase(phase, 38e-12) for phase in phases]
    assert model[0] == pytest.approx(10e-12)
    steps = np.diff(np.unwrap(np.array(model) / UI * 2 * np.pi)) / (2 * np.pi) * UI
    assert steps == pytest.approx([UI / 8] * 7)
    assert all(-UI / 2 <= phase < UI / 2 for phase in phases)


@pytest.mark.parametrize("count", [1, 2.5, True])
def test_phase_count_must_be_two_or_more(count):
    with pytest.raises(BenchError):
        lane_phases.lane_phases(0.0, 38e-12, count)


def test_worst_phase_is_the_smallest_eye_in_either_order():
    assert lane_phases.worst_of([0, 1, 2], [0.15, 0.13, 0.14]) == 1
    assert lane_phases.worst_of([0, 1, 2], [0.13, 0.15, 0.14]) == 0
    assert lane_phases.worst_of([0, 1, 2], [0.14, 0.15, 0.13]) == 2
    with pytest.raises(BenchError):
        lane_phases.worst_of([0, 1], [0.1])


def test_steps_apart_wrap_round_one_ui():
    assert lane_phases.steps_apart(0, 7, 8) == 1
    assert lane_phases.steps_apart(7, 0, 8) == 1
    assert lane_phases.steps_apart(1, 5, 8) == 4
    assert lane_phases.steps_apart(3, 3, 8) == 0
