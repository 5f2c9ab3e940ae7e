import math
import re
from pathlib import Path

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
PARAM = re.compile(r"\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)

# ngspice's banner in a command bench's output, and the model eye's note
BANNER_PREFIXES = ("******", "** ", "Batch mode", "Simulation output goes to rawfile: ",
                   "Comments and warnings go to log-file: ")
NOTE_HEADER = "model eye ("


class RunError(RuntimeError):
    pass


def run_name(text):
    """A run's name as given on a command line, for the sentence or title that cites it."""
    if not text.strip():
        raise ValueError("the run needs a name")
    return text.strip()


def read_figures(path):
    """Every "name = value" figure of a bench's command.log. Any line that is neither a
    figure, a blank, ngspice's banner nor the model eye's indented note is refused."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    figures = {}
    in_note = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            in_note = False
            continue
        if in_note and line.startswith("  "):
            continue
        in_note = line.startswith(NOTE_HEADER)
        if in_note or line.startswith(BANNER_PREFIXES):
            continue

        match = FIGURE.fullmatch(line.rstrip())
        if not match:
            raise RunError(f"{path}:{number}: unparsed line {line!r}")
        name, text = match.groups()
        if name in figures:
            raise RunError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite: {text!r}")
        figures[name] = value
    if not figures:
        raise RunError(f"{path} holds no figures")
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise RunError(f"{where} lacks the figure {name}")
    return figures[name]


def deck_param(path, name):
    """The value that a run's header or deck gives one .param. A deck that repeats its header
    must repeat the value."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        match = PARAM.fullmatch(line.strip())
        if match and match.group(1).lower() == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise RunError(f"{path}: .param {name} is not a number: {match.group(2)!r}") from None
    if not values:
        raise RunError(f"{path} sets no {name}")
    if len(set(values)) > 1:
        raise RunError(f"{path} sets {name} to {len(set(values))} values")
    return values[0]


def run_param(folder, name):
    """A corner parameter of one run folder, from its header (command benches) or its deck."""
    folder = Path(folder)
    for source in (folder / "header.spice", folder / "run.sp"):
        if source.is_file():
            return deck_param(source, name)
    raise RunError(f"{folder} holds neither header.spice nor run.sp")


def wire_scale_folders(bench_folder, corner):
    """The run folders of one bench at one corner with single and with doubled receiver wire
    loads, each checked against the rx_wire_scale that its own header sets."""
    bench_folder = Path(bench_folder)
    names = {1: (corner, f"{corner}_rx_wire_scale_1", f"{corner}_rx_wire_scale_1.0"),
             2: (f"{corner}_rx_wire_scale_2", f"{corner}_rx_wire_scale_2.0")}
    found = {}
    for scale, candidates in names.items():
        present = [bench_folder / name for name in candidates if (bench_folder / name).is_dir()]
        if not present:
            raise RunError(f"{bench_folder} holds no {corner} run at rx_wire_scale {scale}")
        if len(present) > 1:
            raise RunError(f"{bench_folder} holds {len(present)} {corner} runs at rx_wire_scale "
                           f"{scale}: {', '.join(path.name for path in present)}")
        actual = run_param(present[0], "rx_wire_scale")
        if actual != scale:
            raise RunError(f"{present[0]} was run at rx_wire_scale {actual:g}, not {scale}")
        found[scale] = present[0]
    return found[1], found[2]


def doubled_corners(bench_folder):
    """Corners at which a bench folder holds a run with doubled receiver wire loads."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise RunError(f"{bench_folder} is missing")
    corners = set()
    for path in bench_folder.iterdir():
        match = re.fullmatch(r"(.+)_rx_wire_scale_2(\.0)?", path.name)
        if path.is_dir() and match:
            corners.add(match.group(1))
    if not corners:
        raise RunError(f"{bench_folder} holds no run with doubled receiver wire loads")
    return corners
