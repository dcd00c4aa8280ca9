import importlib.util
from pathlib import Path

import pytest

import figures
import parameters

TOOL = Path(__file__).resolve().parents[1] / "tools" / "plot_sndr.py"
spec = importlib.util.spec_from_file_location("plot_sndr", TOOL)
plot_sndr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_sndr)

COMMAND_LOG = """trim: 213 s
branches1: 138 s
cs1_ff = 1251.200
cs1_dac_ff = 1250.900
cia_ff = 5029.730
cib_off_ff = 4997.130
cs2_ff = 401.100
cd2_ff = 200.400
ci2a_ff = 801.300
ci2b_ff = 801.700
gain1_db = 66.960
gain2_db = 64.200
settle1 = 1.234e-05
settle2 = 2.000e-06
psrr_db = 71.500
comparator_offset_mv = -2.5000
comparator_noise_uv = 180.00
ktc1_uv = 120.00
ktc2_uv = 210.00
jitter_fs = 350.0
trim_code = 12
sndr_db = 77.500
model bench: 14.2 min
"""

TRIM_LOG = """Circuit: trim_match
cia_ff = 5029.73
cib_mid_ff = 5034.02
bit0_ff = 2.3561
bit1_ff = 4.7117
bit2_ff = 9.1498
bit3_ff = 18.2649
bit4_ff = 36.8905
"""


def write_run(folder, command_log=COMMAND_LOG, trim_log=TRIM_LOG):
    log = plot_sndr.run_log(folder)
    (log.parent / "trim").mkdir(parents=True)
    log.write_text(command_log)
    (log.parent / "trim" / "trim.log").write_text(trim_log)
    return folder


def test_parameters_are_built_with_the_bench_units(tmp_path):
    block, printed_sndr = plot_sndr.load(write_run(tmp_path))
    assert printed_sndr == 77.5
    assert block.cs1 == pytest.approx(1251.2e-15)
    assert block.cib == pytest.approx(4997.13e-15)
    assert block.trim_on[0] == pytest.approx(2.3561e-15)
    assert block.trim_on[4] == pytest.approx(36.8905e-15)
    assert block.cib_at(parameters.MID_CODE) == pytest.approx(5034.02e-15, abs=2e-18)
    assert block.ci2b == pytest.approx(801.7e-15)
    assert block.settle1 == pytest.approx(1.234e-5)
    assert block.comparator_offset == pytest.approx(-2.5e-3)
    assert block.comparator_noise == pytest.approx(180e-6)
    assert block.ktc1_v == pytest.approx(120e-6)
    assert block.ktc2_v == pytest.approx(210e-6)
    assert block.jitter_s == pytest.approx(350e-18)
    assert block.trim_code == parameters.MID_CODE


def test_the_specification_point_is_the_bench_figure():
    nominal = parameters.Parameters.nominal()
    assert plot_sndr.SPEC_LEVEL_DBFS == pytest.approx(-9.118, abs=1e-3)
    assert plot_sndr.sndr_at(nominal, plot_sndr.SPEC_LEVEL_DBFS) == figures.sndr_db(nominal)


def test_sndr_falls_with_the_input_level():
    nominal = parameters.Parameters.nominal()
    assert plot_sndr.sndr_at(nominal, -40) == pytest.approx(figures.sndr_db(nominal) - 30.9, abs=3)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(plot_sndr.RunError, match="command.log"):
        plot_sndr.load(tmp_path)


def test_a_missing_parameter_fails(tmp_path):
    write_run(tmp_path, command_log=COMMAND_LOG.replace("gain2_db = 64.200\n", ""))
    with pytest.raises(plot_sndr.RunError, match="gain2_db"):
        plot_sndr.load(tmp_path)


def test_a_garbled_parameter_fails(tmp_path):
    write_run(tmp_path, command_log=COMMAND_LOG.replace("ktc1_uv = 120.00", "ktc1_uv = n/a"))
    with pytest.raises(plot_sndr.RunError, match="ktc1_uv"):
        plot_sndr.load(tmp_path)


def test_a_parameter_out_of_range_fails(tmp_path):
    write_run(tmp_path, command_log=COMMAND_LOG.replace("settle2 = 2.000e-06", "settle2 = 1.5"))
    with pytest.raises(plot_sndr.RunError, match="settle2"):
        plot_sndr.load(tmp_path)


def test_a_missing_trim_log_fails(tmp_path):
    write_run(tmp_path)
    (plot_sndr.run_log(tmp_path).parent / "trim" / "trim.log").unlink()
    with pytest.raises(plot_sndr.RunError, match="trim"):
        plot_sndr.load(tmp_path)


def test_a_trim_log_of_another_run_fails(tmp_path):
    write_run(tmp_path, trim_log=TRIM_LOG.replace("cib_mid_ff = 5034.02", "cib_mid_ff = 5031.02"))
    with pytest.raises(plot_sndr.RunError, match="disagree"):
        plot_sndr.load(tmp_path)
