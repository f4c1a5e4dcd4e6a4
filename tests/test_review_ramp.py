import numpy as np
import pytest

from plavon import review_ramp
from plavon.bias_bench import BenchError
from plavon.measure import MeasureError

NETLIST = """.subckt plavon_bias VDD VSS EN VG PB PC IBOK BIASOK
XMEN_PB PB EN VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XR1 VB VR VSS rppd w=0.5u l=96u m=1 b=180
XR2 VR VSS VSS rhigh w=0.5u l=96u m=1 b=2
.ends
.subckt plavon_timing VDD VSS PB PC RST VC1
XMCH_0 VC1 PC MH VDD sg13_lv_pmos w=1u l=10u
XMCH_1 VC1 PC MH VDD sg13_lv_pmos w=1u l=10u
XMRS VC1 RST VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends
.subckt plavon_cmp VDD VSS VG PB PC VC1 RST CMP
XMCG X VG VC1 VSS sg13_lv_nmos w=0.3u l=5u
.ends
.subckt plavon_lcbc VDD VSS VC1 SW
XMPS VC2 SW VC1 VSS sg13_hv_nmos w=0.5u l=0.45u
.ends
"""


def test_probes_move_each_pin_onto_its_source():
    text = review_ramp.probed(NETLIST)
    assert "vprobe_r VB_vprobe_r VB 0" in text
    assert "XR1 VB_vprobe_r VR VSS" in text
    assert "XR2 VR VSS VSS" in text
    assert text.count("XMCH_") == 2 and text.count("VC1_vprobe_ch PC MH") == 2
    assert "XMCG X VG VC1_vprobe_cmp VSS" in text
    assert "XMPS VC2 SW VC1_vprobe_share VSS" in text


def test_a_missing_device_stops_the_bench():
    with pytest.raises(BenchError, match="XMEN_PB"):
        review_ramp.probed(NETLIST.replace("XMEN_PB PB", "XMEN_PB PBX"))


def write_record(path, vb, into_r, ramp):
    t = np.linspace(0, 300e-6, 61)
    names = ["time", "i(v.xbias.vprobe_r)", "i(v.xbias.vprobe_en)", "i(v.xcore.xtiming.vprobe_ch)",
             "i(v.xcore.xtiming.vprobe_rst)", "i(v.xcore.xcmp.vprobe_cmp)", "i(v.xcore.xlcbc.vprobe_share)",
             "v(xbias.vb)", "i(vhold)"]
    # trapezoidal ringing from point to point, which the window average takes out
    ring = 1 + 0.01 * (-1) ** np.arange(t.size)
    columns = [t, -into_r * ring, 0 * t + 1e-12, ramp * 2 / 3 + 0 * t, 0 * t, ramp / 3 + 0 * t, 0 * t, vb + 0 * t,
               ramp * ring]
    rows = [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_ratio_is_the_ramp_current_over_vb_by_r(tmp_path):
    found = {}
    for temp, ramp in ((0, 15e-9), (70, 14.7e-9)):
        write_record(tmp_path / f"r{temp}", 0.2, 20e-9, ramp)
        found[temp] = review_ramp.measure(tmp_path / f"r{temp}")
    assert found[0]["ohms"] == pytest.approx(10e6, rel=1e-3)
    assert found[0]["ratio"] == pytest.approx(0.75, rel=1e-3)
    assert review_ramp.ratio_move_pct(found) == pytest.approx(-2.0, abs=0.01)


def test_a_reference_that_is_off_cannot_be_measured(tmp_path):
    write_record(tmp_path / "off", 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="reference is off"):
        review_ramp.measure(tmp_path / "off")
