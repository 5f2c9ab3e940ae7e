#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import far_end, measure, prbs, pwl, rawfile  # noqa: E402

UI = 62.5e-12
PERIOD_2G = 8 * UI
PERIOD_4G = 4 * UI
PERIOD_8G = 2 * UI
BENCH_EDGE = 18e-12
TIME_STEP = 1e-12
# A 2 ps ceiling on the step read the tt eye 4% higher than a 1 ps ceiling (198
# against 191 mV, with the same width, errors and power) for 37% less CPU time.
MAX_STEP = 2e-12
STOP_TIME = 10.6e-9

# Bench timing. Our 2 GHz edges and ck0 rise at TX_START + n * 500 ps at the
# inverter inputs; the words of the logic stage change DATA_AFTER_CLOCK later.
TX_START = 100e-12
DATA_AFTER_CLOCK = 30e-12
RESET_RELEASE = 350e-12

# The far end launches bit k at FAR_START + k * UI and its forwarded clock
# rises FAR_CLOCK_SKEW after the start of every second bit. With it the deskew
# code that centres the slicer clocks on the far end's eye at the preamp output
# lies near mid-range (35 at tt). The reflection of our own data is centred about
# 20 ps earlier, and the signature bench moves the clock there.
FAR_START = 100e-12
FAR_CLOCK_SKEW = -2e-12
SIGNATURE_CLOCK_SKEW = -22e-12

OUR_PRBS_START = 0
FAR_PRBS_START = 64

# Bits are compared only after the pipelines have filled.
SETTLE_TIME = 1.5e-9


@dataclass
class Codes:
    zq_up: int = 32
    zq_dn: int = 32
    bal: int = 0
    ofs_a: int = 0
    ofs_b: int = 0
    dsk: int = 0
    tx_idle: int = 0

    def bits(self):
        """Pin name to logic level for every static code pin of the lane."""
        levels = {}
        for name, value, width in (("zq_up", self.zq_up, 6), ("zq_dn", self.zq_dn, 6),
                                   ("dsk", self.dsk, 6)):
            if not 0 <= value < 2 ** width:
                raise ValueError(f"{name} = {value} is outside 0..{2 ** width - 1}")
            for bit in range(width):
                levels[f"{name}{bit}"] = (value >> bit) & 1
        if not -32 <= self.bal <= 31:
            raise ValueError(f"bal = {self.bal} is outside -32..31")
        for bit in range(6):
            levels[f"bal{bit}"] = (self.bal & 0x3F) >> bit & 1
        for side, value in (("a", self.ofs_a), ("b", self.ofs_b)):
            if not -63 <= value <= 63:
                raise ValueError(f"ofs_{side} = {value} is outside -63..63")
            magnitude = abs(value)
            for bit in range(6):
                levels[f"ofs_{side}{bit}"] = (magnitude >> bit) & 1
            levels[f"ofs_{side}6"] = 1 if value > 0 else 0
        levels["tx_idle"] = self.tx_idle
        return levels


# Codes found on transistors at tt by the sweeps recorded in doc/datasheet.rst,
# standing in until the logic trains the lane.
LANE_CODES = Codes(zq_up=31, zq_dn=31, bal=2, dsk=35)
# Register reset values: mid-range impedance and deskew, balance and trims at 0.
RESET_CODES = Codes(zq_up=32, zq_dn=32, bal=0, dsk=32)

# SERIAL ORDER
# Serial position of each tx_d pin within one 2 GHz word, as the serialiser
# sends them; tx_d0 leaves first.
TX_ORDER = ["tx_d0", "tx_d1", "tx_d2", "tx_d3", "tx_d4", "tx_d5", "tx_d6", "tx_d7"]
# Receive order within one rx_clk2g word, earliest bit first. Demux B's word
# starts one bit before demux A's.
RX_ORDER = ["rx_b0", "rx_a0", "rx_b1", "rx_a1", "rx_b2", "rx_a2", "rx_b3", "rx_a3"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file: {os.environ[name]}")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("environment lacks PDK_ROOT")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"missing BSIM-CMG model: {osdi}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "osdi": osdi,
    }


# STIMULUS

def our_serial_bits(count):
    return prbs.prbs7(count, start=OUR_PRBS_START)


def far_serial_bits(count):
    return prbs.prbs7(count, start=FAR_PRBS_START)


