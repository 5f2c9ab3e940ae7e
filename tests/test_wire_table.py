import shutil

import pytest

from benches import run_log, wire_table

RUN_NAME = "the whole run of the case"
SLICER_RUN_NAME = "the unit deck of the case"


@pytest.fixture
def run(tmp_path, cases):
    """The hand-written run."""
    spec = tmp_path / "spec"
    shutil.copytree(cases / "wire_run", spec, ignore=shutil.ignore_patterns("slicer"))
    shutil.copytree(cases / "wire_run" / "slicer", tmp_path / "slicer")
    return spec


def generate(spec, capsys=None):
    output = spec.parent / "wire_loads.rst"
    code = wire_table.main([str(spec), str(output), "--slicer-run", str(spec.parent / "slicer"),
                            "--run-name", RUN_NAME, "--slicer-run-name", SLICER_RUN_NAME])
    return code, output


def tables(text):
    """Each list-table of the page as {first cell: the other cells}."""
    found = []
    rows = None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = {}
            found.append(rows)
        elif rows is not None and line.startswith("   * - "):
            current = [line[len("   * - "):]]
            rows[current[0]] = current
        elif rows is not None and line.startswith("     - "):
            current.append(line[len("     - "):])
    return [{row[0]: row[1:] for row in table.values()} for table in found]


def fails(spec, capsys, message):
    code, output = generate(spec)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER

def test_known_case(run):
    code, output = generate(run)
    assert code == 0
    text = output.read_text()
    words = " ".join(text.split())
    assert "The figures come from the whole run of the case." in words
    assert "(the unit deck of the case)" in words
    lane, trained, slicer = tables(text)

    assert lane["Figure"] == ["ss_hot, single", "ss_hot, doubled"]
    assert lane["Eye height at the slicer input (mV)"] == ["135.39", "135.47"]
    assert lane["Eye width at the slicer input (UI)"] == ["0.866", "0.853"]
    assert lane["Trained ``ofs_b`` (lane bench)"] == ["3", "5"]
    assert lane["Trained ``dsk`` (lane bench)"] == ["30", "14"]
    assert len(lane) == 5

    # corners in the limits file's order, not the folders'
    assert trained["Figure"] == ["tt, single", "tt, doubled", "ss_hot, single", "ss_hot, doubled"]
    assert trained["Peak residual echo, % of the pad swing"] == ["7.45", "6.85", "6.24", "5.99"]
    assert trained["Settled residual echo, % of the pad swing"] == ["1.44", "1.44", "1.35", "1.35"]
    assert trained["Offset trim step of slicer A (mV a code)"] == ["2.000", "2.100", "2.300", "2.400"]
    assert trained["Offset trim step of slicer B (mV a code)"] == ["1.000", "1.200", "0.800", "0.700"]
    assert trained["Trained ``ofs_b`` (train bench)"] == ["1", "1", "3", "5"]
    assert trained["Trained ``dsk`` (train bench)"] == ["32", "33", "30", "14"]
    assert not any(label.startswith("Trained ``zq") for label in trained)

    assert slicer["Figure"] == ["ss_hot, single", "ss_hot, doubled"]
    assert slicer["Slicer clock to q at 5 mV, q rising (ps)"] == ["29.1", "29.4"]
    assert slicer["Slicer clock to q at 5 mV, q falling (ps)"] == ["24.0", "24.3"]


def test_no_code_moved_is_said(run):
    doubled = run / "lane" / "ss_hot_rx_wire_scale_2" / "command.log"
    edit(doubled, "ofs_b_code = 5", "ofs_b_code = 3")
    edit(doubled, "dsk_code = 14", "dsk_code = 30")
    code, output = generate(run)
    assert code == 0
    text = output.read_text()
    assert "No trained code of the lane bench moved." in text
    assert not any(label.startswith("Trained") for label in tables(text)[0])


# MISSING AND GARBLED INPUTS

def test_missing_figure_fails(run, capsys):
    edit(run / "lane" / "ss_hot_rx_wire_scale_2" / "command.log", "eye_width_ui = 0.853\n", "")
    fails(run, capsys, "lacks the figure eye_width_ui")


