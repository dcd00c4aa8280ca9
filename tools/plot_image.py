"""Image before and after trim over the mismatch samples of one model bench run.

Usage: python3 tools/plot_image.py RUN_FOLDER OUTPUT.png (RUN_FOLDER is signoff's --out folder of the model bench at tt)
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLES = 20
LIMIT_DBC = -72
FIGURES = ("image_untrimmed_dbc", "image_trimmed_dbc", "trim_code")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
# benches/model.py ends with this line when a deck fails, in place of its figures
BENCH_ERROR = re.compile(r"^model: (.+)$")


class RunError(RuntimeError):
    pass


def read_sample(log):
    """The sample's figures, or the bench's own error line when it stopped before them."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {log}: {error.strerror}") from error

    found = {}
    for line in lines:
        error = BENCH_ERROR.match(line)
        if error:
            return {"error": error.group(1)}
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{log}: {line!r} is not a number") from None
            if not math.isfinite(value) or match.group(1) in found:
                raise RunError(f"{log}: {line!r} is not finite or comes twice")
            found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunError(f"{log} holds no {', '.join(missing)} and no error of the bench")
    return found


def read_run(folder, corner="tt"):
    """{sample: figures or error} for every sample 1 to SAMPLES of the run at corner."""
    sets = Path(folder) / "spec" / "model"
    return {sample: read_sample(sets / f"{corner}_sample_{sample}" / "command.log")
            for sample in range(1, SAMPLES + 1)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_image.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        samples = read_run(folder)
    except RunError as error:
        sys.exit(f"plot_image: {error}")

    done = [sample for sample, figures in samples.items() if "error" not in figures]
    failed = [sample for sample, figures in samples.items() if "error" in figures]
    if not done:
        sys.exit(f"plot_image: no sample of {folder} has figures")
    before = [samples[sample]["image_untrimmed_dbc"] for sample in done]
    after = [samples[sample]["image_trimmed_dbc"] for sample in done]
    print(f"image before trim {min(before):.1f} to {max(before):.1f} dBc, after trim "
          f"{min(after):.1f} to {max(after):.1f} dBc over {len(done)} of {SAMPLES} samples")
    for sample in failed:
        print(f"sample {sample} has no figure: {samples[sample]['error']}")

    plt.figure(figsize=(7, 3.6))
    plt.vlines(done, after, before, color="tab:gray", lw=0.6)
    plt.plot(done, before, "o", markersize=4, label="before trim (code 16)")
    plt.plot(done, after, "s", markersize=4, label="after trim (code found)")
    bottom, top = min(after + before) - 6, max(LIMIT_DBC, *before, *after) + 8
    for sample in done:
        plt.annotate(f"{samples[sample]['trim_code']:.0f}", (sample, bottom + 1), ha="center", fontsize=7)
    for sample in failed:
        plt.annotate("failed", (sample, bottom + 1), ha="center", fontsize=7, color="tab:red")
    plt.axhline(LIMIT_DBC, color="tab:red", lw=0.8, ls="--", label="-72 dBc limit")
    plt.xlabel("mismatch sample at tt (code found written above the axis)")
    plt.ylabel("image against tone (dBc)")
    plt.xticks(range(1, SAMPLES + 1))
    plt.ylim(bottom, top)
    plt.title(f"savquad model, image 12 bins below fs/4 ({folder.name})")
    plt.legend(fontsize=8, loc="upper center", ncol=3)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(output, dpi=110)


if __name__ == "__main__":
    main()
