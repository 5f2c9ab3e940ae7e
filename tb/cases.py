import dataclasses
import math
import pickle
import re
from pathlib import Path

import numpy as np

from model.lane import UI, LaneModel, nominal_params
from tb import expect
from tb import sim
from tb.apb import STATES, pack
from tb.checks import CheckError, prbs_phase, stream_errors
from tb.link import LaneEnd, Link, min_latency

ROOT = Path(__file__).resolve().parent.parent

BAL_STEP = 0.0125  # replica strength a balance step
TRIMS = ("zq_up", "zq_dn", "ofs_a", "ofs_b", "bal", "dsk")
KINDS = {"open": 1, "short_mid": 2, "short_vss": 3, "short_vdd": 3}
CAUSE_RANGE, CAUSE_TIMEOUT, CAUSE_TWO_FAULTY, CAUSE_MAPS, CAUSE_SKEW, CAUSE_FAR_END = 1, 2, 3, 4, 5, 6
SYMBOL_CYCLES = 8  # a message symbol is 4 words
MARKER_WORD = 0x06B7
START_WORD = 0xFA84  # the last start word
SYNC = (1, 1, 1, 0, 0, 0, 1, 0)

# Bench timing, in 2 GHz cycles
TRAIN_CYCLES = 60000
CHECK_CYCLES = 800
BLOCK = 8
REGISTERS = {}
# The balance is trained at the reset deskew code, before step 5 moves it, so its null is
# judged there
BALANCE_DSK = 32
CHARACTERISED_TT = ROOT / "tests" / "cases" / "lane_params_tt.json"


# PARAMETERS

def lagged(params, lag_s):
    """The same lane with the replica a further lag_s late: the echo gains lag_s times the slope
    of our own pulse, which the balance slope carries (one step is 1.25% of it)."""
    own = -params.echo_slope / BAL_STEP
    base = params.echo_base + lag_s * np.gradient(own, params.step_s)
    return dataclasses.replace(params, echo_base=base)


def fast_corner(params):
    """Deskew line of the fastest corner: 138 ps over the 63 codes."""
    codes = params.dsk_codes
    return dataclasses.replace(params, corner="ff_cold", dsk_delay_s=40e-12 + 138e-12 * codes / codes[-1])


def moved_balance(params, spec):
    """The lane figures with the balance null on run bits of one lane, spec["bal_null"] as die,
    lane and code, moved to that code at the skew and far phase that the spec gives the lane."""
    die, lane, code = spec["bal_null"]
    skew = [value for where_die, where_lane, value in spec["skews"] if (where_die, where_lane) == (die, lane)]
    phase = [value for where_lane, value in spec["phases"] if where_lane == lane]
    if len(skew) != 1 or len(phase) != 1:
        raise CheckError(f"the case must give die {die} lane {lane} one skew and one phase")
    far_phase = UI - phase[0] if die else phase[0]
    model = LaneModel(params, noise_v=0.0, jitter_s=0.0, skew_s=skew[0])
    found = expect.bal_crossing(model, BALANCE_DSK, far_phase)
    return dataclasses.replace(params, echo_base=params.echo_base - (code - found) * params.echo_slope)


def load_params(spec):
    source = spec.get("params", "nominal")
    if source == "nominal":
        return nominal_params()
    if source == "moved_balance":
        return moved_balance(nominal_params(), spec)
    if source == "ff":
        return fast_corner(nominal_params())
    if source == "lagged":
        return lagged(nominal_params(), spec.get("replica_lag_s", 1.5e-12))
    if source == "quiet":
        return quiet_echo(nominal_params(), 1e-3)
    if source == "characterised_tt":
        from model import params_file
        return params_file.read(CHARACTERISED_TT)
    with open(source, "rb") as handle:
        params = pickle.load(handle)
    return params


# CASE

class Case:
    def __init__(self, spec):
        self.spec = spec
        self.name = spec["name"]
        self.lanes = spec.get("lanes", 17)
        self.reset_ns = spec.get("reset_ns", [20, 20])
        self.train_cycles = spec.get("train_cycles", TRAIN_CYCLES)
        self.check_cycles = spec.get("check_cycles", CHECK_CYCLES)
        self.registers = spec.get("registers", REGISTERS)
        self.lane_registers = spec.get("lane_registers", [])
        self.stop = spec.get("stop", "settled")
        block = spec.get("block", BLOCK)
        self.params = load_params(spec)
        random = np.random.default_rng(spec.get("seed", 1))

        # Per-lane draws from the case's seed
        lanes = self.lanes
        offsets = random.normal(0.0, 15.0, (2, lanes, 2)).clip(-60, 60)
        skews = random.uniform(-8e-12, 8e-12, (2, lanes))
        phases = random.uniform(4e-12, UI - 4e-12, lanes)
        extra = random.integers(0, 16, (2, lanes))
        for key, table in (("offsets", offsets), ("skews", skews), ("extra", extra)):
            for die, lane, value in spec.get(key, []):
                table[die, lane] = value
        for lane, value in spec.get("phases", []):
            phases[lane] = value
        faults = [["healthy"] * lanes, ["healthy"] * lanes]
        for die, lane, fault in spec.get("faults", []):
            faults[die][lane] = fault
        self.faults = faults
        self.extra = extra

        self.models = [[LaneModel(self.params, seed=1000 * die + lane + 7919 * spec.get("seed", 1),
                                  offset_a_mv=offsets[die, lane, 0], offset_b_mv=offsets[die, lane, 1],
                                  skew_s=skews[die, lane], fault=faults[die][lane])
                        for lane in range(lanes)] for die in (0, 1)]
        # Lowest latency at the bit phase (8 of 16) and lag window that the cases were set for
        base = min_latency(block)
        base += (8 - base) % 16
        ends = [[LaneEnd(self.models[die][lane], phases[lane], base + int(extra[die, lane]))
                 for lane in range(lanes)] for die in (0, 1)]
        self.link = Link(ends[0], ends[1], self.train_cycles + self.check_cycles + 4000,
                         self.models[0][0], self.models[1][0], block=block)
        self.flips = []
        self.states = [0, 0]  # sequencer states as the bench last polled them
        for hook in spec.get("hooks", []):
            self.link.hooks.append(HOOKS[hook["kind"]](self, **hook.get("args", {})))

    def plan_flips(self, first_cycle):
        """Errors put into die A's received stream on lane 0 once the checkers run."""
        count = self.spec.get("flips", 0)
        if count:
            bits = [8 * (first_cycle + 40 + 97 * index) + 3 for index in range(count)]
            self.link.flips[(0, 0)] = set(bits)
            self.flips = bits

    def evaluate(self, run, registers):
        check = Checks(self, run, registers)
        CHECKS[self.spec["check"]](check)
        check.expect("no unknown bit on either die's outputs", run.unknown_cycles == 0,
                     f"{run.unknown_cycles} cycles with unknown bits")
        if self.spec.get("script"):
            check.expect("training code script ran to its end", run.script_done,
                         run.script_error or f"recorded {sorted(run.recorded)}")
        return check.results, check.figures


# HOOKS

def offset_drift(case, die, lane, drift_mv):
    """Adds drift_mv to both slicers once the lane's driver first leaves idle (step 3)."""
    state = {"done": False}

    def hook(link, cycle):
        if not state["done"] and not link.idle[die, lane, cycle]:
            model = case.models[die][lane]
            model.offset_v = tuple(value + drift_mv * 1e-3 for value in model.offset_v)
            state["done"] = True
    return hook


