import importlib.util
import math
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """Circuit: savquad
cia_ff = 4998.51
dc_gain_db          =  6.696721e+01
ugf_hz              =  3.324000e+08 at= 1e9
psrr_db = -1.5e+00
"""


def test_figures_are_read_with_their_sign_and_exponent():
    found = bench.parse(LOG, ["cia_ff", "dc_gain_db", "ugf_hz", "psrr_db"], "deck")
    assert found == {"cia_ff": 4998.51, "dc_gain_db": 66.96721, "ugf_hz": 3.324e8, "psrr_db": -1.5}


def test_a_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="offset_mv"):
        bench.parse(LOG, ["cia_ff", "offset_mv"], "comparator")


def test_a_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="cs2_ff"):
        bench.parse("cs2_ff = nan\ncd2_ff = 201.0\n", ["cs2_ff", "cd2_ff"], "stage2")
    with pytest.raises(bench.BenchError):
        bench.parse("cs2_ff = \n", ["cs2_ff"], "stage2")


def test_a_substitution_that_finds_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXOTA a b vbp1 vbpc1 vbnc1 vbn1 vdda 0 ota\n.end\n")
    text = bench.compose(deck, "h.spice", "n.spice", bench.STAGE2_BIAS[:1])
    assert text.splitlines()[0] == "title"
    assert "vbp2 vbpc2 vbnc2 vbn2 vdda 0 ota" in text and "vbp1" not in text
    with pytest.raises(bench.BenchError):
        bench.compose(deck, "h.spice", "n.spice", [("v(vbn1)", "v(vbn2)")])


def test_settling_residue_follows_the_closed_loop_bandwidth():
    # the residue squares when the bandwidth doubles
    residue = bench.settling_residue(100e6, 1)
    assert residue == pytest.approx(math.exp(-2 * math.pi * 100e6 * bench.FEEDBACK[1] * bench.WINDOW))
    assert bench.settling_residue(200e6, 1) < residue ** 1.9


def test_the_gain_substitutions_find_the_psrr_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    source = bench.ROOT / "benches" / "ota_psrr.sp"
    for substitutions in (bench.GAIN, bench.GAIN + bench.STAGE2_BIAS):
        text = bench.compose(source, "h.spice", "n.spice", substitutions)
        assert "meas ac ugf_hz when gain_db=0" in text and "at=10.7meg" not in text
