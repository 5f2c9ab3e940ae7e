import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tb import run
from tb.run import run_jobs, split

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


class Runner:
    """Stands in for the cocotb runner in a job's process: burns CPU in a child of its own,
    then writes a result for every case unless told to stop."""

    def __init__(self, busy_s=0.0, wait_s=0.0, stop=None):
        self.busy_s = busy_s
        self.wait_s = wait_s
        self.stop = stop

    def test(self, extra_env, **kwargs):
        subprocess.run([sys.executable, "-c", BUSY.format(seconds=self.busy_s)], check=True)
        time.sleep(self.wait_s)
        if self.stop == "crash":
            os._exit(3)
        if self.stop == "silent":
            return
        specs = json.loads(Path(extra_env["DUPLEX_CASE"]).read_text())
        Path(extra_env["DUPLEX_RESULT"]).write_text(json.dumps([{"name": spec["name"], "checks": []}
                                                                for spec in specs]))


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# SPLITTING

def test_split_keeps_the_suite_order():
    from tb.cases import suite

    specs = suite()
    for lanes in sorted({spec.get("lanes", 17) for spec in specs}):
        group = [spec for spec in specs if spec.get("lanes", 17) == lanes]
        for count in range(1, 8):
            chunks = split(group, count)
            assert len(chunks) <= count
            assert [spec["name"] for chunk in chunks for spec in chunk] == [spec["name"] for spec in group]
            assert all("follows" not in spec for spec in chunks[0])
            done = len(chunks[0])
            for chunk in chunks[1:]:
                assert chunk[0]["follows"]["name"] == group[done - 1]["name"]
                assert all("follows" not in spec for spec in chunk[1:])
                done += len(chunk)


def test_split_is_near_even():
    specs = [{"name": str(index)} for index in range(9)]
    assert [len(chunk) for chunk in split(specs, 4)] == [3, 2, 2, 2]
    assert [len(chunk) for chunk in split(specs, 1)] == [9]
    assert [len(chunk) for chunk in split(specs[:2], 4)] == [1, 1]


def test_split_keeps_a_case_with_the_one_that_never_releases_die_b():
    specs = [{"name": "a"}, {"name": "quiet", "reset_ns": [20, None]}, {"name": "after"}, {"name": "b"}]
    for count in range(1, 5):
        chunks = split(specs, count)
        assert not any(chunk[0]["name"] == "after" for chunk in chunks)


# JOBS

def test_jobs_report_in_the_given_order_and_count_every_child(tmp_path, monkeypatch):
    # The job processes unpickle Runner from this module, which loads no lane model for them
    monkeypatch.setenv("PYTHONPATH", str(Path(__file__).parent))
    jobs = [
        ((Runner(busy_s=0.3, wait_s=0.5), tmp_path), "cases_in_turn", [{"name": "slow"}], tmp_path / "one"),
        ((Runner(busy_s=0.3), tmp_path), "cases_in_turn", [{"name": "x"}, {"name": "y"}], tmp_path / "two"),
        ((Runner(busy_s=0.3, stop="silent"), tmp_path), "reset", {"name": "reset"}, tmp_path / "three"),
        ((Runner(stop="crash"), tmp_path), "cases_in_turn", [{"name": "z"}], tmp_path / "four"),
    ]
    before = cpu_children()
    outcomes = run_jobs(jobs, 2)
    assert cpu_children() - before >= 0.9
    assert [result["name"] for result in outcomes[0]["result"]] == ["slow"]
    assert [result["name"] for result in outcomes[1]["result"]] == ["x", "y"]
    assert "wrote no result" in outcomes[2]["error"]
    assert "code 3" in outcomes[3]["error"]


# LISTED MISSES

LISTED_LABEL = "die b lane 1 signature code 36 inside an inner reflected eye"


def case_result(name, label, ok=False):
    return {"name": name, "checks": [("die a trained", True, ""), (label, ok, "window (31, 48)")]}


def test_a_listed_miss_is_printed_and_not_counted(capsys):
    result = case_result("open_railed", LISTED_LABEL)
    assert run.report(result) == 0
    assert run.listed_misses(result) == 1
    assert "listed miss: " + LISTED_LABEL in capsys.readouterr().out


@pytest.mark.parametrize("name, label", [("healthy", LISTED_LABEL), ("open_railed", "die b lane 1 bal back")])
def test_a_miss_in_another_case_or_check_still_counts(name, label):
    result = case_result(name, label)
    assert run.report(result) == 1
    assert run.listed_misses(result) == 0


def test_a_listed_case_with_an_error_still_counts():
    result = dict(case_result("open_railed", LISTED_LABEL), error="the simulation ended")
    assert run.report(result) == 1


def test_a_listed_check_that_passes_counts_nothing():
    result = case_result("open_railed", LISTED_LABEL, ok=True)
    assert run.report(result) == 0
    assert run.listed_misses(result) == 0