def forge_map_bit(case, die, lane):
    """Inverts both symbols of the fault-map bit of `lane` in the first message that `die`
    sends, on every lane, so the far end decodes a valid frame with that bit changed."""
    state = {"levels": [], "flip": None, "done": False}
    pattern = [level for level in SYNC for _ in range(SYMBOL_CYCLES)][-48:]

    def hook(link, cycle):
        if state["done"]:
            return
        bits = link.tx[die, 0, link.pad + 8 * cycle:link.pad + 8 * cycle + 8]
        flip = state["flip"]
        if flip is None:
            # Eight equal bits never occur in PRBS7, so they are a message level
            level = int(bits[0]) if not link.idle[die, 0, cycle] and bits.min() == bits.max() else None
            state["levels"] = (state["levels"] + [level])[-48:]
            if state["levels"] == pattern:
                # The map follows the 2-bit kind and the 3-bit count
                first = cycle + 1 + 2 * SYMBOL_CYCLES * (5 + lane)
                state["flip"] = (first, first + 2 * SYMBOL_CYCLES)
        elif flip[0] <= cycle < flip[1]:
            link.tx[die, :, link.pad + 8 * cycle:link.pad + 8 * cycle + 8] ^= 1
            state["done"] = cycle == flip[1] - 1
    return hook


def latency_step(case, die, lane, bits, state="DSK"):
    """Delays the lane's received bits by `bits` more once die A's sequencer reaches `state`."""
    done = {"done": False}

    def hook(link, cycle):
        if not done["done"] and STATES[case.states[0]] == state:
            link.ends[die][lane].latency += bits
            link._latency[die, lane] += bits
            done["done"] = True
    return hook


def word_errors(case, die, lane, markers):
    """Puts one wrong bit into the last of `markers` marker words and one into the start word
    that `die` sends on `lane`, so the far end receives both with an error. The cycles changed
    are kept in case.word_flips."""
    state = {"low": None, "markers": 0}
    flipped = []
    if case is not None:
        case.word_flips = flipped

    def hook(link, cycle):
        if len(flipped) == 2:
            return
        first = link.pad + 8 * cycle
        byte = int(np.packbits(link.tx[die, lane, first:first + 8], bitorder="little")[0])
        word = None if state["low"] is None else state["low"] | byte << 8
        state["low"] = byte
        if link.idle[die, lane, cycle]:
            return
        # A word leaves low byte first, so the byte of this cycle is the high byte of a word
        # that ends here, and its bit 3 (the word's bit 11) is changed
        if word == MARKER_WORD:
            state["markers"] += 1
            if state["markers"] == markers:
                link.tx[die, lane, first + 3] ^= 1
                flipped.append(cycle)
        elif word == START_WORD and state["markers"] >= markers:
            link.tx[die, lane, first + 3] ^= 1
            flipped.append(cycle)
    return hook


HOOKS = {"offset_drift": offset_drift, "forge_map_bit": forge_map_bit, "latency_step": latency_step,
         "word_errors": word_errors}


# LISTED MISSES
# Checks that failed and stay in the suite, printed and counted apart from the failures, each
# with a row in signoff/pending. A check is named by its case and the start of its label.
LISTED_MISSES = {
    ("open_railed", "die b lane 1 signature code"):
        "the signature code lands 5 codes from the lower edge of the model's reflected eye when "
        "the case runs after others in one simulation, and 7 codes when it runs alone",
}


def listed(case, label):
    return any(case == name and label.startswith(start) for name, start in LISTED_MISSES)


# SETS
# Named subsets of the suite for tb/run.py --set, each case run as in the whole bench. The short
# set is what the logic fault reruns, and its replica_lag fails when the balance counts on every bit.
SETS = {
    "short": ("replica_lag",),
}


# CHECKS

