import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CROSSINGS = ("xs_cold_fastrc", "xf_hot_lowv_slowrc", "xs_highv_fastrc_cold", "xs_highv_fastrc_hot")

# Locked corners run by hand for comparison; a bench without them shows "not run"
REFERENCES = ("ss_cold", "ff_hot")

# The last line of every unit deck, so a log without it is a run that stopped early
LAST_FIGURE = "cpu_s"
LOG_FAULTS = ("Timestep too small", "aborted", "Error:", "error:")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class CrossedError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    low: float = None
    high: float = None
    source: str = ""

    def misses(self, value):
        return ((self.low is not None and value < self.low)
                or (self.high is not None and value > self.high))

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return ""


# FIGURES READ AT EACH CORNER
# A budget is the block's own in the architecture. A row is the limit row that the figure feeds,
# which judges it on another bench.
BENCHES = {
    "ser_2to1": (
        Figure("settle_ps", high=50, source="budget"),
        Figure("delay_ps"),
    ),
    "ser_4to1_short": (
        Figure("errors", high=0, source="row ser_4to1_errors"),
        Figure("setup_min_ps", low=60, source="budget"),
        Figure("hold_min_ps", low=60, source="budget"),
        Figure("ui_error_min_ps", low=-3, source="budget"),
        Figure("ui_error_max_ps", high=3, source="budget"),
    ),
    "tx_driver": (
        Figure("zq_up_code", low=4, high=59, source="budget"),
        Figure("zq_dn_code", low=4, high=59, source="budget"),
        Figure("zq_up_ohm", low=45, high=55, source="row impedance_up"),
        Figure("zq_dn_ohm", low=45, high=55, source="row impedance_down"),
        Figure("zq_up_step_ohm", high=2, source="budget"),
        Figure("zq_dn_step_ohm", high=2, source="budget"),
        Figure("rise_20_80_ps"),
        Figure("fall_80_20_ps"),
    ),
    "hybrid": (
        Figure("bal_code"),
        Figure("bal_margin_low", low=1, source="budget"),
        Figure("bal_margin_high", low=1, source="budget"),
        Figure("echo_pct_null", high=15, source="row residual_echo"),
        Figure("delay_mismatch_ps", low=-1, high=1, source="budget"),
        Figure("replica_power_mw"),
    ),
    "rx_preamp": (
        Figure("gain_min", low=1.5, source="budget"),
        Figure("gain_spread_pct", high=5, source="budget"),
        Figure("bandwidth_ghz", low=10, source="budget"),
        Figure("failed_analyses", high=0, source="bench"),
    ),
    "rx_slicer": (
        Figure("ckq_rise_ps", high=40, source="budget"),
        Figure("ckq_fall_ps", high=40, source="budget"),
        Figure("trim_range_mv", low=126, source="budget"),
        Figure("trim_step_mv", high=2, source="budget"),
        Figure("trim_carry_mv", low=0, source="budget"),
    ),
    "rx_demux": (
        Figure("errors", high=0, source="bench"),
        Figure("window_min_ps"),
        Figure("window_max_ps"),
        Figure("worst_latch_setup_ps", low=10, source="budget"),
        Figure("worst_latch_hold_ps", low=10, source="budget"),
        Figure("worst_flop_setup_ps", low=10, source="budget"),
        Figure("worst_flop_hold_ps", low=10, source="budget"),
    ),
    "clk_rx": (
        Figure("duty_cycle_pct", low=48, high=52, source="budget"),
        Figure("delay_ps"),
        Figure("pad_swing_mv"),
        Figure("clk_duty_code0_pct"),
        Figure("clk_duty_code63_pct"),
    ),
    "deskew_rest": (
        Figure("range_ps", low=70, source="row deskew_range"),
        Figure("max_step_ps", high=5, source="row deskew_step"),
        Figure("min_step_ps", low=0, source="row deskew_monotonic"),
    ),
    "clk_div": (
        Figure("phase_ok", low=1, source="budget"),
        Figure("ck4g_high_ps"),
        Figure("ck4g_low_ps"),
    ),
    "clk_buf": (
        Figure("skew_rise_ps"),
        Figure("skew_fall_ps"),
        Figure("delay_ps"),
    ),
}


