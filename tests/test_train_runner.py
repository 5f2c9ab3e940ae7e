import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"


def bench_env(tmp_path):
    return {"dir": tmp_path / "run", "osdi": tmp_path / "bsimcmg.osdi", "vdd": 0.7,
            "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "corner": "tt"}


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")

    def mode(name):
        monkeypatch.setenv("FAKE_NGSPICE", name)
    return mode


# SIMULATOR FAILURES

@pytest.mark.parametrize("mode, words", [
    ("no_raw", "No. of Data Rows"),
    ("garbled_raw", "No. of Data Rows"),
    ("aborted", "Timestep too small"),
    ("exit_code", "exited with 3"),
])
def test_a_failed_transient_fails(tmp_path, fake, mode, words):
    fake(mode)
    deck = ch.Deck("echo", "* deck\n.end\n", "tran", stop_time=1e-9)
    with pytest.raises(ch.CharacteriseError, match=words):
        ch.run_decks(bench_env(tmp_path), [deck])


def test_a_control_deck_without_its_end_marker_fails(tmp_path, fake):
    fake("no_raw")
    deck = ch.Deck("slicer", "* deck\n.end\n", "control", markers=("slicer search finished",))
    with pytest.raises(ch.CharacteriseError, match="slicer search finished"):
        ch.run_decks(bench_env(tmp_path), [deck])


def test_one_failure_among_several_decks_fails(tmp_path, fake):
    fake("aborted")
    decks = [ch.Deck(f"deck{index}", "* deck\n.end\n", "op") for index in range(3)]
    with pytest.raises(ch.CharacteriseError):
        ch.run_decks(bench_env(tmp_path), decks)


def test_decks_with_one_name_fail(tmp_path, fake):
    fake("no_raw")
    decks = [ch.Deck("same", "* deck\n.end\n", "op"), ch.Deck("same", "* deck\n.end\n", "op")]
    with pytest.raises(ch.CharacteriseError, match="share a name"):
        ch.run_decks(bench_env(tmp_path), decks)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = ch.Deck("echo", "* deck\n.end\n", "op")
    with pytest.raises(ch.CharacteriseError, match="did not start"):
        ch.run_decks(bench_env(tmp_path), [deck])


# ENVIRONMENT

def run_train(tmp_path, drop=()):
    kit = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    kit.mkdir(parents=True)
    (kit / "bsimcmg.osdi").write_text("")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_VDD="0.7", PDK_ROOT=str(tmp_path / "pdk"),
               PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", FAKE_NGSPICE="aborted")
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "train.py")], env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("drop", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                  "SIGNOFF_VDD", "PDK_ROOT"])
def test_train_without_its_environment_fails(tmp_path, drop):
    result = run_train(tmp_path, drop=(drop,))
    assert result.returncode != 0
    assert drop in result.stderr
    assert " = " not in result.stdout


def test_train_with_a_failing_simulator_prints_no_figures(tmp_path):
    result = run_train(tmp_path)
    assert result.returncode != 0
    assert "Timestep too small" in result.stderr
    assert result.stdout.strip() == ""