def tx_word_streams(words):
    """Per-pin 2 Gb/s streams for the serialiser, from serial bits in send order."""
    serial = our_serial_bits(8 * words)
    streams = {}
    for position, pin in enumerate(TX_ORDER):
        streams[pin] = serial[position::8]
    return streams


def inverted(points, vdd):
    return [(time, vdd - value) for time, value in points]


@dataclass
class Stimulus:
    lines: list = field(default_factory=list)


def bench_driver(stimulus, pin, points, vdd, size="INVx3_ASAP7_75t_R"):
    """A PWL source into a kit inverter whose output drives the lane pin."""
    source = f"in_{pin}"
    stimulus.lines.append(pwl.spice_pwl(f"v{source}", source, "0", inverted(points, vdd)))
    stimulus.lines.append(f"xdrive_{pin} 0 vdd_bench {source} {pin} {size}")


def build_stimulus(vdd, stop_time):
    stimulus = Stimulus()
    cycles_2g = int(np.ceil(stop_time / PERIOD_2G)) + 1

    clock_2g = pwl.clock_pwl(PERIOD_2G, cycles_2g, 0.0, vdd, BENCH_EDGE, t0=TX_START)
    bench_driver(stimulus, "tx_clk2g", clock_2g, vdd, "INVx4_ASAP7_75t_R")
    for phase in range(4):
        points = pwl.clock_pwl(PERIOD_4G, 2 * cycles_2g, 0.0, vdd, BENCH_EDGE,
                               t0=TX_START + phase * UI)
        bench_driver(stimulus, f"tx_ck{phase}", points, vdd, "INVx4_ASAP7_75t_R")

    streams = tx_word_streams(cycles_2g)
    for pin, bits in streams.items():
        points = pwl.bits_pwl(bits, PERIOD_2G, 0.0, vdd, BENCH_EDGE,
                              t0=TX_START + DATA_AFTER_CLOCK)
        bench_driver(stimulus, pin, points, vdd, "INVx2_ASAP7_75t_R")

    reset = [(0.0, vdd), (RESET_RELEASE, vdd), (RESET_RELEASE + BENCH_EDGE / 0.6, 0.0),
             (stop_time, 0.0)]
    bench_driver(stimulus, "rx_rst", reset, vdd, "INVx2_ASAP7_75t_R")
    return stimulus


def far_end_points(vdd, stop_time, clock_skew):
    count = int(np.ceil((stop_time - FAR_START) / UI)) + 2
    data = pwl.bits_pwl(far_serial_bits(count), UI, 0.0, vdd, BENCH_EDGE, t0=FAR_START)
    cycles = int(np.ceil(stop_time / PERIOD_8G)) + 2
    clock = pwl.clock_pwl(PERIOD_8G, cycles, 0.0, vdd, BENCH_EDGE,
                          t0=FAR_START + clock_skew)
    return data, clock


# DECK

LANE_PORTS = (
    [f"tx_d{bit}" for bit in range(7, -1, -1)]
    + ["tx_clk2g"] + [f"tx_ck{phase}" for phase in range(3, -1, -1)]
    + [f"zq_up{bit}" for bit in range(5, -1, -1)]
    + [f"zq_dn{bit}" for bit in range(5, -1, -1)]
    + ["tx_idle"] + [f"bal{bit}" for bit in range(5, -1, -1)]
    + [f"ofs_a{bit}" for bit in range(6, -1, -1)]
    + [f"ofs_b{bit}" for bit in range(6, -1, -1)]
    + [f"dsk{bit}" for bit in range(5, -1, -1)]
    + ["rx_rst", "data_pad", "clk_pad"]
    + [f"rx_a{bit}" for bit in range(3, -1, -1)]
    + [f"rx_b{bit}" for bit in range(3, -1, -1)]
    + ["rx_clk2g", "vdd", "0"]
)

SAVED = [
    "v(data_pad)", "v(clk_pad)", "v(far_data)", "v(far_copy)", "v(rx_clk2g)",
    "v(xlane.rep)", "v(xlane.rx_p)", "v(xlane.rx_n)", "v(xlane.clk)", "v(xlane.clkb)",
    "v(xlane.tx_data)", "i(vip)",
] + [f"v(qn_{name})" for name in RX_ORDER] + [f"v({name})" for name in RX_ORDER]