class Checks:
    def __init__(self, case, run, registers):
        self.case = case
        self.run = run
        self.registers = registers
        self.results = []
        self.figures = {}

    def expect(self, label, ok, detail=""):
        self.results.append([label, bool(ok), str(detail)])
        return ok

    def die_name(self, die):
        return "ab"[die]

    def mask(self, lanes):
        value = 0
        for lane in lanes:
            value |= 1 << lane
        return value

    def train_us(self, die):
        run = self.run
        if run.done_cycle[die] is None or run.release_cycle[die] is None:
            return None
        return (run.done_cycle[die] - run.release_cycle[die]) * 0.5e-3

    # Outcomes
    def trained(self):
        for die in (0, 1):
            status = self.registers[die]["STATUS"]
            fail = self.registers[die]["FAIL"]
            self.expect(f"die {self.die_name(die)} trains and links up",
                        status["train_done"] and status["link_up"] and not status["train_fail"],
                        f"STATUS {status}, FAIL {fail}")
            time = self.train_us(die)
            if time is not None:
                self.figures[f"train_us_{self.die_name(die)}"] = round(time, 3)

    def failed(self, die, cause, lane=None, trim=None, state=None, registers=None):
        registers = registers or self.registers[die]
        status, fail = registers["STATUS"], registers["FAIL"]
        name = self.die_name(die)
        self.expect(f"die {name} fails calibration", status["train_fail"] and not status["link_up"],
                    f"STATUS {status}")
        self.expect(f"die {name} failure cause {cause}", fail["valid"] and fail["cause"] == cause, f"FAIL {fail}")
        if lane is not None:
            self.expect(f"die {name} failure names lane {lane}", fail["lane"] == lane, f"FAIL {fail}")
        if trim is not None:
            self.expect(f"die {name} failure names trim {trim}", TRIMS[fail["trim"]] == trim
                        if fail["trim"] < len(TRIMS) else False, f"FAIL {fail}")
        if state is not None:
            found = STATES[fail["state"]] if fail["state"] < len(STATES) else fail["state"]
            self.expect(f"die {name} failure in state {state}", found == state, f"FAIL {fail}")

    def repaired(self, lane):
        union = self.mask([lane])
        for die in (0, 1):
            registers = self.registers[die]
            name = self.die_name(die)
            self.expect(f"die {name} applies the fault map {{{lane}}}", registers["FAULT_UNION"]["lanes"] == union,
                        f"FAULT_UNION {registers['FAULT_UNION']['lanes']:#x}")
            repair = registers["REPAIR"]
            self.expect(f"die {name} moves lane {lane} to the spare", repair["active"] and repair["lane"] == lane,
                        f"REPAIR {repair}")

    def unrepaired(self):
        for die in (0, 1):
            registers = self.registers[die]
            name = self.die_name(die)
            self.expect(f"die {name} marks no lane faulty", registers["FAULT_UNION"]["lanes"] == 0,
                        f"FAULT_UNION {registers['FAULT_UNION']['lanes']:#x}")
            self.expect(f"die {name} leaves the spare unused", not registers["REPAIR"]["active"],
                        f"REPAIR {registers['REPAIR']}")

    def prbs_clean(self, faulty=()):
        """The logic's checkers and the bench's own count on every lane that carries data."""
        run, link = self.run, self.case.link
        if run.check_cycle is None:
            self.expect("PRBS7 check ran", False, "the link never came up")
            return
        lanes = self.case.lanes
        used = [lane for lane in range(lanes) if lane not in faulty]
        flipped = len(self.case.flips)
        for die in (0, 1):
            registers = self.registers[die]
            name = self.die_name(die)
            bits = registers["CHECK_BITS"]["count"]
            self.expect(f"die {name} checkers compared {self.case.check_cycles * 4} bits or more",
                        bits >= self.case.check_cycles * 4, f"CHECK_BITS {bits}")
            errors = {lane: registers["LANE_ERR"][lane]["count"] for lane in range(lanes)}
            wanted = {lane: 0 for lane in errors}
            if die == 0 and flipped:
                wanted[0] = flipped
            self.expect(f"die {name} logic counts {sum(wanted.values())} PRBS7 errors", errors == wanted,
                        f"LANE_ERR {errors}")
            self.figures[f"logic_errors_{name}"] = sum(errors.values()) - sum(wanted.values())

            # Bench count: each die's decisions against the far end's sent bits
            first = run.check_cycle
            total = compared = 0
            for lane in used:
                model = self.case.models[die][lane]
                codes = link.codes[die][lane]
                end = link.ends[die][lane]
                offset = model.far_offset(codes["dsk"], end.far_phase_s)
                received = link.received(die, lane, first)
                sent = link.sent(1 - die, lane, first)[die:]
                # Sample n decides the far end's bit n + offset; die B's far bit n is die A's n + 1
                pad = 16
                lags = [pad - offset + step for step in (-1, 0, 1)]
                try:
                    found = stream_errors(received, sent[pad:], lags, minimum=self.case.check_cycles * 4)
                except CheckError as exc:
                    self.expect(f"die {name} lane {lane} stream measured", False, exc)
                    continue
                total += found["errors"]
                compared += found["compared"]
            self.expect(f"die {name} bench sees no bit error", total == 0 and compared > 0,
                        f"{total} errors in {compared} bits")
            self.figures[f"bench_errors_{name}"] = total
            self.figures[f"bench_bits_{name}"] = compared

    def frames_whole(self):
        """Every in-band frame that a die's logic sent whole on a lane reached the pad with its
        last symbol whole. A frame that the sequencer left early, once the far end had answered,
        is not a whole frame and is passed over."""
        link = self.case.link
        symbols = 8 + 2 * (5 + self.case.lanes)
        length = symbols * SYMBOL_BITS
        for die in (0, 1):
            name = self.die_name(die)
            frames = cut = 0
            detail = ""
            for lane in range(self.case.lanes):
                sent = link.sent(die, lane)
                for start in frame_starts(sent):
                    if start + length > sent.size:
                        continue
                    rows = sent[start:start + length].reshape(symbols, SYMBOL_BITS)
                    levels = rows[:, 0]
                    if not (np.all(rows == levels[:, None]) and np.all(levels[8::2] != levels[9::2])):
                        continue
                    frames += 1
                    driven = link.driving(die, lane, np.arange(start + length - SYMBOL_BITS, start + length))
                    if not driven.all():
                        cut += 1
                        detail = detail or (f"lane {lane}, frame from bit {start}: {int((~driven).sum())} of "
                                            f"{SYMBOL_BITS} bits idle")
            self.expect(f"die {name} sends every frame's last symbol whole", frames > 0 and cut == 0,
                        f"{cut} of {frames} frames cut" + (f", first {detail}" if detail else ""))
            self.figures[f"frames_{name}"] = frames

    # Trained codes against the model
    def codes_near_nulls(self, dies=(0, 1), lanes=None, dsk="lane0", within=2):
        lanes = range(self.case.lanes - 1) if lanes is None else lanes
        for die in dies:
            name = self.die_name(die)
            registers = self.registers[die]
            model = self.case.models[die][0]
            for half, field in (("up", "zq_up"), ("dn", "zq_dn")):
                null, code = expect.zq_null(model, half), registers["ZQ"][field]
                self.expect(f"die {name} {field} {code} within 1 of the model's {null}", abs(code - null) <= 1)
            worst = {"ofs": 0, "bal": 0, "dsk": 0.0}
            for lane in lanes:
                model = self.case.models[die][lane]
                codes = self.case.link.codes[die][lane]
                for slicer in ("a", "b"):
                    null = expect.ofs_null(model, slicer)
                    miss = codes[f"ofs_{slicer}"] - null
                    worst["ofs"] = max(worst["ofs"], abs(miss))
                    self.expect(f"die {name} lane {lane} ofs_{slicer} within {within} of the model's null",
                                abs(miss) <= within, f"code {codes[f'ofs_{slicer}']}, null {null}")
                null, _echo = expect.bal_null(model, BALANCE_DSK)
                worst["bal"] = max(worst["bal"], abs(codes["bal"] - null))
                self.expect(f"die {name} lane {lane} bal within {within} of the model's null",
                            abs(codes["bal"] - null) <= within, f"code {codes['bal']}, null {null}")
                end = self.case.link.ends[die][lane]
                if dsk == "full" or (dsk == "lane0" and lane == 0):
                    try:
                        centre, window, centres, _passing = expect.eye_centre(model, codes, end.far_phase_s)
                    except CheckError as exc:
                        self.expect(f"die {name} lane {lane} has an inner eye", False, exc)
                        continue
                    miss = min(abs(codes["dsk"] - value) for value in centres)
                    worst["dsk"] = max(worst["dsk"], miss)
                    self.expect(f"die {name} lane {lane} dsk within 3 of an inner eye centre", miss <= 3,
                                f"code {codes['dsk']}, centres {centres}, widest {window}")
                elif dsk:
                    # Other lanes: the window around the trained code, walked out from it
                    window = expect.eye_around(model, codes, end.far_phase_s)
                    inner = window is not None and window[0] > 0 and window[1] < 63
                    miss = abs(codes["dsk"] - sum(window) / 2) if window else 64
                    worst["dsk"] = max(worst["dsk"], miss)
                    self.expect(f"die {name} lane {lane} dsk within 3 of its inner eye's centre", inner and miss <= 3,
                                f"code {codes['dsk']}, window {window}")
            for key, value in worst.items():
                self.figures[f"worst_{key}_miss_{name}"] = value


# IN-BAND FRAMES
SYMBOL_BITS = 64  # BEACON_SYMBOL words of 16 bits
SYNC = (1, 1, 1, 0, 0, 0, 1, 0)


def frame_starts(sent):
    """First bits of the in-band frames in a sent stream, found by their sync. The sync's
    leading ones can merge with the symbol before it and its last zero with the one after, so
    the match asks for the exact runs in between: three zero symbols and one one symbol."""
    bits = np.asarray(sent, dtype=np.int8)
    if bits.size < 2:
        return []
    edges = np.flatnonzero(np.diff(bits)) + 1
    starts = np.concatenate(([0], edges))
    lengths = np.diff(np.concatenate((starts, [bits.size])))
    values = bits[starts]
    found = []
    for index in range(1, len(starts) - 2):
        if (values[index] == 0 and lengths[index] == 3 * SYMBOL_BITS
                and lengths[index - 1] >= 3 * SYMBOL_BITS and lengths[index + 1] == SYMBOL_BITS
                and lengths[index + 2] >= SYMBOL_BITS):
            found.append(int(starts[index] - 3 * SYMBOL_BITS))
    return found


# CASE CHECKS

def check_healthy(check):
    check.trained()
    check.unrepaired()
    check.prbs_clean()
    check.codes_near_nulls()


