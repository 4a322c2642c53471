import pytest

import logic_netlist
from logic_netlist import NetlistError

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [4]}}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def test_pins_follow_the_kit_order_and_buses_run_msb_first():
    kit = logic_netlist.kit_subcircuits(KIT)
    assert kit["sky130_fd_sc_hd__nand2_1"][0] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [5], "B": [3], "A": [2]}},
             "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [4]}}}
    text = logic_netlist.netlist(design(cells), kit, "top", ["a", "y"])
    assert ".subckt top a1 a0 y VPWR VGND" in text
    assert "X0 a0 a1 VGND VGND VPWR VPWR n5 sky130_fd_sc_hd__nand2_1" in text
    assert "X1 n5 VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1" in text
    assert text.count(".subckt sky130_fd_sc_hd__") == 2


def test_constants_go_to_the_rails():
    kit = logic_netlist.kit_subcircuits(KIT)
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": ["1"], "B": ["0"], "Y": [4]}}}
    text = logic_netlist.netlist(design(cells), kit, "top", ["a", "y"])
    assert "X0 VPWR VGND VGND VGND VPWR VPWR y" in text


def test_unknown_cell_and_wrong_ports_fail():
    kit = logic_netlist.kit_subcircuits(KIT)
    with pytest.raises(NetlistError, match="does not hold"):
        logic_netlist.netlist(design({"u1": {"type": "sky130_fd_sc_hd__xor9_1", "connections": {}}}),
                              kit, "top", ["a", "y"])
    with pytest.raises(NetlistError, match="ports differ"):
        logic_netlist.netlist(design({}), kit, "top", ["a"])
    with pytest.raises(NetlistError, match="lacks"):
        logic_netlist.netlist(design({}), kit, "top", ["a", "y"], ["sky130_fd_sc_hd__buf_2"])
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(NetlistError, match="one net"):
        logic_netlist.netlist(design({}, ports), kit, "top", ["a", "y"])


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(NetlistError, match="no .ends"):
        logic_netlist.kit_subcircuits(".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 A Y\n")
    (tmp_path / "bad.json").write_text("{not json")
    (tmp_path / "kit.spice").write_text(KIT)
    assert logic_netlist.main([str(tmp_path / "bad.json"), str(tmp_path / "kit.spice"),
                               "--top", "top", "--ports", "a y"]) == 1


def test_kit_cells_can_be_left_out():
    kit = logic_netlist.kit_subcircuits(KIT)
    cells = {"u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [4]}}}
    text = logic_netlist.netlist(design(cells), kit, "top", ["a", "y"], with_kit=False)
    assert ".subckt sky130_fd_sc_hd__" not in text
    assert "X0 a0 VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1" in text


def test_inner_nets_keep_their_rtl_names():
    kit = logic_netlist.kit_subcircuits(KIT)
    cells = {"u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [7], "Y": [4]}},
             "u3": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [7]}}}
    netnames = {"step": {"bits": [8, 7], "hide_name": 0}, "$auto$1": {"bits": [9], "hide_name": 1}}
    module = design(cells)
    module["modules"]["top"]["netnames"] = netnames
    text = logic_netlist.netlist(module, kit, "top", ["a", "y"])
    assert "X0 step1 VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1" in text
    assert "X1 a0 VGND VGND VPWR VPWR step1 sky130_fd_sc_hd__inv_1" in text


def test_split_bits_of_a_routed_netlist_keep_their_names():
    kit = logic_netlist.kit_subcircuits(KIT)
    cells = {"u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [7], "Y": [4]}}}
    module = design(cells)
    module["modules"]["top"]["netnames"] = {"step[2]": {"bits": [7], "hide_name": 0}}
    text = logic_netlist.netlist(module, kit, "top", ["a", "y"])
    assert "X0 step2 VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1" in text


SPEF = """*SPEF "IEEE 1481-1998"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _007_
*2 step\\[2\\]
*3 y

*D_NET *1 0.0021
*CONN
*END

*D_NET *2 0.0153
*END

*D_NET *3 0.0040
*END
"""


def routed(cells):
    module = design(cells)
    module["modules"]["top"]["netnames"] = {"_007_": {"bits": [5], "hide_name": 0},
                                           "step[2]": {"bits": [7], "hide_name": 0},
                                           "y": {"bits": [4], "hide_name": 0}}
    return module


def test_routed_capacitance_lands_on_its_net():
    loads = logic_netlist.spef_loads(SPEF)
    assert loads == pytest.approx({"_007_": 2.1e-15, "step[2]": 15.3e-15, "y": 4.0e-15})
    kit = logic_netlist.kit_subcircuits(KIT)
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [5]}},
             "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [7]}},
             "u3": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [7], "Y": [4]}}}
    text = logic_netlist.netlist(routed(cells), kit, "top", ["a", "y"], loads=loads)
    assert "CWIRE0 y VGND 4.0000e-15" in text
    assert "CWIRE1 _007_ VGND 2.1000e-15" in text
    assert "CWIRE2 step2 VGND 1.5300e-14" in text
    assert text.index("CWIRE2") < text.index(".ends top")


def test_femtofarad_unit_scales():
    loads = logic_netlist.spef_loads(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert loads["step[2]"] == pytest.approx(15.3e-18)


def test_spef_that_does_not_fit_the_netlist_fails():
    kit = logic_netlist.kit_subcircuits(KIT)
    loads = logic_netlist.spef_loads(SPEF.replace("*3 y", "*3 z"))
    with pytest.raises(NetlistError, match="lacks"):
        logic_netlist.netlist(routed({}), kit, "top", ["a", "y"], loads=loads)
    with pytest.raises(NetlistError, match="capacitance unit"):
        logic_netlist.spef_loads(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(NetlistError, match="no nets"):
        logic_netlist.spef_loads("*C_UNIT 1 PF\n")
    with pytest.raises(NetlistError, match="capacitance"):
        logic_netlist.spef_loads(SPEF.replace("0.0153", "1.5e-2x"))
