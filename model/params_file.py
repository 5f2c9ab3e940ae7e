import json
from dataclasses import fields
from pathlib import Path

import numpy as np

from model.lane import LaneParams, ModelError

# Tables are kept in whole microvolts on the fit's own grid. A coarser grid would hide the scatter
# between the fit's phases, which is what the jitter terms once amplified.
SCALE = 1e6
TABLES = ("echo_base", "echo_slope", "far_pulse", "reflection_pulse", "far_echo", "far_echo_edge")
ARRAYS = ("zq_codes", "zq_up_ohm", "zq_dn_ohm", "dsk_codes", "dsk_delay_s", "ofs_codes", "ofs_threshold_v",
          "ofs_threshold_b_v")
SKIPPED = ("notes",)


def to_text(params, generated):
    """LaneParams as JSON text, with the line saying what wrote it."""
    if not isinstance(params, LaneParams):
        raise ModelError("params must be LaneParams")
    record = {"generated": str(generated)}
    for item in fields(LaneParams):
        name = item.name
        if name.startswith("_") or name in SKIPPED:
            continue
        value = getattr(params, name)
        if name in TABLES and value is not None:
            value = np.rint(np.asarray(value) * SCALE).astype(int).tolist()
        elif isinstance(value, np.ndarray):
            value = value.tolist()
        elif isinstance(value, tuple):
            value = list(value)
        record[name] = value
    record["notes"] = list(params.notes) + ["tables kept in whole uV"]
    return "{\n" + ",\n".join(f"{json.dumps(name)}: {json.dumps(value)}" for name, value in record.items()) + "\n}\n"


def from_text(text):
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"lane figures are not JSON: {error}") from None
    if not isinstance(record, dict) or "generated" not in record:
        raise ModelError("lane figures lack the line that says what wrote them")
    known = {item.name for item in fields(LaneParams) if not item.name.startswith("_")}
    unknown = set(record) - known - {"generated"}
    if unknown:
        raise ModelError(f"lane figures hold unknown keys {sorted(unknown)}")
    values = {}
    for name, value in record.items():
        if name == "generated":
            continue
        if name in TABLES and value is not None:
            value = np.asarray(value, dtype=float) / SCALE
        elif name in ARRAYS and value is not None:
            value = np.asarray(value, dtype=float)
        elif isinstance(value, list) and name != "notes":
            value = tuple(value)
        values[name] = value
    return LaneParams(**values)


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read lane figures {path}: {error}") from None
    return from_text(text)
