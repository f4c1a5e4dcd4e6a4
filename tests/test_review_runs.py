import numpy as np
import pytest

from plavon import crossings
from plavon import review_leak as leak
from plavon import review_leakoff as leakoff
from plavon import review_restart as restart
from plavon import review_runs as runs
from plavon.measure import MeasureError

US = 1e-6
CORE = """.subckt plavon_lcbc VDD VSS VC1 SW
XMLK NL VSS VC2 VSS sg13_lv_nmos w=1.5u l=8u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPS VC2 SW VC1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
"""


# leakage review

def test_leak_multiplier_known_answer():
    line = leak.leakage_line(CORE)
    assert line.startswith("XMLK NL VSS VC2 VSS")
    assert leak.with_multiplier(line, 0.5).split()[9] == "m=0.5"
    assert leak.with_multiplier(line, 2).split()[9] == "m=2"
    # the rest of the line is kept
    assert leak.with_multiplier(line, 2).replace("m=2", "m=1") == " ".join(line.split())


@pytest.mark.parametrize("text", ["", CORE.replace("XMLK", "XMLX"), CORE + CORE.splitlines()[1] + "\n"])
def test_leak_device_missing_or_twice_fails(text):
    with pytest.raises(leak.ReviewError):
        leak.leakage_line(text)


@pytest.mark.parametrize("line", ["XMLK a b c d sg13_lv_nmos w=1u l=8u",
                                  "XMLK a b c d sg13_lv_nmos w=1u l=8u m=2",
                                  "XMLK a b c d sg13_lv_nmos w=1u m=1 l=8u m=1"])
def test_leak_multiplier_must_be_one(line):
    with pytest.raises(leak.ReviewError):
        leak.with_multiplier(line, 2)


# restart review

TOP = """.subckt plavon_units VDD_BIAS VDD_CORE VDD_CTRL VSS EN CLK
xbias VDD_BIAS VSS RUN VG PB PC plavon_bias
.ends plavon_units
"""


def test_restart_instance_follows_the_top():
    line, probes = restart.instance_and_probes(TOP)
    assert line == "xdut vdd_bias vdd vdd 0 en clk plavon_units"
    assert probes == restart.PROBES
    # BIASOK inside the units, then as a port of its own
    inside = TOP.replace("PB PC plavon_bias", "PB PC BIASOK plavon_bias")
    assert restart.instance_and_probes(inside)[1][-1] == "v(xdut.biasok)"
    port = inside.replace("EN CLK\n", "EN CLK BIASOK\n")
    line, probes = restart.instance_and_probes(port)
    assert line == "xdut vdd_bias vdd vdd 0 en clk biasok plavon_units"
    assert probes[-1] == "v(biasok)"
    with pytest.raises(MeasureError):
        restart.instance_and_probes(TOP.replace("plavon_units", "plavon_other"))


def dip_record(restart_at, vdd=1.2, stop_after=None, high=15 * US, low=15 * US):
    """Supply dip of the review's timing, CLK running before it and from restart_at on."""
    case = restart.CASES[2]
    back = case.back
    t = np.arange(0, case.stop, 0.05 * US)
    supply = np.interp(t, [0, case.ramp, restart.DIP_START, restart.DIP_START + restart.DIP_EDGE,
                           restart.DIP_START + restart.DIP_EDGE + restart.DIP_LENGTH, back],
                       [0, vdd, vdd, 0.5, 0.5, vdd])
    phase = np.zeros_like(t)
    for start, end in ((12 * US, restart.DIP_START + 1 * US), (restart_at, stop_after or t[-1] + 1)):
        running = (t >= start) & (t < end)
        # whole samples, so that every period of the record is the same to the last digit
        steps = np.round((t[running] - start) / (0.05 * US)).astype(int)
        phase[running] = (steps % round((high + low) / (0.05 * US))) < round(high / (0.05 * US))
    clk = np.where(phase > 0, vdd, 0.0)
    return {"time": t, "v(vdd)": supply, "v(clk)": clk, "i(vbias)": np.where(supply > 0.9, 60e-9, 1e-9),
            "v(xdut.vg)": np.where(supply > 0.9, 0.6, 0.1)}


