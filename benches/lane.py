#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise, far_end, measure, pwl, rawfile, train  # noqa: E402
from benches.characterise import write_spiceinit  # noqa: E402
from benches.frame import (FAR_CLOCK_SKEW, FAR_START, SERIALISER_BITS, TX_START, UI, BenchError,  # noqa: E402
                           Delays, Stimulus, bench_driver, check_far_phase, corner_delays, crossings,
                           delay_figures, lane_far_phase, model_far_phase, wave)
from model import prbs  # noqa: E402

PERIOD_2G = 8 * UI
PERIOD_4G = 4 * UI
PERIOD_8G = 2 * UI
BENCH_EDGE = 18e-12
TIME_STEP = 1e-12
# Sixteen whole words after SETTLE_TIME at the slow corners, whose latency is a word longer, so
# 128 bits against the 127 of the bit rows, and 136 elsewhere
STOP_TIME = 10.1e-9

# LANE TRANSIENT STEP
# Against a 1 ps ceiling on the whole run's trained codes and far phase, 1.25 ps with the PWL
# corners off the breakpoint list reads the eye 2.00% high at tt (152.03 against 149.05 mV) and
# 0.26% at ss_hot, where 1.5 ps read 2.81% high at tt. ngspice cuts the step to a tenth after
# every breakpoint, and the bench edges put one about every 13 ps. Every bench source ends at the
# stop time, because a corner beyond it can stand in for the final breakpoint and step ngspice
# over the stop into a zero step.
LANE_MAX_STEP = 1.25e-12
LANE_MIN_BREAK = 2 * LANE_MAX_STEP

# Bench timing. The words of the logic stage change DATA_AFTER_CLOCK after our 2 GHz edges.
DATA_AFTER_CLOCK = 30e-12
RESET_RELEASE = 350e-12

OUR_PRBS_START = 0
FAR_PRBS_START = 64
OUR_SIDE = "a"
FAR_SIDE = "b"

# Logic run for the signature's sampling codes: three data lanes and the spare, lane 0
# faulty at both dies
SIGNATURE_LANES = 4
SIGNATURE_SEED = 1
SIGNATURE_TAPS = 8

# Bits are compared only after the pipelines have filled.
SETTLE_TIME = 1.5e-9

# LOGIC INPUTS
# The logic's capture flops are a load and a timing window in this bench (kit DFFHQNx1,
# Liberty pin capacitances and its largest setup and hold at ss for edges up to 40 ps).
# The rx_demux bench captures with the kit's own flops.
FLOP_DATA_CAP = 0.56e-15
FLOP_CLOCK_CAP = 0.47e-15
FLOP_SETUP = 30e-12
FLOP_HOLD = 30e-12

# LATENCY
# Delays that place each compared bit in time, from the lane at tt. A comparison
# accepts a lag only within LAG_WINDOW bits of the one they give. The window covers
# the spread of these delays over the corners and refuses every other lag of the
# PRBS7 period. The lane bench takes its own corner's delays from the characterisation
# (Delays); the typed-in ones serve the benches that do not characterise the launch.
TX_DELAY = 590e-12     # bench 2 GHz edge to bit 0 of its word leaving data_pad
TRACE_DELAY = 20e-12   # one way along trace3mm
RX_DELAY = 18e-12      # data_pad to the eye centre at the preamp output
WORD_DELAY = 664e-12   # sampling of a word's first bit to the rx_clk2g edge that loads it
LAG_WINDOW = 2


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


# Register reset values: mid-range impedance and deskew, balance and trims at 0.
RESET_CODES = Codes(zq_up=32, zq_dn=32, bal=0, dsk=32)

TYPED_DELAYS = Delays(launch_s=FAR_START + SERIALISER_BITS * UI + 38.3e-12, tx_s=TX_DELAY, trace_s=TRACE_DELAY,
                      far_s=TRACE_DELAY, rx_s=RX_DELAY)


