import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import frame, measure, pwl, rawfile
from model import prbs

ROOT = Path(__file__).resolve().parent.parent

UI = 62.5e-12
PERIOD_4G = 4 * UI
PERIOD_8G = 2 * UI
BENCH_EDGE = 18e-12
TIME_STEP = 1e-12
MAX_STEP = 2e-12
WAVE_STEP = 0.25e-12
WORKERS = 2
# Decks that the lane bench times itself by, with their CPU seconds printed
LANE_TIMING_DECKS = ("echo_far0", "echo_far1", "launch")

# Every pattern starts at PATTERN_START from the operating point of its first bit,
# which is the state after that bit has been sent forever. The bit lists handed to
# the model carry HISTORY_BITS copies of it in front.
PATTERN_START = 100e-12
HISTORY_BITS = 16
ECHO_BITS = 28
FAR_BITS = 20
# Our bits with the far end held at each level, at the far runs' bal. The model fits only
# their change from the quiet echo, which dies within four UI, so 12 bits are enough.
HELD_BITS = 12
OUR_WAVE_START = 100
FAR_WAVE_START = 0

# The check pattern starts at bit 100 of our PRBS7, so that it holds the
# alternating bits, the run of seven ones, the run of six zeros and the step
# between them. The first SETTLE_BITS are start-up and are not judged.
CHECK_START = 100
CHECK_BITS = 40
SETTLE_BITS = 8

ZQ_FIRST_CODES = (0, 16, 32, 48, 63)
ZQ_WINDOW = (-2, 3)
# Echo waves are taken this far either side of the null that the hybrid shows at DC, so
# that each has a clear main cursor and the null lies between them at every corner.
BAL_SPREAD = 16
DC_BAL_CODES = (0, 16)
RESET_ZQ = 32
# One clock path a deskew code, each run until the second rising edge of the far clock
# has crossed it at the slowest corner. A code changed under a running clock takes many
# periods to settle, because the switched load charges through its NMOS switch, so every
# code starts from its own operating point instead.
DESKEW_STOPS = {0: 0.5e-9, 32: 0.63e-9, 63: 0.78e-9}
# A code whose path outlasts its run is run once more, this much longer. The slow corners
# need it at the top codes (600 ps at code 63 at ss_hot), and the typical corner saves the time.
DESKEW_LONGER = 1.6
# Slicer pairs behind one preamp and one clock buffer: (slicer A's code, slicer B's code).
# The trim is binary and bends at bit 5, so the model is straight between 0, bit 5 alone and
# the whole trim. The other sign is the mirror image, which the offset bench checks.
OFS_PAIRS = ((0, 0), (32, -32), (63, -63))
THRESHOLD_STEPS = 7


class CharacteriseError(RuntimeError):
    pass


class ShortRun(CharacteriseError):
    pass