def test_restart_known_answer():
    case = restart.CASES[2]
    result = restart.Result(case, "tt")
    data = dip_record(case.back + 20 * US)
    restart.measure(data, case, 1.2, result)
    f = result.figures
    assert result.passed, result.failures
    # the supply passes 1.08 V on its 3 us rise from 0.5 V to 1.2 V
    early = 3 * (1.2 - 1.08) / 0.7
    assert f["supply_back_us"] == pytest.approx(case.back / US - early, abs=0.06)
    assert f["restart_us"] == pytest.approx(20 + early, abs=0.06)
    assert f["period_us"] == pytest.approx(30, abs=0.1)
    assert f["period_before_us"] == pytest.approx(30, abs=0.1)
    assert f["bias_bottom_na"] == pytest.approx(1, rel=1e-6)
    assert f["bias_na"] == pytest.approx(60, rel=1e-6)
    assert f["vg_bottom_mv"] == pytest.approx(100, rel=1e-6)


def test_restart_stopped_clock_is_a_miss():
    case = restart.CASES[2]
    result = restart.Result(case, "tt")
    restart.measure(dip_record(case.back + 20 * US, stop_after=case.back + 80 * US), case, 1.2, result)
    assert not result.passed
    assert "no restart" in result.failures[0]
    assert "restart_us" not in result.figures


def with_ready(data, rises, falls):
    """READY high from each rise to the fall after it, as a full-swing level of the supply."""
    t = data["time"]
    high = np.zeros_like(t, dtype=bool)
    for up, down in zip(rises, falls):
        high |= (t >= up) & (t < down)
    return dict(data, **{"v(ready)": np.where(high, data["v(vdd)"], 0.0)})


def test_restart_ready_that_falls_in_the_dip_passes():
    case = restart.CASES[2]
    restart_at = case.back + 20 * US
    # READY rises on the eighth CLK edge after each start of the clock, and falls early in the dip
    data = with_ready(dip_record(restart_at), (12 * US + 240 * US, restart_at + 240 * US),
                      (restart.DIP_START + 2 * US, 1.0))
    result = restart.Result(case, "tt")
    restart.measure(data, case, 1.2, result)
    assert result.passed, result.failures
    assert result.figures["ready_period_error_pct"] == pytest.approx(0, abs=0.01)


def test_restart_ready_high_through_the_dip_is_a_miss():
    case = restart.CASES[2]
    restart_at = case.back + 20 * US
    data = with_ready(dip_record(restart_at), (12 * US + 240 * US,), (1.0,))
    result = restart.Result(case, "tt")
    restart.measure(data, case, 1.2, result)
    # high when the supply is back, and so high across the stopped clock too
    assert result.failures[0] == "READY was high when the supply was back"
    assert "after READY's rise" in result.failures[1]


def test_restart_ready_before_the_clock_is_a_miss():
    case = restart.CASES[2]
    restart_at = case.back + 20 * US
    # READY back just after the restart, whose first period is 10 % long
    data = dip_record(restart_at)
    clk = data["v(clk)"].copy()
    t = data["time"]
    steps = np.round((t - restart_at) / (0.05 * US)).astype(int)
    slow = (steps >= 0) & (steps < 1320)
    clk[slow] = np.where(steps[slow] % 660 < 330, 1.2, 0.0)
    tail = steps >= 1320
    clk[tail] = np.where((steps[tail] - 1320) % 600 < 300, 1.2, 0.0)
    data = with_ready(dict(data, **{"v(clk)": clk}), (12 * US + 240 * US, restart_at + 1 * US),
                      (restart.DIP_START + 2 * US, 1.0))
    result = restart.Result(case, "tt")
    restart.measure(data, case, 1.2, result)
    assert not result.passed
    assert result.figures["ready_period_error_pct"] == pytest.approx(10, abs=0.1)
    assert "after READY's rise lies 10.00 %" in result.failures[-1]


def test_restart_missing_record_is_a_miss(tmp_path):
    (tmp_path / "spec" / "restart_ramp_10us" / "tt").mkdir(parents=True)
    result = restart.evaluate(tmp_path, restart.CASES[0], "tt", restart.PROBES)
    assert not result.passed
    assert "no such file" in result.failures[0]


# crossings

def write_values(folder, bench, rows):
    path = folder / bench / "spec"
    path.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},{u},schematic" for r, w, v, u in rows]
    (path / "values.csv").write_text("\n".join(lines) + "\n")


