import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
COMMANDS = {"lane": ["benches/lane.py", "lane"], "signature": ["benches/lane.py", "signature"],
            "train": ["benches/train.py"]}
# Python's own caches and the sign-off's build folder are written by others while the suite runs
PROJECT_SKIPS = {".git", "__pycache__", ".pytest_cache", "build"}


def snapshot(top, skip=(), inside=None):
    """Every file under top with a digest of its contents, leaving out the folder inside."""
    found = {}
    for folder, names, files in os.walk(top):
        names[:] = [name for name in names if name not in skip
                    and (inside is None or Path(folder, name) != inside)]
        for name in files:
            path = Path(folder, name)
            found[str(path.relative_to(top))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def run_folder(tmp_path, bench):
    """A sign-off run's spec folder with every bench's folder at tt, as signoff lays it out."""
    kit = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    kit.mkdir(parents=True)
    (kit / "bsimcmg.osdi").write_text("")
    spec = tmp_path / "spec"
    for name in COMMANDS:
        folder = spec / name / "tt"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text("* tt\n.param vdd=0.7\n")
        (folder / "cells.spice").write_text("* cells\n")
    folder = spec / bench / "tt"
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="tt",
               PDK_ROOT=str(tmp_path / "pdk"), PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}",
               FAKE_NGSPICE="exit_code")
    return folder, env


@pytest.mark.parametrize("bench", sorted(COMMANDS))
def test_a_bench_writes_only_in_its_own_folder(tmp_path, bench):
    folder, env = run_folder(tmp_path, bench)
    around = snapshot(tmp_path, inside=folder)
    project = snapshot(ROOT, skip=PROJECT_SKIPS)

    result = subprocess.run([sys.executable, *COMMANDS[bench]], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)

    assert result.returncode != 0
    assert "exited with 3" in result.stderr
    # the characterisation started here, in the bench's own folder
    assert (folder / "zq_up_spread.sp").is_file()
    assert snapshot(tmp_path, inside=folder) == around
    assert snapshot(ROOT, skip=PROJECT_SKIPS) == project
    assert not list(tmp_path.rglob("*characterisation*"))
