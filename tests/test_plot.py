"""The plot's title says what the run simulated, read from the run folder's cells."""

import pytest

from plavon.measure import MeasureError
from plavon.plot import netlist_label


def test_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench osc\n* plavon_core, extracted by Magic\n"
                                          ".subckt plavon_core VDD VSS\n.ends\n")
    assert netlist_label(tmp_path) == "core extracted, bias and control schematic"


def test_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text("* plavon_core\n.subckt plavon_core VDD VSS\n.ends\n")
    assert netlist_label(tmp_path) == "schematic"


def test_missing_or_foreign_cells_fail(tmp_path):
    with pytest.raises(MeasureError):
        netlist_label(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(MeasureError):
        netlist_label(tmp_path)
