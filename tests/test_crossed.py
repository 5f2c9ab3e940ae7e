import pytest

from benches.crossed import (CrossedError, Figure, collect, list_table, log_figures, main, misses,
                             read_run, rows)

SER = ("settle_ps", "settle_min_ps", "delay_ps")
BENCH = {"ser_2to1": (Figure("settle_ps", high=50, source="budget"), Figure("delay_ps"))}


def good_log(cases):
    return (cases / "crossed_ser_2to1.log").read_text()


def read_run_text(folder, text, wanted):
    path = folder / "run.log"
    path.write_text(text)
    return read_run(path, wanted)


def write_run(folder, bench, corner, text):
    path = folder / bench / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


# READING A RUN

def test_known_figures(cases):
    figures = read_run(cases / "crossed_ser_2to1.log", SER)
    assert figures == {"settle_ps": 32.1466, "settle_min_ps": 25.2575, "delay_ps": 28.0363,
                       "cpu_s": 50}


def test_measure_lines_are_not_figures(cases):
    figures = log_figures(good_log(cases))
    assert "delay_rise_clk_rise" not in figures
    assert "charge_clk_rise" not in figures


def test_similar_names_stay_apart(tmp_path):
    text = "errors_25ps = 3\nerrors = 0\nerrors_total = 7\ncpu_s = 4\n"
    assert read_run_text(tmp_path, text, ("errors",))["errors"] == 0


def test_missing_log_fails(tmp_path):
    with pytest.raises(CrossedError, match="missing"):
        read_run(tmp_path / "run.log", SER)


def test_missing_figure_fails(tmp_path, cases):
    text = good_log(cases).replace("settle_ps = 32.1466\n", "")
    with pytest.raises(CrossedError, match="lacks settle_ps"):
        read_run_text(tmp_path, text, SER)


def test_garbled_value_fails(tmp_path, cases):
    text = good_log(cases).replace("delay_ps = 28.0363", "delay_ps = 28.03.63")
    with pytest.raises(CrossedError, match="no number for delay_ps"):
        read_run_text(tmp_path, text, SER)


def test_nan_value_fails(tmp_path, cases):
    text = good_log(cases).replace("delay_ps = 28.0363", "delay_ps = nan")
    with pytest.raises(CrossedError, match="no number"):
        read_run_text(tmp_path, text, SER)


def test_run_cut_short_fails(tmp_path, cases):
    text = good_log(cases).split("cin_clk_ff")[0]
    with pytest.raises(CrossedError, match="ends before cpu_s"):
        read_run_text(tmp_path, text, SER)


def test_figure_printed_twice_fails(tmp_path, cases):
    text = good_log(cases).replace("delay_ps = 28.0363", "delay_ps = 28.0363\ndelay_ps = 12")
    with pytest.raises(CrossedError, match="2 times"):
        read_run_text(tmp_path, text, SER)


def test_ngspice_error_fails(tmp_path, cases):
    text = good_log(cases).replace("No. of Data Rows", "Error: no such vector v(q)\nNo. of Data Rows")
    with pytest.raises(CrossedError, match="no such vector"):
        read_run_text(tmp_path, text, SER)


# LIMITS

def test_limits_both_sides():
    upper = Figure("settle_ps", high=50)
    assert not upper.misses(49.9)
    assert upper.misses(50.1)
    lower = Figure("hold_min_ps", low=60)
    assert lower.misses(59.9)
    assert not lower.misses(60.1)
    window = Figure("duty_cycle_pct", low=48, high=52)
    assert window.misses(47.9) and window.misses(52.1) and not window.misses(50)
    assert not Figure("delay_ps").misses(1e9)


# COLLECTING A FOLDER

def test_collect_marks_misses_and_failed_runs(tmp_path, cases):
    text = good_log(cases)
    write_run(tmp_path, "ser_2to1", "slow", text.replace("settle_ps = 32.1466", "settle_ps = 51.5"))
    write_run(tmp_path, "ser_2to1", "fast", text)
    write_run(tmp_path, "ser_2to1", "cut", text.split("cpu_s")[0])
    results, failures = collect(tmp_path, BENCH, ("slow", "fast", "cut", "absent"), ())

    assert results["ser_2to1", "fast"]["settle_ps"] == 32.1466
    assert set(failures) == {("ser_2to1", "cut"), ("ser_2to1", "absent")}
    assert misses(results, BENCH, ("slow", "fast")) == [("ser_2to1", "settle_ps", "slow", 51.5,
                                                         "<= 50")]

    table = rows(results, failures, BENCH, ("slow", "fast", "cut", "absent"))
    assert table[0] == ["ser_2to1", "settle_ps", "51.5 (miss)", "32.15", "run failed",
                        "run failed", "<= 50", "budget"]
    assert table[-1][1] == "cpu_s"
    assert ".. list-table::" in list_table(table, ("slow", "fast", "cut", "absent"))


def test_main_fails_on_an_empty_folder(tmp_path):
    assert main([str(tmp_path), "--rst", str(tmp_path / "table.rst")]) == 1
    assert "run failed" in (tmp_path / "table.rst").read_text()


def test_reference_corners_are_optional(tmp_path, cases):
    text = good_log(cases)
    write_run(tmp_path, "ser_2to1", "slow", text)
    write_run(tmp_path, "ser_2to1", "broken", text.replace("delay_ps = 28.0363", "delay_ps = x"))
    results, failures = collect(tmp_path, BENCH, ("slow",), ("locked", "broken"))

    assert set(results) == {("ser_2to1", "slow")}
    assert set(failures) == {("ser_2to1", "broken")}
    table = rows(results, failures, BENCH, ("slow", "locked", "broken"))
    assert table[0][2:5] == ["32.15", "not run", "run failed"]
