import math

import numpy as np
import pytest

from benches import characterise as ch
from benches import offset


@pytest.fixture
def cells(cases):
    return offset.read_subckts((cases / "offset_cells.sp").read_text())


def draw(cells, name="pair", seed=1):
    draws = []
    name, texts = offset.mismatched(cells, name, f"s{seed}", np.random.default_rng(seed), draws)
    return name, texts, draws


# MISMATCH REWRITING

def test_every_device_line_gets_delvtrand(cells):
    name, texts, draws = draw(cells)
    text = "\n".join(texts)
    devices = [line for line in text.splitlines() if line[0] in "Nn"]
    assert len(devices) == 5 == len(draws)
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert name == "pair_s1"
    assert "xleg outn vss vdd vss trim_leg_s1_xleg fins=4 ctrim=1.44f" in text
    assert "trim_leg_s1_xleg_small" in text
    # passives keep their corner scaling
    assert "rloadp vdd outp {2.5k*res_scale}" in text


def test_children_take_the_instance_fins(cells):
    _, _, draws = draw(cells)
    fins = {item.device: item.nfin for item in draws}
    assert fins == {"Ninp": 16, "Ninn": 16, "Ntail": 4, "xleg.Nsw": 4, "xleg_small.Nsw": 1}


def test_sigma_follows_fins(cells):
    shifts = {"Ntail": [], "Ninp": [], "xleg_small.Nsw": []}
    for seed in range(600):
        for item in draw(cells, seed=seed)[2]:
            if item.device in shifts:
                shifts[item.device].append(item.delvtrand)
    for device, fins in (("Ntail", 4), ("Ninp", 16), ("xleg_small.Nsw", 1)):
        sigma = np.std(shifts[device])
        assert sigma == pytest.approx(20e-3 / math.sqrt(fins), rel=0.1)


def test_a_fixed_seed_gives_fixed_values(cells):
    first = [item.delvtrand for item in draw(cells, seed=7)[2]]
    again = [item.delvtrand for item in draw(cells, seed=7)[2]]
    other = [item.delvtrand for item in draw(cells, seed=8)[2]]
    assert first == again
    assert first != other


def test_seed_copies_cover_preamp_and_both_slicers(cells):
    cells["rx_preamp"] = cells["pair"]
    cells["rx_slicer"] = cells["pair"]
    names, texts, draws = offset.seed_copies(cells, 3)
    assert names == {"preamp": "pair_s3preamp", "a": "pair_s3a", "b": "pair_s3b"}
    assert len(draws) == 15
    # the two slicers draw their own values
    assert [item.delvtrand for item in draws[5:10]] != [item.delvtrand for item in draws[10:]]


@pytest.mark.parametrize("name", ["pair_bjt", "pair_no_fins", "pair_loose_fins", "no_such_cell"])
def test_a_line_it_cant_parse_fails(cells, name):
    with pytest.raises(offset.OffsetError):
        draw(cells, name)


def test_a_device_that_has_its_own_mismatch_fails(cells):
    cells["pair"].body[0] += " delvtrand=0.01"
    with pytest.raises(offset.OffsetError):
        draw(cells)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(offset.OffsetError):
        offset.read_subckts(".subckt a x\nN1 x x 0 0 nmos_slvt nfin=2\n")


# SEARCH ORDER

def leaning(target):
    """A slicer whose threshold at code c is (c - target) steps: it reads one at rest
    while the code is below target."""
    return lambda code: code < target


def test_search_order_on_a_known_threshold():
    final, codes, railed = offset.search_codes(leaning(10.3))
    assert codes == [0, 32, 16, 8, 12, 10, 11]
    assert final == 11 and not railed


def test_search_order_downward():
    final, codes, railed = offset.search_codes(leaning(-20.6))
    assert codes == [0, -32, -16, -24, -20, -22, -21]
    assert final == -20 and not railed


@pytest.mark.parametrize("target, end", [(21.7, 22), (-21.7, -21), (20.3, 21), (-20.3, -20),
                                         (22.4, 23), (-22.4, -22), (0.3, 1), (-0.3, 0)])
