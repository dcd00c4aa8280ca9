import pytest

import gate_netlist

GATES = """
module sequencer(Y, P1, RST_N, COMP, SEL, PA_POL, PB_POL);
  sg13g2_nor2b_1 _13_ (
    .A(SEL),
    .B_N(RST_N),
    .Y(_05_)
  );
  sg13g2_dfrbpq_1 _25_ (
    .CLK(P1),
    .D(_05_),
    .Q(SEL),
    .RESET_B(_10_)
  );
endmodule
"""

KIT = {
    "sg13g2_nor2b_1": (["Y", "A", "B_N", "VDD", "VSS"], [".subckt sg13g2_nor2b_1 Y A B_N VDD VSS", ".ends"]),
    "sg13g2_dfrbpq_1": (["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
                        [".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS", ".ends"]),
}


def test_pins_follow_the_kit_port_order():
    text = gate_netlist.kit_spice(gate_netlist.read_gates(GATES), KIT)
    assert "X13 _05_ SEL RST_N VDD VSS sg13g2_nor2b_1" in text
    assert "X25 SEL P1 _05_ _10_ VDD VSS sg13g2_dfrbpq_1" in text
    assert text.startswith(".subckt sequencer P1 RST_N COMP SEL PA_POL PB_POL Y VDD VSS\n")
    assert text.count(".subckt sg13g2_") == 2


def test_an_unconnected_pin_gets_its_own_net():
    kit = dict(KIT, sg13g2_nor2b_1=(["Y", "A", "B_N", "EXTRA", "VDD", "VSS"], ["", ""]))
    text = gate_netlist.kit_spice(gate_netlist.read_gates(GATES), kit)
    assert "X13 _05_ SEL RST_N open_1 VDD VSS sg13g2_nor2b_1" in text


def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(ValueError):
        gate_netlist.kit_spice(gate_netlist.read_gates(GATES.replace("nor2b_1", "nor2c_1")), KIT)


def test_a_pin_the_kit_cell_lacks_fails():
    with pytest.raises(ValueError):
        gate_netlist.kit_spice(gate_netlist.read_gates(GATES.replace(".B_N(", ".C(")), KIT)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        gate_netlist.read_gates("module other(A); endmodule")
    with pytest.raises(ValueError):
        gate_netlist.read_gates(GATES.replace(".A(SEL),", ".A(SEL), assign x = 1'b1;"))