def check_repaired(check):
    lane = check.case.spec["faulty_lane"]
    check.trained()
    check.repaired(lane)
    kind = KINDS[check.case.faults[0][lane]]
    for die in (0, 1):
        found = check.registers[die]["LANE_SIG"][lane]["kind"]
        check.expect(f"die {check.die_name(die)} lane {lane} signature kind {kind}", found == kind,
                     f"LANE_SIG {check.registers[die]['LANE_SIG'][lane]}")
    check.prbs_clean(faulty=[lane])


def check_one_sided(check):
    lane = check.case.spec["faulty_lane"]
    check.trained()
    check.repaired(lane)
    local = [check.registers[die]["FAULT_LOCAL"]["lanes"] for die in (0, 1)]
    check.expect("only die a finds the fault", local == [check.mask([lane]), 0], f"FAULT_LOCAL {local}")
    remote = check.registers[1]["FAULT_REMOTE"]["lanes"]
    check.expect("die b learns it from die a", remote == check.mask([lane]), f"FAULT_REMOTE {remote:#x}")
    check.prbs_clean(faulty=[lane])


def check_trim_range(check):
    lane, trim = check.case.spec["range_lane"], check.case.spec["range_trim"]
    check.failed(0, CAUSE_RANGE, lane=lane, trim=trim)
    check.expect(f"die a RANGE names lane {lane}", check.registers[0]["RANGE"]["lanes"] == check.mask([lane]),
                 f"RANGE {check.registers[0]['RANGE']['lanes']:#x}")
    check.expect(f"die a does not take lane {lane} for faulty", check.registers[0]["FAULT_LOCAL"]["lanes"] == 0,
                 f"FAULT_LOCAL {check.registers[0]['FAULT_LOCAL']['lanes']:#x}")
    check.failed(1, CAUSE_FAR_END)


def check_two_faulty(check):
    lanes = check.case.spec["faulty_lanes"]
    for die in (0, 1):
        check.failed(die, CAUSE_TWO_FAULTY)
        union = check.registers[die]["FAULT_UNION"]["lanes"]
        check.expect(f"die {check.die_name(die)} fault map holds lanes {lanes}", union == check.mask(lanes),
                     f"FAULT_UNION {union:#x}")


def check_no_answer(check):
    check.failed(0, CAUSE_TIMEOUT, state="TURN_SEND")
    check.expect("die a never links up", not check.run.status[0]["link_up"])


def check_latencies(check):
    """Die A finds every open lane, each at a lag that follows its own receive latency."""
    rows = check.registers[0]["LANE_SIG"]
    spread = []
    for lane in range(check.case.lanes - 1):
        row = rows[lane]
        check.expect(f"die a lane {lane} open at {check.case.extra[0, lane]} bits of latency",
                     row["kind"] == KINDS["open"], f"LANE_SIG {row}")
        model = check.case.models[0][lane]
        spread.append(int(row["lag"] - check.case.extra[0, lane] + model.echo_offset(row["sig_dsk"])))
    # Run-bit correlation peaks over three lags, so the reported lag may sit one bit either side
    check.expect("die a signature lags follow the latencies", max(spread) - min(spread) <= 2,
                 f"lag - latency + echo offset: {spread}")


def check_start_phases(check):
    """Each lane starts its words at its own phase, and every lane's slip follows its latency:
    received bit q carries the far end's bit q - latency + offset, so slip - latency + offset
    is one number for all lanes of a die."""
    check.trained()
    check.unrepaired()
    check.prbs_clean()
    for die in (0, 1):
        name = check.die_name(die)
        phases, spread = set(), []
        for lane in range(check.case.lanes - 1):
            codes = check.case.link.codes[die][lane]
            end = check.case.link.ends[die][lane]
            offset = check.case.models[die][lane].far_offset(codes["dsk"], end.far_phase_s)
            slip = check.registers[die]["LANE_ALIGN"][lane]["slip"]
            phases.add(int(check.case.extra[die, lane] - offset) % 16)
            spread.append(int(slip - check.case.extra[die, lane] + offset) % 16)
        check.expect(f"die {name} lanes start their words at all 16 phases", len(phases) == 16,
                     f"phases {sorted(phases)}")
        check.expect(f"die {name} slips follow the latencies", len(set(spread)) == 1,
                     f"slip - latency + offset mod 16: {spread}")
    check.frames_whole()


def check_balance(check):
    for die in (0, 1):
        name = check.die_name(die)
        for lane in range(check.case.lanes - 1):
            model = check.case.models[die][lane]
            codes = check.case.link.codes[die][lane]
            null, _echo = expect.bal_null(model, BALANCE_DSK)
            skew = model.skew_s * 1e12
            check.expect(f"die {name} lane {lane} (skew {skew:.1f} ps) bal within 2 of {null}",
                         abs(codes["bal"] - null) <= 2, f"bal {codes['bal']}")
        check.expect(f"die {name} no balance out of range", check.registers[die]["RANGE"]["lanes"] == 0,
                     f"RANGE {check.registers[die]['RANGE']['lanes']:#x}, FAIL {check.registers[die]['FAIL']}")


def check_small_residual(check):
    lane = check.case.spec["quiet_lane"]
    check.trained()
    check.unrepaired()
    model = check.case.models[0][lane]
    codes = check.case.link.codes[0][lane]
    residual = expect.echo_on_runs(model, codes["bal"], codes["dsk"])
    offsets = [1e3 * (value + model.params.threshold(codes[f"ofs_{slicer}"]))
               for value, slicer in zip(model.offset_v, "ab")]
    check.figures["quiet_lane_echo_mv"] = round(1e3 * residual, 2)
    check.figures["quiet_lane_offset_mv"] = round(max(offsets, key=abs), 2)
    # One trim step either way is 2.34 mV, so about 4 mV means 1.5 to 6.5 mV
    check.expect(f"lane {lane} residual offset about 4 mV", all(1.5 <= abs(value) <= 6.5 for value in offsets),
                 f"{offsets} mV")
    check.prbs_clean()


def check_deskew_ends(check):
    check.trained()
    check.prbs_clean()
    check.codes_near_nulls(dsk="full")


def check_train(check):
    """Training on given lane figures for the train bench: lane 0's codes of die A, no limits."""
    check.trained()
    registers = check.registers[0]
    codes = check.case.link.codes[0][0]
    figures = check.figures
    figures.update({"zq_up": registers["ZQ"]["zq_up"], "zq_dn": registers["ZQ"]["zq_dn"]})
    figures.update({name: codes[name] for name in ("bal", "ofs_a", "ofs_b", "dsk")})
    figures["sig_dsk"] = registers["LANE_SIG"][0]["sig_dsk"]
    figures["sig_kind"] = registers["LANE_SIG"][0]["kind"]
    failures = 0
    for die in (0, 1):
        if check.registers[die] is None:
            continue
        failures += bin(check.registers[die]["RANGE"]["lanes"]).count("1")
        fail = check.registers[die]["FAIL"]
        if fail["valid"] and fail["cause"] == CAUSE_RANGE and fail["trim"] in (0, 1):
            failures += 1
    figures["cal_failures"] = failures
    figures["fail"] = check.registers[0]["FAIL"]
    figures["link_up"] = int(check.registers[0]["STATUS"]["link_up"])
    figures["far_phase_s"] = check.case.link.ends[0][0].far_phase_s
    figures["skew_s"] = check.case.models[0][0].skew_s


