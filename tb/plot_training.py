import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STEPS = {  # sequencer states grouped into the training steps, for shading
    "ZQ_UP": "1", "ZQ_DN": "1", "OFS": "2", "PROBE": "3", "BAL": "3", "SIG_LAG": "4", "SIG_DSK": "4",
    "SIG_LOW": "4", "SIG_FINE": "4", "DSK_WAIT": "5", "DSK": "5", "ALIGN": "5", "LINK": "link",
}


def main():
    parser = argparse.ArgumentParser(description="training trace of the logic bench's healthy case")
    parser.add_argument("summary", help="summary.json of a case (build/logic/healthy/summary.json)")
    parser.add_argument("output")
    args = parser.parse_args()
    result = json.loads(Path(args.summary).read_text())
    trace = result.get("trace")
    if not trace or not trace["cycle"]:
        print(f"plot: no trace in {args.summary}", file=sys.stderr)
        return 1

    # Up to half a microsecond after the last step change of die A
    states = result.get("states", [])
    changes = [index for index in range(1, len(trace["state"])) if trace["state"][index] != trace["state"][index - 1]]
    stop = min(len(trace["cycle"]), (changes[-1] if changes else len(trace["cycle"])) + 32)
    trace = {key: value[:stop] for key, value in trace.items()}
    time = np.array(trace["cycle"]) * 0.5e-3
    lanes = len(trace["codes"][0])
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.4), sharex=True)
    axes[0].step(time, trace["zq_up"], where="post", label="zq_up")
    axes[0].step(time, trace["zq_dn"], where="post", label="zq_dn")
    for axis, name in zip(axes[1:], ("ofs_a", "bal", "dsk")):
        for lane in range(lanes):
            axis.step(time, [row[lane][name] for row in trace["codes"]], where="post", label=f"lane {lane}")
        axis.set_ylabel(name)
    axes[0].set_ylabel("zq")
    axes[0].legend(loc="upper right", fontsize=7, ncol=2)
    axes[1].legend(loc="upper right", fontsize=7, ncol=4)

    # Step labels of die A along the top
    labels = [STEPS.get(states[index], "") if index < len(states) else "" for index in trace["state"]]
    start = 0
    for index in range(1, len(labels) + 1):
        if index == len(labels) or labels[index] != labels[start]:
            if labels[start]:
                for axis in axes:
                    axis.axvspan(time[start], time[min(index, len(time) - 1)], alpha=0.08 * (start % 2 + 1),
                                 color="grey", lw=0)
                axes[0].text((time[start] + time[min(index, len(time) - 1)]) / 2, 1.02, labels[start],
                             transform=axes[0].get_xaxis_transform(), ha="center", fontsize=8)
            start = index
    axes[-1].set_xlabel("time from power-up (us); steps of die A along the top")
    figure.tight_layout()
    figure.savefig(args.output, dpi=72)
    return 0


if __name__ == "__main__":
    sys.exit(main())