@pytest.mark.parametrize("garbled, message", [
    ("eye_height_mv = 135.3.9", "eye_height_mv is not a number"),
    ("eye_height_mv 135.39", "unparsed line 'eye_height_mv 135.39'"),
    ("eye_height_mv = nan", "eye_height_mv is not finite"),
    ("eye_height_mv = 135.39 mV", "unparsed line"),
])
def test_garbled_line_fails(run, capsys, garbled, message):
    edit(run / "lane" / "ss_hot" / "command.log", "eye_height_mv = 135.39", garbled)
    fails(run, capsys, message)


def test_stray_indented_line_fails(run, capsys):
    edit(run / "train" / "tt" / "command.log", "cpu_s_bench = 134.8", "cpu_s_bench = 134.8\n  stray")
    fails(run, capsys, "unparsed line '  stray'")


def test_figure_printed_twice_fails(run, capsys):
    edit(run / "train" / "tt" / "command.log", "bal_code = 10", "bal_code = 10\nbal_code = 11")
    fails(run, capsys, "bal_code is printed twice")


def test_missing_single_load_run_fails(run, capsys):
    shutil.rmtree(run / "lane" / "ss_hot")
    fails(run, capsys, "holds no ss_hot run at rx_wire_scale 1")


def test_missing_header_fails(run, capsys):
    (run / "train" / "tt" / "header.spice").unlink()
    fails(run, capsys, "holds neither header.spice nor run.sp")


def test_run_at_the_wrong_load_fails(run, capsys):
    edit(run / "train" / "ss_hot_rx_wire_scale_2" / "header.spice", "rx_wire_scale=2", "rx_wire_scale=1")
    fails(run, capsys, "was run at rx_wire_scale 1, not 2")


def test_missing_trim_step_fails(run, capsys):
    edit(run / "train" / "tt_rx_wire_scale_2" / "command.log", "trim_step_b_mv = 1.2000\n", "")
    fails(run, capsys, "lacks the figure trim_step_b_mv")


def test_garbled_trim_step_fails(run, capsys):
    edit(run / "train" / "ss_hot" / "command.log", "trim_step_a_mv = 2.3000", "trim_step_a_mv = nan")
    fails(run, capsys, "trim_step_a_mv is not finite")


def test_unresolved_slicer_fails(run, capsys):
    edit(run.parent / "slicer" / "rx_slicer" / "ss_hot_rx_wire_scale_2.0" / "run.log",
         "ckq_rise_ps = 29.4045", "ckq_rise_ps = 999")
    fails(run, capsys, "the slicer did not resolve")


def test_slicer_log_without_its_figure_fails(run, capsys):
    edit(run.parent / "slicer" / "rx_slicer" / "ss_hot_rx_wire_scale_1.0" / "run.log",
         "ckq_fall_ps = 23.9871\n", "")
    fails(run, capsys, "ckq_fall_ps")


def test_slicer_log_with_a_fault_fails(run, capsys):
    edit(run.parent / "slicer" / "rx_slicer" / "ss_hot_rx_wire_scale_1.0" / "run.log",
         "No. of Data Rows", "doAnalyses: Timestep too small\nNo. of Data Rows")
    fails(run, capsys, "Timestep too small")


def test_missing_slicer_run_fails(run, capsys):
    shutil.rmtree(run.parent / "slicer" / "rx_slicer" / "ss_hot_rx_wire_scale_2.0")
    fails(run, capsys, "holds no ss_hot run at rx_wire_scale 2")


def test_run_without_a_name_fails(run):
    with pytest.raises(SystemExit):
        wire_table.main([str(run), str(run.parent / "out.rst"), "--slicer-run", str(run.parent / "slicer"),
                         "--run-name", " ", "--slicer-run-name", SLICER_RUN_NAME])
    assert not (run.parent / "out.rst").exists()


# FIGURE READING

def test_banner_and_note_lines_are_accepted(cases):
    figures = run_log.read_figures(cases / "wire_run" / "train" / "tt" / "command.log")
    assert figures["residual_echo_pct"] == 7.454
    assert figures["cpu_s_bench"] == 134.8


def test_empty_log_fails(tmp_path):
    (tmp_path / "command.log").write_text("\n")
    with pytest.raises(run_log.RunError, match="holds no figures"):
        run_log.read_figures(tmp_path / "command.log")


def test_param_set_to_two_values_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param rx_wire_scale=1\n.param rx_wire_scale=2\n")
    with pytest.raises(run_log.RunError, match="2 values"):
        run_log.run_param(tmp_path, "rx_wire_scale")