# ENVIRONMENT

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError("environment lacks " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise CharacteriseError(f"{name} names a missing file: {os.environ[name]}")
    if not os.environ.get("PDK_ROOT"):
        raise CharacteriseError("environment lacks PDK_ROOT")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise CharacteriseError(f"missing BSIM-CMG model: {osdi}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise CharacteriseError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    if not 0.3 < vdd < 1.5:
        raise CharacteriseError(f"SIGNOFF_VDD = {vdd} is not a supply of this kit")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": vdd,
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "osdi": osdi,
    }


# CODE PINS

def unsigned_pins(value, width=6):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise CharacteriseError(f"code {value!r} is not an integer")
    if not 0 <= value < 2 ** width:
        raise CharacteriseError(f"code {value} is outside 0..{2 ** width - 1}")
    return ["vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1)]


def bal_pins(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise CharacteriseError(f"bal {value!r} is not an integer")
    if not -32 <= value <= 31:
        raise CharacteriseError(f"bal = {value} is outside -32..31")
    return unsigned_pins(int(value) & 0x3F)


def ofs_pins(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise CharacteriseError(f"ofs {value!r} is not an integer")
    if not -63 <= value <= 63:
        raise CharacteriseError(f"ofs = {value} is outside -63..63")
    return ["vdd" if value > 0 else "0"] + unsigned_pins(abs(int(value)))


def zq_pins(up, dn):
    return unsigned_pins(up) + unsigned_pins(dn)


# RUNNER

@dataclass
class Deck:
    name: str
    text: str
    kind: str                 # "op", "tran" or "control"
    stop_time: float = 0.0
    markers: tuple = ()


@dataclass
class Result:
    deck: Deck
    waves: dict = field(default_factory=dict)
    log: str = ""
    cpu_s: float = 0.0


def write_spiceinit(folder, osdi):
    """The folder's .spiceinit, replaced in one step and only when it changes, because a run
    starting beside another would otherwise read it half written."""
    path = folder / ".spiceinit"
    text = f"set num_threads=1\nosdi {osdi}\n"
    if path.is_file() and path.read_text() == text:
        return
    spare = folder / ".spiceinit.new"
    spare.write_text(text)
    os.replace(spare, path)


def _start(env, deck):
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["osdi"])
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    for suffix in (".raw", ".log"):
        (folder / f"{deck.name}{suffix}").unlink(missing_ok=True)
    command = ["ngspice", "-b", "-o", f"{deck.name}.log"]
    if deck.kind != "control":
        command += ["-r", f"{deck.name}.raw"]
    try:
        return subprocess.Popen(command + [path.name], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    except OSError as error:
        raise CharacteriseError(f"ngspice did not start: {error}") from None


def _finish(env, deck, code, cpu):
    folder = env["dir"]
    log_path = folder / f"{deck.name}.log"
    if code != 0:
        raise CharacteriseError(f"ngspice exited with {code} on {deck.name}; see {log_path}")
    markers = deck.markers
    if deck.kind in ("op", "tran"):
        markers = ("No. of Data Rows", "Total analysis time") + tuple(markers)
    try:
        text = measure.check_log(log_path, markers)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None
    result = Result(deck, log=text, cpu_s=cpu)
    if deck.kind in ("op", "tran"):
        try:
            result.waves = rawfile.read_raw(folder / f"{deck.name}.raw")
            if deck.kind == "tran":
                measure.check_complete(result.waves["time"], deck.stop_time)
        except (measure.MeasureError, KeyError) as error:
            raise CharacteriseError(f"{deck.name}: {error}") from None
    return result


def run_decks(env, decks):
    """Run the decks, at most WORKERS at once, and return their results by name."""
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise CharacteriseError("two decks share a name")
    waiting = list(decks)
    running = {}
    results = {}
    try:
        while waiting or running:
            while waiting and len(running) < WORKERS:
                deck = waiting.pop(0)
                process = _start(env, deck)
                running[process.pid] = (process, deck)
            # wait4 gives the CPU time of each run, which getrusage can't split
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            process, deck = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
            results[deck.name] = _finish(env, deck, process.returncode, cpu)
    finally:
        for process, _ in running.values():
            if process.poll() is None:
                process.kill()
            process.wait()
    return results


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise CharacteriseError(f"the raw file lacks {name}")
    return np.asarray(waves[key], dtype=float)


def log_figures(text, names):
    """Values echoed as 'name = number' in a control deck's log, one for each name."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"unparsed value in log line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"log line {line.strip()!r} is not finite")
            if match.group(1) in found:
                raise CharacteriseError(f"{match.group(1)} is printed twice in the log")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError("the log lacks " + ", ".join(missing))
    return found


# DECK PARTS

def _deck_head(env, title, channel=False):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    if channel:
        lines.append(f".include {ROOT / 'benches' / 'channel.sp'}")
    lines += ["", "* SUPPLIES", "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}"]
    return lines


def _bench_input(name, node, points, vdd, size="INVx2_ASAP7_75t_R"):
    """A PWL source into a kit inverter whose output is node; points are node's levels."""
    turned = [(time, vdd - value) for time, value in points]
    return [pwl.spice_pwl(f"v{name}", f"{name}_src", "0", turned),
            f"x{name} 0 vdd_bench {name}_src {node} {size}"]


def pattern_points(bits, vdd, t0):
    return pwl.bits_pwl(bits, UI, 0.0, vdd, BENCH_EDGE, t0=t0)


def quiet_then_pattern(bits, vdd, t0):
    """Mid-rail up to the first edge, centred on t0, then the bits from t0."""
    ramp = BENCH_EDGE / 0.6
    if t0 < ramp:
        raise CharacteriseError(f"a pattern from mid-rail can't start at {t0:.4e} s")
    points = pattern_points(bits, vdd, t0)
    return [(0.0, vdd / 2), (t0 - ramp / 2, vdd / 2), (t0 + ramp / 2, points[0][1])] + \
        [point for point in points if point[0] > t0 + ramp / 2]


def our_pattern(count, start=0):
    return prbs.prbs7(count, start=start, side="a")


def far_pattern(count, start=FAR_WAVE_START):
    return prbs.prbs7(count, start=start, side="b")


def with_history(bits):
    return np.concatenate([np.full(HISTORY_BITS, bits[0], dtype=np.uint8), bits])


def on_grid(time, waves, stop):
    """Waves on a uniform grid of WAVE_STEP from 0 to stop, so one time vector serves every run."""
    grid = np.arange(int(round(stop / WAVE_STEP)) + 1) * WAVE_STEP
    if time[-1] < grid[-1] * (1 - 1e-9):
        raise CharacteriseError(f"a run ends at {time[-1]:.4e} s, before {stop:.4e} s")
    return grid, [np.interp(grid, time, wave) for wave in waves]


# DRIVER IMPEDANCE

def impedance_deck(env, name, half, codes):
    """One driver for each code, its pad held at mid-rail, d set so that `half` conducts."""
    if half not in ("up", "dn"):
        raise CharacteriseError(f"half must be 'up' or 'dn', got {half!r}")
    level = env["vdd"] if half == "up" else 0.0
    lines = _deck_head(env, f"driver {half} impedance against zq code", channel=False)
    lines += ["", "* DATA HELD", *_bench_input("data", "d", [(0.0, level)], env["vdd"]),
              "", "* DRIVERS, PADS HELD AT MID-RAIL"]
    for code in codes:
        pins = " ".join(zq_pins(code, code))
        lines.append(f"xdriver{code} d {pins} 0 pad{code} vdd 0 tx_driver")
        lines.append(f"vpad{code} pad{code} 0 {{vdd/2}}")
    lines += [
        "",
        # Source stepping first, because gmin stepping crawls on the stacked gates
        ".options gminsteps=0 itl1=15 rshunt=1e9",
        ".op",
        ".end",
    ]
    return Deck(name, "\n".join(lines) + "\n", "op")


def preamp_output(waves, bits):
    """rx_p - rx_n on the characterisation grid, up to the end of a run of this many bits."""
    return on_grid(vector(waves, "time"), [vector(waves, "v(rx_p)") - vector(waves, "v(rx_n)")],
                   hybrid_stop(bits))


def impedance(half, vdd, pad_v, current):
    """Driver half impedance from an operating point with its pad held by a source.

    current is the source's branch current, positive into its + terminal (ngspice's
    sign), so a pull-up pushes a positive current and a pull-down a negative one."""
    for label, number in (("vdd", vdd), ("pad voltage", pad_v), ("current", current)):
        if number is None or not math.isfinite(float(number)):
            raise CharacteriseError(f"{label} is missing or not finite")
    if half == "up":
        drop, flowing = vdd - pad_v, current
    elif half == "dn":
        drop, flowing = pad_v, -current
    else:
        raise CharacteriseError(f"half must be 'up' or 'dn', got {half!r}")
    if not 0 < pad_v < vdd:
        raise CharacteriseError(f"pad at {pad_v} V is not between the rails")
    if flowing <= 0:
        raise CharacteriseError(
            f"{half} half carries {current:.4g} A, the wrong way for a conducting {half} half")
    return drop / flowing


def impedances(env, result, half, codes):
    waves = result.waves
    table = {}
    for code in codes:
        pad = vector(waves, f"v(pad{code})")[0]
        current = vector(waves, f"i(vpad{code})")[0]
        table[code] = impedance(half, env["vdd"], float(pad), float(current))
    return table


def fifty_ohm_code(table):
    """Fractional code where the conductance, linear between measured codes, reaches 1/50 S."""
    codes = sorted(table)
    if len(codes) < 2:
        raise CharacteriseError("need two codes or more to place 50 Ohm")
    conductance = np.array([1.0 / table[code] for code in codes])
    if np.any(np.diff(conductance) <= 0):
        raise CharacteriseError("driver conductance does not rise with code")
    target = 1.0 / 50.0
    if target <= conductance[0]:
        return float(codes[0])
    if target >= conductance[-1]:
        return float(codes[-1])
    return float(np.interp(target, conductance, codes))


def window_codes(centre):
    low = int(math.floor(centre)) + ZQ_WINDOW[0]
    high = int(math.floor(centre)) + ZQ_WINDOW[1]
    return [code for code in range(low, high + 1) if 0 <= code <= 63]


# HYBRID AND PREAMP

FAR_MODES = ("quiet", "send", "open", "short", "quiet_then_send")


@dataclass
class Hybrid:
    name: str
    zq_up: int
    zq_dn: int
    bal: int
    our_bits: np.ndarray = None     # None: our driver holds our_level
    our_level: int = 0
    far: str = "quiet"              # mid-rail behind 50 Ohm, a PRBS, open or shorted to mid-rail
    far_bits: np.ndarray = None
    far_from: int = 0               # quiet_then_send: the bit at which far_bits begin


def hybrid_stop(bit_count):
    return PATTERN_START + (bit_count + 2) * UI


def hybrid_deck(env, spec):
    vdd = env["vdd"]
    if spec.far not in FAR_MODES:
        raise CharacteriseError(f"far end mode must be one of {', '.join(FAR_MODES)}")
    sending = spec.far in ("send", "quiet_then_send")
    if sending != (spec.far_bits is not None):
        raise CharacteriseError(f"{spec.name}: far bits go with the far end modes that send")
    if isinstance(spec.far_from, bool) or not isinstance(spec.far_from, (int, np.integer)) \
            or spec.far_from < 0 or (spec.far_from and spec.far != "quiet_then_send"):
        raise CharacteriseError(f"{spec.name}: far_from = {spec.far_from!r} needs mode "
                                "'quiet_then_send' and a bit count")
    counts = [len(spec.our_bits)] if spec.our_bits is not None else []
    if spec.far_bits is not None:
        counts.append(spec.far_from + len(spec.far_bits))
    if not counts:
        raise CharacteriseError(f"{spec.name}: neither end sends a pattern")
    stop = hybrid_stop(max(counts))
    zq = " ".join(zq_pins(spec.zq_up, spec.zq_dn))
    bal = " ".join(bal_pins(spec.bal))
    if spec.our_bits is not None:
        our = pattern_points(spec.our_bits, vdd, PATTERN_START)
    elif spec.our_level in (0, 1):
        our = [(0.0, vdd * spec.our_level)]
    else:
        raise CharacteriseError(f"our level must be 0 or 1, got {spec.our_level!r}")

    lines = _deck_head(env, f"hybrid and preamp, {spec.name}", channel=True)
    lines += [
        "",
        "* OUR DATA",
        *_bench_input("data", "d", our, vdd),
        "cw_d d 0 {1f*cap_scale}",
        "",
        "* DRIVER, REPLICA AND PAD",
        f"xdriver d {zq} 0 pad vdd 0 tx_driver",
        f"xreplica d {zq} 0 {bal} rep vdd 0 tx_replica",
        "xpad pad vdd 0 pad",
        "cw_pad pad 0 {1f*cap_scale*rx_wire_scale}",
        "cw_rep rep 0 {1f*cap_scale*rx_wire_scale}",
        "",
        "* PREAMP INTO BOTH SLICERS",
        "xpreamp pad rep rx_p rx_n vdd 0 rx_preamp",
        "cw_rx_p rx_p 0 {1f*cap_scale*rx_wire_scale}",
        "cw_rx_n rx_n 0 {1f*cap_scale*rx_wire_scale}",
        # The slicer clocks are held low, so the slicers load the preamp as in
        # precharge and the wave carries no kickback.
        "xslicer_a rx_p rx_n 0 0 0 0 0 0 0 0 slice_a vdd 0 rx_slicer",
        "xslicer_b rx_p rx_n 0 0 0 0 0 0 0 0 slice_b vdd 0 rx_slicer",
        "cw_slice_a slice_a 0 {1f*cap_scale}",
        "cw_slice_b slice_b 0 {1f*cap_scale}",
        "",
        "* CHANNEL",
        "xtrace pad far trace3mm",
        "",
        "* FAR END",
        "xfar_pad far vdd 0 pad",
    ]
    if spec.far == "quiet":
        lines += ["vfar_mid far_src 0 {vdd/2}", "rfar far_src far 50"]
    elif spec.far == "send":
        points = pattern_points(spec.far_bits, vdd, PATTERN_START)
        lines += [pwl.spice_pwl("vfar_data", "far_src", "0", points), "rfar far_src far 50"]
    elif spec.far == "quiet_then_send":
        points = quiet_then_pattern(spec.far_bits, vdd, PATTERN_START + spec.far_from * UI)
        lines += [pwl.spice_pwl("vfar_data", "far_src", "0", points), "rfar far_src far 50"]
    elif spec.far == "short":
        lines += ["vfar_short far 0 {vdd/2}"]
    lines += [
        "",
        # The replica's operating point needs a shunt on every node at the cold corner
        ".options klu rshunt=1e9",
        f".tran {TIME_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".save v(d) v(pad) v(rep) v(rx_p) v(rx_n) v(far)",
        ".end",
    ]
    return Deck(spec.name, "\n".join(lines) + "\n", "tran", stop_time=stop)


def launch_time(time, d, vdd, bits):
    """Instant at which bit 0 starts at the driver input: the pattern start plus the
    mean delay from the scheduled bit boundaries to the mid-rail crossings of d."""
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if not changes:
        raise CharacteriseError("the pattern has no edge")
    delays = []
    for index in changes:
        scheduled = PATTERN_START + index * UI
        rising = bits[index] == 1
        found = edge_after(time, d, vdd / 2, scheduled - UI / 2, rising)
        if found is None or found > scheduled + UI / 2:
            raise CharacteriseError(f"d has no {'rising' if rising else 'falling'} edge "
                                    f"near {scheduled:.4e} s")
        delays.append(found - scheduled)
    return PATTERN_START + float(np.mean(delays))


def arrival_delay(time, target, bits, start):
    """Mean delay from the far source's bit boundaries (its edges are centred on them) to the
    next crossing of target in the same sense, at the middle of target's swing after start."""
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise CharacteriseError("too little of the wave after start")
    level = (target[keep].max() + target[keep].min()) / 2
    delays = []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        scheduled = PATTERN_START + index * UI
        if scheduled < start:
            continue
        found = edge_after(time, target, level, scheduled, bits[index] == 1)
        if found is None or found > scheduled + UI:
            raise CharacteriseError(f"no {'rising' if bits[index] else 'falling'} crossing within a UI "
                                    f"of the far edge at {scheduled:.4e} s")
        delays.append(found - scheduled)
    if len(delays) < 2:
        raise CharacteriseError("fewer than two far edges to time")
    return float(np.mean(delays))


def crossing_delay(time, source, target, start):
    """Mean delay from each mid-swing crossing of source to the next one of target in the
    same sense, each wave at the middle of its own swing after start."""
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise CharacteriseError("too little of the wave after start")
    delays = []
    for rising in (True, False):
        levels = [(wave[keep].max() + wave[keep].min()) / 2 for wave in (source, target)]
        sources = edges(time, source, levels[0], rising)
        targets = edges(time, target, levels[1], rising)
        for instant in sources[(sources >= start) & (sources < time[-1] - UI)]:
            following = targets[(targets > instant) & (targets <= instant + UI)]
            if following.size != 1:
                raise CharacteriseError(f"{following.size} target crossings within a UI of "
                                        f"the source crossing at {instant:.4e} s")
            delays.append(following[0] - instant)
    if len(delays) < 2:
        raise CharacteriseError("fewer than two crossings to time")
    return float(np.mean(delays))


# DELAY FROM EDGES

def edge_span(time, wave, start):
    """Mean 20 to 80% time of the wave's edges after start, over 0.6: the span of a straight
    edge with the same slope through mid-swing. Levels are the wave's extremes after start, and
    an edge counts when it passes both levels within one UI."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise CharacteriseError("too little of the wave after start")
    low, high = wave[keep].min(), wave[keep].max()
    if not high > low:
        raise CharacteriseError("the wave does not move after start")
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    spans = []
    for rising in (True, False):
        first, second = (lower, upper) if rising else (upper, lower)
        starts = edges(time, wave, first, rising)
        ends = edges(time, wave, second, rising)
        for instant in starts[(starts >= start) & (starts < time[-1] - UI)]:
            following = ends[(ends > instant) & (ends <= instant + UI)]
            if following.size:
                spans.append(following[0] - instant)
    if len(spans) < 4:
        raise CharacteriseError(f"{len(spans)} full edges to time, fewer than 4")
    return float(np.mean(spans) / 0.6)


def edges(time, value, level, rising):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size != value.size or time.size < 2:
        raise CharacteriseError("a wave needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CharacteriseError("a wave holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise CharacteriseError("time runs backwards")
    return frame.crossings(time, value, level, rising)


def edge_after(time, value, level, after, rising):
    found = edges(time, value, level, rising)
    found = found[found > after]
    return float(found[0]) if found.size else None


def anchored_delay(time, source, target, level, after, before, period):
    """Rising-edge delay of the last target edge that arrives by `before` from a source edge
    at or after `after`.

    The whole number of periods is the one nearest the first edge pair, so a pulse lost
    after the first does not shift the pairing. A first pulse lost inside the deskew line
    shifts it by a period, which deskew_table corrects."""
    sources = edges(time, source, level, True)
    targets = edges(time, target, level, True)
    if sources.size == 0:
        raise CharacteriseError("no rising edge in the source")
    if targets.size == 0:
        raise ShortRun("no rising edge in the target")
    if targets[0] <= sources[0]:
        raise CharacteriseError("the target's first rising edge comes before the source's")
    first = targets[0] - sources[0]
    launched = sources[sources >= after]
    if launched.size:
        for arrival in targets[targets <= before][::-1]:
            delays = arrival - launched
            nearest = delays[np.argmin(np.abs(delays - first))]
            if abs(nearest - first) <= period / 2:
                return float(nearest)
    raise ShortRun(f"no target edge by {before:.4e} s from a source edge at or after "
                   f"{after:.4e} s")


def delay_near(time, source, target, level, source_rising, target_rising, after, before,
               reference, period):
    """Delay from the last source edge at or after `after` to the target edge that lies
    within a quarter period of reference after it, by `before`. The target edge of a clock
    other than the source's, or of the other sense, is never that near."""
    sources = edges(time, source, level, source_rising)
    targets = edges(time, target, level, target_rising)
    for start in sources[sources >= after][::-1]:
        near = targets[np.abs(targets - start - reference) <= period / 4]
        if near.size and near[0] <= before:
            return float(near[0] - start)
    raise ShortRun(f"no target edge within a quarter period of {reference:.4e} s after a "
                   f"source edge between {after:.4e} and {before:.4e} s")


# RESIDUAL ECHO

# The residual check sends our pattern with the far end quiet and holds our last bit
# RESIDUAL_TAIL_BITS more. Then, with our driver held at each level in turn, the far end
# steps between its rails, and the settled ends of those holds give the preamp's far-end
# gain at this corner and wire load.
RESIDUAL_TAIL_BITS = 2
GAIN_HOLD_BITS = 5
# The gain read over the last UI of each hold and over the UI before must agree this closely.
GAIN_SETTLED = 0.02
# A far step that moves the pad less than this has not happened.
MIN_FAR_STEP = 0.05


@dataclass
class ResidualCheck:
    hybrid: Hybrid
    bits: np.ndarray        # our pattern, from PATTERN_START
    start: float            # residual window, far end quiet
    stop: float
    holds: list             # (end of hold, our level, far level) for each far step


def residual_check(name, zq_up, zq_dn, bal, bits):
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size <= SETTLE_BITS + 2:
        raise CharacteriseError(f"{bits.size} bits leave no residual window")
    last = int(bits[-1])
    states = ((last, 0), (last, 1), (1 - last, 1), (1 - last, 0))
    tail = bits.size + RESIDUAL_TAIL_BITS

    # The far source leaves mid-rail half an edge before its first bit, so that bit comes
    # one bit after the window.
    first = tail + 1
    ours = np.concatenate([bits, np.full(first - bits.size, last, dtype=np.uint8)] +
                          [np.full(GAIN_HOLD_BITS, our, dtype=np.uint8) for our, _ in states])
    far = np.concatenate([np.full(GAIN_HOLD_BITS, level, dtype=np.uint8) for _, level in states])
    holds = [(PATTERN_START + (first + (index + 1) * GAIN_HOLD_BITS) * UI, our, level)
             for index, (our, level) in enumerate(states)]
    hybrid = Hybrid(name, zq_up, zq_dn, bal, our_bits=ours, far="quiet_then_send",
                    far_bits=far, far_from=first)
    return ResidualCheck(hybrid, bits, PATTERN_START + SETTLE_BITS * UI,
                         PATTERN_START + tail * UI, holds)


def _waves(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10:
        raise CharacteriseError("a wave needs a time vector of ten points or more")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise CharacteriseError("time holds NaN or runs backwards")
    arrays = []
    for wave in waves:
        if wave is None:
            raise CharacteriseError("a wave is missing")
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise CharacteriseError("a wave and its time vector differ in length")
        if not np.all(np.isfinite(wave)):
            raise CharacteriseError("a wave holds NaN or infinite values")
        arrays.append(wave)
    return time, arrays


def _mean_over(time, wave, start, stop):
    if start < time[0] or stop > time[-1]:
        raise CharacteriseError(f"{start:.4e} to {stop:.4e} s is outside the run")
    return float(np.mean(np.interp(np.linspace(start, stop, 65), time, wave)))


def far_gain(time, pad, output, holds):
    """Gain from the pad to the preamp output (rx_p - rx_n) for the far end's step between
    its rails, as the mean over our two held levels. holds: (end of hold, our level, far
    level) for the four states."""
    time, (pad, output) = _waves(time, pad, output)
    ends = {(our, far): stop for stop, our, far in holds}
    if sorted(ends) != [(0, 0), (0, 1), (1, 0), (1, 1)] or len(holds) != 4:
        raise CharacteriseError("the far steps need exactly one hold at each of the four states")
    gains = {}
    for our in (0, 1):
        readings = []
        for earlier in (0, 1):
            steps = []
            for wave in (pad, output):
                level = {far: _mean_over(time, wave, ends[our, far] - (earlier + 1) * UI,
                                         ends[our, far] - earlier * UI) for far in (0, 1)}
                steps.append(level[1] - level[0])
            if steps[0] < MIN_FAR_STEP:
                raise CharacteriseError(f"the far end's step moves the pad by "
                                        f"{steps[0] * 1e3:.1f} mV with our bit at {our}")
            readings.append(steps[1] / steps[0])
        if readings[0] <= 0:
            raise CharacteriseError(f"the preamp output falls as the far end rises (gain "
                                    f"{readings[0]:.3f} with our bit at {our}); rx_p and rx_n "
                                    "are swapped")
        if abs(readings[0] - readings[1]) > GAIN_SETTLED * readings[0]:
            raise CharacteriseError(f"the far step has not settled by the end of its hold "
                                    f"(gain {readings[1]:.3f}, then {readings[0]:.3f})")
        gains[our] = readings[0]
    return (gains[0] + gains[1]) / 2, gains


def settled_instants(time, pad, bits, t0, start, stop):
    """Centres, at the pad, of the bits whose neighbours equal them, between start and stop.
    Bit k is scheduled from t0 + k * UI, and the pad's own delay is the mean over the bit
    boundaries of its first crossing of mid-swing in the right sense within 1.5 UI. The next
    crossing in that sense can't come sooner than 2 UI."""
    time, (pad,) = _waves(time, pad)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 3 or not np.all((bits == 0) | (bits == 1)):
        raise CharacteriseError("the bits must be three or more of 0 and 1")
    if not time[0] <= start < stop <= time[-1]:
        raise CharacteriseError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    keep = (time >= start) & (time <= stop)
    level = (pad[keep].max() + pad[keep].min()) / 2
    delays = []
    for index in range(1, bits.size):
        scheduled = t0 + index * UI
        if bits[index] == bits[index - 1] or not start <= scheduled <= stop - 1.5 * UI:
            continue
        found = edge_after(time, pad, level, scheduled, bool(bits[index]))
        if found is None or found > scheduled + 1.5 * UI:
            raise CharacteriseError(f"the pad has no {'rising' if bits[index] else 'falling'} "
                                    f"edge within 1.5 UI of {scheduled:.4e} s")
        delays.append(found - scheduled)
    if len(delays) < 2:
        raise CharacteriseError("fewer than two bit boundaries in the window")
    if max(delays) - min(delays) > UI / 4:
        spread = (max(delays) - min(delays)) * 1e12
        raise CharacteriseError(f"the pad's delays spread over {spread:.1f} ps, so its edges "
                                "are not our bits'")
    delay = float(np.mean(delays))
    instants = {0: [], 1: []}
    for index in range(1, bits.size - 1):
        instant = t0 + delay + (index + 0.5) * UI
        if bits[index - 1] == bits[index] == bits[index + 1] and start <= instant <= stop:
            instants[int(bits[index])].append(instant)
    for value, found in instants.items():
        if not found:
            raise CharacteriseError(f"no {value} in the window has neighbours equal to it")
    return np.sort(np.array(instants[0] + instants[1]))


def residual_echo(time, pad, output, gain, bits, t0, start, stop):
    """Residual echo at the preamp output between start and stop, far end quiet: the peak of
    |output| and its largest value at the settled instants, each referred to the pad by the
    far-end gain and as a share of the pad's swing in the window."""
    time, (pad, output) = _waves(time, pad, output)
    try:
        gain = measure.positive("gain", gain)
    except measure.InputError as error:
        raise CharacteriseError(str(error)) from None
    if not time[0] <= start < stop <= time[-1]:
        raise CharacteriseError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise CharacteriseError("too few points in the residual window")
    swing = float(pad[keep].max() - pad[keep].min())
    if swing <= 0:
        raise CharacteriseError("the pad does not move in the window, so there is no swing")
    peak = float(np.abs(output[keep]).max())
    instants = settled_instants(time, pad, bits, t0, start, stop)
    settled = float(np.abs(np.interp(instants, time, output)).max())
    return {"peak_v": peak / gain, "settled_v": settled / gain, "swing_v": swing,
            "pct": 100 * peak / gain / swing, "settled_pct": 100 * settled / gain / swing,
            "settled_count": int(instants.size)}


# LAUNCH DECK
# The 4:1 stage alone gives the phase of our edges at tx_data, read after LAUNCH_FIRST, and the
# pipelines add frame.SERIALISER_BITS whole UIs. At ff_cold the whole serialiser put bit 0 of the
# first word 30.4 ps into its UI and the 4:1 stage alone 30.3 ps.
LAUNCH_FIRST = 0.3e-9
LAUNCH_STOP = 0.6e-9
LAUNCH_EDGES = 4
LAUNCH_SPREAD = 4e-12
LAUNCH_MAX_STEP = 1.5e-12


def launch_deck(env, zq_up, zq_dn, bal):
    """The 4:1 stage on the lane's bench phases, with the driver and replica as its load. The
    streams are held at 1, 0, 1, 0, so tx_data changes on every select window; the 2:1 stages
    and the words only fill the pipeline, which sets the whole UIs and not the phase."""
    vdd = env["vdd"]
    zq = " ".join(zq_pins(zq_up, zq_dn))
    balance = " ".join(bal_pins(bal))
    stimulus = frame.Stimulus()
    cycles = int(np.ceil(LAUNCH_STOP / PERIOD_4G)) + 1
    for phase in range(4):
        points = pwl.clock_pwl(PERIOD_4G, cycles, 0.0, vdd, BENCH_EDGE, t0=frame.TX_START + phase * UI)
        frame.bench_driver(stimulus, f"tx_ck{phase}", points, vdd, "INVx4_ASAP7_75t_R")
    for stream in range(4):
        frame.bench_driver(stimulus, f"ser{stream}", [(0.0, vdd * (1 - stream % 2))], vdd, "INVx2_ASAP7_75t_R")
    lines = [
        "* ardent-duplex 4:1 serialiser and driver, for our launch phase",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "* SUPPLIES",
        "vip vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* BENCH PHASES AND STREAMS",
        *stimulus.lines,
        "",
        "* SERIALISER, DRIVER AND REPLICA",
        "xser4 ser3 ser2 ser1 ser0 tx_ck3 tx_ck2 tx_ck1 tx_ck0 tx_data vdd 0 ser_4to1",
        f"xdriver tx_data {zq} 0 data_pad vdd 0 tx_driver",
        f"xreplica tx_data {zq} 0 {balance} rep vdd 0 tx_replica",
        "xdata_pad data_pad vdd 0 pad",
        "vline line_mid 0 {vdd/2}",
        "rline line_mid data_pad 50",
        "",
        "* WIRES",
    ]
    for node in ("ser0", "ser1", "ser2", "ser3", "tx_data", "data_pad", "rep"):
        lines.append(f"cw_{node} {node} 0 {{1f*cap_scale}}")
    for node in ("tx_ck0", "tx_ck1", "tx_ck2", "tx_ck3"):
        lines.append(f"cw_{node} {node} 0 {{3f*cap_scale}}")
    lines += [
        "",
        ".options klu rshunt=1e10",
        f".tran {TIME_STEP:.3g} {LAUNCH_STOP:.6g} 0 {LAUNCH_MAX_STEP:.3g} uic",
        ".save v(tx_data)",
        ".end",
    ]
    return Deck("launch", "\n".join(lines) + "\n", "tran", stop_time=LAUNCH_STOP)


def launch_figures(waves, vdd):
    """Our bit 0's start at tx_data in the lane bench's time: SERIALISER_BITS whole UIs after
    TX_START, plus the phase of the launch deck's tx_data edges after TX_START."""
    time = np.asarray(frame.wave(waves, "time"), dtype=float)
    data = np.asarray(frame.wave(waves, "v(tx_data)"), dtype=float)
    if time.size < 2 or time[-1] < LAUNCH_STOP * (1 - 1e-6):
        raise frame.BenchError("the launch deck's run is too short")
    edges = np.concatenate([frame.crossings(time, data, vdd / 2, rising=True),
                            frame.crossings(time, data, vdd / 2, rising=False)])
    edges = edges[edges > LAUNCH_FIRST]
    if edges.size < LAUNCH_EDGES:
        raise frame.BenchError(f"tx_data has {edges.size} edges in the launch deck, fewer than {LAUNCH_EDGES}")
    turns = np.exp(2j * np.pi * (edges - frame.TX_START) / UI)
    phase = float(np.angle(np.mean(turns)) / (2 * np.pi) * UI) % UI
    spread = np.abs((edges - frame.TX_START - phase + UI / 2) % UI - UI / 2)
    if spread.max() > LAUNCH_SPREAD:
        raise frame.BenchError(f"tx_data edges lie up to {spread.max() * 1e12:.1f} ps from their mean phase")
    return {"tx_data_s": frame.TX_START + frame.SERIALISER_BITS * UI + phase, "edges": int(edges.size)}


# FORWARDED CLOCK PATH

CLOCK_START = 100e-12


def clock_source(vdd, stop):
    """The far clock: at mid-rail, then low half a period before its first rise at
    CLOCK_START. Resting at mid-rail keeps the receiver's AC coupling at its running level."""
    ramp = BENCH_EDGE / 0.6
    cycles = int(math.ceil((stop - CLOCK_START) / PERIOD_8G)) + 1
    first_fall = CLOCK_START - PERIOD_8G / 2
    return [(0.0, vdd / 2), (first_fall - ramp / 2, vdd / 2)] + \
        pwl.clock_pwl(PERIOD_8G, cycles, 0.0, vdd, BENCH_EDGE, t0=CLOCK_START)


def deskew_deck(env, name, code, stop):
    """The forwarded clock path at one deskew code, from the far clock source through the
    trace, pad, clock receiver, deskew line and clock buffer to both slicers' clocks."""
    vdd = env["vdd"]
    pins = " ".join(unsigned_pins(code))
    lines = _deck_head(env, f"forwarded clock path at deskew code {code}", channel=True)
    lines += [
        "",
        "* FAR CLOCK",
        pwl.spice_pwl("vclock", "clock_src", "0", clock_source(vdd, stop)),
        "rfar clock_src far 50",
        "xfar_pad far vdd 0 pad",
        "",
        "* CLOCK PATH",
        "xtrace far pad trace3mm",
        "xpad pad vdd 0 pad",
        "cw_pad pad 0 {1f*cap_scale}",
        "xrx pad ck vdd 0 clk_rx",
        f"xdeskew ck {pins} ckd vdd 0 clk_deskew",
        "xbuf ckd clk clkb vdd 0 clk_buf",
        # Held in reset, the divider still loads ckd with its clock inputs
        "xdiv ckd vdd ck4g ck2g vdd 0 clk_div",
        "xslicer_a rest_p rest_n clk 0 0 0 0 0 0 0 qa vdd 0 rx_slicer",
        "xslicer_b rest_p rest_n clkb 0 0 0 0 0 0 0 qb vdd 0 rx_slicer",
        "cw_qa qa 0 {1f*cap_scale}",
        "cw_qb qb 0 {1f*cap_scale}",
    ]
    for node in ("ck", "ckd", "clk", "clkb", "ck4g", "ck2g"):
        lines.append(f"cw_{node} {node} 0 {{3f*cap_scale}}")
    lines += [
        "",
        "* SLICER INPUTS NEAR THE PREAMP'S OUTPUT COMMON MODE, 20 MV APART",
        "vrest_p rest_p 0 {0.78*vdd + 0.01}",
        "vrest_n rest_n 0 {0.78*vdd - 0.01}",
        "",
        ".options klu rshunt=1e10",
        f".tran {TIME_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".save v(clock_src) v(ck) v(ckd) v(clk) v(clkb)",
        ".end",
    ]
    return Deck(name, "\n".join(lines) + "\n", "tran", stop_time=stop)


def path_delays(env, result):
    """Delay from the far clock source to slicer A's clock (rising edges) and to slicer B's
    (falling source edges, rising clkb) on a running clock: the last edge of each sense that
    leaves after the clock's first rise and arrives within the run. The first rise follows
    the start from mid-rail and only fixes the whole number of periods."""
    waves = result.waves
    time = vector(waves, "time")
    level = env["vdd"] / 2
    source = vector(waves, "v(clock_src)")
    ck, ckd = vector(waves, "v(ck)"), vector(waves, "v(ckd)")
    after = CLOCK_START + PERIOD_8G / 4
    to_a = anchored_delay(time, source, vector(waves, "v(clk)"), level, after, time[-1],
                          PERIOD_8G)
    to_b = delay_near(time, source, vector(waves, "v(clkb)"), level, False, True, after,
                      time[-1], to_a, PERIOD_8G)
    line_rise = anchored_delay(time, ck, ckd, level, after, time[-1], PERIOD_8G)
    line_fall = delay_near(time, ck, ckd, level, False, False, after, time[-1], line_rise,
                           PERIOD_8G)
    return {"delay_s": (to_a + to_b) / 2, "a_s": to_a, "b_s": to_b,
            "line_s": (line_rise + line_fall) / 2}


def whole_periods(codes, delays, period):
    """Periods to take off each delay so that every step continues the one before it
    within half a period.

    From rest, the first clock pulse dies inside the deskew line at its top codes at the
    slow corners (the load nets of stages resting high start near vdd and slow their first
    falling edges), and the first edge pair then reads one period late. The first two codes
    are short enough to keep their first pulse."""
    shifts = [0] * len(codes)
    kept = list(delays)
    for index in range(2, len(codes)):
        slope = (kept[index - 1] - kept[index - 2]) / (codes[index - 1] - codes[index - 2])
        predicted = kept[index - 1] + slope * (codes[index] - codes[index - 1])
        shifts[index] = int(round((kept[index] - predicted) / period))
        kept[index] -= shifts[index] * period
    return shifts


def deskew_table(env, results):
    """results: deskew code to its run. Fails unless the delay rises with code."""
    table = {"codes": [], "delay_s": [], "a_s": [], "b_s": [], "line_s": []}
    for code in sorted(results):
        table["codes"].append(code)
        for key, value in path_delays(env, results[code]).items():
            table[key].append(value)
    for source, keys in (("a_s", ("a_s", "b_s", "delay_s")), ("line_s", ("line_s",))):
        shifts = whole_periods(table["codes"], table[source], PERIOD_8G)
        for key in keys:
            table[key] = [value - shift * PERIOD_8G for value, shift in zip(table[key], shifts)]
    if len(table["codes"]) < 2 or np.any(np.diff(table["delay_s"]) <= 0):
        raise CharacteriseError("the clock path delay does not rise with deskew code")
    return table


# SLICER THRESHOLD
# The slicers sit behind a preamp at rest, as in the lane and the offset bench, because the
# kickback into the preamp's outputs adds to the trim: driven by 2.5 kOhm resistors the trim
# read half of what it reaches behind the preamp. Every decision follows one clock period with
# the slicer's input at rest, as the logic's offset search decides, because the slicers
# remember their last decision near the threshold and a bisection would otherwise read its
# own path.

SLICER_RANGE_PER_CODE = 9e-3
SLICER_ZERO_RANGE = 0.05
# A code's range starts this far on the other side of zero, so that a weak trim still lies inside
SLICER_BELOW_ZERO = 0.02
# The hybrid's idle impedances to mid-rail, as the offset bench has them: the driver's
# calibrated 50 Ohm beside the quiet far end's 50 Ohm at the pad, the replica's 100 Ohm slices
# beside its own 100 Ohm load. Both are calibrated against the reference, so no res_scale.
SLICER_LINE_OHM = 25
SLICER_REP_OHM = 50
SLICER_PAD_F = 150e-15
SLICER_HALF_PAD_F = 75e-15
# A slicer reads its decision and takes its next level this long after its own bench clock
# edge, while it precharges
SLICER_CLOCK_RISE = PERIOD_8G / 4
SLICER_APPLY = 10e-12


class SearchEnd(CharacteriseError):
    pass


def threshold_bracket(code):
    """Search range (V at the slicer input) of the slicer threshold at an offset code."""
    if code == 0:
        return -SLICER_ZERO_RANGE, SLICER_ZERO_RANGE
    high = SLICER_RANGE_PER_CODE * abs(code)
    return (-SLICER_BELOW_ZERO, high) if code > 0 else (-high, SLICER_BELOW_ZERO)


def slicer_stops():
    """(side, time, step, reads) of every stop: for each bisection step, a stop that sets
    the probe level a period before the stop that reads the decision. At the read the input
    returns to rest. A's stops follow a rise of the bench clock, B's the fall after it."""
    stops = []
    for step in range(THRESHOLD_STEPS):
        for elapsed, reads in ((2 * step + 1, False), (2 * step + 2, True)):
            rise = SLICER_CLOCK_RISE + elapsed * PERIOD_8G
            stops += [("a", rise + SLICER_APPLY, step, reads),
                      ("b", rise + PERIOD_8G / 2 + SLICER_APPLY, step, reads)]
    return stops


def _set_level(slicer, value=None):
    """Control lines that put a slicer's input at a level vector's entry, or at rest."""
    if value is None:
        return [f"alter vxp{slicer} dc = 0", f"alter vxn{slicer} dc = 0"]
    return [f"let value = {value}/2", f"alter vxp{slicer} dc = $&value",
            f"let value = 0 - {value}/2", f"alter vxn{slicer} dc = $&value"]


def slicer_deck(env, name, pairs):
    """One copy a pair (slicer A's code, slicer B's code): a preamp at rest through the
    hybrid's idle impedances, A on clk and B on clkb of its own clock buffer, each slicer's
    level set by a series source pair between the preamp's outputs and its inputs. One
    transient on a running clock, stopped at every step of every slicer's bisection."""
    vdd = env["vdd"]
    codes = [code for pair in pairs for code in pair]
    slicers = list(zip("ab" * len(pairs), codes))
    # A sine starting at its peak puts every clock inverter's input at a rail for the
    # operating point and needs fewer time points than a PWL clock.
    lines = _deck_head(env, "slicer threshold against offset code")
    lines += ["", "* PREAMP INPUTS AT REST", "vmid mid 0 {vdd/2}", "", "* BENCH CLOCK",
              f"vclock clock_src 0 sin({vdd / 2:.6g} {vdd / 2:.6g} {1 / PERIOD_8G:.6g} 0 0 90)"]
    saved = []
    for copy in range(len(pairs)):
        lines += [
            "",
            f"* COPY {copy}",
            f"rline{copy} mid line{copy} {SLICER_LINE_OHM}",
            f"cline{copy} line{copy} 0 {{{SLICER_PAD_F:.4g}*cap_scale}}",
            f"rrep{copy} mid rep{copy} {SLICER_REP_OHM}",
            f"crep{copy} rep{copy} 0 {{{SLICER_HALF_PAD_F:.4g}*cap_scale}}",
            f"cwline{copy} line{copy} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"cwrep{copy} rep{copy} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"xpreamp{copy} line{copy} rep{copy} outp{copy} outn{copy} vdd 0 rx_preamp",
            f"cwp{copy} outp{copy} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"cwn{copy} outn{copy} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"xclock{copy} 0 vdd_bench clock_src clock_in{copy} INVx2_ASAP7_75t_R",
            f"xckd{copy} 0 vdd_bench clock_in{copy} ckd_b{copy} INVx2_ASAP7_75t_R",
            f"xckdb{copy} 0 vdd_bench ckd_b{copy} ckd{copy} INVx4_ASAP7_75t_R",
            f"cw_ckd{copy} ckd{copy} 0 {{3f*cap_scale}}",
            f"xbuf{copy} ckd{copy} clk{copy} clkb{copy} vdd 0 clk_buf",
            f"cw_clk{copy} clk{copy} 0 {{3f*cap_scale}}",
            f"cw_clkb{copy} clkb{copy} 0 {{3f*cap_scale}}",
        ]
        saved += [f"v(outp{copy})", f"v(outn{copy})"]
        for slicer in (2 * copy, 2 * copy + 1):
            side, code = slicers[slicer]
            clock = f"{'clk' if side == 'a' else 'clkb'}{copy}"
            lines += [f"vxp{slicer} inp{slicer} outp{copy} dc 0",
                      f"vxn{slicer} inn{slicer} outn{copy} dc 0",
                      f"xslicer{slicer} inp{slicer} inn{slicer} {clock} "
                      f"{' '.join(ofs_pins(code))} q{slicer} vdd 0 rx_slicer",
                      f"cq{slicer} q{slicer} 0 {{1f*cap_scale}}"]
            saved.append(f"v(q{slicer})")
    saved += ["v(clk0)", "v(clkb0)"]

    # The operating point needs source stepping. Where that fails, ngspice falls back to a
    # transient from zero, whose default 100 ns step fails in this kit.
    stops = slicer_stops()
    lines += ["", ".options klu rshunt=1e10 gminsteps=0 noinit", ".save " + " ".join(saved),
              "", ".control", "set noaskquit", "optran 1 1 1 1p 3n 100p"]
    lines += [f"stop when time = {time:.6g}" for _, time, _, _ in stops]
    lines += [f"tran {TIME_STEP:.3g} {stops[-1][1] + 1e-12:.6g} 0 {MAX_STEP:.3g}",
              f"let low = vector({len(slicers)})", f"let high = vector({len(slicers)})"]
    for slicer, code in enumerate(codes):
        low, high = threshold_bracket(code)
        lines += [f"let low[{slicer}] = {low:.6g}", f"let high[{slicer}] = {high:.6g}"]
    lines += ["let level = (low + high)/2"]
    for copy in range(len(pairs)):
        lines += [f"let value = v(outp{copy})[0] - v(outn{copy})[0]",
                  f'echo "rest_{copy} = $&value"']
    lines += [f"let value = (v(outp0)[0] + v(outn0)[0])/2", 'echo "common_mode = $&value"']
    for index, (side, _, step, reads) in enumerate(stops):
        group = [slicer for slicer, (own, _) in enumerate(slicers) if own == side]
        lines += ["let last = length(time) - 1",
                  f"let value = v({'clk0' if side == 'a' else 'clkb0'})[last]",
                  f'echo "k_{index} = $&value"']
        for slicer in group:
            if not reads:
                lines += _set_level(slicer, f"level[{slicer}]")
                continue
            lines += [f"let value = v(q{slicer})[last]", f'echo "d_{step}_{slicer} = $&value"',
                      f"let dec = value gt {vdd / 2:.6g}",
                      f"let value = level[{slicer}]", f'echo "x_{step}_{slicer} = $&value"',
                      f"let high[{slicer}] = dec*level[{slicer}] + (1 - dec)*high[{slicer}]",
                      f"let low[{slicer}] = (1 - dec)*level[{slicer}] + dec*low[{slicer}]",
                      f"let level[{slicer}] = (low[{slicer}] + high[{slicer}])/2",
                      *_set_level(slicer)]
        lines.append("resume")
    for slicer in range(len(slicers)):
        lines += [f"let value = (low[{slicer}] + high[{slicer}])/2",
                  f'echo "threshold_{slicer} = $&value"']
    lines += ['echo "slicer search finished"', ".endc", ".end"]
    deck = Deck(name, "\n".join(lines) + "\n", "control", markers=("slicer search finished",))
    return deck, slicers


def slicer_thresholds(result, slicers, vdd):
    """Thresholds of each slicer by code, from the search's log.

    Each search is replayed from the decisions in the log and must end where the deck says.
    A threshold is the searched level plus its preamp's output offset at rest, so that it is
    the slicer input (rx_p - rx_n) where the slicer flips. A code measured on one sign only
    is taken as the mirror image about the slicer's threshold at code 0. The shared curve
    is the mean of the two slicers. A search that ended at its range raises SearchEnd."""
    if len(slicers) % 2 or [side for side, _ in slicers] != list("ab" * (len(slicers) // 2)):
        raise CharacteriseError("the slicers come in pairs, A then B, one preamp a pair")
    count = len(slicers)
    stops = slicer_stops()
    names = {"common_mode"} | {f"k_{stop}" for stop in range(len(stops))}
    names |= {f"rest_{copy}" for copy in range(count // 2)}
    for slicer in range(count):
        names |= {f"threshold_{slicer}"}
        names |= {f"{name}_{step}_{slicer}" for step in range(THRESHOLD_STEPS) for name in "xd"}
    figures = log_figures(result.log, names)

    # inputs may change only while their slicers precharge
    for index, (side, _, _, _) in enumerate(stops):
        if figures[f"k_{index}"] > 0.2 * vdd:
            raise CharacteriseError(f"slicer {side.upper()}'s clock was {figures[f'k_{index}']:.3f} V "
                                    f"at stop {index}: its slicers were evaluating")

    sides = {"a": {}, "b": {}}
    for slicer, (side, code) in enumerate(slicers):
        low, high = threshold_bracket(code)
        resolution = (high - low) * 2.0 ** -THRESHOLD_STEPS
        for step in range(THRESHOLD_STEPS):
            level, decision = (low + high) / 2, figures[f"d_{step}_{slicer}"]
            # the log prints six digits, so levels agree to a thousandth of a step
            if abs(figures[f"x_{step}_{slicer}"] - level) > 1e-3 * resolution:
                raise CharacteriseError(
                    f"slicer {slicer} decided step {step} at "
                    f"{figures[f'x_{step}_{slicer}'] * 1e3:.4f} mV, the search asks for "
                    f"{level * 1e3:.4f} mV")
            if 0.2 * vdd < decision < 0.8 * vdd:
                raise CharacteriseError(f"slicer {slicer} is undecided at step {step} "
                                        f"({decision:.3f} V)")
            low, high = (low, level) if decision > vdd / 2 else (level, high)
        value = (low + high) / 2
        if abs(figures[f"threshold_{slicer}"] - value) > 1e-3 * resolution:
            raise CharacteriseError(f"slicer {slicer}: the deck's threshold differs from the "
                                    "replayed search")
        bracket = threshold_bracket(code)
        if value - bracket[0] < resolution or bracket[1] - value < resolution:
            raise SearchEnd(f"slicer {side.upper()} at ofs {code} ran to the end of "
                            f"its search ({value * 1e3:.2f} mV)")
        if code in sides[side]:
            raise CharacteriseError(f"slicer {side.upper()} has ofs {code} twice")
        sides[side][code] = value + figures[f"rest_{slicer // 2}"]
    for side, table in sides.items():
        if 0 not in table:
            raise CharacteriseError(f"slicer {side.upper()} lacks ofs 0")
        for code in [code for code in table if code != 0]:
            table.setdefault(-code, 2 * table[0] - table[code])
    if set(sides["a"]) != set(sides["b"]):
        raise CharacteriseError("the two slicers were measured at different codes")
    codes = sorted(sides["a"])
    return {"codes": codes,
            "threshold_v": [(sides["a"][code] + sides["b"][code]) / 2 for code in codes],
            "a_v": [sides["a"][code] for code in codes],
            "b_v": [sides["b"][code] for code in codes],
            "common_mode_v": figures["common_mode"]}


# BALANCE AT DC

def dc_balance_deck(env, name, zq_up, zq_dn, codes=DC_BAL_CODES):
    """Driver, replica, pad, trace, quiet far end and preamp with our bit held at 1, one
    copy for each bal code, at their operating points."""
    zq = " ".join(zq_pins(zq_up, zq_dn))
    lines = _deck_head(env, "hybrid at DC against bal code", channel=True)
    lines += ["", "* QUIET FAR END", "vfar_mid far_mid 0 {vdd/2}"]
    for code in codes:
        bal = " ".join(bal_pins(code))
        tag = f"{'m' if code < 0 else ''}{abs(code)}"
        lines += [
            "",
            f"* BAL {code}",
            f"xdriver{tag} vdd {zq} 0 pad{tag} vdd 0 tx_driver",
            f"xreplica{tag} vdd {zq} 0 {bal} rep{tag} vdd 0 tx_replica",
            f"xpad{tag} pad{tag} vdd 0 pad",
            f"xpreamp{tag} pad{tag} rep{tag} rx_p{tag} rx_n{tag} vdd 0 rx_preamp",
            f"xtrace{tag} pad{tag} far{tag} trace3mm",
            f"xfar_pad{tag} far{tag} vdd 0 pad",
            f"rfar{tag} far_mid far{tag} 50",
        ]
    lines += ["", ".options gminsteps=0 itl1=15 rshunt=1e9", ".op", ".end"]
    return Deck(name, "\n".join(lines) + "\n", "op")


def dc_null(result, codes=DC_BAL_CODES):
    """bal where line minus replica vanishes at DC with our bit at 1, taken as linear in bal
    through the two codes, rounded and kept BAL_SPREAD inside the range. Pad and replica
    rest within about 1 mV of each other at mid-rail, which moves this by under a code."""
    if len(codes) != 2 or codes[0] == codes[1]:
        raise CharacteriseError("the DC null needs two different bal codes")
    residual = []
    for code in codes:
        tag = f"{'m' if code < 0 else ''}{abs(code)}"
        residual.append(float(vector(result.waves, f"v(pad{tag})")[0]
                              - vector(result.waves, f"v(rep{tag})")[0]))
    slope = (residual[1] - residual[0]) / (codes[1] - codes[0])
    if slope >= 0:
        raise CharacteriseError("more replica strength does not lower the replica's share at "
                                "DC; the replica or the bal sign is swapped")
    null = codes[0] - residual[0] / slope
    return int(np.clip(round(null), -32 + BAL_SPREAD, 31 - BAL_SPREAD)), null


# SECTIONS

def _zq_table(env, results, names, codes):
    up = impedances(env, results[names[0]], "up", codes)
    dn = impedances(env, results[names[1]], "dn", codes)
    return up, dn


def characterise(env, clock_offset_s=0.0, cpu=None, held=True, launch=True):
    """The characterisation dict at this corner, in the model's frame, run in env["dir"]. A bench
    whose model or delays don't read them leaves out the echo with the far end held (held) or
    the launch deck (launch), and the dict then lacks echo_held or launch.

    echo and far waves are the slicer input (rx_p - rx_n) on a uniform grid from the
    operating point of their first bit, with HISTORY_BITS copies of that bit in front of
    the bit list. echo "launch" is bit 0's start at the driver input (where the serialiser
    drives it in the lane), far "launch" the far source's bit 0 at mid-swing. deskew
    delays run from the far clock source's edge to the slicer clocks, and clock_offset_s
    is the far clock edge's time after the far bit it is aligned to. echo_held is in the echo's
    frame with the far end held at 0 and at 1, far_delay_s runs from the far launch to its
    mid-swing at our pad, pad_edge_s and far_edge_s are the edge spans of our pad and of the far
    bit at our pad, and launch holds our bit 0's start at tx_data in the lane bench's time."""
    cpu = {} if cpu is None else cpu
    vdd = env["vdd"]

    def run(decks):
        results = run_decks(env, decks)
        cpu.update({name: result.cpu_s for name, result in results.items()})
        return results

    # Impedance at spread codes, to place 50 Ohm
    first = run([impedance_deck(env, "zq_up_spread", "up", ZQ_FIRST_CODES),
                 impedance_deck(env, "zq_dn_spread", "dn", ZQ_FIRST_CODES)])
    up, dn = _zq_table(env, first, ("zq_up_spread", "zq_dn_spread"), ZQ_FIRST_CODES)
    centre_up, centre_dn = fifty_ohm_code(up), fifty_ohm_code(dn)
    zq_up, zq_dn = int(round(centre_up)), int(round(centre_dn))

    # The window around 50 Ohm, and the null at DC at the predicted codes
    window = set(window_codes(min(centre_up, centre_dn)))
    window = sorted((window | set(window_codes(max(centre_up, centre_dn)))) - set(ZQ_FIRST_CODES))
    decks = [dc_balance_deck(env, "balance_dc", zq_up, zq_dn)]
    if window:
        decks += [impedance_deck(env, "zq_up_window", "up", window),
                  impedance_deck(env, "zq_dn_window", "dn", window)]
    second = run(decks)
    if window:
        more_up, more_dn = _zq_table(env, second, ("zq_up_window", "zq_dn_window"), window)
        up.update(more_up)
        dn.update(more_dn)
    null, _ = dc_null(second["balance_dc"])
    bal_codes = (null - BAL_SPREAD, null + BAL_SPREAD)

    # Echo either side of the null, far end at each of our held bits, our bits at each held far
    # bit, the transmit path, clock path, slicer
    our_bits = our_pattern(ECHO_BITS, start=OUR_WAVE_START)
    held_bits = our_pattern(HELD_BITS, start=OUR_WAVE_START)
    far_bits = far_pattern(FAR_BITS)
    slicer, slicers = slicer_deck(env, "slicer", OFS_PAIRS)
    echo_names = {code: f"echo_bal{'m' if code < 0 else ''}{abs(code)}" for code in bal_codes}
    third = run([
        *[hybrid_deck(env, Hybrid(echo_names[code], zq_up, zq_dn, code, our_bits=our_bits))
          for code in bal_codes],
        *[hybrid_deck(env, Hybrid(f"far_hold{level}", zq_up, zq_dn, null, our_level=level,
                                  far="send", far_bits=far_bits)) for level in (0, 1)],
        *[hybrid_deck(env, Hybrid(f"echo_far{level}", zq_up, zq_dn, null, our_bits=held_bits,
                                  far="send", far_bits=np.full(HELD_BITS, level, dtype=np.uint8)))
          for level in (0, 1) if held],
        *([launch_deck(env, zq_up, zq_dn, null)] if launch else []),
        *deskew_decks(env),
        slicer,
    ])

    settled = PATTERN_START + 4 * UI
    echo_runs = {code: third[echo_names[code]] for code in bal_codes}
    reference = echo_runs[bal_codes[0]].waves
    time = vector(reference, "time")
    echo_launch = launch_time(time, vector(reference, "v(d)"), vdd, our_bits)
    pad = vector(reference, "v(pad)")
    swing = float(np.ptp(pad[time >= settled]))
    pad_delay = crossing_delay(time, vector(reference, "v(d)"), pad, settled)
    echo_waves = {}
    for code, result in echo_runs.items():
        echo_time, (wave,) = preamp_output(result.waves, ECHO_BITS)
        echo_waves[code] = wave

    far_waves = {}
    for level in (0, 1):
        far_time, (wave,) = preamp_output(third[f"far_hold{level}"].waves, FAR_BITS)
        far_waves[level] = wave
    far_run = third["far_hold0"].waves
    trace_delay = crossing_delay(vector(far_run, "time"), vector(far_run, "v(far)"),
                                 vector(far_run, "v(pad)"), settled)
    far_delay = arrival_delay(vector(far_run, "time"), vector(far_run, "v(pad)"), far_bits, settled)
    pad_edge = edge_span(time, pad, settled)
    far_edge = edge_span(vector(far_run, "time"), vector(far_run, "v(pad)"), settled)

    deskew = deskew_section(env, third, clock_offset_s, run)
    codes = sorted(up)
    char = {
        "corner": env.get("corner") or os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "zq": {"codes": codes, "up_ohm": [up[code] for code in codes],
               "dn_ohm": [dn[code] for code in codes]},
        "echo": {"time": echo_time, "waves": echo_waves, "bits": with_history(our_bits),
                 "launch": echo_launch - HISTORY_BITS * UI, "zq": (zq_up, zq_dn), "dc_null_bal": null},
        "far": {"time": far_time, "waves": far_waves, "bits": with_history(far_bits),
                "launch": PATTERN_START - HISTORY_BITS * UI, "bal": null, "zq": (zq_up, zq_dn)},
        "far_delay_s": far_delay,
        "deskew": deskew,
        "slicer": slicer_section(env, third["slicer"], slicers, run),
        "swing_v": swing,
        "pad_delay_s": pad_delay,
        "pad_edge_s": pad_edge,
        "far_edge_s": far_edge,
        "trace_delay_s": trace_delay,
    }

    if held:
        held_waves = {}
        for level in (0, 1):
            held_time, (wave,) = preamp_output(third[f"echo_far{level}"].waves, HELD_BITS)
            held_waves[level] = wave
        first_held = third["echo_far0"].waves
        held_launch = launch_time(vector(first_held, "time"), vector(first_held, "v(d)"), vdd, held_bits)
        char["echo_held"] = {"time": held_time, "waves": held_waves, "bits": with_history(held_bits),
                             "launch": held_launch - HISTORY_BITS * UI, "bal": null, "zq": (zq_up, zq_dn)}
    if launch:
        try:
            char["launch"] = launch_figures(third["launch"].waves, vdd)
        except frame.BenchError as error:
            raise CharacteriseError(f"launch: {error}") from None
    return char


def slicer_section(env, result, slicers, run):
    """char["slicer"] from the search. run is kept for the other sections' form."""
    return slicer_thresholds(result, slicers, env["vdd"])


def characterise_slicer(env, cpu=None):
    """char["slicer"] alone, for a bench that checks the model's trim against its own."""
    cpu = {} if cpu is None else cpu

    def run(decks):
        results = run_decks(env, decks)
        cpu.update({name: result.cpu_s for name, result in results.items()})
        return results

    deck, slicers = slicer_deck(env, "slicer", OFS_PAIRS)
    return slicer_section(env, run([deck])["slicer"], slicers, run)


def deskew_decks(env):
    return [deskew_deck(env, f"deskew{code}", code, stop) for code, stop in DESKEW_STOPS.items()]


def deskew_section(env, results, clock_offset_s, run):
    """char["deskew"] from the runs of deskew_decks, with each code whose path outlasted its
    run run again, longer, through run(decks)."""
    runs = {code: results[f"deskew{code}"] for code in DESKEW_STOPS}
    short = []
    for code, result in runs.items():
        try:
            path_delays(env, result)
        except ShortRun:
            short.append(code)
    if short:
        longer = run([deskew_deck(env, f"deskew{code}_longer", code,
                                  DESKEW_LONGER * DESKEW_STOPS[code]) for code in short])
        runs.update({code: longer[f"deskew{code}_longer"] for code in short})
    table = deskew_table(env, runs)
    table["clock_offset_s"] = float(clock_offset_s)
    return table


def characterise_deskew(env, clock_offset_s=0.0, cpu=None):
    """char["deskew"] alone, for a bench that takes the rest of the model from elsewhere."""
    cpu = {} if cpu is None else cpu

    def run(decks):
        results = run_decks(env, decks)
        cpu.update({name: result.cpu_s for name, result in results.items()})
        return results

    return deskew_section(env, run(deskew_decks(env)), clock_offset_s, run)


def characterise_reflection(env, cpu=None, zq=(RESET_ZQ, RESET_ZQ), bal=0):
    """Slicer input with the far end open and shorted to a stiff mid-rail node, at the given
    impedance codes (up, down) and balance code with our PRBS7, in the frame of characterise()."""
    cpu = {} if cpu is None else cpu
    zq_up, zq_dn = (int(code) for code in zq)
    our_bits = our_pattern(ECHO_BITS, start=OUR_WAVE_START)
    decks = [hybrid_deck(env, Hybrid(f"reflection_{mode}", zq_up, zq_dn, int(bal),
                                     our_bits=our_bits, far=mode))
             for mode in ("open", "short")]
    results = run_decks(env, decks)
    cpu.update({name: result.cpu_s for name, result in results.items()})
    stop = hybrid_stop(ECHO_BITS)
    waves = {}
    for key, mode in (("open", "open"), ("short_mid", "short")):
        kept = results[f"reflection_{mode}"].waves
        grid, (wave,) = on_grid(vector(kept, "time"),
                                [vector(kept, "v(rx_p)") - vector(kept, "v(rx_n)")], stop)
        waves[key] = wave
    first = results["reflection_open"].waves
    launch = launch_time(vector(first, "time"), vector(first, "v(d)"), env["vdd"], our_bits)
    return {"time": grid, "waves": waves, "bits": with_history(our_bits),
            "launch": launch - HISTORY_BITS * UI, "bal": int(bal), "zq": (zq_up, zq_dn)}
