import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def ngspice(tmp_path):
    def run(deck, name="deck", raw=None):
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        path = tmp_path / f"{name}.sp"
        path.write_text(deck)
        command = ["ngspice", "-b"]
        if raw:
            command += ["-r", str(tmp_path / raw)]
        command.append(path.name)
        result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                                env={**os.environ, "HOME": str(tmp_path)})
        log = tmp_path / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        assert result.returncode == 0, f"ngspice failed on {name}: {result.stderr[-2000:]}"
        return log
    return run
