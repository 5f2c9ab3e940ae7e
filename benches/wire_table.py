#!/usr/bin/env python3
import argparse
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise, measure, train  # noqa: E402
from benches.run_log import (RunError, doubled_corners, figure, read_figures, run_name,  # noqa: E402
                             wire_scale_folders)

LIMITS = ROOT / "signoff" / "duplex.limits.toml"
SLICER_CORNER = "ss_hot"
# The rx_slicer unit deck prints 999 for a q edge that never came
NO_EDGE_PS = 999


@dataclass
class Row:
    label: str
    cells: dict  # corner to (single, doubled) text


def corner_order(limits=LIMITS):
    try:
        with open(limits, "rb") as stream:
            corners = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"can't read the corners of {limits}: {error}") from None
    if not corners:
        raise RunError(f"{limits} names no corner")
    return corners


def paired_corners(bench_folder, order):
    """Corners with a doubled-load run of the bench, in the limits file's order. Each must
    have its single-load run too."""
    found = doubled_corners(bench_folder)
    unknown = sorted(found - set(order))
    if unknown:
        raise RunError(f"{bench_folder} holds runs at corners that the limits file does not name: {unknown}")
    return [corner for corner in order if corner in found]


def pair_figures(bench_folder, corner):
    """(folder, figures) of the single-load run and of the doubled-load run."""
    return tuple((folder, read_figures(folder / "command.log"))
                 for folder in wire_scale_folders(bench_folder, corner))


def fixed(decimals):
    return lambda value: f"{value:.{decimals}f}"


def code_text(value):
    if value != int(value):
        raise RunError(f"a trained code reads {value}, not an integer")
    return str(int(value))


# SLICER UNIT DECK

def slicer_timing(folder):
    log = Path(folder) / "run.log"
    try:
        # the deck's last figure, so the run reached its end
        text = measure.check_log(log, required="trim_carry_mv")
        values = characterise.log_figures(text, ("ckq_rise_ps", "ckq_fall_ps"))
    except (measure.MeasureError, characterise.CharacteriseError) as error:
        raise RunError(f"{log}: {error}") from None
    for name, value in values.items():
        if value <= 0 or value >= NO_EDGE_PS:
            raise RunError(f"{log}: {name} = {value:g}, the slicer did not resolve")
    return values


# TABLES

def figure_row(label, runs, name, text):
    cells = {}
    for corner, pair in runs.items():
        cells[corner] = tuple(text(figure(figures, name, folder / "command.log"))
                              for folder, figures in pair)
    return Row(label, cells)


def code_rows(runs, bench):
    """A row for every trained code that differs between the loads at one corner at least."""
    rows = [figure_row(f"Trained ``{name}`` ({bench} bench)", runs, f"{name}_code", code_text)
            for name in train.CODE_RANGES]
    return [row for row in rows if any(single != doubled for single, doubled in row.cells.values())]


def lane_rows(spec, order):
    folder = Path(spec) / "lane"
    corners = paired_corners(folder, order)
    runs = {corner: pair_figures(folder, corner) for corner in corners}
    rows = [figure_row("Eye height at the slicer input (mV)", runs, "eye_height_mv", fixed(2)),
            figure_row("Eye width at the slicer input (UI)", runs, "eye_width_ui", fixed(3))]
    return corners, rows + code_rows(runs, "lane")


def train_rows(spec, order):
    folder = Path(spec) / "train"
    corners = paired_corners(folder, order)
    runs = {corner: pair_figures(folder, corner) for corner in corners}
    rows = [figure_row("Peak residual echo, % of the pad swing", runs, "residual_echo_pct", fixed(2)),
            figure_row("Settled residual echo, % of the pad swing", runs,
                       "residual_echo_settled_pct", fixed(2))]
    rows += [figure_row(f"Offset trim step of slicer {side.upper()} (mV a code)", runs,
                        f"trim_step_{side}_mv", fixed(3)) for side in ("a", "b")]
    return corners, rows + code_rows(runs, "train")


def slicer_rows(slicer_spec, corner=SLICER_CORNER):
    single, doubled = wire_scale_folders(Path(slicer_spec) / "rx_slicer", corner)
    timings = [slicer_timing(single), slicer_timing(doubled)]
    return [corner], [Row("Slicer clock to q at 5 mV, q rising (ps)",
                          {corner: tuple(f"{timing['ckq_rise_ps']:.1f}" for timing in timings)}),
                      Row("Slicer clock to q at 5 mV, q falling (ps)",
                          {corner: tuple(f"{timing['ckq_fall_ps']:.1f}" for timing in timings)})]


def list_table(corners, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    for corner in corners:
        lines += [f"     - {corner}, single", f"     - {corner}, doubled"]
    for row in rows:
        lines.append(f"   * - {row.label}")
        for corner in corners:
            for text in row.cells[corner]:
                if not text:
                    raise RunError(f"{row.label} at {corner} has no value")
                lines.append(f"     - {text}")
    return lines


def moved_note(rows, bench):
    if any(row.label.startswith("Trained") for row in rows):
        return []
    return ["", f"No trained code of the {bench} bench moved."]


def paragraph(text):
    return textwrap.wrap(text, width=100) + [""]


def table(spec, slicer_spec, name, slicer_name):
    spec = Path(spec)
    if not spec.is_dir():
        raise RunError(f"{spec} is missing")
    order = corner_order()
    lane_corners, lane = lane_rows(spec, order)
    train_corners, trained = train_rows(spec, order)
    slicer_corners, slicer = slicer_rows(slicer_spec)

    lines = [
        ".. Generated by benches/wire_table.py from a run's figures. Edit the generator, not this file.",
        "",
        "Receiver wire loads doubled",
        "===========================",
        "",
        *paragraph("The doubled wire loads (``rx_wire_scale`` = 2) double the wire capacitance on the "
                   "inputs of the preamp and of both slicers, and stand in for layout. Each corner "
                   "gives the figure with single loads, then with doubled loads. The figures come "
                   f"from {name}."),
        "Lane bench",
        "----------",
        "",
        *paragraph("The lane trains again at each load and runs on its own codes and far phase."),
        *list_table(lane_corners, lane),
        *moved_note(lane, "lane"),
        "",
        "Train bench and characterisation",
        "--------------------------------",
        "",
        *paragraph("The trim step is the mean step a code of the slicer's threshold from ``ofs`` -63 "
                   "to 63, taken from the corner's characterisation, with the slicer driven through "
                   "the preamp's load resistance and its input wires at the run's load."),
        *list_table(train_corners, trained),
        *moved_note(trained, "train"),
        "",
        "Slicer timing",
        "-------------",
        "",
        *paragraph("The characterisation does not time the slicer, so the ``rx_slicer`` unit deck "
                   f"was run at {', '.join(slicer_corners)} with its input wires at each load "
                   f"({slicer_name})."),
        *list_table(slicer_corners, slicer),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins with single and doubled receiver wire loads")
    parser.add_argument("spec", type=Path, help="the spec folder of a whole signoff run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--slicer-run", type=Path, required=True,
                        help="the spec folder of the rx_slicer unit deck run at both loads")
    parser.add_argument("--run-name", required=True, type=run_name,
                        help="the run, as the sentence 'The figures come from ...' ends")
    parser.add_argument("--slicer-run-name", required=True, type=run_name,
                        help="the unit deck run, as it is named in parentheses")
    args = parser.parse_args(argv)
    try:
        text = table(args.spec, args.slicer_run, args.run_name, args.slicer_run_name)
    except RunError as error:
        print(f"wire_table.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