def write_sheets(folder, corners, ratio=None):
    """Sheet bench logs at every corner, each ratio corner reading the move that its params set."""
    _, _, table = crossings.rows_and_corners()
    wanted = {c["name"]: 100 * (c.get("params", {}).get("rsh_rhigh", 1360.0) / 1360.0 - 1) for c in table}
    for corner in corners:
        path = folder / "sheet" / "spec" / "sheet" / corner
        path.mkdir(parents=True)
        read = (ratio or {}).get(corner, wanted[corner])
        (path / "run.log").write_text(f"rhigh_kohm = 311.2\nrppd_kohm = 48.89\nratio_pct = {read}\n")


def test_crossings_judges_against_the_limits(tmp_path, monkeypatch):
    rows, corners, _ = crossings.rows_and_corners()
    names = [row["name"] for row in rows]
    assert {"function", "frequency", "drift", "supply", "startup", "bias_startup", "bias_loop_gain"} <= set(names)
    values = []
    for corner in corners:
        values += [("function", corner, 12, "cycles"), ("frequency", corner, 32.0, "kHz"),
                   ("drift", corner, 1.0, "%"), ("supply", corner, 1.0, "%/V"), ("startup", corner, 40.0, "us"),
                   ("bias_startup", corner, 30.0, "us"), ("bias_loop_gain", corner, 0.5, "")]
    # one miss below the frequency range, one above the drift limit
    values[1] = ("frequency", corners[0], 21.0, "kHz")
    values[9] = ("drift", corners[1], 2.1, "%")
    write_values(tmp_path, "all", values)
    write_sheets(tmp_path, corners)
    table, misses, _, _ = crossings.gather(tmp_path)
    assert len(misses) == 2
    assert misses[0].startswith(f"frequency at {corners[0]} reads 21")
    assert misses[1].startswith(f"drift at {corners[1]} reads 2.1")
    assert sum(1 for row in table if row[-1] == "met") == len(values) - 2


def test_crossings_missing_figure_is_a_miss(tmp_path):
    _, corners, _ = crossings.rows_and_corners()
    write_values(tmp_path, "osc", [("frequency", corners[0], 32.0, "kHz")])
    write_sheets(tmp_path, corners)
    table, misses, _, _ = crossings.gather(tmp_path)
    assert any(f"frequency at {corners[1]} has no figure" in miss for miss in misses)
    assert not any(f"frequency at {corners[0]}" in miss for miss in misses)


def test_crossings_garbled_value_is_a_miss(tmp_path):
    _, corners, _ = crossings.rows_and_corners()
    write_values(tmp_path, "osc", [("frequency", corners[0], "x", "kHz")])
    write_sheets(tmp_path, corners)
    _, misses, _, _ = crossings.gather(tmp_path)
    assert any(f"frequency at {corners[0]} has no figure" in miss for miss in misses)


def test_crossings_ratio_corner_whose_sheet_did_not_move_is_a_miss(tmp_path):
    _, corners, _ = crossings.rows_and_corners()
    assert {"tt_rhigh_high", "tt_rhigh_low"} <= set(corners)
    write_values(tmp_path, "osc", [])
    write_sheets(tmp_path, corners, ratio={"tt_rhigh_high": -0.2})
    _, misses, _, _ = crossings.gather(tmp_path)
    assert any(miss.startswith("the strips at tt_rhigh_high read a ratio -0.20 %") for miss in misses)
    assert not any("strips at tt_rhigh_low" in miss for miss in misses)


def test_crossings_without_sheet_runs_fail(tmp_path):
    _, corners, _ = crossings.rows_and_corners()
    write_values(tmp_path, "osc", [])
    with pytest.raises(crossings.GatherError, match="sheet bench did not run"):
        crossings.gather(tmp_path)


def test_crossings_limits_must_match(tmp_path, monkeypatch):
    config = tmp_path / "review.toml"
    config.write_text(crossings.CONFIG.read_text().replace("max = 2.0\nunit = \"%\"\nat = { vdd = 1.2 }",
                                                           "max = 2.5\nunit = \"%\"\nat = { vdd = 1.2 }"))
    monkeypatch.setattr(crossings, "CONFIG", config)
    with pytest.raises(crossings.GatherError, match="drift"):
        crossings.rows_and_corners()


