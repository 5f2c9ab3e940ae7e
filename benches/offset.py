#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise as ch  # noqa: E402
from benches.train import child_cpu_seconds, own_cpu_seconds  # noqa: E402
from model import fit, lane  # noqa: E402

# ASAP7 has no mismatch models, so every BSIM-CMG device of the preamp and both slicers
# gets a threshold shift of its own (delvtrand) drawn from this rule, one seed a copy.
SEEDS = 20
FIRST_SEED = 1
SIGMA_ONE_FIN_V = 20e-3

# Idle source impedances, to mid-rail. The pad sees the driver's calibrated 50 Ohm beside the
# quiet far end's 50 Ohm through the trace, and the replica's 100 Ohm slices sit beside its own
# 100 Ohm load. Both are calibrated against the reference, so they take no res_scale. The
# 2 kOhm level shift draws about 55 uA from each input, so the 2:1 ratio of the two matters.
LINE_OHM = 25
REP_OHM = 50
PAD_F = 150e-15
HALF_PAD_F = 75e-15

# One running clock and one transient for every decision of every slicer. Each slicer reads
# its last decision and takes its next level and code APPLY after its own bench clock edge,
# while it precharges, which the bench checks at every stop.
CLOCK_RISE = ch.PERIOD_8G / 4
APPLY = 10e-12

# At a 2 ps step ceiling seed 8's slicer B at ofs -8 decided a fixed input 1 and 0 in turn and
# bisected to -6.4 mV at ff_cold, and at 1 ps neither slicer of that copy flipped at all. At
# 0.5 and 0.25 ps the same threshold is +1.9 mV in both, and slicer A's agree within 1 mV.
MAX_STEP = 0.5e-12

# Search ranges (V at the slicer input)
RAW_RANGE = 0.128
RAW_STEPS = 5
RESIDUAL_RANGE = 0.016
RAILED_RANGE = 0.256
RESIDUAL_STEPS = 5
REACH_RANGE = 0.512
REACH_STEPS = 7
OFS_STEPS = (32, 16, 8, 4, 2, 1)
REACH_PAIRS = ((63, -63), (-63, 63))


class OffsetError(RuntimeError):
    pass


# NETLIST

