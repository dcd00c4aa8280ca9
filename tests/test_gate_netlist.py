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


# Event views: a small Liberty whose delays are 0.4 + input slew + 10 x load (ns, pF), and whose
# transitions are 0.05 + 2 x load, between 20% and 80%
def table(name, base, per_slew, per_load):
    rows = [", ".join(f"{base + per_slew * slew + per_load * load:g}" for load in (0.0, 0.1)) for slew in (0.0, 0.2)]
    return f'{name} (t) {{ index_1 ("0.0, 0.2"); index_2 ("0.0, 0.1"); values ("{rows[0]}", "{rows[1]}"); }}'


ARCS = " ".join([table("cell_rise", 0.4, 1.0, 10.0), table("cell_fall", 0.5, 1.0, 10.0),
                 table("rise_transition", 0.05, 0.0, 2.0), table("fall_transition", 0.05, 0.0, 2.0)])
LIBERTY = f"""library (small) {{
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  cell (sg13g2_dlygate4sd3_1) {{
    pin (A) {{ direction : "input"; capacitance : 0.002; }}
    pin (X) {{ direction : "output"; timing () {{ related_pin : "A"; {ARCS} }} }}
  }}
  cell (sg13g2_inv_1) {{
    pin (A) {{ direction : "input"; capacitance : 0.003; }}
    pin (Y) {{ direction : "output"; timing () {{ related_pin : "A"; {ARCS} }} }}
  }}
}}
"""
DELAY_KIT = {"sg13g2_dlygate4sd3_1": (["X", "A", "VDD", "VSS"], [".subckt sg13g2_dlygate4sd3_1 X A VDD VSS", ".ends"]),
             "sg13g2_inv_1": (["Y", "A", "VDD", "VSS"], [".subckt sg13g2_inv_1 Y A VDD VSS", ".ends"])}
CLOCKS = """* clocks
.subckt clock_generator CLK SEL VDDD VSSD
Xsel2_2 sel2_2 sel2_1 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_1 sel2_1 SEL VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_3 sel2 sel2_2 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_inv sel2_b sel2 VDDD VSSD sg13g2_inv_1
.ends clock_generator
"""


@pytest.fixture
def cells(tmp_path):
    (tmp_path / "lib").mkdir()
    for name in gate_netlist.LIBERTY.values():
        (tmp_path / "lib" / name).write_text(LIBERTY)
    return tmp_path


def test_tables_interpolate_on_slew_then_load():
    slews, loads, values = [0.0, 0.2], [0.0, 0.1], [[0.4, 1.4], [0.6, 1.6]]
    assert gate_netlist.interpolate(slews, loads, values, 0.08, 0.007) == pytest.approx(0.4 + 0.08 + 0.07)
    assert gate_netlist.interpolate(slews, loads, values, 0.4, 0.2) == pytest.approx(0.4 + 0.4 + 2.0)


def test_liberty_gives_capacitance_delay_and_slew_thresholds(cells):
    library = gate_netlist.Liberty(cells / "lib" / gate_netlist.LIBERTY["typ"], ["sg13g2_dlygate4sd3_1"])
    assert library.capacitance["sg13g2_dlygate4sd3_1", "A"] == 0.002
    assert library.look_up("sg13g2_dlygate4sd3_1", "X", "cell_fall", 0.01) == pytest.approx(0.5 + 0.08 + 0.1)
    assert library.slew_fraction["rise"] == pytest.approx(0.6)
    with pytest.raises(ValueError):
        gate_netlist.Liberty(cells / "lib" / gate_netlist.LIBERTY["typ"], ["sg13g2_nand9_1"])


def test_all_but_the_last_delay_cell_become_one_delay(cells):
    text = gate_netlist.delay_chain_events(CLOCKS, DELAY_KIT, cells)
    assert "Xsel2_1" not in text and "Xsel2_2" not in text
    assert "Xsel2_3 sel2 sel2_2 VDDD VSSD sg13g2_dlygate4sd3_1" in text
    assert "asel_delay_out [sel_delay_q] [sel2_2] sel_delay_out" in text
    assert text.startswith(".subckt clock_generator_events CLK SEL VDDD VSSD\n")
    # two cells at 0.4 + 0.08 + 10 x 0.007 ns, less half a 0 to 100% ramp of (0.05 + 2 x 0.007) / 0.6 ns
    rise = 2 * (0.4 + 0.08 + 0.07) - (0.05 + 0.014) / 0.6 / 2
    assert f"rise_delay={{vddd < 1.14 ? {rise * 1e-9:.4e}" in text


def test_a_clock_generator_without_the_chain_fails(cells):
    with pytest.raises(ValueError):
        gate_netlist.delay_chain_events(CLOCKS.replace("sel2_1 SEL", "sel2_1 CLK"), DELAY_KIT, cells)
    with pytest.raises(ValueError):
        gate_netlist.delay_chain_events(CLOCKS.replace("clock_generator", "clocks"), DELAY_KIT, cells)


def test_events_invert_the_active_low_pins_and_refuse_unknown_cells(tmp_path):
    instances = gate_netlist.read_gates(GATES)
    assert gate_netlist.EVENT_CELLS["sg13g2_nor2b_1"][1] == ["A", "~B_N"]
    assert gate_netlist.EVENT_CELLS["sg13g2_dfrbpq_1"][1] == ["D", "CLK", "~RESET_B"]
    with pytest.raises(ValueError):
        gate_netlist.event_spice([("sg13g2_nand9_1", "1", {})] + instances, KIT, tmp_path, tmp_path / "none.spice")