def check_phase_step(check):
    """The train case, with every lane's trained balance on both dies and its model's null on
    run bits at the lane's own far phase."""
    check_train(check)
    lanes = []
    for die in (0, 1):
        for lane in range(check.case.lanes):
            model = check.case.models[die][lane]
            phase = check.case.link.ends[die][lane].far_phase_s
            null, _echo = expect.bal_null(model, BALANCE_DSK, phase)
            lanes.append({"die": check.die_name(die), "lane": lane, "phase_s": phase,
                          "bal": int(check.case.link.codes[die][lane]["bal"]), "null": int(null)})
    check.figures["balance_lanes"] = lanes


def check_restart(check):
    """The first training fails on a trim out of range; both dies are restarted, in the order
    the case gives, once the offset is back in range."""
    recorded = check.run.recorded
    lane, first = check.case.spec["range_lane"], check.case.spec["first"]
    for name in "ab":
        if f"first_{name}_fail" not in recorded:
            check.expect(f"die {name} first failure read", False, f"recorded {sorted(recorded)}")
            return
    first_a = {"STATUS": recorded["first_a_status"], "FAIL": recorded["first_a_fail"]}
    first_b = {"STATUS": recorded["first_b_status"], "FAIL": recorded["first_b_fail"]}
    check.failed(0, CAUSE_RANGE, lane=lane, trim="ofs_a", registers=first_a)
    check.failed(1, CAUSE_FAR_END, registers=first_b)
    quiet = recorded.get("restart_a", {}).get("far_quiet")
    wanted = check.case.spec["far_quiet_at_restart"]
    check.expect(f"die a reads far_quiet {wanted} as it restarts ({first} first)", quiet == wanted,
                 f"STATUS {recorded.get('restart_a')}")
    check.trained()
    check.unrepaired()
    check.prbs_clean()
    check.codes_near_nulls(within=1)


def check_halt(check):
    recorded = check.run.recorded
    for name, step in (("a", 2), ("b", 4)):
        status = recorded.get(f"halt_{name}", {})
        check.expect(f"die {name} halts after step {step}",
                     status.get("halted") == 1 and status.get("busy") == 1 and STATES[status.get("state", 0)] == "HALT",
                     f"STATUS {status}")
    later = recorded.get("halt_a_later", {})
    check.expect("die a stays halted past 400 cycles", later.get("halted") == 1 and not later.get("train_fail"),
                 f"STATUS {later}")
    check.expect("die a codes held in the halt", recorded.get("codes_a") == recorded.get("codes_a_later"),
                 f"{recorded.get('codes_a')} then {recorded.get('codes_a_later')}")
    waiting = recorded.get("a_while_b_halts", {}).get("state", 0)
    check.expect("die a waits for the turn while die b halts", STATES[waiting] == "TURN_LISTEN",
                 f"state {STATES[waiting]}")
    check.trained()
    check.unrepaired()
    check.prbs_clean()
    check.codes_near_nulls()


def signed_codes(row):
    """LANE_CODE fields as the model takes them: ofs in sign and magnitude, bal in two's complement."""
    return {"bal": row["bal"] - 64 if row["bal"] >= 32 else row["bal"], "dsk": row["dsk"],
            **{name: row[name] & 63 if row[name] & 64 else -(row[name] & 63) for name in ("ofs_a", "ofs_b")}}


def dwell_code(code):
    """Offset code of a search's last dwell from the code kept. The search's last step of 1 ends
    on an odd code, and an even code is kept only when the end decision moved up from there,
    so the dwell then ran one code below."""
    return code if code % 2 else code - 1


def check_counts(check):
    """Die A halts after its offsets; LANE_COUNT must hold the final dwell's counts, whose
    ones follow the model's slicer thresholds at the codes of that dwell."""
    recorded = check.run.recorded
    views = [recorded.get(f"view{view}") for view in range(3)]
    codes, dwell = recorded.get("codes"), recorded.get("dwell", {}).get("ofs")
    if None in views or codes is None or dwell is None:
        check.expect("counts read in the halt", False, f"recorded {sorted(recorded)}")
        return
    for lane in range(check.case.lanes):
        ones, pairs, errors = (view[lane] for view in views)
        check.expect(f"lane {lane} counted {dwell} words in every view",
                     ones["words"] == pairs["words"] == errors["words"] == dwell,
                     f"{ones['words']}, {pairs['words']}, {errors['words']}")
        check.expect(f"lane {lane} ones of both slicers add up", errors["second"] == ones["first"] + ones["second"],
                     f"{errors['second']} against {ones['first']} + {ones['second']}")
        check.expect(f"lane {lane} agreeing run bits no more than run bits", pairs["first"] <= pairs["second"],
                     f"{pairs}")
        model = check.case.models[0][lane]
        trims = signed_codes(codes[lane])
        mid = model.plan(1, trims["bal"], trims["dsk"], check.case.link.ends[0][lane].far_phase_s).mid
        bits = 8 * dwell
        dwelt = dict(trims, **{f"ofs_{slicer}": dwell_code(trims[f"ofs_{slicer}"])
                               for slicer, field in zip("ab", ("first", "second"))})
        for slicer, field, threshold in zip("ab", ("first", "second"), model.thresholds(dwelt)):
            chance = 0.5 * math.erfc((threshold - mid) / (math.sqrt(2) * model.noise_v))
            expected = bits * chance
            spread = 4 * math.sqrt(bits * chance * (1 - chance)) + 1
            check.expect(f"lane {lane} slicer {slicer} ones near the model's {expected:.1f}",
                         abs(ones[field] - expected) <= spread, f"{ones[field]} of {bits}")
    check.trained()
    check.prbs_clean()


def check_override(check):
    """Die A's link is taken over by each transmit pattern in turn, then given back."""
    link, recorded = check.case.link, check.run.recorded
    word = check.case.spec["word"]
    pattern = np.array([(word >> bit) & 1 for bit in range(16)], dtype=np.uint8)
    windows = {name: (recorded.get(f"{name}_from"), recorded.get(f"{name}_to")) for name in ("word", "quiet", "prbs")}
    if any(None in window for window in windows.values()):
        check.expect("override windows marked", False, f"recorded {sorted(recorded)}")
        return
    for lane in range(check.case.lanes):
        first, stop = windows["word"]
        stream = link.tx[0, lane, link.pad + 8 * first:link.pad + 8 * stop]
        rotations = [np.array_equal(stream, np.resize(np.roll(pattern, -shift), stream.size)) for shift in range(16)]
        check.expect(f"die a lane {lane} sends word {word:#06x} bit 0 first", any(rotations) and
                     not link.idle[0, lane, first:stop].any(), f"{stream[:32]}")
        first, stop = windows["quiet"]
        check.expect(f"die a lane {lane} idle under the quiet pattern", link.idle[0, lane, first:stop].all())
        first, stop = windows["prbs"]
        found = prbs_phase(link.tx[0, lane, link.pad + 8 * first:link.pad + 8 * stop], "a")
        check.expect(f"die a lane {lane} sends the training PRBS7", found["errors"] == 0 and
                     not link.idle[0, lane, first:stop].any(), f"{found}")
    check.trained()
    check.prbs_clean()