def test_the_search_keeps_the_lowest_code_that_leans_down(target, end):
    final, codes, railed = offset.search_codes(leaning(target))
    assert final == end and not railed
    # the six steps alone end on odd codes
    assert codes[-1] % 2 == 1


def test_a_null_at_plus_21_7_ends_on_22_after_21():
    final, codes, _ = offset.search_codes(leaning(21.7))
    assert codes == [0, 32, 16, 24, 20, 22, 21]
    assert final == 22


def test_the_end_decision_takes_back_a_down_step_and_carries_on_an_up_step():
    """-22 is reached from -23 after a step down past the null at -22.4, and 24 from 23
    after a step up short of the null at 23.6."""
    final, codes, _ = offset.search_codes(leaning(-22.4))
    assert codes == [0, -32, -16, -24, -20, -22, -23]
    assert final == -22
    final, codes, _ = offset.search_codes(leaning(23.6))
    assert codes == [0, 32, 16, 24, 20, 22, 23]
    assert final == 24


def test_every_code_can_be_kept():
    """A null just below each code from -62 to +63 ends on that code, multiples of 4 and 0
    among them."""
    ends = [offset.search_codes(leaning(code - 0.3))[0] for code in range(-62, 64)]
    assert ends == list(range(-62, 64))


@pytest.mark.parametrize("reads_one, end", [(True, 63), (False, -63)])
def test_a_slicer_that_never_flips_rails(reads_one, end):
    final, codes, railed = offset.search_codes(lambda code: reads_one)
    assert final == end and railed
    assert codes[-1] == end


def test_bisection_finds_a_known_threshold():
    value = offset.bisect_threshold(lambda level: level > 0.0123, 0.0, 0.128, 10)
    assert value == pytest.approx(0.0123, abs=0.128 / 2 ** 10)


# REPLAYING A RUN

def model_run(raw, per_code):
    """Decisions of a slicer whose threshold at code c is raw + per_code * c, in the order
    that the deck takes them."""
    taken = []

    def decide(level, code):
        taken.append(offset.Decision(level, code, level > raw + per_code * code))
        return taken[-1].reads_one

    try:
        offset.slicer_searches(decide, 0)
    except offset.OffsetError:
        pass
    return taken


def test_replay_gives_raw_code_and_residual():
    taken = model_run(-0.0301, 0.002)
    assert len(taken) == offset.search_decisions()
    found = offset.replay_search(taken, 0)
    assert found["raw"] == pytest.approx(-0.0301, abs=offset.RAW_RANGE / 2 ** offset.RAW_STEPS)
    assert found["final"] == 16 and not found["railed"]
    assert found["residual"] == pytest.approx(-0.0301 + 0.032, abs=0.0005)


def test_replay_of_a_railed_trim():
    taken = model_run(0.12, 0.001)
    found = offset.replay_search(taken, 0)
    assert found["final"] == -63 and found["railed"]
    assert found["residual"] == pytest.approx(0.12 - 0.063,
                                              abs=offset.RAILED_RANGE / 2 ** offset.RESIDUAL_STEPS)


def test_replay_of_an_end_move_up():
    """raw -43.4 mV at 2 mV a code: the null is at 21.7 codes, so the search ends on 22 and
    the residual is +0.6 mV."""
    taken = model_run(-0.0434, 0.002)
    found = offset.replay_search(taken, 0)
    assert found["final"] == 22 and not found["railed"]
    assert found["residual"] == pytest.approx(0.0006, abs=0.0005)
    codes = [decision.code for decision in taken]
    assert codes[-offset.RESIDUAL_STEPS - 1:] == [21] + [22] * offset.RESIDUAL_STEPS


def test_replay_fails_on_a_decision_at_the_wrong_level():
    taken = model_run(-0.0301, 0.002)
    taken[3] = offset.Decision(taken[3].level + 0.001, taken[3].code, taken[3].reads_one)
    with pytest.raises(offset.OffsetError):
        offset.replay_search(taken, 0)


def test_replay_fails_on_a_decision_at_the_wrong_code():
    taken = model_run(-0.0301, 0.002)
    index = 1 + offset.RAW_STEPS + 2
    taken[index] = offset.Decision(0.0, -taken[index].code, taken[index].reads_one)
    with pytest.raises(offset.OffsetError):
        offset.replay_search(taken, 0)


