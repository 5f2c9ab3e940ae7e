import dataclasses

import pytest

from benches import train_phases as tp
from model.lane import UI, LaneModel, nominal_params
from tb import expect, harness, sim
from tb.cases import BALANCE_DSK, lagged


def lane_entries(bals, nulls, phase_a=20e-12):
    entries = []
    for die, phase in (("a", phase_a), ("b", UI - phase_a)):
        for lane, (bal, null) in enumerate(zip(bals[die], nulls[die])):
            entries.append({"die": die, "lane": lane, "phase_s": phase, "bal": bal, "null": null})
    return entries


def result(bals=None, nulls=None, link_up=1, cal_failures=0, phase_a=20e-12):
    bals = bals or {"a": [2, 3, 1, 2], "b": [4, 2, 2, 0]}
    nulls = nulls or {"a": [2, 2, 2, 2], "b": [4, 2, 2, 2]}
    return {"balance_lanes": lane_entries(bals, nulls, phase_a), "link_up": link_up,
            "cal_failures": cal_failures, "train_us": 6.9}


# PHASES

def test_the_sweep_takes_sixteen_phases():
    assert tp.PHASES == 16
    phases = tp.far_phases()
    assert phases[1] - phases[0] == pytest.approx(UI / 16)
    assert phases[-1] == pytest.approx(UI - UI / 32)


def test_eight_phases_step_one_ui():
    phases = tp.far_phases(8)
    assert len(phases) == 8
    assert phases[0] == pytest.approx(3.90625e-12)
    assert phases[1] - phases[0] == pytest.approx(7.8125e-12)
    assert phases[-1] == pytest.approx(UI - 3.90625e-12)


@pytest.mark.parametrize("count", [1, 0, 8.0, True, None])
def test_a_garbled_phase_count_fails(count):
    with pytest.raises(tp.PhaseError):
        tp.far_phases(count)


# JUDGING

def test_lanes_within_two_codes_pass():
    judged = tp.judge(result(), 4, 20e-12)
    assert judged["misses"] == []
    assert judged["lanes"][0] == ("a", 0, 20e-12, 2, 2)
    assert judged["lanes"][4] == ("b", 0, UI - 20e-12, 4, 4)
    assert (judged["link_up"], judged["cal_failures"]) == (1, 0)


@pytest.mark.parametrize("bal", [5, -1])
def test_a_lane_three_codes_off_either_way_misses(bal):
    bals = {"a": [2, 2, 2, 2], "b": [2, 2, bal, 2]}
    nulls = {"a": [2, 2, 2, 2], "b": [2, 2, 2, 2]}
    misses = tp.judge(result(bals, nulls), 4, 20e-12)["misses"]
    assert misses == [f"die b lane 2 bal {bal}, null 2"]


def test_a_lane_at_the_other_lanes_null_misses():
    # Lane 1's own null, not lane 0's, is what it must reach
    bals = {"a": [-6, -6, -6, -6], "b": [2, 2, 2, 2]}
    nulls = {"a": [-6, 0, -6, -6], "b": [2, 2, 2, 2]}
    assert tp.judge(result(bals, nulls), 4, 20e-12)["misses"] == ["die a lane 1 bal -6, null 0"]


def test_no_link_misses():
    assert tp.judge(result(link_up=0), 4, 20e-12)["misses"] == ["no link"]


def test_a_calibration_failure_misses():
    assert tp.judge(result(cal_failures=1), 4, 20e-12)["misses"] == ["1 calibration failures"]


def test_lanes_at_another_phase_fail():
    with pytest.raises(tp.PhaseError, match="die a lanes"):
        tp.judge(result(), 4, 27e-12)


def test_one_lane_left_at_its_own_phase_fails():
    value = result()
    value["balance_lanes"][2]["phase_s"] = 45e-12
    with pytest.raises(tp.PhaseError, match=r"die a lanes \[2\]"):
        tp.judge(value, 4, 20e-12)


def _drop_lane(value):
    value["balance_lanes"].pop(3)


def _repeat_lane(value):
    value["balance_lanes"][3] = dict(value["balance_lanes"][2])


def _spare_missing(value):
    value["balance_lanes"] = [entry for entry in value["balance_lanes"] if entry["lane"] != 3]


@pytest.mark.parametrize("garble", [
    lambda value: value.pop("balance_lanes"),
    lambda value: value.update(balance_lanes={"a": 1}),
    lambda value: value["balance_lanes"].append("lane"),
    _drop_lane, _repeat_lane, _spare_missing,
    lambda value: value["balance_lanes"][0].update(bal=None),
    lambda value: value["balance_lanes"][0].update(bal=2.0),
    lambda value: value["balance_lanes"][0].update(bal=True),
    lambda value: value["balance_lanes"][0].update(bal=32),
    lambda value: value["balance_lanes"][5].pop("null"),
    lambda value: value["balance_lanes"][1].update(die="c"),
    lambda value: value["balance_lanes"][1].update(phase_s=UI),
    lambda value: value["balance_lanes"][1].update(phase_s=None),
])
def test_garbled_lanes_fail(garble):
    value = result()
    garble(value)
    with pytest.raises(tp.PhaseError):
        tp.judge(value, 4, 20e-12)