def check_forced_repair(check):
    lane = check.case.spec["forced_lane"]
    check.trained()
    check.repaired(lane)
    local = [check.registers[die]["FAULT_LOCAL"]["lanes"] for die in (0, 1)]
    check.expect("die a reports the forced lane alone", local == [check.mask([lane]), 0], f"FAULT_LOCAL {local}")
    sig = check.registers[0]["LANE_SIG"][lane]
    check.expect(f"die a's signature finds lane {lane} healthy", sig["kind"] == 0, f"LANE_SIG {sig}")
    repair = check.registers[0]["REPAIR"]
    check.expect("die a REPAIR reads back the force", repair["force"] == 1 and repair["force_lane"] == lane,
                 f"REPAIR {repair}")
    check.prbs_clean(faulty=[lane])


def check_map_mismatch(check):
    lane = check.case.spec["forged_lane"]
    check.failed(1, CAUSE_MAPS, lane=lane, state="GO_WAIT")
    remote = check.registers[1]["FAULT_REMOTE"]["lanes"]
    check.expect(f"die b heard lane {lane} in die a's map", remote == check.mask([lane]), f"FAULT_REMOTE {remote:#x}")
    check.failed(0, CAUSE_FAR_END)


def check_skew(check):
    check.failed(0, CAUSE_SKEW, lane=check.case.spec["skew_lane"], state="ALIGN")
    check.failed(1, CAUSE_FAR_END)

def check_held_signature(check):
    """The faulty lane's balance rails, is put back before the signature, and the signature's
    deskew code lies well inside the reflected eye at the codes the lane then held."""
    lane = check.case.spec["faulty_lane"]
    check.trained()
    check.repaired(lane)
    for die in (0, 1):
        name = check.die_name(die)
        registers = check.registers[die]
        model = check.case.models[die][lane]
        codes = check.case.link.codes[die][lane]
        check.expect(f"die {name} RANGE names lane {lane}", registers["RANGE"]["lanes"] == check.mask([lane]),
                     f"RANGE {registers['RANGE']['lanes']:#x}")
        check.expect(f"die {name} lane {lane} bal back at its reset value", codes["bal"] == 0, f"bal {codes['bal']}")
        for slicer in ("a", "b"):
            null = expect.ofs_null(model, slicer)
            check.expect(f"die {name} lane {lane} ofs_{slicer} within 2 of the model's null",
                         abs(codes[f"ofs_{slicer}"] - null) <= 2, f"code {codes[f'ofs_{slicer}']}, null {null}")
        check.expect(f"die {name} lane {lane} dsk back at its reset value", codes["dsk"] == BALANCE_DSK,
                     f"dsk {codes['dsk']}")

        # The reflected eye around the signature's code, at the lag that passes it best
        code = registers["LANE_SIG"][lane]["sig_dsk"]
        window = expect.reflection_window(model, dict(codes, dsk=code), check.case.link.ends[die][lane].far_phase_s)
        inner = window is not None and window[0] > 0 and window[1] < 63
        margin = min(code - window[0], window[1] - code) if window else -1
        check.figures[f"sig_dsk_{name}"] = code
        check.figures[f"sig_margin_{name}"] = margin
        check.expect(f"die {name} lane {lane} signature code {code} inside an inner reflected eye, centred or "
                     "6 codes from its edges", inner and (abs(code - sum(window) / 2) <= 2 or margin >= 6),
                     f"window {window}")
    check.prbs_clean(faulty=[lane])


def check_written_deskew(check):
    """With skip_dsk set every lane keeps the deskew code written before training."""
    written = check.case.spec["written_dsk"]
    check.trained()
    check.unrepaired()
    check.prbs_clean()
    for die in (0, 1):
        name = check.die_name(die)
        for lane, code in enumerate(written):
            kept = check.registers[die]["LANE_CODE"][lane]["dsk"]
            check.expect(f"die {name} lane {lane} keeps dsk {code}", kept == code, f"dsk {kept}")


def check_take_back(check):
    """Die A's lane ends its offset and balance searches on the lowest code above nulls that lie
    between two codes, with the last step taken back where it went down past the null."""
    spec = check.case.spec
    die, lane, bal_null = spec["bal_null"]
    model = check.case.models[die][lane]
    quiet = LaneModel(check.case.params, noise_v=0.0, jitter_s=0.0, offset_a_mv=1e3 * model.offset_v[0],
                      offset_b_mv=1e3 * model.offset_v[1], skew_s=model.skew_s)
    phase = check.case.link.ends[die][lane].far_phase_s
    name = check.die_name(die)
    codes = check.case.link.codes[die][lane]
    wanted = spec["ends"]
    crossings = {"ofs_a": expect.ofs_crossing(quiet, "a"), "ofs_b": expect.ofs_crossing(quiet, "b"),
                 "bal": expect.bal_crossing(quiet, BALANCE_DSK, phase)}
    nulls = {"ofs_a": spec["ofs_nulls"][0], "ofs_b": spec["ofs_nulls"][1], "bal": bal_null}
    for field in ("ofs_a", "ofs_b", "bal"):
        check.expect(f"die {name} lane {lane} {field} null at {nulls[field]:.2f}",
                     abs(crossings[field] - nulls[field]) <= 0.02, f"null at {crossings[field]:.3f}")
        check.expect(f"die {name} lane {lane} {field} ends on {wanted[field]}", codes[field] == wanted[field],
                     f"code {codes[field]}")
        check.figures[f"{field}_null"] = round(crossings[field], 3)
        check.figures[field] = codes[field]
    fail = check.registers[die]["FAIL"]
    check.expect(f"die {name} calibrated without a failure", not fail["valid"]
                 and check.case.states[die] >= STATES.index("TURN_SEND"),
                 f"state {STATES[check.case.states[die]]}, FAIL {fail}")


def check_word_errors(check):
    """Every lane aligns to the right word although die B sends its last marker and its start
    word on one lane with a wrong bit each."""
    lane = check.case.spec["error_lane"]
    flipped = check.case.word_flips
    check.expect(f"die b's last marker and start word on lane {lane} sent with a wrong bit each",
                 len(flipped) == 2, f"cycles changed {flipped}")
    check.trained()
    check.unrepaired()
    for die in (0, 1):
        rows = check.registers[die]["LANE_ALIGN"]
        waiting = [index for index, row in enumerate(rows[:check.case.lanes - 1]) if not row["started"]]
        check.expect(f"die {check.die_name(die)} every data lane started", not waiting, f"lanes {waiting}")
    check.prbs_clean()


CHECKS = {
    "train": check_train, "phase_step": check_phase_step,
    "healthy": check_healthy, "repaired": check_repaired, "one_sided": check_one_sided,
    "trim_range": check_trim_range, "two_faulty": check_two_faulty, "no_answer": check_no_answer,
    "latencies": check_latencies, "start_phases": check_start_phases, "balance": check_balance,
    "small_residual": check_small_residual, "deskew_ends": check_deskew_ends,
    "restart": check_restart, "halt": check_halt, "counts": check_counts, "override": check_override,
    "forced_repair": check_forced_repair, "map_mismatch": check_map_mismatch, "skew": check_skew,
    "held_signature": check_held_signature, "written_deskew": check_written_deskew,
    "take_back": check_take_back, "word_errors": check_word_errors,
}


def make(spec):
    return Case(spec)


def last_die(spec):
    """The die whose registers a case reads last, so it ends on that die's word clock."""
    return 1 if spec.get("reset_ns", [20, 20])[1] is not None else 0


# SUITE

