import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import lane, prbs

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"


def bench_environment(tmp_path, fake_mode=None, drop=()):
    kit = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    kit.mkdir(parents=True)
    (kit / "bsimcmg.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="0.7",
               PDK_ROOT=str(tmp_path / "pdk"))
    if fake_mode:
        env["PATH"] = f"{FAKE}{os.pathsep}{env['PATH']}"
        env["FAKE_NGSPICE"] = fake_mode
    for name in drop:
        env.pop(name, None)
    return env


def run_lane(env, bench="lane"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), bench],
                          env=env, capture_output=True, text=True, timeout=120)


# ENVIRONMENT AND SIMULATOR FAILURES

def test_missing_netlist_variable_fails(tmp_path):
    result = run_lane(bench_environment(tmp_path, drop=("SIGNOFF_NETLIST",)))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_missing_netlist_file_fails(tmp_path):
    env = bench_environment(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).unlink()
    result = run_lane(env)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


@pytest.mark.parametrize("mode, words", [
    ("no_raw", "raw"),
    ("garbled_raw", "raw"),
    ("aborted", "Timestep too small"),
    ("exit_code", "exited with 3"),
])
def test_simulator_failures_fail(tmp_path, mode, words):
    result = run_lane(bench_environment(tmp_path, fake_mode=mode))
    assert result.returncode != 0
    assert words.lower() in result.stderr.lower()
    assert "errors_near" not in result.stdout


def test_signature_fails_on_aborted_run(tmp_path):
    result = run_lane(bench_environment(tmp_path, fake_mode="aborted"), bench="signature")
    assert result.returncode != 0
    assert "open_errors" not in result.stdout


# CODES

def test_code_pins():
    levels = lane.Codes(zq_up=37, zq_dn=5, bal=-3, ofs_a=-5, ofs_b=9, dsk=40).bits()
    assert [levels[f"zq_up{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"bal{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 1]
    assert levels["ofs_a6"] == 0 and [levels[f"ofs_a{bit}"] for bit in range(3)] == [1, 0, 1]
    assert levels["ofs_b6"] == 1
    assert [levels[f"dsk{bit}"] for bit in range(6)] == [0, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("codes", [lane.Codes(zq_up=64), lane.Codes(bal=32), lane.Codes(ofs_a=-64),
                                   lane.Codes(dsk=-1)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        codes.bits()


# RECEIVED WORDS

def test_tx_streams_follow_serial_order():
    streams = lane.tx_word_streams(4)
    serial = prbs.prbs7(32, start=lane.OUR_PRBS_START)
    rebuilt = np.array([streams[pin][word] for word in range(4) for pin in lane.TX_ORDER])
    assert np.array_equal(rebuilt, serial)


def word_waves(bits, vdd=0.7):
    """rx_clk2g and the load flops' QN for a known serial stream, in RX_ORDER."""
    step = 1e-12
    words = len(bits) // 8
    time = np.arange(0.0, (words + 1) * lane.PERIOD_2G + lane.SETTLE_TIME, step)
    clock = np.where(((time - lane.SETTLE_TIME) % lane.PERIOD_2G) < lane.PERIOD_2G / 2, vdd, 0.0)
    waves = {"time": time, "v(rx_clk2g)": clock}
    for position, name in enumerate(lane.RX_ORDER):
        level = np.zeros_like(time)
        for word in range(words):
            start = lane.SETTLE_TIME + word * lane.PERIOD_2G + 20e-12
            inside = (time >= start) & (time < start + lane.PERIOD_2G)
            level[inside] = vdd * (1 - bits[8 * word + position])
        waves[f"v(qn_{name})"] = level
    return waves


def test_received_words_rebuild_the_stream():
    bits = prbs.prbs7(160, start=lane.FAR_PRBS_START + 5)
    waves = word_waves(bits)
    received = lane.received_words(waves, 0.7, lane.SETTLE_TIME - 100e-12)
    lag, errors, compared = lane.compare_with_prbs(received, lane.FAR_PRBS_START)
    assert errors == 0
    assert compared == len(received) >= 127


def test_received_words_count_a_flipped_bit():
    bits = prbs.prbs7(160, start=lane.FAR_PRBS_START)
    bits[77] ^= 1
    received = lane.received_words(word_waves(bits), 0.7, lane.SETTLE_TIME - 100e-12)
    _, errors, _ = lane.compare_with_prbs(received, lane.FAR_PRBS_START)
    assert errors == 1


def test_received_words_complement():
    bits = 1 - prbs.prbs7(160, start=3)
    received = lane.received_words(word_waves(bits), 0.7, lane.SETTLE_TIME - 100e-12)
    assert lane.compare_with_prbs(received, 0, complement=True)[1] == 0
    assert lane.compare_with_prbs(received, 0, complement=False)[1] > 60


def test_received_words_need_the_clock():
    waves = word_waves(prbs.prbs7(160))
    del waves["v(rx_clk2g)"]
    with pytest.raises(lane.BenchError):
        lane.received_words(waves, 0.7, 0.0)


# POWER

def test_supply_power_known_current():
    time = np.linspace(0.0, 6e-9, 6001)
    current = -np.where((time % 500e-12) < 250e-12, 2e-3, 0.0)
    power = lane.supply_power({"time": time, "i(vip)": current}, 0.7, 1e-9)
    assert power == pytest.approx(0.7e-3, rel=0.01)


def test_supply_power_sign():
    time = np.linspace(0.0, 6e-9, 6001)
    power = lane.supply_power({"time": time, "i(vip)": np.full_like(time, -1e-3)}, 0.7, 1e-9)
    assert power > 0
