"""Whole savquad on transistors: 96 lead-in and 512 recorded cycles with a 0.35 FS tone, then the model
on the same cycles from the same start. Prints tone_dbfs, agree_db and power_mw."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FS = 42.8e6
PERIOD = 1 / FS
TONE = 10.7836e6
AMPLITUDE = 0.35
VREF = 0.6
VCM = 0.55
START = 5e-9
# reset, which clears the integrators, is held until the bias lines have settled
RELEASE = 32

# trapezoidal steps at reltol=1e-3 kept the decisions of a gear run at reltol=1e-4 in a third of the time
SETTINGS = "method=trap reltol=1e-3"
MAX_STEP = 0.5e-9

# The run goes in segments, each started from every node's voltage at the end of the last. A run
# in one piece stopped on 'timestep too small' at a few select edges out of thousands, at places
# that moved with any change of settings, so a segment that stops is run again with a shorter
# largest step.
SEGMENT = 64
RETRY_STEPS = (0.8, 0.6, 0.4)
# nodes driven by the bench's own sources take no initial condition
DRIVEN = {"vdda", "vddd", "refp_src", "refn_src", "cm_src", "inp_src", "inn_src", "clk_src", "rst_src",
          "trim0", "trim1", "trim2", "trim3", "trim4"}

DECK = """savquad whole modulator, cycles {first_cycle} to {last_cycle}
.include "{header}"
.option {settings}
.include "{netlist}"
.include "{kit_cells}"
.include "{root}/spice/savquad.spice"
.param vdd={vdd} vddd={vddd}
{initial}
* supplies and references through their source impedances
VDDA vdda 0 {supply}
VDDD vddd 0 {supply_digital}
VREFP refp_src 0 0.85
RREFP refp_src vrefp 20
VREFN refn_src 0 0.25
RREFN refn_src vrefn 20
VCMS cm_src 0 {vcm}
RCM cm_src vcm 20
IBIAS 0 ibias 10u

* differential tone, 200 ohm per side
VINP inp_src 0 SIN({vcm} {half} {tone} {delay} 0 {phase})
VINN inn_src 0 SIN({vcm} {minus_half} {tone} {delay} 0 {phase})
RINP inp_src inp 200
RINN inn_src inn 200

* clock and reset through kit buffers
VCLK clk_src 0 PULSE(0 {{vddd}} {start} 100p 100p {high} {period})
XBCLK clk clk_src vddd 0 sg13g2_buf_4
VRST rst_src 0 {reset}
XBRST rst_n rst_src vddd 0 sg13g2_buf_1

* trim at mid-code
VT4 trim4 0 {trim}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0

XDUT inp inn vrefp vrefn vcm ibias clk rst_n trim0 trim1 trim2 trim3 trim4 dout vdda 0 vddd 0 savquad
XLOAD dout_q dout vddd 0 sg13g2_buf_1
CLOAD dout_q 0 5f

.control
set num_threads=1
set filetype=binary
save all
tran 0.1n {length} 0 {max_step} {start_mode}
{measures}
rusage totiter traniter tranpoints trancuriters
write {folder}/state.raw
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
linearize v(dout) v1 v2
wrdata {folder}/dout.txt v(dout) v1 v2
.endc
.end
"""

CHARGES = {"qa": "vdda", "qd": "vddd", "qrp": "vrefp", "qrn": "vrefn", "qcm": "vcms"}


def cycle_start(cycle):
    return START + cycle * PERIOD


def input_samples(cycles):
    """Differential input at each cycle's sampling instant (end of P1), relative to VREF, from cycle 0."""
    instants = np.array([cycle_start(n) + PERIOD / 2 for n in range(cycles)])
    return AMPLITUDE * np.sin(2 * np.pi * TONE * (instants - START))


def tone_phase(offset):
    """Phase in degrees at which a segment starting at offset seconds takes up the tone."""
    return 360.0 * ((TONE * (offset - START)) % 1.0)


