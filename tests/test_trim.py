import pytest

from benches import characterise as ch
from benches import offset
from model.lane import ModelError

VDD = 0.7
CODES = [code for pair in offset.TRIM_PAIRS for code in pair]
# slicer thresholds at the slicer input (V), close to the bench's own at tt
TRUE = {("a", 32): 0.1206, ("b", -32): -0.1114, ("a", -32): -0.1194, ("b", 32): 0.1126,
        ("a", 63): 0.3046, ("b", -63): -0.2874, ("a", -63): -0.3074, ("b", 63): 0.2846}
REST = 0.0006


def bisection_log(thresholds, codes, rest, brackets, steps, final="reach", prelude=True):
    """The log of a control deck whose slicers flip at the given levels (V of the series
    sources), each searched by bisection inside its bracket."""
    lines = [f"rest_{copy} = {rest[copy]}" for copy in range(len(codes) // 2)]
    stops = offset.decision_times([1] * steps, prelude=prelude)
    lines += [f"k_{stop} = 0.001" for stop in range(len(stops))]
    for slicer, (code, (low, high)) in enumerate(zip(codes, brackets)):
        for step in range(steps):
            level = (low + high) / 2
            reads_one = level > thresholds[slicer]
            lines += [f"d_{step}_{slicer} = {VDD if reads_one else 0.0}",
                      f"x_{step}_{slicer} = {level}", f"c_{step}_{slicer} = {code}"]
            low, high = (low, level) if reads_one else (level, high)
        lines.append(f"{final}_{slicer} = {(low + high) / 2}")
    return "\n".join(lines) + "\n"


def bench_log(true=TRUE, rest=REST):
    levels = [true[("ab"[slicer % 2], code)] - rest for slicer, code in enumerate(CODES)]
    return bisection_log(levels, CODES, [rest] * (len(CODES) // 2),
                         offset.reach_brackets(CODES), offset.REACH_STEPS)


def section(table_a, table_b):
    codes = sorted(table_a)
    return {"codes": codes, "threshold_v": [(table_a[code] + table_b[code]) / 2 for code in codes],
            "a_v": [table_a[code] for code in codes], "b_v": [table_b[code] for code in codes]}


def true_section(scale=1.0):
    table_a = {0: 0.0001, **{code: scale * TRUE[("a", code)] for code in (32, -32, 63, -63)}}
    table_b = {0: -0.0001, **{code: scale * TRUE[("b", code)] for code in (32, -32, 63, -63)}}
    return section(table_a, table_b)


# BENCH THRESHOLDS FROM THE LOG

def test_bench_thresholds_known_answer():
    log = bench_log()
    bench = offset.at_slicer_input(offset.reach_results(log, CODES, VDD), log, CODES)
    resolution = offset.REACH_RANGE * 2.0 ** -offset.REACH_STEPS
    assert sorted(bench) == sorted(TRUE)
    for key, value in TRUE.items():
        assert bench[key] == pytest.approx(value, abs=0.51 * resolution)


def test_bench_thresholds_add_each_copys_own_rest():
    log = bench_log().replace("rest_1 = 0.0006", "rest_1 = 0.0206")
    bench = offset.at_slicer_input(offset.reach_results(log, CODES, VDD), log, CODES)
    assert bench[("a", -32)] - bench[("a", 32)] == pytest.approx(
        TRUE[("a", -32)] - TRUE[("a", 32)] + 0.02, abs=offset.REACH_RANGE / 2 ** offset.REACH_STEPS)


@pytest.mark.parametrize("name", ["rest_2", "reach_5", "d_3_6"])
def test_a_bench_log_without_a_figure_fails(name):
    kept = [row for row in bench_log().splitlines() if not row.startswith(name + " =")]
    log = "\n".join(kept) + "\n"
    with pytest.raises(ch.CharacteriseError):
        offset.at_slicer_input(offset.reach_results(log, CODES, VDD), log, CODES)


def test_a_garbled_bench_figure_fails():
    log = bench_log().replace("rest_0 = 0.0006", "rest_0 = banana")
    with pytest.raises(ch.CharacteriseError):
        offset.at_slicer_input({}, log, CODES)


# MODEL AGAINST BENCH

def test_a_model_equal_to_the_bench_reads_zero():
    figures = offset.trim_figures(TRUE, offset.model_trim(true_section(), TRUE))
    assert figures["trim_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_model_b_m63_mv"] == pytest.approx(-287.4)
    assert figures["trim_bench_a_p32_mv"] == pytest.approx(120.6)


def test_known_error_in_percent():
    model = dict(TRUE)
    model[("b", 32)] = TRUE[("b", 32)] * 1.07
    figures = offset.trim_figures(TRUE, model)
    assert figures["trim_error_pct"] == pytest.approx(7.0)
    assert (figures["trim_worst_b"], figures["trim_worst_code"]) == (1, 32)


def test_a_model_trim_half_as_strong_is_caught():
    figures = offset.trim_figures(TRUE, offset.model_trim(true_section(0.5), TRUE))
    assert figures["trim_error_pct"] == pytest.approx(50.0, abs=1.0)


def test_a_model_trim_twice_as_strong_is_caught():
    figures = offset.trim_figures(TRUE, offset.model_trim(true_section(2.0), TRUE))
    assert figures["trim_error_pct"] == pytest.approx(100.0, abs=1.0)


def test_a_swapped_sign_in_the_model_is_caught():
    model = dict(TRUE)
    model[("a", -63)] = -TRUE[("a", -63)]
    assert offset.trim_figures(TRUE, model)["trim_error_pct"] == pytest.approx(200.0)


def test_a_swapped_sign_bit_in_the_characterisation_fails():
    table_a = {0: 0.0, 32: -0.12, -32: 0.12, 63: -0.30, -63: 0.30}
    with pytest.raises(ModelError, match="sign bit"):
        offset.model_trim(section(table_a, table_a), TRUE)


def test_a_bench_threshold_of_the_wrong_sign_fails():
    bench = dict(TRUE)
    bench[("b", 32)] = -0.004
    with pytest.raises(offset.OffsetError, match="ofs 32"):
        offset.trim_figures(bench, TRUE)


@pytest.mark.parametrize("first", [0, 1])
def test_the_worst_is_found_in_either_order(first):
    keys = [("a", 32), ("b", -63)]
    errors = [1.03, 1.09]
    bench = {keys[index]: TRUE[keys[index]] for index in (first, 1 - first)}
    model = {key: TRUE[key] * error for key, error in zip(keys, errors)}
    figures = offset.trim_figures(bench, model)
    assert figures["trim_error_pct"] == pytest.approx(9.0)
    assert (figures["trim_worst_b"], figures["trim_worst_code"]) == (1, -63)


def test_a_code_missing_from_the_model_fails():
    model = dict(TRUE)
    del model[("b", -32)]
    with pytest.raises(offset.OffsetError, match="no threshold"):
        offset.trim_figures(TRUE, model)


def test_an_empty_bench_fails():
    with pytest.raises(offset.OffsetError):
        offset.trim_figures({}, TRUE)


def test_the_model_interpolates_between_its_codes():
    table = {0: 0.0, 32: 0.114, 63: 0.299, -32: -0.114, -63: -0.299}
    model = offset.model_trim(section(table, table), [("a", 48), ("b", 16)])
    assert model[("a", 48)] == pytest.approx(0.114 + 16 / 31 * 0.185)
    assert model[("b", 16)] == pytest.approx(0.057)


# BENCH DECK

def test_the_trim_deck_settles_each_level_for_a_period(tmp_path):
    env = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck, codes = offset.trim_deck(env)
    assert codes == CODES
    text = deck.text
    assert "delvtrand" not in text and "hold" not in text
    assert "let value = at_rest[0]/2" in text and "let value = level[0]/2" in text
    stops = [line for line in text.splitlines() if line.startswith("stop when time")]
    assert len(stops) == len(offset.decision_times([1] * offset.REACH_STEPS, prelude=True))
    assert text.count("xpreamp") == len(offset.TRIM_PAIRS)
    assert f"let high[0] = {offset.REACH_RANGE:.6g}" in text
    assert f"let low[1] = {-offset.REACH_RANGE:.6g}" in text
    assert deck.markers == ("trim search finished",)
    assert text.rstrip().endswith(".end")


# CHARACTERISATION'S SLICER DECK

SLICERS = [("a", 0), ("b", 0), ("a", 32), ("b", -32), ("a", 63), ("b", -63)]
# thresholds at the slicer input (V) and each copy's preamp offset at rest
CHARACTERISED = [0.0004, -0.0002, 0.1176, -0.1119, 0.2893, -0.2737]
RESTS = [0.0006, 0.0006, -0.0004]


class Run:
    def __init__(self, log):
        self.log = log


def slicer_log(values=CHARACTERISED, rests=RESTS, slicers=SLICERS, common="0.54"):
    codes = [code for _, code in slicers]
    levels = [value - rests[slicer // 2] for slicer, value in enumerate(values)]
    log = bisection_log(levels, codes, rests, [ch.threshold_bracket(code) for code in codes],
                        ch.THRESHOLD_STEPS, final="threshold")
    return log + f"common_mode = {common}\nslicer search finished\n"


def step(code):
    low, high = ch.threshold_bracket(code)
    return (high - low) * 2.0 ** -ch.THRESHOLD_STEPS


def test_slicer_thresholds_known_answer_with_mirror():
    table = ch.slicer_thresholds(Run(slicer_log()), SLICERS, VDD)
    assert table["codes"] == [-63, -32, 0, 32, 63]
    expected_a = [2 * 0.0004 - 0.2893, 2 * 0.0004 - 0.1176, 0.0004, 0.1176, 0.2893]
    expected_b = [-0.2737, -0.1119, -0.0002, 2 * -0.0002 + 0.1119, 2 * -0.0002 + 0.2737]
    for got, want, code in zip(table["a_v"], expected_a, table["codes"]):
        assert got == pytest.approx(want, abs=0.51 * step(code) * 2)
    for got, want, code in zip(table["b_v"], expected_b, table["codes"]):
        assert got == pytest.approx(want, abs=0.51 * step(code) * 2)
    assert table["threshold_v"][4] == pytest.approx((table["a_v"][4] + table["b_v"][4]) / 2)
    assert table["common_mode_v"] == pytest.approx(0.54)


def test_slicer_thresholds_add_each_copys_rest():
    moved = ch.slicer_thresholds(Run(slicer_log(rests=[0.0006, 0.0006, 0.0196])), SLICERS, VDD)
    table = ch.slicer_thresholds(Run(slicer_log()), SLICERS, VDD)
    # the same slicer input thresholds, so only the searched levels moved
    assert moved["a_v"][4] == pytest.approx(table["a_v"][4], abs=step(63))


def test_a_slicer_trim_half_as_strong_reads_half():
    half = [value / 2 for value in CHARACTERISED]
    table = ch.slicer_thresholds(Run(slicer_log(half)), SLICERS, VDD)
    assert table["a_v"][4] == pytest.approx(0.2893 / 2, abs=step(63))
    assert table["b_v"][0] == pytest.approx(-0.2737 / 2, abs=step(63))


def test_both_signs_run_on_a_slicer_are_kept_and_not_mirrored():
    slicers = SLICERS + [("a", -32), ("b", 32)]
    values = CHARACTERISED + [-0.0970, 0.0712]
    table = ch.slicer_thresholds(Run(slicer_log(values, RESTS + [0.0], slicers)), slicers, VDD)
    assert table["a_v"][1] == pytest.approx(-0.0970, abs=step(32))
    assert table["b_v"][3] == pytest.approx(0.0712, abs=step(32))


@pytest.mark.parametrize("slicer, value", [(4, ch.SLICER_RANGE_PER_CODE * 63 + 0.01),
                                           (3, ch.SLICER_BELOW_ZERO + 0.001)])
def test_slicer_threshold_beyond_its_search_fails(slicer, value):
    values = list(CHARACTERISED)
    values[slicer] = value
    with pytest.raises(ch.SearchEnd):
        ch.slicer_thresholds(Run(slicer_log(values)), SLICERS, VDD)


def test_a_swapped_sign_bit_fails_the_search():
    values = list(CHARACTERISED)
    values[2], values[3] = -values[2], -values[3]
    with pytest.raises(ch.SearchEnd):
        ch.slicer_thresholds(Run(slicer_log(values)), SLICERS, VDD)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("threshold_4 = ", "threshold_x = "),
    lambda log: log.replace("rest_2 = -0.0004", "rest_2 = banana"),
    lambda log: log.replace("common_mode = 0.54", "common_mode = nan"),
    lambda log: "\n".join(row for row in log.splitlines() if not row.startswith("d_5_1 =")),
    lambda log: log + "threshold_1 = 0.001\n",
    lambda log: "",
])
def test_slicer_thresholds_missing_or_garbled_log_fails(edit):
    with pytest.raises(ch.CharacteriseError):
        ch.slicer_thresholds(Run(edit(slicer_log())), SLICERS, VDD)


def test_another_slicers_threshold_does_not_pass():
    log = slicer_log()
    swapped = log.replace("threshold_2 =", "threshold_x =").replace(
        "threshold_3 =", "threshold_2 =").replace("threshold_x =", "threshold_3 =")
    with pytest.raises(ch.CharacteriseError, match="replayed"):
        ch.slicer_thresholds(Run(swapped), SLICERS, VDD)


def test_a_decision_at_another_level_fails():
    log = slicer_log()
    row = next(row for row in log.splitlines() if row.startswith("x_3_4 ="))
    wrong = log.replace(row, f"x_3_4 = {float(row.split('=')[1]) + 0.004}")
    with pytest.raises(ch.CharacteriseError, match="search asks"):
        ch.slicer_thresholds(Run(wrong), SLICERS, VDD)


def test_an_undecided_latch_or_a_running_clock_fails():
    log = slicer_log()
    row = next(row for row in log.splitlines() if row.startswith("d_2_0 ="))
    with pytest.raises(ch.CharacteriseError, match="undecided"):
        ch.slicer_thresholds(Run(log.replace(row, "d_2_0 = 0.35")), SLICERS, VDD)
    with pytest.raises(ch.CharacteriseError, match="evaluating"):
        ch.slicer_thresholds(Run(log.replace("k_3 = 0.001", "k_3 = 0.6")), SLICERS, VDD)


def test_slicer_thresholds_need_code_zero_on_both_slicers():
    slicers = [("a", 0), ("b", 16), ("a", 63), ("b", -63)]
    values = [0.0004, 0.060, 0.2893, -0.2737]
    with pytest.raises(ch.CharacteriseError, match="ofs 0"):
        ch.slicer_thresholds(Run(slicer_log(values, RESTS[:2], slicers)), slicers, VDD)


def test_slicers_out_of_their_pairs_fail():
    slicers = [("b", 0), ("a", 0)]
    with pytest.raises(ch.CharacteriseError, match="pairs"):
        ch.slicer_thresholds(Run(slicer_log(CHARACTERISED[:2], RESTS[:1], slicers)), slicers, VDD)


def test_threshold_brackets_hold_the_sign_of_the_code():
    assert ch.threshold_bracket(0) == (-ch.SLICER_ZERO_RANGE, ch.SLICER_ZERO_RANGE)
    low, high = ch.threshold_bracket(63)
    assert low < 0 < 0.35 < high
    assert ch.threshold_bracket(-63) == (-high, -low)


def test_slicer_deck_runs_every_pair_behind_its_own_preamp(tmp_path):
    env = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck, slicers = ch.slicer_deck(env, "slicer", ch.OFS_PAIRS)
    assert slicers == [(side, code) for pair in ch.OFS_PAIRS for side, code in zip("ab", pair)]
    text = deck.text
    assert text.count(" rx_preamp") == len(ch.OFS_PAIRS)
    assert f"xslicer2 inp2 inn2 clk1 {' '.join(ch.ofs_pins(32))} q2 vdd 0 rx_slicer" in text
    assert f"xslicer5 inp5 inn5 clkb2 {' '.join(ch.ofs_pins(-63))} q5 vdd 0 rx_slicer" in text
    assert "xslicer3 inp3 inn3 clkb1 " in text and "vxp3 inp3 outp1 dc 0" in text
    assert "xbuf1 ckd1 clk1 clkb1 vdd 0 clk_buf" in text
    # preamp and slicer input wires follow rx_wire_scale
    assert "cwp1 outp1 0 {1f*cap_scale*rx_wire_scale}" in text
    assert "cwline1 line1 0 {1f*cap_scale*rx_wire_scale}" in text
    # each probe follows a period at rest
    lines = text.splitlines()
    probes = [index for index, line in enumerate(lines) if line == "let value = level[3]/2"]
    rests = [index for index, line in enumerate(lines) if line == "alter vxp3 dc = 0"]
    assert len(probes) == len(rests) == ch.THRESHOLD_STEPS
    assert all(rest < probe for rest, probe in zip(rests, probes[1:]))
    stops = [line for line in lines if line.startswith("stop when time")]
    assert len(stops) == len(ch.slicer_stops()) == lines.count("resume")
    low, high = ch.threshold_bracket(-63)
    index = slicers.index(("b", -63))
    assert f"let low[{index}] = {low:.6g}" in text and f"let high[{index}] = {high:.6g}" in text
    assert "delvtrand" not in text and "2.5k" not in text
    assert deck.markers == ("slicer search finished",)
    assert text.rstrip().endswith(".end")


def test_the_characterisation_drives_the_slicers_as_the_offset_bench_does():
    assert (ch.SLICER_LINE_OHM, ch.SLICER_REP_OHM) == (offset.LINE_OHM, offset.REP_OHM)
    assert (ch.SLICER_PAD_F, ch.SLICER_HALF_PAD_F) == (offset.PAD_F, offset.HALF_PAD_F)
    ours = [(side, time, reads) for side, time, _, reads in ch.slicer_stops()]
    bench = [(side, time, reads) for side, time, _, reads in
             offset.decision_times([1] * ch.THRESHOLD_STEPS, prelude=True)]
    assert len(ours) == len(bench)
    for (side, time, reads), (bench_side, bench_time, bench_reads) in zip(ours, bench):
        assert (side, reads) == (bench_side, bench_reads)
        assert time == pytest.approx(bench_time)


# COMMAND LINE

def test_the_bench_takes_trim_or_nothing(capsys):
    assert offset.main(["reach"]) == 2
    assert offset.main(["trim", "trim"]) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["trim"]])
def test_the_bench_without_its_environment_fails(monkeypatch, capsys, argv):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert offset.main(argv) == 1
    assert "environment lacks" in capsys.readouterr().err