# SERIAL ORDER
# Serial position of each tx_d pin within one 2 GHz word, as the serialiser
# sends them; tx_d0 leaves first.
TX_ORDER = ["tx_d0", "tx_d1", "tx_d2", "tx_d3", "tx_d4", "tx_d5", "tx_d6", "tx_d7"]
# Receive order within one rx_clk2g word, earliest bit first. Demux B's word
# starts one bit before demux A's.
RX_ORDER = ["rx_b0", "rx_a0", "rx_b1", "rx_a1", "rx_b2", "rx_a2", "rx_b3", "rx_a3"]


def environment():
    try:
        return characterise.environment()
    except characterise.CharacteriseError as error:
        raise BenchError(str(error)) from None


# STIMULUS

def our_serial_bits(count):
    return prbs.prbs7(count, start=OUR_PRBS_START, side=OUR_SIDE)


def far_serial_bits(count):
    return prbs.prbs7(count, start=FAR_PRBS_START, side=FAR_SIDE)


def tx_word_streams(words):
    """Per-pin 2 Gb/s streams for the serialiser, from serial bits in send order."""
    serial = our_serial_bits(8 * words)
    streams = {}
    for position, pin in enumerate(TX_ORDER):
        streams[pin] = serial[position::8]
    return streams


def build_stimulus(vdd, stop_time):
    stimulus = Stimulus(stop_time=stop_time)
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


def far_end_points(vdd, stop_time, far_phase_s=0.0):
    far_phase_s = check_far_phase(far_phase_s)
    start = FAR_START + far_phase_s
    count = int(np.ceil((stop_time - start) / UI)) + 2
    data = pwl.bits_pwl(far_serial_bits(count), UI, 0.0, vdd, BENCH_EDGE, t0=start)
    cycles = int(np.ceil(stop_time / PERIOD_8G)) + 2
    clock = pwl.clock_pwl(PERIOD_8G, cycles, 0.0, vdd, BENCH_EDGE, t0=start + FAR_CLOCK_SKEW)
    return pwl.ending_at(data, stop_time), pwl.ending_at(clock, stop_time)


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
] + [f"v({name})" for name in RX_ORDER]


def lane_deck(env, mode, codes, far_phase_s=0.0, stop_time=STOP_TIME):
    vdd = env["vdd"]
    stimulus = build_stimulus(vdd, stop_time)
    data_points, clock_points = far_end_points(vdd, stop_time, far_phase_s)
    levels = codes.bits()

    ports = []
    for port in LANE_PORTS:
        if port in levels:
            ports.append("vdd" if levels[port] else "0")
        else:
            ports.append(port)

    lines = [
        f"* ardent-duplex lane, far end {mode}, far phase {far_phase_s * 1e12:.2f} ps",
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
        "* LOGIC INPUTS",
        f"cload_clk2g rx_clk2g 0 {len(RX_ORDER) * FLOP_CLOCK_CAP:.3g}",
    ]
    for name in RX_ORDER:
        lines.append(f"cload_{name} {name} 0 {FLOP_DATA_CAP:.3g}")
    # far_copy exists in send mode only, and every mode saves it
    if mode != "send":
        lines.append("rcopy_stub far_copy 0 1k")
    lines += [
        "",
        # Nodes behind off stacks float at the cold corner, so every node gets
        # 10 GOhm to ground (70 pA at vdd).
        f".options klu rshunt=1e10 minbreak={LANE_MIN_BREAK:.3g}",
        # The operating point of the latches and kit flops does not converge, so
        # the run starts from zero with every reset asserted.
        f".tran {TIME_STEP:.3g} {stop_time:.4g} 0 {LANE_MAX_STEP:.3g} uic",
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


cpu_seconds = train.child_cpu_seconds


def bench_cpu_seconds():
    """CPU seconds of this bench so far, its own Python and every finished child."""
    return train.own_cpu_seconds() + train.child_cpu_seconds()


def start_ngspice(env, name, deck):
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["osdi"])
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