def test_crossings_corner_of_a_place():
    corners = ["ss_1p08V_0C", "ss_1p08V_0C_bcs", "ff_1p08V_70C"]
    assert crossings.corner_of("ss_1p08V_0C_bcs", corners) == "ss_1p08V_0C_bcs"
    assert crossings.corner_of("ss_1p08V_0C_vdd_1.2", corners) == "ss_1p08V_0C"
    assert crossings.corner_of("ss_1p08V_0C_bcs_temp_70", corners) == "ss_1p08V_0C_bcs"
    assert crossings.corner_of("ff_1p08V_70Cx", corners) is None
    assert crossings.corner_of("tt", corners) is None


def write_scale(folder, unit, half, double):
    folder.mkdir(parents=True)
    v = np.array([0.2, 0.6, 1.0])
    for name in ("leak_scale_corner.txt", "leak_scale_70.txt"):
        rows = np.column_stack((v, unit * v, half * v, double * v))
        np.savetxt(folder / name, rows, header="v-sweep i(vsense_unit) i(vsense_half) i(vsense_double)",
                   comments="")


def test_leak_scale_check_known_answer(tmp_path):
    # own current 1e-10 at m=1 and a shunt of 1e-15, which m does not scale
    own, shunt = 1e-10, 1e-15
    write_scale(tmp_path / "scale_tt", own + shunt, 0.5 * own + shunt, 2 * own + shunt)
    error, share = leak.check_scale(tmp_path / "scale_tt")
    assert error < 1e-12
    assert share == pytest.approx(shunt / (own + shunt), rel=1e-6)


@pytest.mark.parametrize("half, double", [(0.55, 2.0), (0.5, 2.0 - 1e-3), (0.5, 2.2)])
def test_leak_scale_check_fails_on_a_wrong_scale(tmp_path, half, double):
    write_scale(tmp_path / "scale_tt", 1e-10, half * 1e-10, double * 1e-10)
    with pytest.raises(leak.ReviewError):
        leak.check_scale(tmp_path / "scale_tt")


def test_leak_scale_check_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        leak.check_scale(tmp_path / "scale_tt")


def test_biasok_last_rise_after_a_dip():
    t = np.linspace(0, 100e-6, 1001)
    supply = np.where((t > 30e-6) & (t < 50e-6), 0.3, 1.2)
    level = np.where(t < 30e-6, 1.2, np.where(t < 60e-6, 0.0, 1.2))
    level = np.where((t >= 59.9e-6) & (t < 60.1e-6), 0.6, level)
    up = restart.last_rise(t, level, supply, 90e-6)
    assert up == pytest.approx(60e-6, abs=0.2e-6)


def test_biasok_high_with_the_supply_rises_with_it():
    t = np.linspace(0, 20e-6, 201)
    supply = np.clip(t / 10e-6, 0, 1) * 1.2
    up = restart.last_rise(t, supply, supply, 20e-6)
    assert 2e-6 < up < 3e-6


def test_biasok_low_at_the_end_fails():
    t = np.linspace(0, 20e-6, 201)
    supply = np.full_like(t, 1.2)
    with pytest.raises(MeasureError):
        restart.last_rise(t, np.zeros_like(t), supply, 20e-6)


# run folders, figures and decks of the review benches

NAMES = ["tt", "ss_1p08V_0C", "ss_1p08V_0C_bcs"]


def test_run_folders_by_corner_and_settings(tmp_path):
    for name in ("tt_leak_scale_0.5_vdd_1.2", "tt_leak_scale_2.0_vdd_1.2", "ss_1p08V_0C_bcs", "ss_1p08V_0C"):
        (tmp_path / "drift" / "spec" / "leak" / name).mkdir(parents=True)
    found = runs.run_folder(tmp_path, "leak", "tt", NAMES, leak_scale=2, vdd=1.2)
    assert found.name == "tt_leak_scale_2.0_vdd_1.2"
    assert runs.run_folder(tmp_path, "leak", "ss_1p08V_0C", NAMES).name == "ss_1p08V_0C"
    assert runs.run_folder(tmp_path, "leak", "ss_1p08V_0C_bcs", NAMES).name == "ss_1p08V_0C_bcs"
    for at in ({"leak_scale": 1, "vdd": 1.2}, {"leak_scale": 2}, {}):
        with pytest.raises(MeasureError):
            runs.run_folder(tmp_path, "leak", "tt", NAMES, **at)
    with pytest.raises(MeasureError, match="was not run"):
        runs.run_folder(tmp_path, "core", "tt", NAMES)
    # the same run in two calls' folders cannot be told apart
    (tmp_path / "again" / "spec" / "leak" / "ss_1p08V_0C").mkdir(parents=True)
    with pytest.raises(MeasureError, match="2 runs"):
        runs.run_folder(tmp_path, "leak", "ss_1p08V_0C", NAMES)


