import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "modulator.py"
spec = importlib.util.spec_from_file_location("modulator_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("cycles", [64, 128, 576])
def test_a_segment_takes_up_the_tone_where_the_last_left_it(cycles):
    offset = cycles * bench.PERIOD
    local = np.linspace(0, 3 * bench.PERIOD, 7)
    whole = np.sin(2 * np.pi * bench.TONE * (local + offset - bench.START))
    segment = np.sin(2 * np.pi * bench.TONE * local + np.radians(bench.tone_phase(offset)))
    assert np.max(np.abs(whole - segment)) < 1e-9
    # a sign slip or a quarter-cycle slip would not pass
    assert np.max(np.abs(whole + segment)) > 0.5


def test_the_first_segment_outlasts_reset():
    # later segments hold reset at its released level
    assert bench.SEGMENT * bench.PERIOD > bench.cycle_start(bench.RELEASE) + 100e-12


def test_a_stopped_segment_hands_over_at_the_last_boundary_it_passed():
    period = bench.PERIOD
    assert bench.handover(64, 70.4 * period) == 70
    # a stop exactly on a boundary hands over at the one before
    assert bench.handover(64, 70 * period) == 69
    # no boundary passed, or still in reset: the segment is run again whole
    assert bench.handover(64, 64.9 * period) is None
    assert bench.handover(0, 20.5 * period) is None
    assert bench.handover(0, 40.5 * period) == 40


def test_initial_conditions_skip_driven_nodes_and_currents():
    names = ["time", "v(xdut.v1p)", "v(vdda)", "i(vdda)", "v(xdut.x1#int)"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    lines = bench.initial_conditions(names, kinds, [1e-9, 0.61, 1.2, -1e-3, 0.3]).splitlines()
    assert lines[1:] == [".ic v(xdut.v1p)=6.100000000e-01"]


def fake_ngspice(tmp_path, monkeypatch, stop_after, log):
    """Stands in for ngspice: writes a raw file that ends stop_after seconds into the segment."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def run(command, stdout, stderr, cwd):
        stdout.write(log)
        if stop_after is not None:
            times = np.linspace(0, stop_after, 50)
            rows = np.column_stack([times, 0.5 + times * 1e6, -1e-3 + 0 * times])
            header = ("Title: fake\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
                      f"No. Points: {len(times)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.v1p)\tvoltage\n"
                      "\t2\ti(vdda)\tcurrent\nBinary:\n")
            (Path(cwd) / "state.raw").write_bytes(header.encode() + rows.astype("<f8").tobytes())
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(bench.subprocess, "run", run)


def test_a_stopped_segment_keeps_its_cycles_up_to_the_boundary(tmp_path, monkeypatch):
    period = bench.PERIOD
    fake_ngspice(tmp_path, monkeypatch, 6.4 * period, "doAnalyses: TRAN:  Timestep too small\n")
    text, run, reached = bench.run_segment(tmp_path / "s", 64, 128, 608, "", "method=trap", 0.5e-9)
    names, kinds, table, offset, until = run
    assert reached == 70 and offset == pytest.approx(64 * period) and until == pytest.approx(70 * period)
    assert not (tmp_path / "s" / "state.raw").exists()


def test_a_whole_segment_reaches_its_end(tmp_path, monkeypatch):
    period = bench.PERIOD
    fake_ngspice(tmp_path, monkeypatch, 64 * period, "Transient timepoints = 10\n")
    text, run, reached = bench.run_segment(tmp_path / "s", 64, 128, 608, "", "method=trap", 0.5e-9)
    assert reached == 128 and run[4] == pytest.approx(128 * period)


def test_a_segment_that_stops_early_or_writes_nothing_is_run_again(tmp_path, monkeypatch):
    period = bench.PERIOD
    fake_ngspice(tmp_path, monkeypatch, 0.5 * period, "Timestep too small\n")
    assert bench.run_segment(tmp_path / "s", 64, 128, 608, "", "method=trap", 0.5e-9)[1:] == (None, 64)
    fake_ngspice(tmp_path, monkeypatch, None, "tran simulation(s) aborted\n")
    assert bench.run_segment(tmp_path / "t", 64, 128, 608, "", "method=trap", 0.5e-9)[1:] == (None, 64)


def test_a_whole_segment_without_its_raw_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, None, "Transient timepoints = 10\n")
    with pytest.raises(ValueError):
        bench.run_segment(tmp_path / "s", 64, 128, 608, "", "method=trap", 0.5e-9)


def test_only_segments_after_a_stop_take_the_recovery_settings_and_a_shorter_step():
    assert bench.segment_settings(0, "normal", "recovery", 0.5e-9) == ("normal", 0.5e-9)
    for level, scale in enumerate(bench.RETRY_STEPS, start=1):
        settings, step = bench.segment_settings(level, "normal", "recovery", 0.5e-9)
        assert settings == "recovery" and step == pytest.approx(0.5e-9 * scale)
    assert bench.RECOVERY_SETTINGS != bench.SETTINGS


VECTORS = ["v(dout)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.p1)", "v(xdut.comp)",
           "v(xdut.sel)", "v(xdut.xseq.decision_level)", "i(vdda)", "i(vddd)", "i(vrefp)", "i(vrefn)", "i(vcms)"]
NETLIST = """.subckt sequencer_events P1 RST_N COMP SEL PA_POL PB_POL Y VDD VSS state_decision=0 state_sel=0
.ends sequencer_events
"""


def whole_run_ngspice(command, stdout, stderr, cwd):
    if command[-1] == "sequencer.sp":
        # 1 pC from the sequencer's supply over its 32 cycles
        stdout.write("sequencer_charge    =  -1.00000e-12 from=  4.67290e-08 to=  7.94393e-07\n")
        return type("Done", (), {"returncode": 0})()
    stdout.write("Transient timepoints = 100\nTransient iterations = 400\n")
    deck = (Path(cwd) / "modulator.sp").read_text()
    length = float(deck.split("\ntran 0.1n ")[1].split()[0])
    times = np.linspace(0, length, 4000)
    # DOUT high in even cycles, low in odd ones
    dout = np.where(np.floor((times - bench.START) / bench.PERIOD) % 2 == 0, 1.2, 0.0)
    p1 = np.where((times - bench.START) % bench.PERIOD < bench.PERIOD / 2, 1.2, 0.0)
    # SEL held high and the decision low, which the next segment must take over
    rows = np.column_stack([times, dout] + [0.1 + 0 * times] * 4 + [p1, dout, 1.2 + 0 * times, 0 * times]
                           + [-1e-3 + 0 * times] * 5)
    names = "".join(f"\t{k + 1}\t{name}\t{'voltage' if name[0] == 'v' else 'current'}\n"
                    for k, name in enumerate(VECTORS))
    header = ("Title: fake\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(VECTORS) + 1}\nNo. Points: {len(times)}\n"
              f"Variables:\n\t0\ttime\ttime\n{names}Binary:\n")
    (Path(cwd) / "state.raw").write_bytes(header.encode() + rows.astype("<f8").tobytes())
    return type("Done", (), {"returncode": 0})()


class NominalBlocks:
    """Stands in for the model bench's block simulations with the plan's ideal blocks."""

    error = None

    def __init__(self, folder):
        self.block = None

    def start(self):
        self.block = bench.blocks.Parameters.nominal()

    def join(self):
        pass


class FailedBlocks(NominalBlocks):
    def start(self):
        self.error = RuntimeError("ngspice ended with 1 on gain1")


def test_the_bench_fails_when_the_block_simulations_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(bench.subprocess, "run", whole_run_ngspice)
    monkeypatch.setattr(bench, "BlockRuns", FailedBlocks)
    monkeypatch.setattr(bench.sys, "argv", ["modulator.py", "--lead-in", "40", "--cycles", "88"])
    with pytest.raises(SystemExit, match="block simulations failed"):
        bench.main()


def test_the_bench_runs_whole_on_a_stand_in_for_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(bench.subprocess, "run", whole_run_ngspice)
    monkeypatch.setattr(bench, "BlockRuns", NominalBlocks)
    monkeypatch.setattr(bench.sys, "argv", ["modulator.py", "--lead-in", "40", "--cycles", "88"])
    bench.main()
    printed = capsys.readouterr().out
    for figure in ("tone_dbfs", "agree_db", "power_mw", "run_minutes", "points_per_cycle", "segment_stops"):
        assert f"\n{figure} = " in "\n" + printed
    assert "segment_stops = 0" in printed and "points_per_cycle = 1.6" in printed
    # 1 pC at 1.2 V over 32 cycles of 23.364 ns
    assert "power_sequencer_mw = 0.0016" in printed
    # the first segment starts from reset, the next from the flip-flops' states where it took over
    tops = [(tmp_path / "run" / folder / "savquad_events.spice").read_text() for folder in ("segment_0000", "segment_0064")]
    assert "sequencer_events\n" in tops[0]
    assert "sequencer_events state_decision=0 state_sel=1\n" in tops[1]


def test_logic_edges_are_redrawn_at_their_mid_supply_crossings():
    times = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    values = np.array([0.0, 0.2, 1.0, 1.2, 0.0])
    pairs = [float(word) for line in bench.edge_pwl(times, values, 1.2).split("\n") for word in line.lstrip("+ ").split()]
    pairs = list(zip(pairs[0::2], pairs[1::2]))
    # rising through 0.6 V at 1.5 ns, falling at 3.5 ns, each as a 100 ps ramp about the crossing
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == pytest.approx((1.45e-9, 0.0)) and pairs[2] == pytest.approx((1.55e-9, 1.2))
    assert pairs[3] == pytest.approx((3.45e-9, 1.2)) and pairs[4] == pytest.approx((3.55e-9, 0.0))
    assert len(pairs) == 5


def test_the_sequencer_deck_needs_the_cycles_it_averages(tmp_path):
    times = np.linspace(0, bench.cycle_start(80), 1000)
    with pytest.raises(ValueError):
        bench.sequencer_power(tmp_path, times, times * 0, times * 0, 64)


def test_the_states_are_found_through_the_netlists_includes(tmp_path):
    (tmp_path / "events.spice").write_text(NETLIST)
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "events.spice"}"\n')
    vectors = bench.state_vectors(bench.netlist_text(tmp_path / "cells.spice"))
    assert vectors == {"state_decision": "v(xdut.xseq.decision_level)", "state_sel": "v(xdut.sel)"}
    with pytest.raises(ValueError):
        bench.state_vectors("* no sequencer here\n")