def capture_edges(waves, vdd, start_time):
    """Rising rx_clk2g edges that capture the compared words. The last edge of the run is
    left out, as a flop read half a period later would leave it."""
    edges = crossings(waves["time"], wave(waves, "v(rx_clk2g)"), vdd / 2, rising=True)
    edges = edges[edges > start_time]
    if len(edges) < 3:
        raise BenchError("rx_clk2g has fewer than three rising edges after the pipeline fills")
    return edges[:-1]


def output_moves(waves, vdd, name):
    """Every mid-rail crossing of one demux output, in time order."""
    time = waves["time"]
    value = wave(waves, f"v({name})")
    return np.sort(np.concatenate([crossings(time, value, vdd / 2, rising=True),
                                   crossings(time, value, vdd / 2, rising=False)]))


def capture_margins(waves, vdd, start_time):
    """Least time from a demux output's last crossing to the capture edge (setup) and from
    the edge to its next crossing (hold), over every output and compared edge."""
    edges = capture_edges(waves, vdd, start_time)
    setup, hold = np.inf, np.inf
    for name in RX_ORDER:
        moves = output_moves(waves, vdd, name)
        for edge in edges:
            earlier = moves[moves <= edge]
            later = moves[moves > edge]
            if earlier.size:
                setup = min(setup, edge - earlier[-1])
            if later.size:
                hold = min(hold, later[0] - edge)
    return setup, hold


def received_words(waves, vdd, start_time):
    """Serial bits at the logic's inputs, read at each capture edge, the edge that captured
    the first word, and a mask of the bits whose level crosses mid-rail inside the flop's
    setup and hold window."""
    time = waves["time"]
    edges = capture_edges(waves, vdd, start_time)
    levels = {name: measure.sample(time, wave(waves, f"v({name})"), edges) > vdd / 2
              for name in RX_ORDER}
    moves = {name: output_moves(waves, vdd, name) for name in RX_ORDER}
    bits, unsettled = [], []
    for index, edge in enumerate(edges):
        for name in RX_ORDER:
            bits.append(int(levels[name][index]))
            inside = (moves[name] > edge - FLOP_SETUP) & (moves[name] < edge + FLOP_HOLD)
            unsettled.append(bool(np.any(inside)))
    return np.array(bits, dtype=np.uint8), float(edges[0]), np.array(unsettled)


# LAGS
# Each function gives the index, in its sender's stream, of the bit whose eye is
# centred at the given time at the named point.

def far_bit_at_slicer(instant, far_phase_s=0.0, delays=TYPED_DELAYS):
    start = FAR_START + far_phase_s + delays.far_s + delays.rx_s
    return int(round((instant - start) / UI - 0.5))


def our_bit_at_far_end(instant, delays=TYPED_DELAYS):
    start = TX_START + delays.tx_s + delays.trace_s
    return int(round((instant - start) / UI - 0.5))


def our_bit_reflected_at_slicer(instant, delays=TYPED_DELAYS):
    start = TX_START + delays.tx_s + 2 * delays.trace_s + delays.rx_s
    return int(round((instant - start) / UI - 0.5))


def compare_with_prbs(received, start, expected, side, complement=False, window=LAG_WINDOW):
    """Errors of a received stream against a PRBS7 sent from offset start.

    expected is the index of the sent bit that the first received bit should be.
    The best lag over the whole period must lie within window bits of it, or
    measure.LagError is raised."""
    if isinstance(expected, bool) or not isinstance(expected, (int, np.integer)):
        raise BenchError(f"expected lag must be an integer, got {expected!r}")
    reference = prbs.prbs7(len(received) + prbs.PERIOD, start=start, side=side)
    return measure.align(reference, received, max_lag=prbs.PERIOD - 1, complement=complement,
                         expected=int(expected) % prbs.PERIOD, window=window,
                         period=prbs.PERIOD)


