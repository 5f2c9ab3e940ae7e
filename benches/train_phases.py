#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise as ch  # noqa: E402
from benches import train  # noqa: E402
from model.lane import UI  # noqa: E402

PHASES = 16
WITHIN = 2
DIES = ("a", "b")


class PhaseError(RuntimeError):
    pass


def far_phases(count=PHASES):
    """Phases at the middle of count equal steps over one UI, so none sits on a UI boundary."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise PhaseError(f"the phase count must be an integer of 2 or more, got {count!r}")
    return [(index + 0.5) * UI / count for index in range(count)]


# JUDGING ONE PHASE

def _code(entry, name):
    low, high = train.CODE_RANGES["bal"]
    value = entry.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise PhaseError(f"lane entry {entry!r} has no balance code {name} in {low}..{high}")
    return value


def _phase(entry):
    value = entry.get("phase_s")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < UI:
        raise PhaseError(f"lane entry {entry!r} has no far phase inside one UI")
    return float(value)


def balances(result, lanes):
    """(die, lane, phase_s, bal, null) for every lane of both dies, in die and lane order."""
    entries = result.get("balance_lanes")
    if not isinstance(entries, list):
        raise PhaseError(f"the logic returned no balance of every lane (got {entries!r})")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise PhaseError(f"lane entry {entry!r} is not a dict")
        key = (entry.get("die"), entry.get("lane"))
        if key in found:
            raise PhaseError(f"die {key[0]} lane {key[1]} is given twice")
        found[key] = (_phase(entry), _code(entry, "bal"), _code(entry, "null"))
    wanted = [(die, lane) for die in DIES for lane in range(lanes)]
    if set(found) != set(wanted):
        raise PhaseError(f"the logic returned lanes {sorted(found, key=str)}, not {wanted}")
    return [(die, lane, *found[die, lane]) for die, lane in wanted]


def judge(result, lanes, phase_s):
    """The lanes, link_up, cal_failures and what missed: a balance more than WITHIN codes from
    its null, a trim out of range, or no link. Die A's lanes must sit at phase_s."""
    rows = balances(result, lanes)
    moved = [lane for die, lane, phase, _bal, _null in rows
             if die == "a" and abs(phase - phase_s) > 1e-15]
    if moved:
        raise PhaseError(f"die a lanes {moved} were not trained at {phase_s * 1e12:.2f} ps")
    figures = train.logic_figures(result)
    misses = [f"die {die} lane {lane} bal {bal}, null {null}"
              for die, lane, _phase_s, bal, null in rows if abs(bal - null) > WITHIN]
    if figures["cal_failures"]:
        misses.append(f"{figures['cal_failures']} calibration failures")
    if not figures["link_up"]:
        misses.append("no link")
    return {"lanes": rows, "link_up": figures["link_up"], "cal_failures": figures["cal_failures"],
            "misses": misses}


def phase_line(phase_s, judged):
    """One line a phase. It holds no equals sign, because signoff reads those as figures."""
    parts = [f"phase {phase_s * 1e12:5.2f} ps"]
    for die in DIES:
        rows = [row for row in judged["lanes"] if row[0] == die]
        phases = sorted({round(row[2] * 1e12, 2) for row in rows})
        codes = " ".join(f"{bal:+d}/{null:+d}" for _die, _lane, _phase_s, bal, null in rows)
        parts.append(f"die {die} at {'/'.join(f'{value:.2f}' for value in phases)} ps bal/null {codes}")
    parts.append(f"link_up {judged['link_up']}")
    parts.append(f"cal_failures {judged['cal_failures']}")
    parts.append("pass" if not judged["misses"] else "MISS: " + "; ".join(judged["misses"]))
    return ", ".join(parts)


# BENCH

def run(env, count=PHASES, seed=train.SEED):
    from model.fit import params_from_characterisation
    from tb.harness import train_on_model

    cpu = {}
    started = train.child_cpu_seconds() + train.own_cpu_seconds()
    # Every phase is given, so the launch deck that places the lane's own phase is left out
    char = ch.characterise(env, train.lane_clock_offset(), cpu, launch=False)
    params = params_from_characterisation(char, taps=train.TAPS)
    characterised = train.child_cpu_seconds() + train.own_cpu_seconds()

    missed = 0
    for index, phase in enumerate(far_phases(count)):
        result = train_on_model(params, seed, lanes=train.LOGIC_LANES, work_dir=env["dir"] / f"phase_{index}",
                                skew0_s=0.0, offsets0_mv=(0.0, 0.0), far_phase_s=phase, balances=True)
        judged = judge(result, train.LOGIC_LANES, phase)
        print(phase_line(phase, judged), flush=True)
        missed += bool(judged["misses"])
    finished = train.child_cpu_seconds() + train.own_cpu_seconds()

    print(f"phases = {count}")
    print(f"phases_missed = {missed}")
    print(f"cpu_s_characterise = {characterised - started:.1f}")
    print(f"cpu_s_logic = {finished - characterised:.1f}")
    return missed


def main():
    try:
        env = ch.environment()
        missed = run(env)
    except Exception as error:  # every failure is the bench's failure
        print(f"train_phases.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    if missed:
        print(f"train_phases.py: {missed} far-end phases missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
