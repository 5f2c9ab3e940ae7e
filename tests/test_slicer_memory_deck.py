import re
from pathlib import Path

import pytest

from tests.test_slicer_deck import input_wire_faults

DECK = Path(__file__).resolve().parent.parent / "benches" / "rx_slicer_memory.sp"
PERIOD = 125e-12


def source_points(text, name):
    """(time, value) points of a PWL source in the deck, with u = 125 ps and step = 20 mV."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    body = lines[start].split("pwl(", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    tokens = body.rstrip(")").split()

    def value(token):
        expression = token.strip("{}")
        expression = re.sub(r"(\d+(?:\.\d+)?)p", r"(\1e-12)", expression)
        expression = expression.replace("step", "0.02").replace("u", str(PERIOD))
        return eval(expression, {"__builtins__": {}})

    numbers = [value(token) for token in tokens]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def expected(text):
    found = dict(re.findall(r"^let expected\[(\d+)\] = ([01])$", text, re.M))
    return [int(found[str(period)]) for period in range(1, len(found) + 1)]


def steps(text, plus, minus, offset):
    """The differential step each period's evaluation sees, at the rise of its clock."""
    positive, negative = source_points(text, plus), source_points(text, minus)
    return [level_at(positive, period * PERIOD + offset) - level_at(negative, period * PERIOD + offset)
            for period in range(1, len(expected(text)) + 1)]


@pytest.mark.parametrize("plus, minus, offset", [("vsp", "vsn", PERIOD / 2),
                                                 ("vspn", "vsnn", PERIOD)])
def test_steps_match_the_expected_decisions(plus, minus, offset):
    text = DECK.read_text()
    signs = [round(step / 0.02) for step in steps(text, plus, minus, offset)]
    assert signs == [1 if bit else -1 for bit in expected(text)]


@pytest.mark.parametrize("plus, minus", [("vsp", "vsn"), ("vspn", "vsnn")])
def test_steps_change_in_the_precharge_phase(plus, minus):
    """The +63 slicer precharges in the first half of each period, the -63 slicer in the
    second. Every step edge lies 30 to 50 ps into its slicer's precharge."""
    text = DECK.read_text()
    shift = 0.0 if plus == "vsp" else PERIOD / 2
    for name in (plus, minus):
        points = source_points(text, name)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                into = (t0 - shift) % PERIOD
                assert 30e-12 <= into and (t1 - shift) % PERIOD <= 50e-12


def test_the_pattern_covers_both_orders_and_holds():
    bits = expected(DECK.read_text())
    pairs = set(zip(bits, bits[1:]))
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    runs = [len(match.group()) for match in re.finditer(r"0+|1+", "".join(map(str, bits)))]
    assert max(runs) >= 3 and min(runs) == 1


def test_a_wrong_step_sign_is_caught():
    text = DECK.read_text().replace("let expected[2] = 0", "let expected[2] = 1")
    signs = [round(step / 0.02) for step in steps(text, "vsp", "vsn", PERIOD / 2)]
    assert signs != [1 if bit else -1 for bit in expected(text)]


def test_input_wires_follow_rx_wire_scale():
    assert input_wire_faults(DECK.read_text()) == []


def test_thresholds_come_from_the_deck_and_failures_count_as_wrong():
    text = DECK.read_text()
    count = len(expected(text))
    # the steps sit on the thresholds that the deck's own search found
    assert "let level = $common + threshold_p63_mv/2e3" in text
    assert "let level = $common - threshold_n63_mv/2e3" in text
    # right decisions are counted, so a failed read or search leaves them wrong
    assert f"let wrong_p63 = {count} - right_p63*searched" in text
    assert f"let wrong_n63 = {count} - right_n63*searched" in text
    assert "let qpnow = $halfway" in text and "let qnnow = $halfway" in text


def test_both_transients_step_at_half_a_picosecond_at_most():
    runs = [line.split() for line in DECK.read_text().splitlines() if line.strip().startswith("tran ")]
    assert len(runs) == 2
    assert all(run[-1] == "0.5p" for run in runs)