def word_errors(received, unsettled, start, expected, side, complement=False):
    """compare_with_prbs on captured words, with every unsettled bit counted as an error."""
    lag, errors, compared = compare_with_prbs(received, start, expected, side, complement)
    reference = prbs.prbs7(len(received) + prbs.PERIOD, start=start, side=side)
    truth = reference[lag:lag + compared]
    if complement:
        truth = 1 - truth
    errors += int(np.count_nonzero(unsettled[:compared] & (received[:compared] == truth)))
    return lag, errors, compared


def far_end_received(waves):
    time = waves["time"]
    signal = wave(waves, "v(far_data)") - wave(waves, "v(far_copy)")
    first = SETTLE_TIME
    count = int((time[-1] - first) / UI) - 1
    offset = measure.best_phase(time, signal, UI, first, count)
    instants = first + offset + UI * np.arange(count)
    return measure.decide(time, signal, instants), float(instants[0])


def slicer_instants(waves, vdd, start_time):
    time = waves["time"]
    rising_a = crossings(time, wave(waves, "v(xlane.clk)"), vdd / 2, rising=True)
    rising_b = crossings(time, wave(waves, "v(xlane.clkb)"), vdd / 2, rising=True)
    instants = np.sort(np.concatenate([rising_a, rising_b]))
    return instants[(instants > start_time) & (instants < time[-1] - UI)]


def slicer_truth(waves, vdd, start_time, far_phase_s=0.0, delays=TYPED_DELAYS):
    """The slicer input, the slicers' own sampling instants, the far bits that those instants
    should read and the lag of those bits."""
    time = waves["time"]
    differential = wave(waves, "v(xlane.rx_p)") - wave(waves, "v(xlane.rx_n)")
    instants = slicer_instants(waves, vdd, start_time)
    decided = measure.decide(time, differential, instants)
    expected = far_bit_at_slicer(instants[0], far_phase_s, delays)
    lag, _, _ = compare_with_prbs(decided, FAR_PRBS_START, expected, FAR_SIDE)
    reference = prbs.prbs7(len(decided) + prbs.PERIOD, start=FAR_PRBS_START, side=FAR_SIDE)
    return differential, instants, reference[lag:lag + len(decided)], lag


def slicer_eye(waves, vdd, start_time, far_phase_s=0.0, delays=TYPED_DELAYS):
    """Eye height and width at the slicer input, and the lag of its truth bits."""
    differential, instants, truth, lag = slicer_truth(waves, vdd, start_time, far_phase_s, delays)
    height, width = measure.eye(waves["time"], differential, instants, truth, UI)
    return height, width, lag


def supply_power(waves, vdd, start_time):
    time = waves["time"]
    current = -wave(waves, "i(vip)")
    periods = int((time[-1] - start_time) / PERIOD_2G)
    if periods < 1:
        raise BenchError("too short a run for the power window")
    end = start_time + periods * PERIOD_2G
    grid = np.linspace(start_time, end, 20001)
    return vdd * float(np.mean(np.interp(grid, time, current)))


def our_launch(time, value, vdd, bits, guess, search=8, first=SETTLE_TIME):
    """Instant at which our bit 0 starts at the driver input.

    The phase comes from the mean crossing of value, and the whole UI from the offset, within
    search UI of guess, whose mid-bit levels after first match bits."""
    edges = np.concatenate([crossings(time, value, vdd / 2, rising=True),
                            crossings(time, value, vdd / 2, rising=False)])
    edges = edges[edges > first]
    if edges.size < 8:
        raise BenchError("the driver input has fewer than eight edges")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - guess) / UI)))
    base = guess + angle / (2 * np.pi) * UI

    scores = []
    for offset in range(-search, search + 1):
        start = base + offset * UI
        middles = start + (np.arange(len(bits)) + 0.5) * UI
        kept = (middles > first) & (middles < time[-1])
        if np.count_nonzero(kept) < 32:
            raise BenchError("too few of our bits lie inside the run")
        levels = np.interp(middles[kept], time, value) > vdd / 2
        scores.append((np.mean(levels == (np.asarray(bits)[kept] == 1)), start))
    ranked = sorted(scores, reverse=True)
    if ranked[0][0] < 0.98 or ranked[1][0] > 0.8:
        raise BenchError(f"our bits do not match the driver input at one offset "
                         f"(best {ranked[0][0]:.2f}, next {ranked[1][0]:.2f})")
    return float(ranked[0][1])