# LOG READING

def log_figures(text):
    """Every value printed as 'name = number' in a run's log, as a list for each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        figures.setdefault(match.group(1), []).append(value)
    return figures


def read_run(path, wanted):
    """The wanted figures and the CPU seconds of one unit deck run."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    text = path.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines()
              if any(marker in line for marker in LOG_FAULTS)]
    if faults:
        raise CrossedError(f"{path} reports {faults[0]!r}")

    figures = log_figures(text)
    if LAST_FIGURE not in figures:
        raise CrossedError(f"{path} ends before {LAST_FIGURE}")
    result = {}
    for name in tuple(wanted) + (LAST_FIGURE,):
        values = figures.get(name, [])
        if not values:
            raise CrossedError(f"{path} lacks {name}")
        if len(values) > 1:
            raise CrossedError(f"{path} prints {name} {len(values)} times")
        if not math.isfinite(values[0]):
            raise CrossedError(f"{path} has no number for {name}")
        result[name] = values[0]
    return result


def collect(folder, benches=BENCHES, corners=CROSSINGS, references=REFERENCES):
    """Figures by bench and corner, and the runs that failed with their reason."""
    folder = Path(folder)
    results = {}
    failures = {}
    for bench, figures in benches.items():
        wanted = [figure.name for figure in figures]
        for corner in corners + references:
            path = folder / bench / corner / "run.log"
            if corner in references and not path.parent.exists():
                continue
            try:
                results[bench, corner] = read_run(path, wanted)
            except CrossedError as error:
                failures[bench, corner] = str(error)
    return results, failures


# TABLE

def cell(value, figure):
    text = f"{value:.4g}"
    return f"{text} (miss)" if figure.misses(value) else text


def rows(results, failures, benches=BENCHES, corners=CROSSINGS + REFERENCES):
    table = []
    for bench, figures in benches.items():
        for figure in figures + (Figure(LAST_FIGURE),):
            row = [bench, figure.name]
            for corner in corners:
                if (bench, corner) in failures:
                    row.append("run failed")
                elif (bench, corner) in results:
                    row.append(cell(results[bench, corner][figure.name], figure))
                else:
                    row.append("not run")
            row += [figure.limit(), figure.source]
            table.append(row)
    return table


def misses(results, benches=BENCHES, corners=CROSSINGS + REFERENCES):
    found = []
    for bench, figures in benches.items():
        for corner in corners:
            if (bench, corner) not in results:
                continue
            for figure in figures:
                value = results[bench, corner][figure.name]
                if figure.misses(value):
                    found.append((bench, figure.name, corner, value, figure.limit()))
    return found


def list_table(table, corners=CROSSINGS + REFERENCES):
    header = ["Bench", "Figure", *corners, "Limit", "From"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + table:
        lines.append(f"   * - {row[0] or ' '}")
        lines += [f"     - {item}" if item else "     -" for item in row[1:]]
    return "\n".join(lines) + "\n"


def plain_table(table, corners=CROSSINGS + REFERENCES):
    header = ["bench", "figure", *corners, "limit", "from"]
    widths = [max(len(str(row[k])) for row in [header] + table) for k in range(len(header))]
    return "\n".join("  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip()
                     for row in [header] + table) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the unit decks' figures at the crossed corners")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--rst", type=Path)
    args = parser.parse_args(argv)

    results, failures = collect(args.folder)
    table = rows(results, failures)
    print(plain_table(table), end="")
    for bench, name, corner, value, limit in misses(results):
        print(f"miss: {bench}.{name} = {value:g} at {corner}, limit {limit}")
    for (bench, corner), reason in failures.items():
        print(f"failed: {bench} at {corner}: {reason}")
    if args.rst:
        args.rst.write_text(list_table(table))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
