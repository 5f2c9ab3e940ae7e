#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, measure, rawfile  # noqa: E402
from benches.frame import FAR_START, BenchError, Delays  # noqa: E402
from benches.run_log import (RunError, figure, read_figures, run_name, run_param,  # noqa: E402
                             wire_scale_folders)

LIMITS = ROOT / "signoff" / "duplex.limits.toml"
# The bench prints the eye height to 0.01 mV
PRINTED_MV = 0.01


def scan(time, value, instants, bits, offsets, ui=lane.UI):
    """Eye height at every offset of the sampling instants, each the least one minus the
    greatest zero over every instant."""
    offsets = measure._vector("offsets", offsets)
    instants = measure._vector("instants", instants)
    return np.array([measure.eye(time, value, instants + offset, bits, ui)[0] for offset in offsets])


def check_centre(offsets, heights, printed_mv, where):
    """The scan at offset zero must read the eye height that the bench printed, or the scan
    read another signal, other instants or other bits than the bench did."""
    zero = np.flatnonzero(np.isclose(offsets, 0.0, rtol=0.0, atol=1e-15))
    if zero.size != 1:
        raise RunError("the scan must hold offset zero exactly once")
    centre_mv = heights[zero[0]] * 1e3
    if not abs(centre_mv - printed_mv) <= PRINTED_MV:
        raise RunError(f"{where}: the scan reads {centre_mv:.2f} mV at the slicer instants, "
                       f"and the bench printed {printed_mv:.2f} mV")


def run_delays(figures, where):
    """The delays that place the far bits at the slicer, as the lane bench printed them. Only our
    launch modulo a UI is printed, which is all that the slicer's bits depend on."""
    value = {name: figure(figures, f"{name}_delay_ps", where) * 1e-12
             for name in ("tx", "trace", "far", "rx")}
    launch = FAR_START + figure(figures, "our_edge_after_far_ps", where) * 1e-12
    return Delays(launch_s=launch, tx_s=value["tx"], trace_s=value["trace"], far_s=value["far"],
                  rx_s=value["rx"])


def stop_time(deck):
    """The stop time of a lane deck's one transient."""
    if not Path(deck).is_file():
        raise RunError(f"{deck} is missing")
    lines = [line.split() for line in Path(deck).read_text().splitlines()
             if line.lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise RunError(f"{deck} holds {len(lines)} .tran lines, not one with a stop time")
    try:
        return measure.positive("stop time", lines[0][2])
    except measure.InputError:
        raise RunError(f"{deck}: the .tran stop time {lines[0][2]!r} is not a plain number") from None


def lane_scan(folder, offsets):
    """Eye height at the slicer input of a finished lane run against the offset of the lane's own
    slicer instants, with the far bits placed as the bench placed them."""
    folder = Path(folder)
    where = folder / "command.log"
    figures = read_figures(where)
    vdd = run_param(folder, "vdd")
    stop = stop_time(folder / "lane.sp")
    raw = folder / "lane.raw"
    if not raw.is_file():
        raise RunError(f"{raw} is missing")
    try:
        waves = rawfile.read_raw(raw)
        measure.check_complete(waves["time"], stop)
        value, instants, truth, lag = lane.slicer_truth(
            waves, vdd, lane.SETTLE_TIME, figure(figures, "far_phase_ps", where) * 1e-12,
            run_delays(figures, where))
        heights = scan(waves["time"], value, instants, truth, offsets)
    except (measure.MeasureError, BenchError) as error:
        raise RunError(f"{folder}: {error}") from None
    if lag != figure(figures, "lag_eye_bits", where):
        raise RunError(f"{where}: the far bits sit at lag {lag}, and the bench found "
                       f"{figure(figures, 'lag_eye_bits', where):g}")
    check_centre(offsets, heights, figure(figures, "eye_height_mv", where), where)
    return heights


def eye_limit_mv(corner, limits=LIMITS):
    try:
        with open(limits, "rb") as stream:
            rows = tomllib.load(stream)["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"can't read the rows of {limits}: {error}") from None
    # the single-load and the doubled-load rows draw one line, so they must agree
    found = {float(row["min"]) for row in rows if row.get("figure") == "lane.eye_height_mv"
             and corner in row.get("corners", [])}
    if len(found) != 1:
        raise RunError(f"{limits} gives {len(found)} eye height limits at {corner}, not one")
    return found.pop()


def offsets_ps(span, step):
    count = span / step
    if span <= 0 or step <= 0 or not math.isclose(count, round(count)):
        raise RunError(f"a span of {span} ps is not a whole number of {step} ps steps")
    return np.arange(-round(count), round(count) + 1) * step


def plot(offsets, scans, limit_mv, corner, name, output):
    chart, axes = plt.subplots(figsize=(6, 3.8), dpi=80)
    for (label, heights), style in zip(scans.items(), ("-", "--")):
        axes.plot(offsets * 1e12, heights * 1e3, style, marker=".", label=label)
    axes.axhline(limit_mv, color="tab:red", linewidth=0.8, label=f"limit {limit_mv:g} mV")
    axes.axvline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("sampling offset from the slicer clock edges (ps)")
    axes.set_ylabel("eye height at the slicer input (mV)")
    axes.set_title(f"Lane bench at {corner}\nfrom {name}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    chart.tight_layout()
    chart.savefig(output, pil_kwargs={"optimize": True})
    plt.close(chart)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye height against sampling offset at both wire loads")
    parser.add_argument("spec", type=Path, help="the spec folder of a whole signoff run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run-name", required=True, type=run_name,
                        help="the run, as the title 'from ...' ends")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--span-ps", type=float, default=20.0)
    parser.add_argument("--step-ps", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        offsets = offsets_ps(args.span_ps, args.step_ps) * 1e-12
        single, doubled = wire_scale_folders(args.spec / "lane", args.corner)
        scans = {"single wire loads": lane_scan(single, offsets),
                 "doubled wire loads": lane_scan(doubled, offsets)}
        limit = eye_limit_mv(args.corner)
    except RunError as error:
        print(f"margin_scan.py: {error}", file=sys.stderr)
        return 1
    plot(offsets, scans, limit, args.corner, args.run_name, args.output)
    for label, heights in scans.items():
        print(f"{label}: " + ", ".join(f"{offset * 1e12:+.0f} ps {height * 1e3:.1f} mV"
                                       for offset, height in zip(offsets, heights)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