def model_error(params, codes, waves, vdd, far_phase_s, height, delays=TYPED_DELAYS):
    """Model eye height at the transistor lane's own bits and slicer instants, and its error
    against the transistor eye height in percent."""
    from model.eye import eye_at

    time = waves["time"]
    instants = slicer_instants(waves, vdd, SETTLE_TIME)
    count = int(np.ceil((time[-1] - TX_START) / UI)) + 16
    ours = our_serial_bits(count)
    launch = our_launch(time, wave(waves, "v(xlane.tx_data)"), vdd, ours, delays.launch_s)

    # far bit q of the far stream leaves FAR_START + far_phase_s + q UI
    whole, phase = divmod(FAR_START + far_phase_s - launch, UI)
    whole = int(whole)
    theirs = prbs.prbs7(count, start=(FAR_PRBS_START - whole) % prbs.PERIOD, side=FAR_SIDE)
    model_codes = {"bal": codes.bal, "ofs_a": codes.ofs_a, "ofs_b": codes.ofs_b, "dsk": codes.dsk}
    modelled = eye_at(params, model_codes, ours, theirs, phase, instants_s=instants - launch,
                      index=np.arange(instants.size))
    error = 100.0 * abs(modelled - height) / height
    return modelled, error, phase


# BENCHES

def lane_figures(waves, vdd, far_phase_s=0.0, delays=TYPED_DELAYS):
    near, first_edge, unsettled = received_words(waves, vdd, SETTLE_TIME)
    expected_near = far_bit_at_slicer(first_edge - WORD_DELAY, far_phase_s, delays)
    lag_near, errors_near, bits_near = word_errors(near, unsettled, FAR_PRBS_START,
                                                   expected_near, FAR_SIDE)
    setup, hold = capture_margins(waves, vdd, SETTLE_TIME)
    far, first_instant = far_end_received(waves)
    expected_far = our_bit_at_far_end(first_instant, delays)
    lag_far, errors_far, bits_far = compare_with_prbs(far, OUR_PRBS_START, expected_far,
                                                      OUR_SIDE)
    height, width, lag_eye = slicer_eye(waves, vdd, SETTLE_TIME, far_phase_s, delays)
    return {
        "errors_near": errors_near,
        "errors_far": errors_far,
        "bits_near": bits_near,
        "bits_far": bits_far,
        "lag_near_bits": lag_near,
        "lag_far_bits": lag_far,
        "lag_eye_bits": lag_eye,
        "eye_height_mv": round(height * 1e3, 2),
        "eye_width_ui": round(width, 3),
        "power_mw": round(supply_power(waves, vdd, SETTLE_TIME) * 1e3, 3),
        # an output that never moves has no margin to print
        **({"capture_setup_ps": round(setup * 1e12, 1)} if np.isfinite(setup) else {}),
        **({"capture_hold_ps": round(hold * 1e12, 1)} if np.isfinite(hold) else {}),
    }


def signature_figures(waves, vdd, delays=TYPED_DELAYS):
    figures = {}
    compared = []
    for mode, complement in (("open", False), ("short", True)):
        received, first_edge, unsettled = received_words(waves[mode], vdd, SETTLE_TIME)
        expected = our_bit_reflected_at_slicer(first_edge - WORD_DELAY, delays)
        lag, errors, bits = word_errors(received, unsettled, OUR_PRBS_START, expected,
                                        OUR_SIDE, complement=complement)
        figures[f"{mode}_errors"] = errors
        figures[f"{mode}_lag_bits"] = lag
        compared.append(bits)
    figures["bits"] = min(compared)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def trained_codes(codes):
    return Codes(zq_up=codes["zq_up"], zq_dn=codes["zq_dn"], bal=codes["bal"],
                 ofs_a=codes["ofs_a"], ofs_b=codes["ofs_b"], dsk=codes["dsk"])


