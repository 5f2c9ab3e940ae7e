import pytest

from model.lane import nominal_params
from tb import sim
from tb.harness import train_on_model


def test_params_must_be_lane_params(tmp_path):
    with pytest.raises(TypeError):
        train_on_model({"corner": "tt"}, 1, work_dir=tmp_path)


def test_unknown_fault_fails(tmp_path):
    with pytest.raises(ValueError):
        train_on_model(nominal_params(), 1, fault0="broken", work_dir=tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim.shutil, "which", lambda tool: None)
    with pytest.raises(sim.SimulationError):
        sim.build(4, tmp_path)


def test_missing_rtl_list_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimulationError):
        sim.rtl_sources()


def test_report_counts_every_failed_check_and_an_error(capsys):
    from tb.run import report
    result = {"name": "x", "checks": [["a", True, ""], ["b", False, "why"], ["c", False, ""]]}
    assert report(result) == 2
    assert report({"name": "y", "checks": [["a", True, ""]], "error": "crash"}) == 1
    assert report({"name": "z", "checks": [["a", True, ""]]}) == 0
    out = capsys.readouterr().out
    assert "case x: miss" in out and "failed: b (why)" in out and "case z: pass" in out


def test_run_without_a_result_fails(tmp_path):
    class Runner:
        def test(self, **kwargs):
            return None

    with pytest.raises(sim.SimulationError):
        sim.run(Runner(), tmp_path, "case", {"name": "x"}, tmp_path / "work")