def write_deck(folder, first, last, lead_in, total, initial, settings, max_step):
    """Deck of cycles first to last - 1 in its own time, which starts at first * PERIOD."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    offset = first * PERIOD
    end = cycle_start(last) + 0.2e-9 if last == total else last * PERIOD
    release, release_end = cycle_start(RELEASE), cycle_start(RELEASE) + 100e-12

    # The first segment ramps the supplies and releases reset, with no operating point, since the
    # switched-capacitor nodes have no DC path. Later ones start where the last left off.
    if first == 0:
        supply, supply_digital, trim = "PWL(0 0 10n {vdd})", "PWL(0 0 10n {vddd})", "PWL(0 0 10n {vdd})"
        reset = f"PWL(0 0 {release} 0 {release_end} {{vddd}})"
        delay, phase, mode = START, 0.0, "uic"
    else:
        if offset < release_end:
            raise ValueError("a later segment must start after reset is released")
        supply, supply_digital, trim, reset = "{vdd}", "{vddd}", "{vdd}", "{vddd}"
        delay, phase, mode = 0.0, tone_phase(offset), ""

    # supply charges over the recorded cycles that fall in this segment
    record, stop = cycle_start(lead_in), cycle_start(total) + 0.2e-9
    low, high = max(record, offset), min(stop, end)
    measures = ""
    if high > low:
        measures = "\n".join(f"meas tran {name} integ i({source}) from={low - offset:.12e} to={high - offset:.12e}"
                              for name, source in CHARGES.items())

    text = DECK.format(
        first_cycle=first, last_cycle=last - 1, kit_cells=Path(os.environ["PDK_ROOT"], KIT_CELLS), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, settings=settings, max_step=max_step,
        vdd=vdd, vddd=vddd, vcm=VCM, half=AMPLITUDE * VREF / 2, minus_half=-AMPLITUDE * VREF / 2, tone=TONE,
        supply=supply, supply_digital=supply_digital, trim=trim, reset=reset, delay=delay, phase=f"{phase:.9f}",
        start=START, high=PERIOD / 2 - 100e-12, period=PERIOD, length=f"{end - offset:.12e}", start_mode=mode,
        initial=initial, measures=measures, folder=folder)
    deck = folder / "modulator.sp"
    deck.write_text(text)
    return deck, vdd, vddd, offset, measures != ""


def initial_conditions(raw):
    """.ic lines that start the next segment from the last point of this one's raw file."""
    names, values = measure.read_raw_last(raw)
    lines = ["* every node's voltage at the end of the last segment"]
    for name, kind, value in zip(names, *values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind != "voltage" or "#" in node or node in DRIVEN:
            continue
        lines.append(f".ic v({node})={value:.9e}")
    return "\n".join(lines) + "\n"


def run_segment(folder, first, last, lead_in, total, initial, settings, max_step):
    """One segment in its own folder, run again with shorter steps if it stops. Returns its results."""
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, scale in enumerate((1.0,) + RETRY_STEPS):
        deck, vdd, vddd, offset, measured = write_deck(folder, first, last, lead_in, total, initial, settings,
                                                       max_step * scale)
        log = folder / "modulator.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
        text = log.read_text(errors="replace")
        if done.returncode == 0 and "Timestep too small" not in text and "simulation(s) aborted" not in text:
            return text, attempt, vdd, vddd, offset, measured
        print(f"segment of cycles {first} to {last - 1} stopped with a largest step of {max_step * scale * 1e9:.2f} ns",
              file=sys.stderr)
    sys.exit(f"ngspice failed in the segment of cycles {first} to {last - 1}; see {folder / 'modulator.log'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=512, help="recorded cycles")
    parser.add_argument("--lead-in", type=int, default=96)
    parser.add_argument("--settings", default=SETTINGS, help="simulator options, for comparing settings")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in seconds")
    parser.add_argument("--segment", type=int, default=SEGMENT, help="cycles per segment")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("modulator: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    total = args.lead_in + args.cycles

    began = time.monotonic()
    edges = list(range(0, total, args.segment)) + [total]
    if len(edges) > 2 and edges[1] * PERIOD <= cycle_start(RELEASE) + 100e-12:
        sys.exit(f"the first segment must be longer than the {RELEASE} cycles held in reset")
    initial, retries = "", 0
    pieces = []
    effort = {"points": 0, "iterations": 0}
    charges = dict.fromkeys(CHARGES, 0.0)
    for index, (first, last) in enumerate(zip(edges, edges[1:]), start=1):
        segment = folder / f"segment_{first:04d}"
        text, attempts, vdd, vddd, offset, measured = run_segment(
            segment, first, last, args.lead_in, total, initial, args.settings, args.max_step)
        retries += attempts
        counts = measure.read_counts(text, {"points": "Transient timepoints", "iterations": "Transient iterations"})
        for key in effort:
            effort[key] += counts[key]
        if measured:
            for name, value in measure.read_measures(text, list(CHARGES)).items():
                charges[name] += value
        times, levels, stages = measure.read_wrdata(segment / "dout.txt", columns=3)
        keep = slice(None) if last == total else times < (last * PERIOD - offset)
        pieces.append(np.column_stack([times[keep] + offset, levels[keep], stages[0][keep], stages[1][keep]]))
        if last < total:
            initial = initial_conditions(segment / "state.raw")
        (segment / "state.raw").unlink()
        print(f"segment {index} of {len(edges) - 1} (cycles {first} to {last - 1}) done after "
              f"{(time.monotonic() - began) / 60:.1f} min", file=sys.stderr, flush=True)
    minutes = (time.monotonic() - began) / 60
    joined = np.vstack(pieces)
    times, levels, stages = joined[:, 0], joined[:, 1], [joined[:, 2], joined[:, 3]]

    instants = [cycle_start(n) + 0.75 * PERIOD for n in range(total)]
    bits = measure.sample_bits(times, levels, instants, vddd)
    record = bits[args.lead_in:]

    window = cycle_start(total) + 0.2e-9 - cycle_start(args.lead_in)
    supplies = {"vdda": (vdd, charges["qa"]), "vddd": (vddd, charges["qd"]),
                "vrefp": (0.85, charges["qrp"]), "vrefn": (0.25, charges["qrn"]), "vcm": (VCM, charges["qcm"])}
    powers = measure.source_power(supplies, window)

    # the model starts where reset releases the integrators, from cleared states
    if args.lead_in <= RELEASE:
        sys.exit(f"the lead-in must be longer than the {RELEASE} cycles held in reset")
    y_model, _, _ = loop.run(loop.Loop(), input_samples(total)[RELEASE:])
    tone = spectrum.tone_dbfs(record, TONE)
    tone_model = spectrum.tone_dbfs(y_model[args.lead_in - RELEASE:], TONE)

    np.savetxt(folder / "bits.txt", np.column_stack([record, y_model[args.lead_in - RELEASE:]]), fmt="%d",
               header="recorded cycles: transistors model")
    print(f"tone_dbfs = {tone:.4f}")
    print(f"tone_model_dbfs = {tone_model:.4f}")
    print(f"agree_db = {abs(tone - tone_model):.4f}")
    for name, watts in powers.items():
        print(f"power_{name}_mw = {watts * 1e3:.4f}")
    print(f"power_mw = {sum(powers.values()) * 1e3:.4f}")
    print(f"ones_fraction = {np.mean(record > 0):.4f}")
    print(f"run_minutes = {minutes:.2f}")
    print(f"points_per_cycle = {effort['points'] / total:.1f}")
    print(f"iterations_per_point = {effort['iterations'] / effort['points']:.2f}")
    print(f"segments = {len(edges) - 1}")
    print(f"segment_retries = {retries}")

    # stage outputs just before each strobe, for comparing runs cycle by cycle
    ends = [cycle_start(n + 1) - 0.5e-9 for n in range(total)]
    np.savetxt(folder / "states.txt", np.column_stack([range(total), bits, np.interp(ends, times, stages[0]),
                                                       np.interp(ends, times, stages[1])]),
               fmt=["%d", "%d", "%.6f", "%.6f"], header="cycle decision v1 v2 (end of P2)")
    recorded = times >= cycle_start(args.lead_in)
    print(f"swing1_vref = {np.max(np.abs(stages[0][recorded])) / VREF:.4f}")
    print(f"swing2_vref = {np.max(np.abs(stages[1][recorded])) / VREF:.4f}")


if __name__ == "__main__":
    main()