def bench_lane(env):
    # Training on this corner's model, then the lane at the model's worst far phase
    before = cpu_seconds()
    outcome = train.train(env, clock_offset_s=FAR_CLOCK_SKEW, check=False)
    if not outcome["figures"]["link_up"] or "model_train_us" not in outcome["figures"]:
        raise BenchError("the logic never brought the link up on the model")
    codes = trained_codes(outcome["codes"])
    if outcome["params"].far_echo is None:
        raise BenchError("the model lacks the echo with the far end held")
    delays = corner_delays(outcome["char"], outcome["params"])
    worst = outcome["figures"]["model_eye_phase_ps"] * 1e-12
    far_phase_s = lane_far_phase(worst, delays.our_edge_after_far_s)
    trained_cpu = cpu_seconds() - before

    deck = lane_deck(env, "send", codes, far_phase_s)
    waves, cpu = run_ngspice(env, "lane", deck, STOP_TIME)
    simulated = int(round(STOP_TIME / UI))
    figures = lane_figures(waves, env["vdd"], far_phase_s, delays)
    height = figures["eye_height_mv"] * 1e-3
    if height <= 0:
        raise BenchError(f"the transistor eye is shut ({height * 1e3:.1f} mV)")
    modelled, error, phase = model_error(outcome["params"], codes, waves, env["vdd"],
                                         far_phase_s, height, delays)
    figures.update(**delay_figures(delays))
    figures.update({f"cpu_s_{name}": round(outcome["cpu"][name], 1)
                    for name in characterise.LANE_TIMING_DECKS if name in outcome["cpu"]})
    figures.update(
        model_eye_mv=round(modelled * 1e3, 2), model_error_pct=round(error, 2),
        model_far_phase_ps=round(phase * 1e12, 2), far_phase_ps=round(far_phase_s * 1e12, 2),
        **{f"{name}_code": value for name, value in outcome["codes"].items()},
        cal_failures=outcome["figures"]["cal_failures"],
        model_train_us=outcome["figures"]["model_train_us"],
        cpu_s_characterise=outcome["figures"]["cpu_s_characterise"],
        cpu_s_train=round(trained_cpu, 1), cpu_s=round(cpu, 1), bits_simulated=simulated,
        cpu_s_per_bit=round(cpu / simulated, 3))
    print_figures(figures)
    return figures


# Figures of the corner that the signature model is built from. The reflection, the delays and
# every table must be simulated here, because a typed-in figure would move the sampling phase
# that the logic chooses.
SIGNATURE_FIGURES = ("corner", "swing_v", "zq", "echo", "far", "deskew", "slicer", "reflection",
                     "pad_delay_s", "trace_delay_s")
SIGNATURE_MODES = {"open": "open", "short": "short_mid"}


def signature_characterisation(env, cpu=None):
    """This corner's characterisation with the open and shorted reflections, taken at the
    impedance codes of the echo runs and the balance reset code. The echo with the far end held
    is left out, because the model reads it only where the far end sends, and the signature's
    lane 0 sees an open or shorted line."""
    try:
        char = characterise.characterise(env, FAR_CLOCK_SKEW, cpu, held=False)
        char["reflection"] = characterise.characterise_reflection(env, cpu, zq=char["echo"]["zq"])
    except characterise.CharacteriseError as error:
        raise BenchError(str(error)) from None
    return char


def signature_params(char):
    """The signature model from this corner's own figures, with no fallback."""
    from model.fit import params_from_characterisation
    from model.lane import ModelError

    if not isinstance(char, dict):
        raise BenchError(f"the characterisation is {type(char).__name__}, not a dict")
    missing = [name for name in SIGNATURE_FIGURES if char.get(name) is None]
    if missing:
        raise BenchError(f"the signature model lacks this corner's {', '.join(missing)}")
    try:
        return params_from_characterisation(char, taps=SIGNATURE_TAPS)
    except ModelError as error:
        raise BenchError(f"the signature model can't be built: {error}") from None


