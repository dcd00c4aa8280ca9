"""Model bench: block parameters from ngspice at signoff's corner and sample, then the loop model's figures."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import figures  # noqa: E402
import parameters as blocks  # noqa: E402
import trim  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# Integration window of P2 for the settling estimate, and each stage's feedback factor in P2
# from the plan's capacitors with about 0.5 pF of OTA input on stage 1 and 0.15 pF on stage 2
WINDOW = 10.5e-9
FEEDBACK = {1: 5.0 / (5.0 + 1.25 + 0.5), 2: 0.8 / (0.8 + 0.4 + 0.2 + 0.15)}

# Gain and PSRR come from the PSRR bench, whose input holds null each sample's offset at DC
# (the gain bench's open loop rails under mismatch), with its first AC run widened for the DC
# gain and the crossover and both readings moved to 10.75 MHz.
GAIN = [("""ac dec 20 1meg 100meg
let gain_db = db(v(outp)-v(outn))
meas ac signal_gain_db find gain_db at=10.7meg""", """ac dec 20 100 10g
let gain_db = db(v(outp)-v(outn))
meas ac dc_gain_db find gain_db at=1k
meas ac ugf_hz when gain_db=0
meas ac signal_gain_db find gain_db at=10.75meg"""),
        ("meas ac ripple_gain_db find supply_gain_db at=10.7meg", "meas ac ripple_gain_db find supply_gain_db at=10.75meg")]

# Stage 2's OTA runs on its own bias lines
STAGE2_BIAS = [("vbp1 vbpc1 vbnc1 vbn1 vdda 0 ota", "vbp2 vbpc2 vbnc2 vbn2 vdda 0 ota"),
               ("v(vbn1)", "v(vbn2)")]


class BenchError(RuntimeError):
    pass


def parse(text, names, deck):
    """The figures that a deck printed as 'name = number'; every one of names must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise BenchError(f"{deck} printed {name} = {found[name]}")
    return {name: found[name] for name in names}


def compose(source, header, netlist, substitutions=()):
    """A deck of signoff's header and cells around the body of a bench deck."""
    lines = Path(source).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for old, new in substitutions:
        if old not in body:
            raise BenchError(f"{source} holds no '{old}' to replace")
        body = body.replace(old, new)
    kit_cells = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n.include "{kit_cells}"\n{body}\n'