def eye_skews(params, phases, codes):
    """Skews that put each lane's eye centre (the far pulse's peak) at the given deskew code."""
    skews = []
    for phase, code in zip(phases, codes):
        skew = phase + params.far_peak_s() - params.delay(code)
        skews.append((skew + UI / 2) % UI - UI / 2)
    return skews


def rtl_defaults():
    """Reset values of the timing registers, read from duplex_phy's parameters."""
    text = (ROOT / "rtl" / "duplex_phy.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"parameter\s+logic\s+\[[^\]]+\]\s+(\w+)\s*=\s*\d+'d(\d+)", text)}


def restart(first, lane):
    """Training code's retry: both dies failed, the offset is back in range, and the dies are
    restarted 1 us apart."""
    order = (0, 1) if first == "a" else (1, 0)
    steps = [{"do": "wait", "die": 0, "until": {"train_fail": 1}}, {"do": "wait", "die": 1, "until": {"train_fail": 1}},
             {"do": "read", "die": 0, "register": "STATUS", "as": "first_a_status"},
             {"do": "read", "die": 0, "register": "FAIL", "as": "first_a_fail"},
             {"do": "read", "die": 1, "register": "STATUS", "as": "first_b_status"},
             {"do": "read", "die": 1, "register": "FAIL", "as": "first_b_fail"},
             {"do": "offset", "die": 0, "lane": lane, "mv": [9.0, 5.0]}]
    for index, die in enumerate(order):
        steps.append({"do": "set", "die": die, "register": "CTRL", "fields": {"start": 1}})
        if die == 0:
            steps.append({"do": "read", "die": 0, "register": "STATUS", "as": "restart_a"})
        if index == 0:
            steps.append({"do": "cycles", "count": 2000})
    return steps


def quiet_echo(params, residual_v, dsk=32):
    """Moves the balance null by the fraction of a step that leaves residual_v on run bits."""
    model = LaneModel(params, noise_v=0.0, jitter_s=0.0)
    per_step = abs(expect.echo_on_runs(model, 3, dsk) - expect.echo_on_runs(model, 2, dsk))
    shift = residual_v / per_step
    return dataclasses.replace(params, echo_base=params.echo_base - shift * params.echo_slope)


