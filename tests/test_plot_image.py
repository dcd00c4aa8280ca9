import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "plot_image.py"
spec = importlib.util.spec_from_file_location("plot_image", TOOL)
plot_image = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_image)

FINISHED = """trim: 178 s
comparator: 326 s
gain1_db = 66.257
trim_code = {code}
sndr_db = 77.906
image_untrimmed_dbc = {before}
image_trimmed_dbc = {after}
model bench: 17.4 min
"""

STOPPED = """trim: 178 s
gain1: 99 s
model: ngspice ended with 1 on gain2; see gain2/gain2.log
"""


def write_run(folder, replace=None):
    for sample in range(1, 21):
        text = FINISHED.format(code=10 + sample % 7, before=-80 - sample / 10, after=-90 - sample / 10)
        if replace and sample in replace:
            text = replace[sample]
        log = folder / "spec" / "model" / f"tt_sample_{sample}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return folder


def test_every_sample_is_read(tmp_path):
    samples = plot_image.read_run(write_run(tmp_path))
    assert sorted(samples) == list(range(1, 21))
    assert samples[1] == {"image_untrimmed_dbc": -80.1, "image_trimmed_dbc": -90.1, "trim_code": 11}
    assert samples[20]["image_untrimmed_dbc"] == -82.0
    assert samples[7]["trim_code"] == 10


def test_a_sample_that_the_bench_stopped_keeps_its_reason(tmp_path):
    samples = plot_image.read_run(write_run(tmp_path, {11: STOPPED}))
    assert samples[11] == {"error": "ngspice ended with 1 on gain2; see gain2/gain2.log"}
    assert "error" not in samples[12]


def test_a_missing_sample_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "model" / "tt_sample_7" / "command.log").unlink()
    with pytest.raises(plot_image.RunError, match="tt_sample_7"):
        plot_image.read_run(tmp_path)


def test_a_sample_still_running_fails(tmp_path):
    with pytest.raises(plot_image.RunError, match="image_untrimmed_dbc, image_trimmed_dbc, trim_code"):
        plot_image.read_run(write_run(tmp_path, {3: "trim: 178 s\nbranches1: 129 s\n"}))


def test_a_garbled_figure_fails(tmp_path):
    garbled = FINISHED.format(code=15, before=-91.2, after="n/a")
    with pytest.raises(plot_image.RunError, match="not a number"):
        plot_image.read_run(write_run(tmp_path, {4: garbled}))
    not_finite = FINISHED.format(code=15, before="nan", after=-91.2)
    with pytest.raises(plot_image.RunError, match="not finite"):
        plot_image.read_run(write_run(tmp_path / "again", {4: not_finite}))


def run_tool(folder, output):
    return subprocess.run([sys.executable, str(TOOL), str(folder), str(output)], capture_output=True, text=True)


def test_a_missing_run_fails_the_command(tmp_path):
    done = run_tool(tmp_path / "model_tt", tmp_path / "image.png")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "image.png").exists()


def test_a_run_with_a_stopped_sample_names_it(tmp_path):
    done = run_tool(write_run(tmp_path, {11: STOPPED}), tmp_path / "image.png")
    assert done.returncode == 0, done.stderr
    assert "over 19 of 20 samples" in done.stdout
    assert "sample 11 has no figure: ngspice ended with 1 on gain2" in done.stdout
    assert (tmp_path / "image.png").stat().st_size > 1000
