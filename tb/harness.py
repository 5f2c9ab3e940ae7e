import pickle
import tempfile
from pathlib import Path

from model.lane import FAULTS, UI, LaneParams
from tb import sim

_BUILT = {}


def train_on_model(params, seed, lanes=17, fault0="healthy", work_dir=None, skew0_s=None,
                   far_phase0_s=None, offsets0_mv=None, far_phase_s=None, balances=False):
    """Trains both dies of the logic on one set of lane figures (Icarus, closed around the model).

    Returns lane 0's codes of die A (zq_up, zq_dn, bal, ofs_a, ofs_b, dsk as signed codes),
    sig_dsk and sig_kind (the step-4 sampling code and signature of lane 0), cal_failures (trims
    that ran out of range on either die), train_us (die A's reset release to link up, None when
    it never came up), link_up, fail (die A's FAIL fields), far_phase_s and skew_s (lane 0 of
    die A as its model was given them) and trace (die A's codes against 2 GHz cycles). Raises sim.SimulationError when the simulation can't run.

    far_phase_s puts the far end of every lane at one phase, which far_phase0_s then overrides on
    lane 0. With balances, balance_lanes holds the trained bal of every lane on both dies and its
    model's null on run bits at that lane's far phase.
    """
    if not isinstance(params, LaneParams):
        raise TypeError("params must be LaneParams")
    if fault0 not in FAULTS:
        raise ValueError(f"fault0 must be one of {', '.join(FAULTS)}, got {fault0!r}")
    for name, value in (("far_phase0_s", far_phase0_s), ("far_phase_s", far_phase_s)):
        if value is not None and not 0 < value < UI:
            raise ValueError(f"{name} must lie inside one UI, got {value!r}")
    if skew0_s is not None and not abs(skew0_s) < UI:
        raise ValueError(f"skew0_s must be under one UI, got {skew0_s!r}")
    if offsets0_mv is not None and (len(offsets0_mv) != 2 or not all(abs(value) <= 60 for value in offsets0_mv)):
        raise ValueError(f"offsets0_mv must be two offsets within 60 mV, got {offsets0_mv!r}")
    if work_dir is None:
        work_dir = tempfile.mkdtemp(prefix="train_on_model_")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)

    # One build a lane count for the whole process
    build_dir = work_dir / f"sim_build_{lanes}"
    if lanes not in _BUILT:
        _BUILT[lanes] = (sim.build(lanes, build_dir), build_dir)
    runner, build_dir = _BUILT[lanes]

    path = work_dir / "params.pkl"
    with open(path, "wb") as handle:
        pickle.dump(params, handle)
    spec = {"name": "train", "check": "phase_step" if balances else "train", "seed": int(seed),
            "lanes": lanes, "params": str(path),
            "faults": [[die, 0, fault0] for die in (0, 1)] if fault0 != "healthy" else []}
    # Lane 0 of die A can take the transistor lane's own skew, transmitter phase and slicer
    # offsets, so its trained codes are the ones that lane needs
    if skew0_s is not None:
        spec["skews"] = [[0, 0, float(skew0_s)]]
    phases = {}
    if far_phase_s is not None:
        phases = {lane: float(far_phase_s) for lane in range(lanes)}
    if far_phase0_s is not None:
        phases[0] = float(far_phase0_s)
    if phases:
        spec["phases"] = [[lane, value] for lane, value in phases.items()]
    if offsets0_mv is not None:
        spec["offsets"] = [[0, 0, [float(value) for value in offsets0_mv]]]
    results = sim.run(runner, build_dir, "cases_in_turn", [spec], work_dir / "run")
    if len(results) != 1:
        raise sim.SimulationError("train_on_model: the simulation gave no result for its case")
    result = results[0]
    if "error" in result:
        raise sim.SimulationError(f"train_on_model: {result['error']}")
    figures = result["figures"]
    out = {name: figures.get(name) for name in ("zq_up", "zq_dn", "bal", "ofs_a", "ofs_b", "dsk", "sig_dsk",
                                                   "sig_kind", "cal_failures", "link_up", "fail",
                                                   "far_phase_s", "skew_s")}
    out["train_us"] = figures.get("train_us_a")
    if balances:
        out["balance_lanes"] = figures.get("balance_lanes")
    out["checks"] = result["checks"]
    out["trace"] = result.get("trace")
    return out
