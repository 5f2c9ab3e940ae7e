import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "lane_align_errors.sv"
FIGURES = ("trials", "bit_errors", "passed", "missed", "wrong")


def run_bench(tmp_path, trials, ppm):
    """Figures of the lane_align error bench, compiled with Icarus for trials and ppm."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "lane_align_errors.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-P", f"lane_align_errors.TRIALS={trials}",
                            "-P", f"lane_align_errors.PPM={ppm}", "-o", str(binary),
                            str(ROOT / "rtl" / "duplex_pkg.sv"), str(ROOT / "rtl" / "lane_align.sv"), str(BENCH)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert ran.returncode == 0 and "never started" not in ran.stdout, ran.stdout + ran.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", ran.stdout, re.M)}
    assert set(FIGURES) <= set(figures), ran.stdout
    assert figures["trials"] == trials and figures["passed"] + figures["missed"] + figures["wrong"] == trials
    return figures


def test_lane_starts_on_its_word_with_bit_errors_near_1e_3(tmp_path):
    # About 2,400 bits a trial, so near 4 wrong bits each
    figures = run_bench(tmp_path, 400, 1600)
    assert figures["bit_errors"] > 1000
    assert figures["passed"] == 400


def test_clean_stream_starts_every_trial(tmp_path):
    figures = run_bench(tmp_path, 20, 0)
    assert figures["bit_errors"] == 0 and figures["passed"] == 20


def test_bench_reports_lanes_that_fail_at_a_high_error_rate(tmp_path):
    figures = run_bench(tmp_path, 20, 100000)
    assert figures["missed"] + figures["wrong"] > 0