def test_settings_of_a_folder_name():
    assert runs.settings("_leak_scale_0.5_vdd_1.2") == {"leak_scale": 0.5, "vdd": 1.2}
    assert runs.settings("_temp_70.0") == {"temp": 70.0}
    assert runs.settings("") == {}
    assert runs.settings("_bcs") is None
    assert runs.settings("_vdd_1.2x") is None


def test_command_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/spice/plavon.spice\n.param tlow=24u\n.control\nrun\n.endc\n.end\n")
    text = runs.command_deck(deck, "/h.spice", "/n.spice", {"tlow=24u": "tlow=30u"}, temp=70, vdd=1.08)
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert f".include {runs.ROOT}/spice/plavon.spice" in lines
    assert ".param tlow=30u" in lines
    # the supply before the temperature, since reset sets the corner's temperature again
    start = lines.index(".control")
    assert lines[start + 1:start + 5] == ["alterparam vdd=1.08", "reset", "option temp=70", "run"]
    assert "alterparam" not in runs.command_deck(deck, "/h.spice", "/n.spice")
    with pytest.raises(runs.BenchError):
        runs.command_deck(deck, "/h.spice", "/n.spice", {"tlow=25u": "tlow=30u"})


def test_failed_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nError: timestep too small\n")
    assert runs.failed(log) == ["Error: timestep too small"]
    log.write_text("Doing analysis at TEMP = 27\n")
    assert runs.failed(log) == []
    assert runs.failed(tmp_path / "absent.log")


def test_drift_bench_needs_the_drift_supply(tmp_path, monkeypatch, capsys):
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "h"), ("NETLIST", tmp_path / "n"),
                        ("VDD", "1.08")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert runs.drift_bench(lambda text: text, "leakoff") == 1
    assert "--at vdd=1.2" in capsys.readouterr().err


def test_restart_decks_follow_the_top_and_the_cases():
    probes = restart.check_circuit(restart.TOP.read_text(), restart.CIRCUIT.read_text())
    assert probes[:len(restart.PROBES)] == restart.PROBES
    for case in restart.CASES:
        deck = (restart.DECKS / f"{restart.bench(case)}.sp").read_text().splitlines()
        params = dict(word.split("=") for line in deck if line.startswith(".param ") for word in line.split()[1:])
        expected = case.params(1.2)
        for name, value in params.items():
            if value == "{vdd}":
                assert expected[name] == 1.2 and case.dip_level is None
            else:
                assert float(value.replace("m", "e-3").replace("u", "e-6")) == pytest.approx(expected[name])
        assert set(params) == set(expected)
        tran = next(line.split() for line in deck if line.startswith("tran "))
        assert float(tran[2].replace("u", "e-6")) == pytest.approx(case.stop)
        wrdata = next(line.split() for line in deck if line.startswith("wrdata "))
        assert wrdata[1] == restart.RECORD and wrdata[2:] == probes


def test_restart_circuit_that_no_longer_follows_the_top():
    with pytest.raises(MeasureError):
        restart.check_circuit(restart.TOP.read_text(), "xdut vdd vdd vdd 0 en clk plavon_units\n")


def test_leak_check_devices_and_held_off_netlist():
    devices = leak.scale_devices(CORE).splitlines()
    assert [line.split()[0] for line in devices] == ["xunit", "xhalf", "xdouble"]
    assert [line.split()[-5] for line in devices] == ["m=1", "m=0.5", "m=2"]
    assert all(line.split()[5] == "sg13_lv_nmos" for line in devices)
    kept = leakoff.held_off(CORE)
    assert "XMLK" not in kept and "XMPS" in kept
    with pytest.raises(runs.BenchError):
        leakoff.held_off(kept)
