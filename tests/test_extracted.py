import pytest

from osatune import extracted

SCHEMATIC = "* cp\n.subckt cp VDD VSS OUT\nXM1 OUT VDD VSS VSS sg13_lv_nmos w=1u l=1u\n.ends cp\n"
EXTRACTED = "* cp, extracted by Magic\n.subckt cp VDD VSS OUT\nXM1 OUT VDD VSS VSS sg13_lv_nmos w=1u l=1u\nCw0 OUT VSS 1e-15\n.ends cp\n"


def test_extracted_cell_is_found():
    assert extracted.extracted_cells(EXTRACTED) == {"cp"}
    extracted.require(EXTRACTED, ["cp"])


def test_schematic_cell_is_refused():
    with pytest.raises(extracted.CoreError, match="cp"):
        extracted.require(SCHEMATIC, ["cp"])


def test_every_named_cell_is_needed():
    with pytest.raises(extracted.CoreError, match="bias"):
        extracted.require(EXTRACTED, ["cp", "bias"])


def test_ratio_gate(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_N", "25")
    extracted.main(["cp", "--when-n", "24"])
    monkeypatch.setenv("SIGNOFF_N", "24")
    with pytest.raises(extracted.CoreError):
        extracted.main(["cp", "--when-n", "24"])
    monkeypatch.delenv("SIGNOFF_N")
    with pytest.raises(extracted.CoreError):
        extracted.main(["cp", "--when-n", "24"])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(extracted.CoreError):
        extracted.main(["cp"])


def test_reduced_extraction_is_found():
    reduced = EXTRACTED.replace("extracted by Magic", "extracted by the project").replace("* cp, extracted", "* cp, extracted", 1)
    assert extracted.extracted_cells(reduced + "* cp\n") == {"cp"}
    assert extracted.extracted_cells("* cp, extracted by hand\n.subckt cp A\n.ends cp\n") == set()
