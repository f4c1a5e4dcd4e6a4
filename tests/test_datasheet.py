import shutil
from pathlib import Path

import pytest

from plavon import datasheet
from plavon.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "datasheet"
# a small run in the layout that signoff leaves: two configurations, their values.csv and run folders
RUN = CASES / "run"
RUN_CONFIGS = ("plavon", "crossing_rows")


def test_figures_of_a_post_log():
    found = datasheet.figures(CASES / "post.log")
    assert found["freq_27_khz"] == pytest.approx(32.6271001)
    assert found["drift_pct"] == pytest.approx(0.875404206)


def test_figures_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("freq_0_khz = 32.9x\n")
    with pytest.raises(MeasureError):
        datasheet.figures(tmp_path / "post.log")


def test_review_table_rows():
    rows = datasheet.review_table(CASES / "leak_table.rst", 2)
    assert rows[("tt", "0.5")] == [35.721, 35.467, 35.299, 35.230]
    assert rows[("tt", "1")][3] == 35.469


def test_deviation_from_reference():
    assert datasheet.deviation([33.0, 32.0], 32.0) == pytest.approx([3.125, 0.0])


def test_limit_text():
    assert datasheet.limit_text(21.2992, 44.2368) == "at least 21.2992, at most 44.2368"
    assert datasheet.limit_text(None, 2.0) == "at most 2"


# values file

def test_recorded_run_gives_its_known_values_and_table(tmp_path):
    found = datasheet.collect(RUN, RUN_CONFIGS)
    datasheet.write_values(tmp_path / "results.csv", "abc1234", found)
    assert (tmp_path / "results.csv").read_text() == (CASES / "run_results.csv").read_text()

    commit, again = datasheet.read_values(tmp_path / "results.csv")
    assert (commit, again) == ("abc1234", found)
    assert datasheet.datasheet_table(commit, again) + "\n" == (CASES / "run_datasheet_table.md").read_text()


def test_recorded_run_worst_sample_and_netlists():
    found = {(figure.row, figure.corner): figure for figure in datasheet.collect(RUN, RUN_CONFIGS)}
    mismatch = found[("drift_mismatch", "tt")]
    assert (mismatch.value, mismatch.samples, mismatch.worst_sample) == (1.094, 3, "2")
    assert found[("frequency", "tt")].simulated == "extracted core"
    assert found[("model_frequency", "tt")].simulated.startswith("model")
    # the crossing's run folders hold no extracted core, and its worst is the larger of two temperatures
    assert found[("supply_ss_bcs", "ss_1p08V_0C_bcs")].simulated == "schematic"
    assert found[("supply_ss_bcs", "ss_1p08V_0C_bcs")].value == 1.004


def test_mismatch_samples_from_the_mismatch_bench_first(tmp_path):
    spec = RUN / "build" / "signoff" / "plavon" / "spec"
    samples = datasheet.mismatch_samples(spec)
    assert list(samples) == ["1", "2", "3"]
    assert samples["2"][0] == [0, 27, 70]
    assert samples["2"][2] == 1.094

    # a run without the mismatch bench falls back to the drift bench's samples
    older = tmp_path / "spec"
    shutil.copytree(spec / "mismatch" / "tt_vdd_1.2_sample_1", older / "drift" / "tt_vdd_1.2_sample_4")
    shutil.copy(CASES / "post.log", older / "drift" / "tt_vdd_1.2_sample_4" / "post.log")
    assert datasheet.mismatch_samples(older)["4"][0] == [0, 27, 50, 70]


# worst of several values, whatever their order

@pytest.mark.parametrize("minimum, maximum, values, expected", [
    (None, 2.0, [(1.41, "a"), (0.96, "b")], 1.41),
    (8, None, [(12, "a"), (10, "b")], 10),
    (21.3, 44.2, [(42.0, "a"), (25.0, "b")], 42.0),
    (21.3, 44.2, [(23.0, "a"), (40.0, "b")], 23.0),
])
def test_worst_in_both_orders(minimum, maximum, values, expected):
    assert datasheet.worst(values, minimum, maximum)[0] == expected
    assert datasheet.worst(values[::-1], minimum, maximum)[0] == expected


def test_worst_sample_on_a_tie_does_not_follow_the_order():
    values = [(1.094, "tt vdd=1.2 sample 5"), (1.094, "tt vdd=1.2 sample 2")]
    assert datasheet.worst(values, None, 2.5) == datasheet.worst(values[::-1], None, 2.5)


