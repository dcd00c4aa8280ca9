"""SNDR of the loop model against input level, on one model bench run's block parameters and on ideal blocks.

Usage: python3 tools/plot_sndr.py RUN_FOLDER OUTPUT.png (RUN_FOLDER is signoff's --out folder of the model bench at tt)
"""

import importlib.util
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import figures  # noqa: E402
import loop  # noqa: E402
import parameters as blocks  # noqa: E402
import spectrum  # noqa: E402

# The bench's own reader, so that a line counts here exactly when it counts there
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PRINTED = ("cs1_ff", "cia_ff", "cib_off_ff", "cs2_ff", "cd2_ff", "ci2a_ff", "ci2b_ff",
           "gain1_db", "gain2_db", "settle1", "settle2", "psrr_db",
           "comparator_offset_mv", "comparator_noise_uv", "ktc1_uv", "ktc2_uv", "jitter_fs", "sndr_db")
TRIM_FIGURES = ("cib_mid_ff",) + tuple(f"bit{bit}_ff" for bit in range(blocks.BITS))

# Every 5 dB from -80 dBFS, every 1 dB from -10 dBFS to full scale where the loop overloads,
# and the specification's point
LEVELS_DBFS = tuple(range(-80, -10, 5)) + tuple(range(-10, 1))
SPEC_LEVEL_DBFS = 20 * math.log10(figures.AMPLITUDE)
SNDR_LIMIT_DB, SNDR_STRETCH_DB = 68, 74

# cib_off_ff and cib_mid_ff - bit4_ff are the same capacitor printed to three decimals
ROUNDING_FF = 0.002


class RunError(RuntimeError):
    pass


def read(path, names, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {what} {path}: {error.strerror}") from error
    try:
        return bench.parse(text, names, str(path))
    except bench.BenchError as error:
        raise RunError(str(error)) from error


def run_log(folder, corner="tt"):
    """The command.log of the run's nominal parameter set at corner."""
    return Path(folder) / "spec" / "model" / corner / "command.log"


def block_parameters(printed, trim_figures):
    """Parameters built as benches/model.py builds them, from its printed figures and its trim deck's.

    The bench prints cib with every bit off but not the bits, so they come from the trim deck's
    log beside it, checked against cib_off_ff.
    """
    bits = [trim_figures[f"bit{bit}_ff"] for bit in range(blocks.BITS)]
    cib_mid = printed["cib_off_ff"] + bits[blocks.BITS - 1]
    if abs(cib_mid - trim_figures["cib_mid_ff"]) > ROUNDING_FF:
        raise RunError(f"cib_off_ff {printed['cib_off_ff']} and the trim log's cib_mid_ff "
                       f"{trim_figures['cib_mid_ff']} less bit4_ff {bits[-1]} disagree")
    try:
        return blocks.Parameters(
            cs1=printed["cs1_ff"] * 1e-15,
            cia=printed["cia_ff"] * 1e-15,
            cib=printed["cib_off_ff"] * 1e-15,
            trim_on=tuple(bit * 1e-15 for bit in bits), trim_off=(0.0,) * blocks.BITS,
            cs2=printed["cs2_ff"] * 1e-15, cd2=printed["cd2_ff"] * 1e-15,
            ci2a=printed["ci2a_ff"] * 1e-15, ci2b=printed["ci2b_ff"] * 1e-15,
            gain1_db=printed["gain1_db"], gain2_db=printed["gain2_db"],
            settle1=printed["settle1"], settle2=printed["settle2"],
            psrr_db=printed["psrr_db"],
            comparator_offset=printed["comparator_offset_mv"] * 1e-3,
            comparator_noise=printed["comparator_noise_uv"] * 1e-6,
            ktc1_v=printed["ktc1_uv"] * 1e-6, ktc2_v=printed["ktc2_uv"] * 1e-6,
            jitter_s=printed["jitter_fs"] * 1e-15,
            vref=loop.VREF, trim_code=blocks.MID_CODE)
    except ValueError as error:
        raise RunError(str(error)) from error


def load(folder):
    """Block parameters of the run at tt and the SNDR that the bench printed for them."""
    log = run_log(folder)
    printed = read(log, PRINTED, "the model bench's log")
    trim_figures = read(log.parent / "trim" / "trim.log", TRIM_FIGURES, "the trim deck's log")
    return block_parameters(printed, trim_figures), printed["sndr_db"]


def sndr_at(parameters, level_dbfs):
    """sndr_db of model/figures.py with the tone at level_dbfs instead of 0.35 FS."""
    amplitude = 10 ** (level_dbfs / 20)
    angle = 2 * np.pi * figures.SNDR_TONE / figures.SNDR_LENGTH * np.arange(figures.SNDR_LENGTH) + figures.SNDR_PHASE
    x = amplitude * np.sin(angle)
    slope = amplitude * 2 * np.pi * figures.SNDR_TONE / figures.SNDR_LENGTH * loop.FS * np.cos(angle)
    y, _, _ = loop.run(blocks.to_loop(parameters), x, slope=slope)
    return spectrum.sndr_db(y, figures.SNDR_TONE * loop.FS / figures.SNDR_LENGTH)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sndr.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        measured, printed_sndr = load(folder)
    except RunError as error:
        sys.exit(f"plot_sndr: {error}")

    levels = sorted(LEVELS_DBFS + (SPEC_LEVEL_DBFS,))
    curves = {}
    for label, parameters in ((f"blocks of {folder.name}", measured), ("ideal blocks", blocks.Parameters.nominal())):
        curves[label] = [sndr_at(parameters, level) for level in levels]
    for label, values in curves.items():
        peak = int(np.argmax(values))
        print(f"{label}: {values[levels.index(SPEC_LEVEL_DBFS)]:.2f} dB at 0.35 FS, "
              f"peak {values[peak]:.2f} dB at {levels[peak]:.0f} dBFS")
    print(f"the bench printed sndr_db = {printed_sndr:.3f} for the same blocks")

    plt.figure(figsize=(7, 3.6))
    for label, values in curves.items():
        plt.plot(levels, values, marker="o", markersize=3, lw=1, label=label)
    plt.axhline(SNDR_LIMIT_DB, color="tab:red", lw=0.8, ls="--", label="68 dB limit at 0.35 FS")
    plt.axhline(SNDR_STRETCH_DB, color="tab:gray", lw=0.8, ls=":", label="74 dB stretch row")
    plt.axvline(SPEC_LEVEL_DBFS, color="tab:gray", lw=0.8)
    plt.xlabel("input level (dBFS, full scale = VREF)")
    plt.ylabel("SNDR in 200 kHz (dB)")
    plt.xlim(levels[0] - 2, levels[-1] + 2)
    plt.title(f"savquad model, 65,536 cycles, Hann window ({folder.name})")
    plt.legend(fontsize=8, loc="upper left")
    plt.grid(alpha=0.3)
    plt.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(output, dpi=110)


if __name__ == "__main__":
    main()