def held_codes(result, mode):
    """The codes that lane 0 held at the logic's signature step: zq, bal and ofs as the logic
    left them, which nothing after the signature writes on a faulty lane, and sig_dsk."""
    try:
        codes = train.trained_codes(result)
    except train.TrainError as error:
        raise BenchError(f"{mode} line: {error}") from None
    code = result.get("sig_dsk")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise BenchError(f"the logic gave no signature deskew code for the {mode} line")
    return Codes(zq_up=codes["zq_up"], zq_dn=codes["zq_dn"], bal=codes["bal"],
                 ofs_a=codes["ofs_a"], ofs_b=codes["ofs_b"], dsk=int(code))


def signature_codes(env, params, delays):
    """Codes of the open and the shorted line, held by the logic at its signature step on this
    corner's model, and the signature kind that it found. Lane 0 takes our launch at this
    corner, as in the lane bench."""
    from tb.harness import train_on_model

    found = {}
    for mode, fault in SIGNATURE_MODES.items():
        result = train_on_model(params, SIGNATURE_SEED, lanes=SIGNATURE_LANES, fault0=fault,
                                work_dir=env["dir"] / f"logic_{mode}", skew0_s=0.0,
                                far_phase0_s=model_far_phase(0.0, delays.our_edge_after_far_s),
                                offsets0_mv=(0.0, 0.0))
        found[mode] = (held_codes(result, mode), result.get("sig_kind"))
    return found


def bench_signature(env, dsk=None):
    modes = tuple(SIGNATURE_MODES)
    before = cpu_seconds()
    if dsk is None:
        char = signature_characterisation(env)
        params = signature_params(char)
        delays = corner_delays(char, params)
        characterised = cpu_seconds()
        found = signature_codes(env, params, delays)
    else:
        # A manual run at the reset codes: no characterisation, so the tt delays place the lags
        characterised = cpu_seconds()
        delays = TYPED_DELAYS
        found = {mode: (replace(RESET_CODES, dsk=dsk), None) for mode in modes}
    model_cpu = cpu_seconds() - characterised
    characterise_cpu = characterised - before
    codes = {mode: found[mode][0] for mode in modes}

    # the two far-end states run side by side, one thread each
    before = cpu_seconds()
    runs = {}
    try:
        for mode in modes:
            runs[mode] = start_ngspice(env, f"signature_{mode}",
                                       lane_deck(env, mode, codes[mode]))
        waves = {mode: finish_ngspice(runs[mode], STOP_TIME) for mode in modes}
    finally:
        for run in runs.values():
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()
    cpu = cpu_seconds() - before

    figures = signature_figures(waves, env["vdd"], delays)
    figures.update(**delay_figures(delays))
    for mode in modes:
        held = codes[mode]
        figures.update({f"{mode}_zq_up": held.zq_up, f"{mode}_zq_dn": held.zq_dn,
                        f"{mode}_bal": held.bal, f"{mode}_ofs_a": held.ofs_a,
                        f"{mode}_ofs_b": held.ofs_b, f"{mode}_dsk": held.dsk})
        if found[mode][1] is not None:
            figures[f"{mode}_kind"] = found[mode][1]
    figures.update(cpu_s_characterise=round(characterise_cpu, 1), cpu_s_model=round(model_cpu, 1),
                   cpu_s=round(cpu, 1), bits_simulated=len(modes) * int(round(STOP_TIME / UI)))
    print_figures(figures)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="ardent-duplex lane benches")
    parser.add_argument("bench", choices=("lane", "signature"))
    parser.add_argument("--dsk", type=int, default=None,
                        help="signature bench at the reset codes and this deskew code, with no "
                             "model or logic run")
    args = parser.parse_args(argv)
    try:
        env = environment()
        if args.bench == "lane":
            bench_lane(env)
        else:
            bench_signature(env, args.dsk)
    except Exception as error:  # every failure is the bench's failure
        print(f"lane.py {args.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s_bench = {bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
