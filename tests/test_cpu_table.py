import json

import pytest

from plavon import cpu, cpu_table
from plavon.cpu_table import TableError


def make_run(root, config, relative, seconds, log="run.log"):
    folder = root / "build" / "signoff" / config / relative
    folder.mkdir(parents=True)
    text = "ngspice output\n" + (f"cpu seconds: {seconds}\n" if seconds is not None else "")
    (folder / log).write_text(text)


def make_reports(root, seconds=(600.0, 120.0, 60.0)):
    for config, value in zip(cpu_table.CONFIGS, seconds):
        folder = root / "build" / "signoff" / config
        folder.mkdir(parents=True, exist_ok=True)
        checks = {"lock": {"seconds": 0.0}, "spec": {"seconds": value - 20.0}, "faults": {"seconds": 20.0}}
        (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))


def test_run_key_spec_and_fault():
    assert cpu_table.run_key("spec/osc/tt") == ("spec", "osc", "tt")
    assert cpu_table.run_key("faults/c1_half_units_model/run/spec/model/tt") == \
        ("faults/c1_half_units_model", "model", "tt")
    assert cpu_table.run_key("cells/plavon_core") is None


def test_corner_of_sample():
    assert cpu_table.corner_of("tt_vdd_1.2_sample_12") == ("tt_vdd_1.2", 12)
    assert cpu_table.corner_of("ss_1p08V_0C") == ("ss_1p08V_0C", None)


def test_logs_sum_samples_and_faults(tmp_path):
    make_reports(tmp_path)
    make_run(tmp_path, "plavon", "spec/mismatch/tt_vdd_1.2_sample_1", 30.0)
    make_run(tmp_path, "plavon", "spec/mismatch/tt_vdd_1.2_sample_2", 90.0)
    make_run(tmp_path, "plavon", "spec/osc/tt", 300.0)
    make_run(tmp_path, "plavon", "faults/drop/run/spec/bias/tt", 60.0, log="command.log")
    make_run(tmp_path, "plavon_core", "spec/osc/tt", 120.0)
    make_run(tmp_path, "crossing_rows", "spec/supply/ss", 240.0)
    cpu = cpu_table.from_logs(tmp_path / "build" / "signoff")
    rows = cpu_table.rows(cpu)
    assert ("plavon", "spec", "mismatch", "tt_vdd_1.2", 2, 120.0) in rows
    assert ("plavon", "faults/drop", "bias", "tt", 1, 60.0) in rows
    text = cpu_table.table(cpu, cpu_table.wall_seconds(tmp_path / "build" / "signoff"), "test")
    # 840 s of runs in all, and the faults apart from the specification
    assert "Sum of every run: 14.0 CPU-minutes in 6 runs." in text
    assert "| plavon | 7.0 | 1.0 | 10.0 |" in text


def test_log_without_cpu_line_fails(tmp_path):
    make_reports(tmp_path)
    make_run(tmp_path, "plavon", "spec/osc/tt", None)
    for config in ("plavon_core", "crossing_rows"):
        make_run(tmp_path, config, "spec/osc/tt", 1.0)
    with pytest.raises(TableError, match="no cpu seconds"):
        cpu_table.from_logs(tmp_path / "build" / "signoff")


def test_run_without_log_fails(tmp_path):
    make_reports(tmp_path)
    for config in cpu_table.CONFIGS:
        make_run(tmp_path, config, "spec/osc/tt", 1.0)
    (tmp_path / "build" / "signoff" / "plavon" / "spec" / "osc" / "ss").mkdir()
    with pytest.raises(TableError, match="no run.log"):
        cpu_table.from_logs(tmp_path / "build" / "signoff")


def test_missing_configuration_fails(tmp_path):
    make_run(tmp_path, "plavon", "spec/osc/tt", 1.0)
    with pytest.raises(TableError, match="plavon_core"):
        cpu_table.from_logs(tmp_path / "build" / "signoff")


def test_missing_report_fails(tmp_path):
    (tmp_path / "build" / "signoff" / "plavon").mkdir(parents=True)
    with pytest.raises(TableError, match="report.json"):
        cpu_table.wall_seconds(tmp_path / "build" / "signoff")


def test_samples_charge_the_run_folder(tmp_path):
    root = tmp_path / "build" / "signoff"
    lines = [f"1:5\tngspice\t{root}/plavon/spec/osc/tt\t100.50",
             f"2:6\tngspice\t{root}/plavon/spec/model/tt/loop\t20.00",
             f"3:7\tpython3\t{root}/plavon/spec/model/tt\t5.00",
             f"4:8\tmagic\t{root}/plavon/cells/plavon_core\t9.00"]
    sampled = tmp_path / "sampled.tsv"
    sampled.write_text("\n".join(lines) + "\n")
    cpu = cpu_table.from_samples(sampled, root)
    assert cpu == {("plavon", "spec", "osc", "tt"): 100.5, ("plavon", "spec", "model", "tt"): 25.0}


def test_garbled_sample_fails(tmp_path):
    sampled = tmp_path / "sampled.tsv"
    sampled.write_text(f"1:5\tngspice\t{tmp_path}/plavon/spec/osc/tt\tmany\n")
    with pytest.raises(TableError, match="unreadable"):
        cpu_table.from_samples(sampled, tmp_path)


def test_markers_needed(tmp_path):
    doc = tmp_path / "cpu.md"
    doc.write_text("# CPU\n")
    with pytest.raises(TableError, match="markers"):
        cpu_table.write(doc, "after", "table")
    start, end = cpu_table.markers("after")
    doc.write_text(f"# CPU\n{start}\nold\n{end}\ntail\n")
    cpu_table.write(doc, "after", "new")
    assert doc.read_text() == f"# CPU\n{start}\nnew\n{end}\ntail\n"


def test_cpu_line_counts_children():
    before = cpu.seconds()
    total = sum(i * i for i in range(200000))
    assert total > 0
    assert cpu.seconds() >= before
    assert cpu.line().startswith("cpu seconds: ")