def test_a_raw_offset_beyond_the_search_fails():
    with pytest.raises(offset.OffsetError, match="end of its search"):
        offset.replay_search(model_run(0.3, 0.002), 0)


# FIGURES

def test_residual_is_the_worst_magnitude_in_both_orders():
    raw = [0.01, -0.02, 0.03]
    rest = [0.0, 0.0, 0.0]
    figures = offset.offset_figures(raw, raw, rest, [0.001, -0.004, 0.002], [0.003, 0.0, -0.001])
    assert figures["residual_mv"] == pytest.approx(4.0)
    assert (figures["residual_worst_slicer"], figures["residual_worst_index"]) == ("a", 1)
    figures = offset.offset_figures(raw, raw, rest, [0.003, 0.0, -0.001], [0.001, -0.004, 0.002])
    assert figures["residual_mv"] == pytest.approx(4.0)
    assert (figures["residual_worst_slicer"], figures["residual_worst_index"]) == ("b", 1)


def test_sigma_figures_on_known_inputs():
    raw_a = [0.010, -0.010, 0.020, -0.020]
    raw_b = [0.002, -0.002, 0.004, -0.004]
    rest = [-0.010, 0.010, -0.020, 0.020]
    figures = offset.offset_figures(raw_a, raw_b, rest, [0.0] * 4, [0.0] * 4)
    expected_a = np.std(raw_a, ddof=1) * 1e3
    assert figures["raw_sigma_a_mv"] == pytest.approx(expected_a)
    assert figures["raw_sigma_b_mv"] == pytest.approx(expected_a / 5)
    assert figures["raw_sigma_mv"] == pytest.approx(expected_a)
    assert figures["preamp_sigma_mv"] == pytest.approx(expected_a)
    # slicer A's own threshold is zero in every seed; B's is 1.2 times the preamp's offset
    assert figures["slicer_sigma_mv"] == pytest.approx(np.std(np.add(raw_b, rest), ddof=1) * 1e3)
    figures = offset.offset_figures(raw_b, raw_a, rest, [0.0] * 4, [0.0] * 4)
    assert figures["raw_sigma_mv"] == pytest.approx(expected_a)


def test_figures_need_matching_seed_counts():
    with pytest.raises(offset.OffsetError):
        offset.offset_figures([0.0, 0.1], [0.0, 0.1], [0.0], [0.0, 0.0], [0.0, 0.0])


def test_reach_takes_the_smaller_magnitude():
    reach = {("a", 63): 0.142, ("a", -63): -0.126, ("b", 63): 0.090, ("b", -63): -0.054}
    figures = offset.reach_figures(reach)
    assert figures["reach_min_mv"] == pytest.approx(54.0)
    assert figures["reach_b_neg_mv"] == pytest.approx(-54.0)
    reach[("a", 63)] = 0.040
    assert offset.reach_figures(reach)["reach_min_mv"] == pytest.approx(40.0)


def test_a_reach_of_the_wrong_sign_fails():
    reach = {("a", 63): -0.010, ("a", -63): -0.126, ("b", 63): 0.090, ("b", -63): -0.054}
    with pytest.raises(offset.OffsetError):
        offset.reach_figures(reach)


# LOGS

def run_log(runs, vdd=0.7):
    """A search deck's log for one copy: slicer A and B decide as model slicers."""
    lines = ["rest_0 = 0.001"]
    lines += [f"k_{stop} = 0.001" for stop in range(len(offset.decision_times(
        offset.search_periods())))]
    for slicer, run in enumerate(runs):
        found = offset.replay_search(run, slicer)
        for step, decision in enumerate(run):
            lines += [f"d_{step}_{slicer} = {vdd if decision.reads_one else 0.0}",
                      f"x_{step}_{slicer} = {decision.level}",
                      f"c_{step}_{slicer} = {decision.code}"]
        lines += [f"raw_{slicer} = {found['raw']}", f"final_{slicer} = {found['final']}",
                  f"railed_{slicer} = {int(found['railed'])}",
                  f"residual_{slicer} = {found['residual']}"]
    return "\n".join(lines) + "\n"