@dataclass
class Subckt:
    name: str
    header: str
    defaults: dict
    body: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OffsetError(f"a continuation opens the netlist: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_parameters(tokens):
    names, values = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise OffsetError(f"unparsed parameter {token!r}")
            values[key.lower()] = value
        elif token.lower() != "params:":
            names.append(token)
    return names, values


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        # "nfin = 4" reads as one parameter
        line = re.sub(r"\s*=\s*", "=", line)
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise OffsetError(f"subcircuit {current.name} is not closed")
            names, defaults = split_parameters(line.split()[1:])
            if not names:
                raise OffsetError(f"unnamed subcircuit: {line!r}")
            current = Subckt(names[0].lower(), line, defaults)
        elif word == ".ends":
            if current is None:
                raise OffsetError(".ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise OffsetError(f"subcircuit {current.name} is not closed")
    return subckts


def resolve(value, scope, depth=0):
    """A numeric parameter value, following braces and names through the scope."""
    text = value.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    try:
        number = float(text)
    except ValueError:
        if depth < 8 and text.lower() in scope:
            return resolve(scope[text.lower()], scope, depth + 1)
        raise OffsetError(f"can't evaluate {value!r}") from None
    if not math.isfinite(number):
        raise OffsetError(f"{value!r} is not finite")
    return number


@dataclass
class Draw:
    device: str
    nfin: float
    delvtrand: float


def mismatched(subckts, name, tag, rng, draws, instance_values=None, path=""):
    """Copies of subcircuit name and of the subcircuits below it, named with tag, every
    BSIM-CMG device given delvtrand. Returns the new name and the subcircuit texts."""
    cell = subckts.get(name.lower())
    if cell is None:
        raise OffsetError(f"the netlist has no subcircuit {name}")
    scope = dict(cell.defaults)
    scope.update(instance_values or {})
    new_name = f"{cell.name}_{tag}"
    header = cell.header.split()
    header[1] = new_name
    lines = [" ".join(header)]
    texts = []
    for line in cell.body:
        kind = line[0].lower()
        tokens = line.split()
        if kind == "n":
            _, values = split_parameters(tokens[1:])
            if "delvtrand" in values:
                raise OffsetError(f"{cell.name}: {tokens[0]} already has delvtrand")
            if "nfin" not in values:
                raise OffsetError(f"{cell.name}: {tokens[0]} has no nfin: {line!r}")
            nfin = resolve(values["nfin"], scope)
            if nfin < 1:
                raise OffsetError(f"{cell.name}: {tokens[0]} has nfin {nfin}")
            shift = float(rng.normal(0.0, SIGMA_ONE_FIN_V / math.sqrt(nfin)))
            draws.append(Draw(path + tokens[0], nfin, shift))
            lines.append(f"{line} delvtrand={shift:.6e}")
        elif kind == "x":
            names, values = split_parameters(tokens[1:])
            if not names:
                raise OffsetError(f"{cell.name}: unparsed instance {line!r}")
            child = names[-1]
            # a value naming one of this cell's parameters passes that parameter's value
            passed = {key: scope.get(value.strip("{} ").lower(), value)
                      for key, value in values.items()}
            child_name, child_texts = mismatched(subckts, child, f"{tag}_{tokens[0].lower()}",
                                                 rng, draws, passed, f"{path}{tokens[0]}.")
            texts += child_texts
            index = len(tokens) - 1 - tokens[::-1].index(child)
            tokens[index] = child_name
            lines.append(" ".join(tokens))
        elif kind in "rc":
            lines.append(line)
        else:
            raise OffsetError(f"{cell.name}: can't give mismatch to {line!r}")
    lines.append(f".ends {new_name}")
    return new_name, texts + ["\n".join(lines)]


def seed_copies(subckts, seed):
    """The preamp and the two slicers of one seed, drawn in that order."""
    rng = np.random.default_rng(seed)
    draws = []
    names, texts = {}, []
    for role, cell in (("preamp", "rx_preamp"), ("a", "rx_slicer"), ("b", "rx_slicer")):
        names[role], made = mismatched(subckts, cell, f"s{seed}{role}", rng, draws,
                                       path=f"{role}.")
        texts += made
    return names, texts, draws


# SEARCH, AS THE LOGIC TAKES IT

def search_codes(decide):
    """The offset search of the training logic: from code 0 a step of 32 down to 1 in the
    direction the slicer leans, then one decision at the final code, which moves it up by 1
    where the slicer still leans up, so the search keeps the lowest code that leans down.
    decide(code) is True where the slicer reads ones with its input at rest. Returns the
    final code, every code decided at, and whether the trim ran out at +63 or -63."""
    code = 0
    codes = []
    for step in OFS_STEPS:
        codes.append(code)
        code = max(-63, min(63, code + (step if decide(code) else -step)))
    codes.append(code)
    leaning_up = decide(code)
    railed = code == (63 if leaning_up else -63)
    if leaning_up and not railed:
        code += 1
    return code, codes, railed


def bisect_threshold(decide, low, high, steps):
    """Threshold of decide(level) (True above it) inside low..high by steps halvings."""
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


# FIGURES

def one_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def offset_figures(raw_a, raw_b, rest, residual_a, residual_b):
    """raw_a, raw_b: each slicer's path threshold at code 0 by seed; rest: the preamp's
    output offset at rest by seed; residual_a, residual_b: thresholds at the final codes.
    All in V at the slicer input."""
    sizes = {len(raw_a), len(raw_b), len(rest), len(residual_a), len(residual_b)}
    if len(sizes) != 1:
        raise OffsetError("the offset figures cover different seed counts")
    raw_a, raw_b, rest = (np.asarray(values, dtype=float) for values in (raw_a, raw_b, rest))
    residuals = np.abs(np.concatenate([residual_a, residual_b]))
    worst = int(np.argmax(residuals))
    # The path threshold is the slicer's own less the preamp's output offset at rest
    own_a, own_b = raw_a + rest, raw_b + rest
    sigma_a, sigma_b = one_sigma(raw_a), one_sigma(raw_b)
    return {
        "residual_mv": float(residuals[worst]) * 1e3,
        "residual_worst_slicer": "ab"[worst // len(raw_a)],
        "residual_worst_index": worst % len(raw_a),
        "raw_sigma_mv": max(sigma_a, sigma_b) * 1e3,
        "raw_sigma_a_mv": sigma_a * 1e3,
        "raw_sigma_b_mv": sigma_b * 1e3,
        "raw_mean_a_mv": float(np.mean(raw_a)) * 1e3,
        "raw_mean_b_mv": float(np.mean(raw_b)) * 1e3,
        "preamp_sigma_mv": one_sigma(rest) * 1e3,
        "slicer_sigma_mv": max(one_sigma(own_a), one_sigma(own_b)) * 1e3,
    }


def reach_figures(reach):
    """reach: (slicer, code) to its threshold in V without mismatch."""
    figures = {}
    for slicer in "ab":
        for code, end in ((63, "pos"), (-63, "neg")):
            value = reach.get((slicer, code))
            if value is None:
                raise OffsetError(f"no reach for slicer {slicer.upper()} at ofs {code}")
            if (value > 0) != (code > 0):
                raise OffsetError(f"slicer {slicer.upper()} at ofs {code} moves the threshold "
                                  f"the wrong way ({value * 1e3:.1f} mV)")
            figures[f"reach_{slicer}_{end}_mv"] = value * 1e3
    figures["reach_min_mv"] = min(abs(value) for value in figures.values())
    return figures


# DECK

@dataclass
class Copy:
    preamp: str
    slicer_a: str
    slicer_b: str


def decision_times(periods, prelude=False):
    """Stops as (side, time, decision, reads): slicer A's after a rise of the bench clock,
    B's after the fall that follows. A decision reads at the end of its clock periods. With
    a prelude each decision has one more period first, at the prelude's level, and a stop
    that only takes the decision's own level."""
    times = []
    elapsed = 0
    for decision, count in enumerate(periods):
        for reads in ([False, True] if prelude else [True]):
            elapsed += 1 if (prelude and not reads) else count
            rise = CLOCK_RISE + elapsed * ch.PERIOD_8G
            times.append(("a", rise + APPLY, decision, reads))
            times.append(("b", rise + ch.PERIOD_8G / 2 + APPLY, decision, reads))
    return times


def code_levels(code, vdd):
    """Pin levels of an offset code, sign first."""
    return [vdd if pin == "vdd" else 0.0 for pin in ch.ofs_pins(code)]


def deck_lines(env, title, copies, subckt_texts, codes, levels, periods):
    """Each copy is a preamp resting at mid-rail through the idle source impedances, with
    slicer A on clk and B on clkb of its own clock buffer, as in the lane. Each slicer's
    inputs take the preamp's outputs through a series source pair (vxp, vxn), so that the
    searches move the slicer input (rx_p - rx_n) without loading the preamp. codes and
    levels are each slicer's first."""
    vdd = env["vdd"]
    # One sine source, and a kit inverter from it into each copy's clock buffer chain. A PWL
    # clock put four breakpoints in every period, each cutting ngspice's step to a tenth. The
    # sine needs 13% fewer time points and reads the same codes and offsets within 1 mV.
    # It starts at its peak, so that the operating point sees every inverter input at a rail
    # (at ss_hot source stepping failed with the source at 0.64 V), and falls through mid-rail
    # at CLOCK_RISE, when each copy's clock input rises.
    source = (f"vclock clock_src 0 sin({vdd / 2:.6g} {vdd / 2:.6g} {1 / ch.PERIOD_8G:.6g} "
              "0 0 90)")
    lines = ch._deck_head(env, title)
    lines += ["", "* MISMATCHED COPIES", *subckt_texts, "",
              "* INPUTS AT REST", "vmid mid 0 {vdd/2}", "",
              "* BENCH CLOCK", source]
    saved = []
    for index, copy in enumerate(copies):
        lines += [
            "",
            f"* COPY {index}",
            f"rline{index} mid line{index} {LINE_OHM}",
            f"cline{index} line{index} 0 {{{PAD_F:.4g}*cap_scale}}",
            f"rrep{index} mid rep{index} {REP_OHM}",
            f"crep{index} rep{index} 0 {{{HALF_PAD_F:.4g}*cap_scale}}",
            f"cwline{index} line{index} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"cwrep{index} rep{index} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"xpreamp{index} line{index} rep{index} outp{index} outn{index} vdd 0 {copy.preamp}",
            f"cwp{index} outp{index} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"cwn{index} outn{index} 0 {{1f*cap_scale*rx_wire_scale}}",
            f"xclock{index} 0 vdd_bench clock_src clock_in{index} INVx2_ASAP7_75t_R",
            f"xckd{index} 0 vdd_bench clock_in{index} ckd_b{index} INVx2_ASAP7_75t_R",
            f"xckdb{index} 0 vdd_bench ckd_b{index} ckd{index} INVx4_ASAP7_75t_R",
            f"cw_ckd{index} ckd{index} 0 {{3f*cap_scale}}",
            f"xbuf{index} ckd{index} clk{index} clkb{index} vdd 0 clk_buf",
            f"cw_clk{index} clk{index} 0 {{3f*cap_scale}}",
            f"cw_clkb{index} clkb{index} 0 {{3f*cap_scale}}",
        ]
        saved += [f"v(outp{index})", f"v(outn{index})"]
        for side, subckt, clock_node in (("a", copy.slicer_a, f"clk{index}"),
                                         ("b", copy.slicer_b, f"clkb{index}")):
            slicer = 2 * index + (side == "b")
            pins = [f"o{slicer}_{bit}" for bit in range(6, -1, -1)]
            lines += [f"vxp{slicer} inp{slicer} outp{index} dc {levels[slicer] / 2:.6g}",
                      f"vxn{slicer} inn{slicer} outn{index} dc {-levels[slicer] / 2:.6g}"]
            lines += [f"v{pin} {pin} 0 dc {level:.6g}"
                      for pin, level in zip(pins, code_levels(codes[slicer], vdd))]
            lines += [f"xslicer{slicer} inp{slicer} inn{slicer} {clock_node} {' '.join(pins)} "
                      f"q{slicer} vdd 0 {subckt}",
                      f"cq{slicer} q{slicer} 0 {{1f*cap_scale}}"]
            saved.append(f"v(q{slicer})")
    # copy 0's clocks stand for every copy's at the stops
    saved += ["v(clk0)", "v(clkb0)"]
    lines += ["", "* The operating point needs source stepping, as in the slicer deck",
              ".options klu rshunt=1e10 gminsteps=0 noinit",
              ".save " + " ".join(saved)]
    return lines


class Control:
    """The control program of a deck: one transient, stopped at every decision of every
    slicer. At each stop the slicers of one side read their decision, echo it with the
    level and code it was taken at (so that the bench can replay the searches) and take
    their next level and code. State vectors hold every slicer, and a side's mask keeps
    the other side's entries as they were. A prelude names a vector of levels that each
    decision's first period takes."""

    def __init__(self, vdd, codes, levels, periods, prelude=None):
        self.slicers = len(codes)
        self.vdd = vdd
        self.decisions = len(periods)
        self.prelude = prelude
        self.times = decision_times(periods, prelude is not None)
        self.steps = []
        self.finishing = []

    def on_decision(self, *lines):
        """Lines run after every slicer of a side has read decision `step`; they use
        `mask` for that side."""
        self.steps.append(lines)

    def program(self, codes, levels, marker):
        count = self.slicers
        # Where source stepping fails (the reach deck at ss_cold), ngspice falls back to a
        # transient from zero, whose default 100 ns step fails in this kit
        lines = [".control", "set noaskquit", "optran 1 1 1 1p 3n 100p"]
        lines += [f"stop when time = {time:.6g}" for _, time, _, _ in self.times]
        lines += [f"tran {ch.TIME_STEP:.3g} {self.times[-1][1] + 1e-12:.6g} 0 {MAX_STEP:.3g}"]
        # The state lives in the transient's own plot, from the first stop on
        lines += [f"let odd = vector({count}) - 2*floor(vector({count})/2)",
                  "let mask_a = 1 - odd", "let mask_b = odd",
                  f"let code = 0*vector({count})", f"let level = 0*vector({count})",
                  f"let low = 0*vector({count})", f"let high = 0*vector({count})",
                  f"let dec = 0*vector({count})", f"let now = 0*vector({count})",
                  f"let lean = 0*vector({count})", f"let raw = 0*vector({count})",
                  f"let railed = 0*vector({count})", f"let span = 0*vector({count})",
                  f"let moved = 0*vector({count})"]
        for slicer in range(count):
            lines += [f"let code[{slicer}] = {codes[slicer]}",
                      f"let level[{slicer}] = {levels[slicer]:.6g}"]
        # preamp output offsets at the operating point
        for copy in range(count // 2):
            lines += [f"let value = v(outp{copy})[0] - v(outn{copy})[0]",
                      f'echo "rest_{copy} = $&value"']
        if len(self.steps) != self.decisions:
            raise OffsetError("the control program has a step for each decision")
        for stop, (side, _, step, reads) in enumerate(self.times):
            group = [slicer for slicer in range(count) if "ab"[slicer % 2] == side]
            lines += ["let last = length(time) - 1",
                      f"let value = v({'clk0' if side == 'a' else 'clkb0'})[last]",
                      f'echo "k_{stop} = $&value"']
            if not reads:
                lines += self.apply(group, "level") + ["resume"]
                continue
            for slicer in group:
                lines += [f"let now[{slicer}] = v(q{slicer})[last]",
                          f"let value = now[{slicer}]", f'echo "d_{step}_{slicer} = $&value"',
                          f"let value = level[{slicer}]", f'echo "x_{step}_{slicer} = $&value"',
                          f"let value = code[{slicer}]", f'echo "c_{step}_{slicer} = $&value"']
            lines += [f"let mask = mask_{side}",
                      f"let dec = mask*(now gt {self.vdd / 2:.6g}) + (1 - mask)*dec"]
            lines += list(self.steps[step])
            if step < self.decisions - 1:
                lines += self.apply(group, self.prelude or "level")
            lines += ["resume"]
        lines += ["let points = length(time)", 'echo "points = $&points"']
        lines += self.finishing + [f'echo "{marker}"', ".endc", ".end"]
        return lines

    def apply(self, group, levels):
        lines = ["let positive = code gt 0", "let magnitude = abs(code)"]
        for bit in range(6):
            lines.append(f"let bit{bit} = floor(magnitude/{2 ** bit}) - "
                         f"2*floor(magnitude/{2 ** (bit + 1)})")
        for slicer in group:
            lines += [f"let value = {levels}[{slicer}]/2", f"alter vxp{slicer} dc = $&value",
                      f"let value = 0 - {levels}[{slicer}]/2", f"alter vxn{slicer} dc = $&value",
                      f"let value = {self.vdd:.6g}*positive[{slicer}]",
                      f"alter vo{slicer}_6 dc = $&value"]
            for bit in range(6):
                lines += [f"let value = {self.vdd:.6g}*bit{bit}[{slicer}]",
                          f"alter vo{slicer}_{bit} dc = $&value"]
        return lines

    def echo(self, name, vector):
        for slicer in range(self.slicers):
            self.finishing += [f"let value = {vector}[{slicer}]",
                               f'echo "{name}_{slicer} = $&value"']


def masked(name, expression):
    return f"let {name} = mask*({expression}) + (1 - mask)*{name}"


BISECT = (masked("high", "dec*level + (1 - dec)*high"),
          masked("low", "(1 - dec)*level + dec*low"))


def search_periods():
    """Clock periods of each decision. A code that moves bit 3 or above takes a whole period
    to settle before its decision, because the trim's 1-fin code gates drive switches of 2 to
    8 fins and bit 5's had not turned on in the 40 ps between the change and the next
    evaluation at tt. A step of s from the codes the search reaches moves bits s and 2s only,
    so steps of 2 and 1 leave bit 3 and above alone. The end decision's move up by 1 can carry
    into every bit (31 to 32), so the residual's first decision settles a whole period."""
    settled = [2 if step >= 4 else 1 for step in OFS_STEPS]
    return [1] * (1 + RAW_STEPS) + settled + [2] + [1] * (RESIDUAL_STEPS - 1)


def search_decisions():
    return len(search_periods())


def search_control(slicers, vdd):
    """Path offset at code 0, the logic's trim search, then the residual at its final code.
    Every slicer starts at code 0 with its input at rest."""
    codes, levels = [0] * slicers, [0.0] * slicers
    control = Control(vdd, codes, levels, search_periods())

    # code 0, by bisection on the side the first decision shows
    control.on_decision(masked("lean", "dec"),
                        masked("low", f"0 - {RAW_RANGE}*dec"),
                        masked("high", f"{RAW_RANGE}*(1 - dec)"),
                        masked("level", "(low + high)/2"))
    for step in range(RAW_STEPS):
        last = step == RAW_STEPS - 1
        control.on_decision(*BISECT, masked("raw", "(low + high)/2") if last else "",
                            masked("level", "0*level" if last else "(low + high)/2"),
                            masked("code", f"{OFS_STEPS[0]}*(2*lean - 1)") if last else "")

    # trim search from code 0, inputs at rest
    for step in OFS_STEPS[1:]:
        control.on_decision(masked("moved", f"{step}*(2*dec - 1)"),
                            masked("code", "code + moved"))

    # end decision: up by 1 where the slicer still leans up, unless the trim has run out
    control.on_decision(masked("railed", "(code eq 63)*dec + (code eq -63)*(1 - dec)"),
                        masked("code", "code + dec*(1 - railed)"),
                        masked("span", f"{RESIDUAL_RANGE} + railed*"
                                       f"{RAILED_RANGE - RESIDUAL_RANGE}"),
                        masked("low", "0 - span"),
                        masked("high", "span"),
                        masked("level", "0*level"))

    # residual by bisection about zero at the final code
    for step in range(RESIDUAL_STEPS):
        control.on_decision(*BISECT, masked("level", "(low + high)/2"))
    control.finishing += ["let residual = (low + high)/2"]
    control.echo("raw", "raw")
    control.echo("final", "code")
    control.echo("railed", "railed")
    control.echo("residual", "residual")
    return [line for line in control.program(codes, levels, "offset search finished") if line]


def reach_brackets(codes):
    return [(0.0, REACH_RANGE) if code > 0 else (-REACH_RANGE, 0.0) for code in codes]


def reach_levels(codes):
    return [(low + high) / 2 for low, high in reach_brackets(codes)]


def reach_control(codes, vdd):
    """Thresholds of slicers at the trim's ends, by bisection in a running clock."""
    brackets = reach_brackets(codes)
    control = Control(vdd, codes, reach_levels(codes), [1] * REACH_STEPS)
    for step in range(REACH_STEPS):
        control.on_decision(*BISECT, masked("level", "(low + high)/2"))
    start = []
    for slicer, (low, high) in enumerate(brackets):
        start += [f"let low[{slicer}] = {low:.6g}", f"let high[{slicer}] = {high:.6g}"]
    control.finishing += ["let reach = (low + high)/2"]
    control.echo("reach", "reach")
    lines = control.program(codes, reach_levels(codes), "reach search finished")
    first = lines.index("let last = length(time) - 1")
    return lines[:first] + start + lines[first:]


# READING THE LOGS

@dataclass
class Decision:
    level: float
    code: int
    reads_one: bool


def clock_checks(figures, count, vdd):
    """Each side's clock at each stop. A clock above 20% of the supply means the slicers of
    that side were evaluating when their inputs changed, which fails the bench."""
    for stop in range(count):
        value = figures[f"k_{stop}"]
        if value > 0.2 * vdd:
            raise OffsetError(f"the slicers were evaluating at stop {stop} ({value:.3f} V on "
                              "their clock) when their inputs changed")


def decisions(figures, slicer, count, vdd):
    """One slicer's decisions in order. A latch output between 20 and 80% of the supply when
    it is read is no decision, and fails the bench."""
    taken = []
    for step in range(count):
        value = figures[f"d_{step}_{slicer}"]
        if 0.2 * vdd < value < 0.8 * vdd:
            raise OffsetError(f"slicer {slicer} is undecided at decision {step} "
                              f"({value:.3f} V)")
        code = figures[f"c_{step}_{slicer}"]
        if code != round(code):
            raise OffsetError(f"slicer {slicer} took decision {step} at code {code}")
        taken.append(Decision(figures[f"x_{step}_{slicer}"], int(round(code)),
                              value > vdd / 2))
    return taken


class Replay:
    """Hands out one slicer's decisions in order, checking that each was taken at the level
    and code that the search in Python asks for."""

    def __init__(self, taken, slicer):
        self.taken = list(taken)
        self.slicer = slicer
        self.used = 0

    def __call__(self, level, code):
        if self.used >= len(self.taken):
            raise OffsetError(f"slicer {self.slicer}: the run has too few decisions")
        decision = self.taken[self.used]
        if abs(decision.level - level) > 1e-7 or decision.code != code:
            raise OffsetError(f"slicer {self.slicer}: decision {self.used} was taken at "
                              f"{decision.level * 1e3:.3f} mV and code {decision.code}, "
                              f"the search asks for {level * 1e3:.3f} mV and code {code}")
        self.used += 1
        return decision.reads_one

    def done(self):
        if self.used != len(self.taken):
            raise OffsetError(f"slicer {self.slicer}: {len(self.taken) - self.used} "
                              "decisions are left over")


def side_of(reads_one, span):
    """The bracket that a decision at level 0 leaves: a slicer reading one has its
    threshold below zero."""
    return (-span, 0.0) if reads_one else (0.0, span)


def inside(value, low, high, steps, what):
    """value, unless the search ran to an outer end of its bracket (an end other than 0)."""
    resolution = (high - low) * 2.0 ** -steps
    if any(abs(value - end) < resolution for end in (low, high) if end != 0.0):
        raise OffsetError(f"{what} ran to the end of its search ({value * 1e3:.2f} mV)")
    return value


def slicer_searches(decide, slicer):
    """The raw threshold, final code, railed flag and residual of one slicer, by the searches
    that the deck runs, each decision taken by decide(level, code)."""
    answers = []

    def taken(level, code):
        answers.append(decide(level, code))
        return answers[-1]

    first = taken(0.0, 0)
    low, high = side_of(first, RAW_RANGE)
    raw = bisect_threshold(lambda level: taken(level, 0), low, high, RAW_STEPS)
    raw = inside(raw, low, high, RAW_STEPS, f"slicer {slicer}'s offset at code 0")

    # the search's first decision is the bisection's first
    final, _, railed = search_codes(lambda code: first if len(answers) == 1 + RAW_STEPS
                                    and code == 0 else taken(0.0, code))
    span = RAILED_RANGE if railed else RESIDUAL_RANGE
    residual = bisect_threshold(lambda level: taken(level, final), -span, span, RESIDUAL_STEPS)
    residual = inside(residual, -span, span, RESIDUAL_STEPS, f"slicer {slicer}'s residual")
    return {"raw": raw, "final": final, "railed": railed, "residual": residual}


def replay_search(taken, slicer):
    replay = Replay(taken, slicer)
    found = slicer_searches(replay, slicer)
    replay.done()
    return found


def replay_reach(taken, slicer, code):
    replay = Replay(taken, slicer)
    low, high = (0.0, REACH_RANGE) if code > 0 else (-REACH_RANGE, 0.0)
    value = bisect_threshold(lambda level: replay(level, code), low, high, REACH_STEPS)
    replay.done()
    return inside(value, low, high, REACH_STEPS, f"slicer {slicer}'s reach at ofs {code}")


def agree(replayed, figures, name, slicer, tolerance=1e-7):
    echoed = figures[f"{name}_{slicer}"]
    if abs(echoed - replayed) > tolerance:
        raise OffsetError(f"slicer {slicer}: the deck's {name} {echoed} differs from the "
                          f"replayed {replayed}")


def search_results(log, copies, vdd):
    slicers = 2 * copies
    names = {f"rest_{copy}" for copy in range(copies)}
    for slicer in range(slicers):
        names |= {f"{name}_{slicer}" for name in ("raw", "final", "railed", "residual")}
        for step in range(search_decisions()):
            names |= {f"{name}_{step}_{slicer}" for name in "xcd"}
    stops = len(decision_times(search_periods()))
    names |= {f"k_{stop}" for stop in range(stops)}
    figures = ch.log_figures(log, names)
    clock_checks(figures, stops, vdd)
    results = []
    for slicer in range(slicers):
        found = replay_search(decisions(figures, slicer, search_decisions(), vdd), slicer)
        agree(found["raw"], figures, "raw", slicer)
        agree(found["final"], figures, "final", slicer)
        agree(float(found["railed"]), figures, "railed", slicer)
        agree(found["residual"], figures, "residual", slicer)
        results.append(found)
    rest = [figures[f"rest_{copy}"] for copy in range(copies)]
    return results, rest


def reach_results(log, codes, vdd, prelude=False):
    names = {f"reach_{slicer}" for slicer in range(len(codes))}
    for slicer in range(len(codes)):
        names |= {f"{name}_{step}_{slicer}" for step in range(REACH_STEPS) for name in "xcd"}
    stops = len(decision_times([1] * REACH_STEPS, prelude))
    names |= {f"k_{stop}" for stop in range(stops)}
    figures = ch.log_figures(log, names)
    clock_checks(figures, stops, vdd)
    reach = {}
    for slicer, code in enumerate(codes):
        value = replay_reach(decisions(figures, slicer, REACH_STEPS, vdd), slicer, code)
        agree(value, figures, "reach", slicer)
        reach[("ab"[slicer % 2], code)] = value
    return reach


# MODEL TRIM AGAINST THE BENCH
# The characterisation's slicer deck and the model's fit, run here at the bench's corner, give
# the model's thresholds by code, and one more deck without mismatch gives the transistors'.
# Every decision follows a period with the slicer's input at rest, as in the logic's search.
# The slicers remember their last decision near the threshold, so a bisection without it
# reads its own path, and the reach's hold against the trim reads the smaller reach.

TRIM_PAIRS = ((32, -32), (-32, 32), (63, -63), (-63, 63))


def trim_control(codes, vdd):
    brackets = reach_brackets(codes)
    levels = [(low + high) / 2 for low, high in brackets]
    control = Control(vdd, codes, levels, [1] * REACH_STEPS, prelude="at_rest")
    for step in range(REACH_STEPS):
        control.on_decision(*BISECT, masked("level", "(low + high)/2"))
    start = [f"let at_rest = 0*vector({len(codes)})"]
    for slicer, (low, high) in enumerate(brackets):
        start += [f"let low[{slicer}] = {low:.6g}", f"let high[{slicer}] = {high:.6g}"]
    control.finishing += ["let reach = (low + high)/2"]
    control.echo("reach", "reach")
    lines = control.program(codes, levels, "trim search finished")
    first = lines.index("let last = length(time) - 1")
    return lines[:first] + start + lines[first:]


def trim_deck(env):
    copies = [Copy("rx_preamp", "rx_slicer", "rx_slicer") for _ in TRIM_PAIRS]
    codes = [code for pair in TRIM_PAIRS for code in pair]
    lines = deck_lines(env, "trim by code without mismatch", copies, [], codes,
                       [0.0] * len(codes), [1] * REACH_STEPS)
    lines += [line for line in trim_control(codes, env["vdd"]) if line]
    deck = ch.Deck("offset_trim", "\n".join(lines) + "\n", "control",
                   markers=("trim search finished",))
    return deck, codes


def at_slicer_input(levels, log, codes):
    """Thresholds at the slicer input: each searched level plus its copy's preamp output
    offset at rest, as the characterisation gives them."""
    copies = len(codes) // 2
    rest = ch.log_figures(log, [f"rest_{copy}" for copy in range(copies)])
    return {(side, code): levels[(side, code)] + rest[f"rest_{slicer // 2}"]
            for slicer, (side, code) in enumerate(zip("ab" * copies, codes))}


def model_trim(section, keys):
    """The model's threshold at each (slicer, code), from char["slicer"] through its fit."""
    codes, table_a, table_b = fit.slicer_tables(section)
    return {(side, code): lane.trim_threshold(code, codes, table_b if side == "b"
                                              and table_b is not None else table_a)
            for side, code in keys}


def trim_figures(bench, model):
    """Largest difference of the model's thresholds from the bench's, in percent of the
    bench's, over every (slicer, code) of the bench."""
    if not bench:
        raise OffsetError("the bench has no trim thresholds")
    figures = {}
    worst = None
    for (side, code), value in sorted(bench.items(), key=lambda item: (item[0][0], -item[0][1])):
        if code == 0 or (value > 0) != (code > 0):
            raise OffsetError(f"slicer {side.upper()} at ofs {code} reads "
                              f"{value * 1e3:.1f} mV on the bench")
        if (side, code) not in model:
            raise OffsetError(f"the model has no threshold for slicer {side.upper()} "
                              f"at ofs {code}")
        error = abs(model[(side, code)] - value) / abs(value) * 100
        tag = f"{side}_{'p' if code > 0 else 'm'}{abs(code)}"
        figures[f"trim_bench_{tag}_mv"] = value * 1e3
        figures[f"trim_model_{tag}_mv"] = model[(side, code)] * 1e3
        if worst is None or error > worst[0]:
            worst = (error, side, code)
    figures["trim_error_pct"] = worst[0]
    figures["trim_worst_b"] = int(worst[1] == "b")
    figures["trim_worst_code"] = worst[2]
    return figures


def trim_check(env):
    started = child_cpu_seconds() + own_cpu_seconds()
    deck, codes = trim_deck(env)
    result = ch.run_decks(env, [deck])[deck.name]
    bench = at_slicer_input(reach_results(result.log, codes, env["vdd"], prelude=True), result.log, codes)
    cpu = {}
    section = ch.characterise_slicer(env, cpu)
    figures = trim_figures(bench, model_trim(section, bench))
    figures["cpu_s_trim_bench"] = result.cpu_s
    figures["cpu_s_trim_characterise"] = sum(cpu.values())
    figures["cpu_s"] = child_cpu_seconds() + own_cpu_seconds() - started
    return figures


# BENCH

def search_deck(env, subckts, seeds):
    copies, texts, draws = [], [], []
    for seed in seeds:
        names, made, drawn = seed_copies(subckts, seed)
        copies.append(Copy(names["preamp"], names["a"], names["b"]))
        texts += made
        draws.append(drawn)
    slicers = 2 * len(copies)
    lines = deck_lines(env, "offset search over mismatch seeds", copies, texts, [0] * slicers,
                       [0.0] * slicers, search_periods())
    lines += search_control(slicers, env["vdd"])
    deck = ch.Deck("offset_search", "\n".join(lines) + "\n", "control",
                   markers=("offset search finished",))
    return deck, draws


def reach_deck(env):
    copies = [Copy("rx_preamp", "rx_slicer", "rx_slicer") for _ in REACH_PAIRS]
    codes = [code for pair in REACH_PAIRS for code in pair]
    lines = deck_lines(env, "trim reach without mismatch", copies, [], codes,
                       reach_levels(codes), [1] * REACH_STEPS)
    lines += reach_control(codes, env["vdd"])
    deck = ch.Deck("offset_reach", "\n".join(lines) + "\n", "control",
                   markers=("reach search finished",))
    return deck, codes


def offset_bench(env, seeds=None):
    seeds = list(range(FIRST_SEED, FIRST_SEED + SEEDS)) if seeds is None else list(seeds)
    subckts = read_subckts(env["netlist"].read_text())
    started = child_cpu_seconds() + own_cpu_seconds()

    deck, draws = search_deck(env, subckts, seeds)
    # one ngspice run at a time
    result = ch.run_decks(env, [deck])[deck.name]
    results, rest = search_results(result.log, len(seeds), env["vdd"])
    search_cpu = result.cpu_s

    deck, codes = reach_deck(env)
    result = ch.run_decks(env, [deck])[deck.name]
    reach = reach_results(result.log, codes, env["vdd"])
    reach_cpu = result.cpu_s

    figures = offset_figures([item["raw"] for item in results[0::2]],
                             [item["raw"] for item in results[1::2]],
                             rest,
                             [item["residual"] for item in results[0::2]],
                             [item["residual"] for item in results[1::2]])
    figures.update(reach_figures(reach))
    figures["reach_sigmas"] = figures["reach_min_mv"] / figures["raw_sigma_mv"]
    figures["railed"] = sum(item["railed"] for item in results)
    worst = figures.pop("residual_worst_index")
    figures["residual_worst_seed"] = seeds[worst]
    figures["residual_worst_b"] = int(figures.pop("residual_worst_slicer") == "b")
    figures.update({
        "seeds": len(seeds),
        "first_seed": seeds[0],
        "sigma_one_fin_mv": SIGMA_ONE_FIN_V * 1e3,
        "mismatched_devices": len(draws[0]),
        "cpu_s_search": search_cpu,
        "cpu_s_reach": reach_cpu,
        "cpu_s": child_cpu_seconds() + own_cpu_seconds() - started,
    })
    table = ["seed,slicer,raw_mv,final_code,railed,residual_mv,preamp_rest_mv"]
    for index, seed in enumerate(seeds):
        for side in "ab":
            item = results[2 * index + (side == "b")]
            table.append(f"{seed},{side},{item['raw'] * 1e3:.2f},{item['final']},"
                         f"{int(item['railed'])},{item['residual'] * 1e3:.2f},"
                         f"{rest[index] * 1e3:.2f}")
    (env["dir"] / "offset_seeds.csv").write_text("\n".join(table) + "\n")
    return figures


TRIM_NOTE = ("trim: the slicers without mismatch behind a preamp at ofs +32, -32, +63 and -63, "
             "against the model's thresholds from the characterisation's slicer deck at this corner")


def seed_notes(figures):
    return ["mismatch: ASAP7 has no mismatch models, so each BSIM-CMG device of the preamp and "
            "both slicers takes delvtrand from a normal of 20 mV over the root of its fins, "
            f"seeds {figures['first_seed']} to {figures['first_seed'] + figures['seeds'] - 1} "
            "of numpy's default_rng",
            "shares: the preamp's is its output offset at the operating point, and the slicer's "
            "is the path's threshold at code 0 plus that offset, each one sigma over the seeds"]


def report(notes, figures):
    for note in notes:
        print(note)
    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["trim"]):
        print("usage: offset.py [trim]", file=sys.stderr)
        return 2
    try:
        env = ch.environment()
        if argv:
            figures = trim_check(env)
            notes = [TRIM_NOTE]
        else:
            figures = offset_bench(env)
            notes = seed_notes(figures)
    except Exception as error:  # every failure is the bench's failure
        print(f"offset.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    report(notes, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