def suite():
    both = (0, 1)
    ff = fast_corner(nominal_params())
    phases = np.random.default_rng(15).uniform(4e-12, UI - 4e-12, 5)
    ends = [1.7, 1.7, 61.3, 61.3, 32.0]
    skew_a = eye_skews(ff, phases, ends)
    skew_b = eye_skews(ff, [UI - phase for phase in phases], ends)
    wide = range(16)
    centred = eye_skews(ff, [31e-12, UI - 31e-12], [32, 32])
    nominal = nominal_params()
    written = [14, 50, 23]
    written_phases = [20e-12, 37e-12, 45e-12]
    written_a = eye_skews(nominal, written_phases, written)
    written_b = eye_skews(nominal, [UI - phase for phase in written_phases], written)

    defaults = rtl_defaults()

    def faults(fault, *where):
        return [[die, lane, fault] for die in both for lane in where]

    # Cases of one faulty lane run on 2 data lanes and the spare, to save simulation time. The
    # in-band messages take a majority over the lanes, so two faulty lanes need 5 data lanes.
    return [
        {"name": "healthy", "check": "healthy", "seed": 1, "flips": 5},
        {"name": "open_lane", "check": "repaired", "seed": 2, "lanes": 3, "faults": faults("open", 1),
         "faulty_lane": 1},
        {"name": "short_mid", "check": "repaired", "seed": 3, "lanes": 3, "faults": faults("short_mid", 0),
         "faulty_lane": 0},
        {"name": "short_vss", "check": "repaired", "seed": 4, "lanes": 3, "faults": faults("short_vss", 0),
         "faulty_lane": 0},
        {"name": "short_vdd", "check": "repaired", "seed": 5, "lanes": 3, "faults": faults("short_vdd", 1),
         "faulty_lane": 1},
        {"name": "trim_range", "check": "trim_range", "seed": 6, "lanes": 3, "offsets": [[0, 1, [190.0, 5.0]]],
         "range_lane": 1, "range_trim": "ofs_a"},
        {"name": "two_faulty", "check": "two_faulty", "seed": 7, "lanes": 6, "faults": faults("open", 0, 2),
         "faulty_lanes": [0, 2]},
        {"name": "no_answer", "check": "no_answer", "seed": 8, "lanes": 3, "reset_ns": [20, None]},
        {"name": "skewed_reset", "check": "healthy", "seed": 9, "lanes": 3, "reset_ns": [20, 1020]},
        {"name": "one_sided", "check": "one_sided", "seed": 10, "lanes": 3, "faults": [[0, 1, "open"]],
         "faulty_lane": 1},
        # The fast corner's deskew line holds one inner eye, so every lane samples the far end's
        # bits at the same offset and its word start phase is set by its latency alone
        {"name": "start_phases", "check": "start_phases", "seed": 11, "params": "ff",
         "extra": [[die, lane, lane] for die in both for lane in wide],
         "phases": [[lane, 31e-12] for lane in range(17)],
         "skews": [[0, lane, centred[0]] for lane in range(17)] + [[1, lane, centred[1]] for lane in range(17)]},
        {"name": "replica_lag", "check": "balance", "seed": 12, "params": "lagged", "replica_lag_s": 1.5e-12,
         "stop": "step5",
         "skews": [[die, lane, (lane + 0.5) * UI / 16 - UI / 2] for die in both for lane in wide]},
        {"name": "open_latencies", "check": "latencies", "seed": 13, "stop": "turn",
         "faults": [[0, lane, "open"] for lane in wide], "extra": [[0, lane, lane] for lane in wide]},
        {"name": "quiet_lane", "check": "small_residual", "seed": 14, "lanes": 3, "params": "quiet",
         "quiet_lane": 1, "offsets": [[0, 1, [2 * 2.34, -3 * 2.34]]],
         "hooks": [{"kind": "offset_drift", "args": {"die": 0, "lane": 1, "drift_mv": 4.0}}]},
        {"name": "deskew_ends", "check": "deskew_ends", "seed": 15, "lanes": 5, "params": "ff",
         "phases": [[lane, phases[lane]] for lane in range(5)],
         "skews": [[0, lane, skew_a[lane]] for lane in range(5)] + [[1, lane, skew_b[lane]] for lane in range(5)]},
        # Retries after a failure, with the far end still sending ABORT when die A restarts first
        {"name": "restart_a_first", "check": "restart", "seed": 6, "lanes": 3, "offsets": [[0, 1, [190.0, 5.0]]],
         "range_lane": 1, "first": "a", "far_quiet_at_restart": 0, "train_cycles": 45000,
         "script": restart("a", 1)},
        {"name": "restart_b_first", "check": "restart", "seed": 6, "lanes": 3, "offsets": [[0, 1, [190.0, 5.0]]],
         "range_lane": 1, "first": "b", "far_quiet_at_restart": 1, "train_cycles": 45000,
         "script": restart("b", 1)},
        # Training code through the registers
        {"name": "halt_resume", "check": "halt", "seed": 16, "lanes": 3, "script": [
            {"do": "wait", "die": 0, "until": {"busy": 1}},
            {"do": "set", "die": 0, "register": "CTRL", "fields": {"halt_after": 2}},
            {"do": "wait", "die": 1, "until": {"busy": 1}},
            {"do": "set", "die": 1, "register": "CTRL", "fields": {"halt_after": 4}},
            {"do": "wait", "die": 0, "until": {"halted": 1}},
            {"do": "read", "die": 0, "register": "STATUS", "as": "halt_a"},
            {"do": "read", "die": 0, "register": "LANE_CODE", "as": "codes_a"},
            {"do": "cycles", "count": 400},
            {"do": "read", "die": 0, "register": "STATUS", "as": "halt_a_later"},
            {"do": "read", "die": 0, "register": "LANE_CODE", "as": "codes_a_later"},
            {"do": "set", "die": 0, "register": "CTRL", "fields": {"resume": 1}},
            {"do": "wait", "die": 1, "until": {"halted": 1}},
            {"do": "read", "die": 1, "register": "STATUS", "as": "halt_b"},
            {"do": "read", "die": 0, "register": "STATUS", "as": "a_while_b_halts"},
            {"do": "set", "die": 1, "register": "CTRL", "fields": {"resume": 1}}]},
        {"name": "lane_counts", "check": "counts", "seed": 17, "lanes": 3, "script": [
            {"do": "wait", "die": 0, "until": {"busy": 1}},
            {"do": "set", "die": 0, "register": "CTRL", "fields": {"halt_after": 2}},
            {"do": "wait", "die": 0, "until": {"halted": 1}},
            {"do": "read", "die": 0, "register": "DWELL", "as": "dwell"},
            {"do": "read", "die": 0, "register": "LANE_CODE", "as": "codes"},
            {"do": "read", "die": 0, "register": "LANE_COUNT", "as": "view0"},
            {"do": "set", "die": 0, "register": "CTRL", "fields": {"count_view": 1}},
            {"do": "read", "die": 0, "register": "LANE_COUNT", "as": "view1"},
            {"do": "set", "die": 0, "register": "CTRL", "fields": {"count_view": 2}},
            {"do": "read", "die": 0, "register": "LANE_COUNT", "as": "view2"},
            {"do": "set", "die": 0, "register": "CTRL", "fields": {"resume": 1}}]},
        {"name": "tx_override", "check": "override", "seed": 18, "lanes": 3, "word": 0x0F35, "script": [
            {"do": "wait", "die": 0, "until": {"link_up": 1}},
            {"do": "wait", "die": 1, "until": {"link_up": 1}},
            {"do": "set", "die": 0, "register": "TX_OVERRIDE", "fields": {"pattern": 3, "word": 0x0F35}},
            {"do": "mark", "as": "word_from"}, {"do": "cycles", "count": 64}, {"do": "mark", "as": "word_to"},
            {"do": "set", "die": 0, "register": "TX_OVERRIDE", "fields": {"pattern": 1}},
            {"do": "mark", "as": "quiet_from"}, {"do": "cycles", "count": 64}, {"do": "mark", "as": "quiet_to"},
            {"do": "set", "die": 0, "register": "TX_OVERRIDE", "fields": {"pattern": 2}},
            {"do": "mark", "as": "prbs_from"}, {"do": "cycles", "count": 300}, {"do": "mark", "as": "prbs_to"},
            {"do": "set", "die": 0, "register": "TX_OVERRIDE", "fields": {"pattern": 0, "word": 0}},
            {"do": "cycles", "count": 64}]},
        {"name": "forced_repair", "check": "forced_repair", "seed": 19, "lanes": 3, "forced_lane": 0, "script": [
            {"do": "wait", "die": 0, "until": {"busy": 1}},
            {"do": "set", "die": 0, "register": "REPAIR", "fields": {"force": 1, "force_lane": 0}}]},
        # Endings of the sequencer's remaining failure causes and reset orders
        {"name": "map_mismatch", "check": "map_mismatch", "seed": 20, "lanes": 3, "forged_lane": 1,
         "hooks": [{"kind": "forge_map_bit", "args": {"die": 0, "lane": 1}}]},
        # Die B may link up before die A fails, so the case waits for die A's ABORT frames
        {"name": "lane_skew", "check": "skew", "seed": 21, "lanes": 3, "skew_lane": 0,
         "hooks": [{"kind": "latency_step", "args": {"die": 0, "lane": 1, "bits": 80}}],
         "script": [{"do": "wait", "die": 0, "until": {"train_fail": 1}}, {"do": "cycles", "count": 1000}]},
        {"name": "skewed_reset_b_first", "check": "healthy", "seed": 22, "lanes": 3, "reset_ns": [1020, 20]},
        {"name": "reset_dwells", "check": "healthy", "seed": 23, "lanes": 3, "registers": {
            "DWELL": pack("DWELL", 3, zq=defaults["DWELL_ZQ"], ofs=defaults["DWELL_OFS"], bal=defaults["DWELL_BAL"],
                          sig=defaults["DWELL_SIG"]),
            "DWELL2": pack("DWELL2", 3, dsk=defaults["DWELL_DSK"], marker=defaults["MARKER_WORDS"],
                           lag_base=sim.PARAMETERS["LAG_BASE"], lag_count=defaults["LAG_COUNT"]),
            "TIMEOUT": defaults["TIMEOUT"]}},

        {"name": "open_railed", "check": "held_signature", "seed": 16, "lanes": 3, "faults": faults("open", 1),
         "faulty_lane": 1},
        # Training restarts with the codes written and the deskew sweep skipped
        {"name": "written_deskew", "check": "written_deskew", "seed": 17, "lanes": 3, "written_dsk": written,
         "phases": [[lane, written_phases[lane]] for lane in range(3)],
         "skews": [[0, lane, written_a[lane]] for lane in range(3)] + [[1, lane, written_b[lane]] for lane in range(3)],
         "lane_registers": [["LANE_CODE", lane, {"dsk": code, "tx_idle": 1}] for lane, code in enumerate(written)],
         "registers": {"CTRL": {"start": 1, "auto_start": 1, "skip_dsk": 1}}},
        # Nulls between two codes: the offset searches take their last step back, from either
        # side, and the balance search keeps it. Die A's calibration is all the case needs.
        {"name": "take_back", "check": "take_back", "seed": 24, "lanes": 3, "stop": "turn",
         "params": "moved_balance", "bal_null": [0, 1, 8.6], "ofs_nulls": [21.7, -21.7],
         "ends": {"ofs_a": 22, "ofs_b": -21, "bal": 9},
         "offsets": [[0, 1, [-1e3 * nominal.threshold(21.7), -1e3 * nominal.threshold(-21.7)]]],
         "skews": [[0, 1, 0.0]], "phases": [[1, 31e-12]]},
        {"name": "word_errors", "check": "word_errors", "seed": 25, "lanes": 3, "error_lane": 1,
         "hooks": [{"kind": "word_errors", "args": {"die": 1, "lane": 1, "markers": defaults["MARKER_WORDS"]}}]},
        # The far clock sweep's last phase on characterised tt figures, lane 0 as in the train bench.
        # Before the lane model took jitter through differences over 3 ps, lane 2 of die A decided
        # about 1e-3 of bits wrong on a 121.6 mV eye here and die A timed out in word alignment.
        {"name": "far_phase_tt", "check": "healthy", "seed": 1, "lanes": 4, "params": "characterised_tt",
         "phases": [[lane, 7.5 * UI / 8] for lane in range(4)], "skews": [[0, 0, 0.0]],
         "offsets": [[0, 0, [0.0, 0.0]]]},
    ]