def test_a_clean_log_reads():
    log = run_log([model_run(-0.0301, 0.002), model_run(0.011, 0.002)])
    results, rest = offset.search_results(log, 1, 0.7)
    assert rest == [0.001]
    assert [item["final"] for item in results] == [16, -5]


@pytest.mark.parametrize("line, error", [
    ("residual_1 = ", ch.CharacteriseError),
    ("residual_1 = none", ch.CharacteriseError),
    ("residual_1 = 0.0045", offset.OffsetError),
    ("d_4_0 = 0.35", offset.OffsetError),
])
def test_a_missing_or_garbled_figure_fails(line, error):
    log = run_log([model_run(-0.0301, 0.002), model_run(0.011, 0.002)])
    name = line.split(" =")[0]
    kept = [row for row in log.splitlines() if not row.startswith(name + " =")]
    with pytest.raises(error):
        offset.search_results("\n".join(kept + [line]) + "\n", 1, 0.7)


def test_a_log_without_a_figure_fails():
    log = run_log([model_run(-0.0301, 0.002), model_run(0.011, 0.002)])
    kept = [row for row in log.splitlines() if not row.startswith("rest_0")]
    with pytest.raises(ch.CharacteriseError):
        offset.search_results("\n".join(kept) + "\n", 1, 0.7)


def test_another_slicers_figures_do_not_pass():
    log = run_log([model_run(-0.0301, 0.002), model_run(0.011, 0.002)])
    rows = log.splitlines()
    swapped = [row.replace("raw_0 =", "raw_x =").replace("raw_1 =", "raw_0 =")
               .replace("raw_x =", "raw_1 =") for row in rows]
    with pytest.raises(offset.OffsetError):
        offset.search_results("\n".join(swapped) + "\n", 1, 0.7)


# DECK AND CONTROL PROGRAM

def test_decision_times_follow_the_periods():
    times = offset.decision_times([1, 2, 1])
    period = ch.PERIOD_8G
    reads_a = [time for side, time, _, _ in times if side == "a"]
    reads_b = [time for side, time, _, _ in times if side == "b"]
    start = offset.CLOCK_RISE + offset.APPLY
    assert reads_a == pytest.approx([start + period, start + 3 * period, start + 4 * period])
    assert reads_b == pytest.approx([time + period / 2 for time in reads_a])
    assert [decision for _, _, decision, _ in times] == [0, 0, 1, 1, 2, 2]
    assert all(reads for _, _, _, reads in times)


def test_a_new_code_gets_a_settling_period():
    periods = offset.search_periods()
    assert len(periods) == offset.search_decisions()
    search = slice(1 + offset.RAW_STEPS, 1 + offset.RAW_STEPS + len(offset.OFS_STEPS))
    assert periods[search] == [2, 2, 2, 2, 1, 1]
    # the end decision's move can carry into bit 5, so the residual's first decision settles
    assert periods[search.stop] == 2
    assert sum(periods) == len(periods) + 5


def test_a_step_moves_only_its_own_bit_and_the_next():
    """Over every path of the search, a step of s changes no bit of the magnitude but those
    of s and 2s, which search_periods relies on."""
    for path in range(64):
        code = 0
        for index, step in enumerate(offset.OFS_STEPS):
            moved = code + (step if (path >> index) & 1 else -step)
            if code != 0:
                assert (abs(code) ^ abs(moved)) & ~(step | 2 * step) == 0
                assert (moved > 0) == (code > 0)
            code, last = moved, code
        # the steps end on odd codes, and the end decision's move up then may carry anywhere
        assert code % 2 == 1 and (code > 0) == (last > 0)


def test_code_levels_are_sign_and_magnitude():
    assert offset.code_levels(5, 0.7) == [0.7, 0, 0, 0, 0.7, 0, 0.7]
    assert offset.code_levels(-63, 0.7) == [0, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7]
    with pytest.raises(ch.CharacteriseError):
        offset.code_levels(64, 0.7)