@pytest.mark.parametrize("name, value", [("cal_failures", None), ("link_up", 2)])
def test_garbled_logic_figures_fail(name, value):
    from benches.train import TrainError
    with pytest.raises(TrainError):
        tp.judge(dict(result(), **{name: value}), 4, 20e-12)


def test_phase_line_holds_every_lane_and_no_figure():
    line = tp.phase_line(20e-12, tp.judge(result(), 4, 20e-12))
    assert "=" not in line
    assert line.startswith("phase 20.00 ps")
    assert "die a at 20.00 ps bal/null +2/+2 +3/+2 +1/+2 +2/+2" in line
    assert "die b at 42.50 ps bal/null +4/+4 +2/+2 +2/+2 +0/+2" in line
    assert line.endswith("link_up 1, cal_failures 0, pass")
    missed = tp.phase_line(20e-12, tp.judge(result(link_up=0), 4, 20e-12))
    assert missed.endswith("MISS: no link")


# BENCH AROUND FAKE LOGIC

@pytest.fixture
def fake_bench(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(tp.ch, "characterise", lambda env, offset, cpu, launch: {})
    import model.fit
    monkeypatch.setattr(model.fit, "params_from_characterisation", lambda char, taps: nominal_params())

    def train(params, seed, **options):
        calls.append(options)
        return calls_result[0](options["far_phase_s"])

    calls_result = [lambda phase: result(phase_a=phase)]
    monkeypatch.setattr(harness, "train_on_model", train)
    return {"dir": tmp_path}, calls, calls_result


def test_every_phase_is_trained_once_on_one_characterisation(fake_bench, capsys):
    env, calls, _ = fake_bench
    assert tp.run(env, count=4) == 0
    assert [call["far_phase_s"] for call in calls] == pytest.approx(tp.far_phases(4))
    assert all(call["balances"] and call["lanes"] == 4 for call in calls)
    out = capsys.readouterr().out
    assert out.count("phase ") == 4 and "phases_missed = 0" in out


def test_one_missed_phase_is_counted(fake_bench, capsys):
    env, _, calls_result = fake_bench
    calls_result[0] = lambda phase: result(link_up=int(phase < UI / 2), phase_a=phase)
    assert tp.run(env, count=4) == 2
    assert "phases_missed = 2" in capsys.readouterr().out


def test_a_logic_run_that_ignores_the_phase_fails(fake_bench):
    env, _, calls_result = fake_bench
    calls_result[0] = lambda phase: result()
    with pytest.raises(tp.PhaseError, match="not trained at"):
        tp.run(env, count=4)


def test_main_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tp.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_fails_on_a_missed_phase(monkeypatch, capsys):
    monkeypatch.setattr(tp.ch, "environment", lambda: {})
    monkeypatch.setattr(tp, "run", lambda env: 1)
    assert tp.main() == 1
    assert "1 far-end phases missed" in capsys.readouterr().err


# THE HARNESS'S PHASES AND THE NULL AT A PHASE

def test_one_far_phase_reaches_every_lane(monkeypatch, tmp_path):
    specs = []
    monkeypatch.setattr(harness, "_BUILT", {})
    monkeypatch.setattr(sim, "build", lambda lanes, folder: "runner")

    def run(runner, folder, test, cases, work):
        specs.append(cases[0])
        return [{"figures": {"balance_lanes": []}, "checks": []}]

    monkeypatch.setattr(sim, "run", run)
    out = harness.train_on_model(nominal_params(), 1, lanes=3, work_dir=tmp_path, far_phase_s=20e-12,
                                 far_phase0_s=30e-12, balances=True)
    assert specs[0]["phases"] == [[0, 30e-12], [1, 20e-12], [2, 20e-12]]
    assert specs[0]["check"] == "phase_step"
    assert out["balance_lanes"] == []
    harness.train_on_model(nominal_params(), 1, lanes=3, work_dir=tmp_path)
    assert "phases" not in specs[1] and specs[1]["check"] == "train"


@pytest.mark.parametrize("phase", [0.0, UI, -1e-12])
def test_a_far_phase_outside_one_ui_fails(tmp_path, phase):
    with pytest.raises(ValueError, match="far_phase_s"):
        harness.train_on_model(nominal_params(), 1, work_dir=tmp_path, far_phase_s=phase)


def test_echo_on_runs_samples_at_the_far_phase():
    # With the deskew line run from the far clock, a far phase p samples where a lane skew of p
    # samples with the line run from our launch
    base = lagged(nominal_params(), 1.5e-12)
    far = dataclasses.replace(base, clock_reference="far", clock_offset_s=0.0)
    phase = 30e-12
    at_phase = expect.echo_on_runs(LaneModel(far, seed=1), -20, BALANCE_DSK, far_phase_s=phase)
    skewed = expect.echo_on_runs(LaneModel(base, seed=1, skew_s=phase), -20, BALANCE_DSK)
    unskewed = expect.echo_on_runs(LaneModel(base, seed=1, skew_s=1e-12), -20, BALANCE_DSK)
    assert at_phase == skewed
    assert at_phase != unskewed
    assert expect.bal_null(LaneModel(far, seed=1), BALANCE_DSK, phase)[0] == \
        expect.bal_null(LaneModel(base, seed=1, skew_s=phase), BALANCE_DSK)[0]
