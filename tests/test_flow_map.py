import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_map", ROOT / "flow" / "map.py")
flow_map = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_map)


def stat(kinds, cells=None):
    return {"design": {"num_cells": sum(kinds.values()) if cells is None else cells, "area": 12.5,
                       "num_cells_by_type": kinds}}


def test_summary_counts_flops_and_reset_flops():
    kinds = {"DFFASRHQNx1_ASAP7_75t_R": 3, "DFFHQNx1_ASAP7_75t_R": 7, "NAND2x1_ASAP7_75t_R": 40,
             "BUFx4f_ASAP7_75t_R": 1}
    assert flow_map.summary(stat(kinds)) == {"cells": 51, "flops": 10, "flops_with_reset": 3, "area_um2": 12.5}


def test_unmapped_cells_fail():
    with pytest.raises(flow_map.MapError):
        flow_map.summary(stat({"$_DFF_P_": 2, "NAND2x1_ASAP7_75t_R": 4}))


def test_missing_totals_fail():
    with pytest.raises(flow_map.MapError):
        flow_map.summary({"modules": {}})


def test_cell_models_stay_out_of_synthesis():
    names = [path.relative_to(ROOT).as_posix() for path in flow_map.sources()]
    assert "rtl/clock_buffer.sv" in names
    assert not any(name.startswith(flow_map.MODELS) for name in names)


def test_missing_platform_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(ROOT / "nokit"))
    with pytest.raises(flow_map.MapError):
        flow_map.libraries()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow_map.MapError):
        flow_map.libraries()


def test_stat_read_after_liberty_messages():
    text = "Found gzip magic in file `a.lib.gz', decompressing using zlib.\n{\n  \"design\": {}\n}\n"
    assert flow_map.read_stat(text) == {"design": {}}
    assert flow_map.read_stat('{"design": {}}') == {"design": {}}
    with pytest.raises(flow_map.MapError):
        flow_map.read_stat("no statistics here")