def test_the_search_program_reads_each_side_at_its_own_stops():
    lines = offset.search_control(4, 0.7)
    stops = [line for line in lines if line.startswith("stop when time")]
    assert len(stops) == 2 * offset.search_decisions()
    assert lines.count("resume") == len(stops)
    text = "\n".join(lines)
    for step in range(offset.search_decisions()):
        for slicer in range(4):
            assert text.count(f'echo "d_{step}_{slicer} = $&value"') == 1
    assert "let mask = mask_a" in text and "let mask = mask_b" in text
    assert lines[-1] == ".end" and 'echo "offset search finished"' in lines


def test_the_reach_program_bisects_without_a_hold():
    lines = offset.reach_control([63, -63], 0.7)
    text = "\n".join(lines)
    assert "hold" not in text
    assert f"let level[0] = {offset.REACH_RANGE / 2:.6g}" in text
    assert f"let level[1] = {-offset.REACH_RANGE / 2:.6g}" in text
    assert f"let high[0] = {offset.REACH_RANGE:.6g}" in text
    assert f"let low[1] = {-offset.REACH_RANGE:.6g}" in text
    assert lines.index(f"let low[1] = {-offset.REACH_RANGE:.6g}") < \
        lines.index("let last = length(time) - 1")
    # one stop a decision and side, each reading its slicers
    stops = [line for line in lines if line.startswith("stop when time")]
    assert len(stops) == 2 * offset.REACH_STEPS
    for step in range(offset.REACH_STEPS):
        assert f'echo "d_{step}_0 = $&value"' in lines


def test_the_deck_gives_every_copy_its_own_cells(cases, tmp_path):
    env = {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    cells = offset.read_subckts((cases / "offset_cells.sp").read_text())
    cells["rx_preamp"] = cells["pair"]
    cells["rx_slicer"] = cells["pair"]
    copies, texts = [], []
    for seed in (1, 2):
        names, made, _ = offset.seed_copies(cells, seed)
        copies.append(offset.Copy(names["preamp"], names["a"], names["b"]))
        texts += made
    lines = offset.deck_lines(env, "offset test", copies, texts, [0] * 4, [0.0] * 4,
                              offset.search_periods())
    text = "\n".join(lines)
    for seed in (1, 2):
        for role in ("preamp", "a", "b"):
            assert f".subckt pair_s{seed}{role} " in text
    assert "xslicer3 inp3 inn3 clkb1 o3_6 o3_5 o3_4 o3_3 o3_2 o3_1 o3_0 q3 vdd 0 pair_s2b" in text
    assert "vxp3 inp3 outp1 dc 0" in text
    assert text.count("clk_buf") == 2


def test_inputs_changed_while_a_slicer_evaluates_fail():
    log = run_log([model_run(-0.0301, 0.002), model_run(0.011, 0.002)])
    with pytest.raises(offset.OffsetError, match="evaluating"):
        offset.search_results(log.replace("k_5 = 0.001", "k_5 = 0.6"), 1, 0.7)


def test_every_stop_reads_its_sides_clock():
    lines = offset.reach_control([63, -63], 0.7)
    stops = offset.decision_times([1] * offset.REACH_STEPS)
    for index, (side, _, _, _) in enumerate(stops):
        assert f'echo "k_{index} = $&value"' in lines
    assert lines.count("let value = v(clk0)[last]") == lines.count("let value = v(clkb0)[last]")


def test_the_search_program_ends_with_a_move_up_where_the_lean_is_up():
    lines = offset.search_control(2, 0.7)
    railed = lines.index("let railed = mask*((code eq 63)*dec + (code eq -63)*(1 - dec)) + (1 - mask)*railed")
    assert lines[railed + 1] == "let code = mask*(code + dec*(1 - railed)) + (1 - mask)*code"
    assert lines.index("let moved = mask*(1*(2*dec - 1)) + (1 - mask)*moved") < railed


def test_the_transient_steps_at_half_a_picosecond_at_most():
    """At 2 ps a slicer near its threshold decided a fixed input differently from one period to
    the next, and at 1 ps it did not flip at all."""
    for lines in (offset.search_control(2, 0.7), offset.reach_control([63, -63], 0.7)):
        tran = [line for line in lines if line.startswith("tran ")]
        assert len(tran) == 1
        assert float(tran[0].split()[-1]) <= 0.5e-12
