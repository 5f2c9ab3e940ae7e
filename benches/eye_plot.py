#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, rawfile  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye at the slicer input from a lane run")
    parser.add_argument("raw", type=Path, help="lane.raw of a lane bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="Slicer input, lane bench at tt (transistors)")
    parser.add_argument("--far-phase-ps", type=float, default=0.0,
                        help="the far phase that the lane bench printed (far_phase_ps)")
    args = parser.parse_args(argv)

    waves = rawfile.read_raw(args.raw)
    time = waves["time"]
    differential = lane.wave(waves, "v(xlane.rx_p)") - lane.wave(waves, "v(xlane.rx_n)")
    instants = lane.slicer_instants(waves, args.vdd, lane.SETTLE_TIME)
    height, width, _lag = lane.slicer_eye(waves, args.vdd, lane.SETTLE_TIME, args.far_phase_ps * 1e-12)

    # one trace per sampling instant, one UI either side
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    figure, axes = plt.subplots(figsize=(7, 4.4), dpi=80)
    for instant in instants[instants < time[-1] - lane.UI]:
        axes.plot(offsets * 1e12, np.interp(instant + offsets, time, differential) * 1e3,
                  color="tab:blue", linewidth=0.6, antialiased=False)
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the slicer clock edge (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"{args.title}\n{len(instants)} samples, height {height * 1e3:.0f} mV, "
                   f"width {width:.2f} UI at the clock edge", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, pil_kwargs={"optimize": True})
    return 0


if __name__ == "__main__":
    sys.exit(main())