def lane_deck(env, mode, codes, clock_skew=FAR_CLOCK_SKEW, stop_time=STOP_TIME):
    vdd = env["vdd"]
    stimulus = build_stimulus(vdd, stop_time)
    data_points, clock_points = far_end_points(vdd, stop_time, clock_skew)
    levels = codes.bits()

    ports = []
    for port in LANE_PORTS:
        if port in levels:
            ports.append("vdd" if levels[port] else "0")
        else:
            ports.append(port)

    lines = [
        f"* ardent-duplex lane, far end {mode}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'analog' / 'lane.sp'}",
        f".include {ROOT / 'benches' / 'channel.sp'}",
        "",
        "* SUPPLIES",
        "vip vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* BENCH CLOCKS AND DATA",
        *stimulus.lines,
        "",
        "* LANE",
        "xlane " + " ".join(ports) + " lane",
        "",
        "* CHANNEL",
        "xtrace_data data_pad far_data trace3mm",
        "xtrace_clk clk_pad far_clk trace3mm",
        "",
        "* FAR END",
        *far_end.far_end(mode, data_points, clock_points, trace_out="far_data",
                         clock_out="far_clk"),
        "",
        "* LOAD FLOPS",
    ]
    for name in RX_ORDER:
        lines.append(f"xload_{name} 0 vdd_bench rx_clk2g {name} qn_{name} DFFHQNx1_ASAP7_75t_R")
    # far_copy exists in send mode only, and every mode saves it
    if mode != "send":
        lines.append("rcopy_stub far_copy 0 1k")
    lines += [
        "",
        # Nodes behind off stacks float at the cold corner, so every node gets
        # 10 GOhm to ground (70 pA at vdd).
        ".options klu rshunt=1e10",
        # The operating point of the latches and kit flops does not converge, so
        # the run starts from zero with every reset asserted.
        f".tran {TIME_STEP:.3g} {stop_time:.4g} 0 {MAX_STEP:.3g} uic",
        ".save " + " ".join(SAVED),
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    process: subprocess.Popen
    deck: Path
    raw: Path
    log: Path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start_ngspice(env, name, deck):
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")
    run = Run(None, folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log")
    run.deck.write_text(deck)
    run.raw.unlink(missing_ok=True)
    run.process = subprocess.Popen(["ngspice", "-b", "-r", run.raw.name, "-o", run.log.name,
                                    run.deck.name], cwd=folder)
    return run


def finish_ngspice(run, stop_time):
    code = run.process.wait()
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {run.deck}; see {run.log}")
    measure.check_log(run.log)
    waves = rawfile.read_raw(run.raw)
    measure.check_complete(waves["time"], stop_time)
    return waves


def run_ngspice(env, name, deck, stop_time):
    before = cpu_seconds()
    waves = finish_ngspice(start_ngspice(env, name, deck), stop_time)
    return waves, cpu_seconds() - before


# ANALYSIS

def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise BenchError(f"the raw file lacks {name}")
    return waves[key]


def received_words(waves, vdd, start_time):
    """Serial bits from the load flops, one rx_clk2g word after another."""
    time = waves["time"]
    edges = crossings(time, wave(waves, "v(rx_clk2g)"), vdd / 2, rising=True)
    edges = edges[edges > start_time]
    if len(edges) < 3:
        raise BenchError("rx_clk2g has fewer than three rising edges after the pipeline fills")
    # read each word half a period after the edge that captured it
    instants = edges[:-1] + PERIOD_2G / 2
    bits = []
    for instant_index in range(len(instants)):
        for name in RX_ORDER:
            level = measure.sample(time, wave(waves, f"v(qn_{name})"),
                                   instants[instant_index:instant_index + 1])[0]
            bits.append(0 if level > vdd / 2 else 1)
    return np.array(bits, dtype=np.uint8)


def compare_with_prbs(received, start, complement=False):
    """Errors of a received stream against a PRBS7 sent from offset start, at the best lag."""
    reference = prbs.prbs7(len(received) + 127, start=start)
    lag, errors, compared = measure.align(reference, received, max_lag=126,
                                          complement=complement)
    return lag, errors, compared


def far_end_received(waves):
    time = waves["time"]
    signal = wave(waves, "v(far_data)") - wave(waves, "v(far_copy)")
    first = SETTLE_TIME
    count = int((time[-1] - first) / UI) - 1
    offset = measure.best_phase(time, signal, UI, first, count)
    instants = first + offset + UI * np.arange(count)
    return measure.decide(time, signal, instants)


def slicer_instants(waves, vdd, start_time):
    time = waves["time"]
    rising_a = crossings(time, wave(waves, "v(xlane.clk)"), vdd / 2, rising=True)
    rising_b = crossings(time, wave(waves, "v(xlane.clkb)"), vdd / 2, rising=True)
    instants = np.sort(np.concatenate([rising_a, rising_b]))
    return instants[(instants > start_time) & (instants < time[-1] - UI)]


def slicer_eye(waves, vdd, start_time):
    time = waves["time"]
    differential = wave(waves, "v(xlane.rx_p)") - wave(waves, "v(xlane.rx_n)")
    instants = slicer_instants(waves, vdd, start_time)
    decided = measure.decide(time, differential, instants)
    reference = prbs.prbs7(len(decided) + 127, start=FAR_PRBS_START)
    lag, _, _ = measure.align(reference, decided, max_lag=126)
    truth = reference[lag:lag + len(decided)]
    return measure.eye(time, differential, instants, truth, UI)


def supply_power(waves, vdd, start_time):
    time = waves["time"]
    current = -wave(waves, "i(vip)")
    periods = int((time[-1] - start_time) / PERIOD_2G)
    if periods < 1:
        raise BenchError("too short a run for the power window")
    end = start_time + periods * PERIOD_2G
    grid = np.linspace(start_time, end, 20001)
    return vdd * float(np.mean(np.interp(grid, time, current)))


# BENCHES

def lane_figures(waves, vdd):
    near = received_words(waves, vdd, SETTLE_TIME)
    _, errors_near, bits_near = compare_with_prbs(near, FAR_PRBS_START)
    far = far_end_received(waves)
    _, errors_far, bits_far = compare_with_prbs(far, OUR_PRBS_START)
    height, width = slicer_eye(waves, vdd, SETTLE_TIME)
    return {
        "errors_near": errors_near,
        "errors_far": errors_far,
        "bits_near": bits_near,
        "bits_far": bits_far,
        "eye_height_mv": round(height * 1e3, 2),
        "eye_width_ui": round(width, 3),
        "power_mw": round(supply_power(waves, vdd, SETTLE_TIME) * 1e3, 3),
    }


def bench_lane(env):
    deck = lane_deck(env, "send", LANE_CODES)
    waves, cpu = run_ngspice(env, "lane", deck, STOP_TIME)
    simulated = int(round(STOP_TIME / UI))
    figures = lane_figures(waves, env["vdd"])
    figures.update(cpu_s=round(cpu, 1), bits_simulated=simulated,
                   cpu_s_per_bit=round(cpu / simulated, 3))
    for name, value in figures.items():
        print(f"{name} = {value}")


def bench_signature(env):
    vdd = env["vdd"]
    modes = (("open", False), ("short", True))

    # the two far-end states run side by side, one thread each
    before = cpu_seconds()
    runs = {}
    try:
        for mode, _ in modes:
            deck = lane_deck(env, mode, RESET_CODES, clock_skew=SIGNATURE_CLOCK_SKEW)
            runs[mode] = start_ngspice(env, f"signature_{mode}", deck)
        waves = {mode: finish_ngspice(runs[mode], STOP_TIME) for mode, _ in modes}
    finally:
        for run in runs.values():
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()
    cpu = cpu_seconds() - before

    results = {}
    for mode, complement in modes:
        received = received_words(waves[mode], vdd, SETTLE_TIME)
        results[mode] = compare_with_prbs(received, OUR_PRBS_START, complement=complement)
    simulated = 2 * int(round(STOP_TIME / UI))

    print(f"open_errors = {results['open'][1]}")
    print(f"short_errors = {results['short'][1]}")
    print(f"bits = {min(results['open'][2], results['short'][2])}")
    print(f"open_lag_bits = {results['open'][0]}")
    print(f"short_lag_bits = {results['short'][0]}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"bits_simulated = {simulated}")


BENCHES = {"lane": bench_lane, "signature": bench_signature}


def main(argv=None):
    parser = argparse.ArgumentParser(description="ardent-duplex lane benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        env = environment()
        BENCHES[args.bench](env)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"lane.py {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
