import pytest

from daufrac import ngspice

KIT = """* kit cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

BIAS = """.subckt bias en out vdd vss
x1 en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
.ends
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "bias.spice").write_text(BIAS)
    kit = tmp_path / "pdk" / ngspice.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT)
    (tmp_path / "run").mkdir()
    netlist = tmp_path / "run" / "cells.spice"
    netlist.write_text(".subckt tank outp outn vss\nX0 outp outn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n.ends\n")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return {"netlist": netlist, "folder": tmp_path / "run"}


def test_kit_cells_that_the_schematics_use_are_added(project):
    paths = ngspice.schematic_cells(project, ["bias"])
    assert paths[0].name == "bias.spice"
    text = paths[-1].read_text()
    assert ".subckt sky130_fd_sc_hd__inv_1 " in text and text.rstrip().endswith(".ends")
    assert "buf_1" not in text


def test_kit_cells_already_in_the_netlist_are_not_added(project):
    project["netlist"].write_text(project["netlist"].read_text() + KIT)
    assert [path.name for path in ngspice.schematic_cells(project, ["bias"])] == ["bias.spice"]


def test_missing_schematic_fails(project):
    with pytest.raises(ngspice.SimulationError):
        ngspice.schematic_cells(project, ["bias", "coil"])


def test_kit_cell_missing_from_the_kit_fails(project):
    (project["folder"].parent / "build" / "xschem" / "bias.spice").write_text(BIAS.replace("inv_1", "inv_2"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.schematic_cells(project, ["bias"])


def test_missing_kit_fails(project, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(project["folder"]))
    with pytest.raises(ngspice.SimulationError):
        ngspice.schematic_cells(project, ["bias"])


def test_deck_kind_by_the_circuit_it_runs():
    assert ngspice.deck_kind("xpll ref fclk_p fclk_n fb vdd 0 pll_analog") == "loop"
    assert ngspice.deck_kind("xvco outp outn vctrl vdd 0 vco\nxdiv2 outp outn vdd 0 div2_cml") == "oscillator"
    assert ngspice.deck_kind("xtank outp outn vtail vdd 0 vco_tank") == "oscillator"
    assert ngspice.deck_kind("xcp up dn out vdd 0 cp\nxvco_bias en vdd 0 bias_beta") == "block"