def simulate(name, source, names, folder, substitutions=()):
    """Run one deck in its own folder and return its figures."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    deck = run / f"{name}.sp"
    deck.write_text(compose(source, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], substitutions))
    started = time.time()
    with open(run / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], stdout=log, stderr=subprocess.STDOUT, cwd=run)
    text = (run / f"{name}.log").read_text()
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with {done.returncode} on {name}; see {run / (name + '.log')}")
    figures_found = parse(text, names, name)
    print(f"{name}: {time.time() - started:.0f} s", flush=True)
    return figures_found


def settling_residue(ugf_hz, stage):
    """Residue left at the end of P2 by a single-pole closed loop at the feedback factor's bandwidth.

    This is a linear estimate from the AC run: slewing is left out, and the settle bench
    judges the large steps on transistors.
    """
    return math.exp(-2 * math.pi * ugf_hz * FEEDBACK[stage] * WINDOW)


def measure(folder):
    """Every block parameter of this corner and sample, each from its own simulation."""
    benches = ROOT / "benches"
    caps1 = simulate("trim", benches / "trim_match.sp",
                     ["cia_ff", "cib_mid_ff", "bit0_ff", "bit1_ff", "bit2_ff", "bit3_ff", "bit4_ff"], folder)
    branch1 = simulate("branches1", benches / "model" / "branches1.sp", ["cs1_input_ff", "cs1_dac_ff"], folder)
    stage2 = simulate("stage2", benches / "model" / "stage2.sp", ["cs2_ff", "cd2_ff", "ci2a_ff", "ci2b_ff"], folder)
    gain1 = simulate("gain1", benches / "ota_psrr.sp", ["dc_gain_db", "ugf_hz", "psrr_db"], folder, GAIN)
    gain2 = simulate("gain2", benches / "ota_psrr.sp", ["dc_gain_db", "ugf_hz"], folder, GAIN + STAGE2_BIAS)
    comparator = simulate("offset", benches / "model" / "offset.sp", ["offset_mv"], folder)
    noise = simulate("noise", benches / "model" / "noise.sp",
                     ["ktc1_uv", "ktc2_uv", "comparator_noise_uv", "jitter_fs"], folder)

    bits = [caps1[f"bit{bit}_ff"] * 1e-15 for bit in range(blocks.BITS)]
    return blocks.Parameters(
        cs1=branch1["cs1_input_ff"] * 1e-15,
        cia=caps1["cia_ff"] * 1e-15,
        cib=caps1["cib_mid_ff"] * 1e-15 - bits[blocks.BITS - 1],
        trim_on=tuple(bits), trim_off=(0.0,) * blocks.BITS,
        cs2=stage2["cs2_ff"] * 1e-15, cd2=stage2["cd2_ff"] * 1e-15,
        ci2a=stage2["ci2a_ff"] * 1e-15, ci2b=stage2["ci2b_ff"] * 1e-15,
        gain1_db=gain1["dc_gain_db"], gain2_db=gain2["dc_gain_db"],
        settle1=settling_residue(gain1["ugf_hz"], 1), settle2=settling_residue(gain2["ugf_hz"], 2),
        psrr_db=gain1["psrr_db"],
        comparator_offset=comparator["offset_mv"] * 1e-3,
        comparator_noise=noise["comparator_noise_uv"] * 1e-6,
        ktc1_v=noise["ktc1_uv"] * 1e-6, ktc2_v=noise["ktc2_uv"] * 1e-6,
        jitter_s=noise["jitter_fs"] * 1e-15,
        vref=0.6, trim_code=blocks.MID_CODE), branch1["cs1_dac_ff"]


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"model: {name} is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    started = time.time()
    try:
        block, cs1_dac = measure(folder)
    except BenchError as error:
        sys.exit(f"model: {error}")

    # block parameters, as measured
    print(f"cs1_ff = {block.cs1 * 1e15:.3f}")
    print(f"cs1_dac_ff = {cs1_dac:.3f}")
    print(f"cia_ff = {block.cia * 1e15:.3f}")
    print(f"cib_off_ff = {block.cib * 1e15:.3f}")
    print(f"cs2_ff = {block.cs2 * 1e15:.3f}")
    print(f"cd2_ff = {block.cd2 * 1e15:.3f}")
    print(f"ci2a_ff = {block.ci2a * 1e15:.3f}")
    print(f"ci2b_ff = {block.ci2b * 1e15:.3f}")
    print(f"gain1_db = {block.gain1_db:.3f}")
    print(f"gain2_db = {block.gain2_db:.3f}")
    print(f"settle1 = {block.settle1:.3e}")
    print(f"settle2 = {block.settle2:.3e}")
    print(f"psrr_db = {block.psrr_db:.3f}")
    print(f"comparator_offset_mv = {block.comparator_offset * 1e3:.4f}")
    print(f"comparator_noise_uv = {block.comparator_noise * 1e6:.2f}")
    print(f"ktc1_uv = {block.ktc1_v * 1e6:.2f}")
    print(f"ktc2_uv = {block.ktc2_v * 1e6:.2f}")
    print(f"jitter_fs = {block.jitter_s * 1e15:.1f}")

    # model figures
    code = trim.search(block)
    print(f"trim_code = {code}")
    print(f"sndr_db = {figures.sndr_db(block):.3f}")
    print(f"image_untrimmed_dbc = {figures.image_untrimmed_dbc(block):.3f}")
    print(f"image_trimmed_dbc = {figures.image_dbc(block, code):.3f}")
    print(f"ripple_spur_dbfs = {figures.ripple_spur_dbfs(block):.3f}")
    print(f"cap_mismatch_pct = {figures.cap_mismatch_pct(block):.4f}")
    print(f"trim_half_range_pct = {figures.trim_half_range_pct(block):.4f}")
    print(f"model bench: {(time.time() - started) / 60:.1f} min", flush=True)


if __name__ == "__main__":
    main()