def test_values_in_either_order_give_one_values_file(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / "build" / "signoff" / "plavon" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert datasheet.collect(run, RUN_CONFIGS) == datasheet.collect(RUN, RUN_CONFIGS)


# missing or garbled inputs fail

def run_copy(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run, run / "build" / "signoff" / "plavon" / "spec"


def test_missing_values_csv_fails(tmp_path):
    run, spec = run_copy(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.collect(run, RUN_CONFIGS)


def test_row_without_values_fails(tmp_path):
    run, spec = run_copy(tmp_path)
    lines = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("model_")) + "\n")
    with pytest.raises(MeasureError, match="no values of row model_frequency"):
        datasheet.collect(run, RUN_CONFIGS)


def test_garbled_value_fails(tmp_path):
    run, spec = run_copy(tmp_path)
    text = (spec / "values.csv").read_text().replace("32.6271001", "32.6x")
    (spec / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match="unreadable value"):
        datasheet.collect(run, RUN_CONFIGS)


def test_garbled_configuration_fails(tmp_path):
    run, _ = run_copy(tmp_path)
    (run / "signoff" / "plavon.limits.toml").write_text("[[spec]\nname = frequency\n")
    with pytest.raises(MeasureError):
        datasheet.collect(run, RUN_CONFIGS)


def test_run_folders_without_netlist_fail(tmp_path):
    run, spec = run_copy(tmp_path)
    shutil.rmtree(spec / "osc")
    with pytest.raises(MeasureError, match="no run folder"):
        datasheet.collect(run, RUN_CONFIGS)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("32.6398", "32,6398"),
    lambda text: text.replace(",0,0,,extracted core", ",2,0,,extracted core", 1),
    lambda text: text.replace("commit,config", "run,config"),
    lambda text: text.replace("abc1234,plavon,frequency,tt", "abc1235,plavon,frequency,tt"),
    lambda text: text.replace("abc1234,plavon,frequency,tt", "abc1234,plavon,frequency,ss_1p08V_0C"),
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("1.094", "nan"),
])
def test_garbled_values_file_fails(tmp_path, change):
    path = tmp_path / "results.csv"
    path.write_text(change((CASES / "run_results.csv").read_text()))
    with pytest.raises(MeasureError):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.read_values(tmp_path / "results.csv")


# tables in their documents

def test_readme_table_of_recorded_values():
    commit, found = datasheet.read_values(CASES / "results.csv")
    assert datasheet.readme_table(commit, found) + "\n" == (CASES / "readme_table.md").read_text()


def test_datasheet_row_carries_its_condition():
    commit, found = datasheet.read_values(CASES / "results.csv")
    table = datasheet.datasheet_table(commit, found)
    assert "| vok_hysteresis (on 1.5 mV/us supply ramps, decision delay included) | at least 20 | mV |" in table
    assert "| vok_delay | at most 5 | us |" in table


def test_readme_row_without_values_fails():
    commit, found = datasheet.read_values(CASES / "results.csv")
    with pytest.raises(MeasureError, match="flow_slack_fast"):
        datasheet.readme_table(commit, [figure for figure in found if figure.row != "flow_slack_fast"])


def documents(tmp_path):
    marked = f"# Title\n\nText before.\n\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\n\nText after.\n"
    for name in ("datasheet.md", "README.md"):
        (tmp_path / name).write_text(marked)
    return tmp_path / "datasheet.md", tmp_path / "README.md"


def test_tables_written_between_markers(tmp_path):
    sheet, readme = documents(tmp_path)
    datasheet.write_tables(CASES / "results.csv", sheet, readme)
    commit, found = datasheet.read_values(CASES / "results.csv")
    assert sheet.read_text() == f"# Title\n\nText before.\n\n{datasheet.datasheet_table(commit, found)}\n\nText after.\n"
    assert "| Frequency | 21.30 to 44.24 kHz | 27.33 kHz | 32.61 kHz | 39.61 kHz |" in readme.read_text()


def test_missing_marker_leaves_both_documents(tmp_path):
    sheet, readme = documents(tmp_path)
    readme.write_text(readme.read_text().replace(datasheet.TABLE_END, ""))
    before = sheet.read_text(), readme.read_text()
    with pytest.raises(MeasureError, match="markers"):
        datasheet.write_tables(CASES / "results.csv", sheet, readme)
    assert (sheet.read_text(), readme.read_text()) == before


def test_committed_tables_come_from_the_values_file():
    commit, found = datasheet.read_values(datasheet.VALUES)
    for path, table in ((datasheet.DATASHEET, datasheet.datasheet_table), (datasheet.README, datasheet.readme_table)):
        assert table(commit, found) in path.read_text(), f"{path} differs from {datasheet.VALUES}"


def test_layout_picture_copied_from_the_run(tmp_path, monkeypatch):
    run = tmp_path / "run"
    (run / "build" / "layout").mkdir(parents=True)
    (run / "build" / "layout" / datasheet.LAYOUT_PICTURE).write_bytes(b"picture")
    monkeypatch.setattr(datasheet, "DOC", tmp_path / "doc")
    (tmp_path / "doc").mkdir()
    datasheet.copy_layout_picture(run)
    assert (tmp_path / "doc" / datasheet.LAYOUT_PICTURE).read_bytes() == b"picture"


def test_missing_layout_picture_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", tmp_path)
    with pytest.raises(MeasureError, match="make layout"):
        datasheet.copy_layout_picture(tmp_path / "run")
