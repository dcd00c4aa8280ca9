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

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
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

DECK = """savquad whole modulator, {cycles} cycles
.include "{header}"
.option {settings}
.include "{netlist}"
.include "{kit_cells}"
.include "{root}/spice/savquad.spice"
.param vdd={vdd} vddd={vddd}

* supplies and references through their source impedances
VDDA vdda 0 PWL(0 0 10n {{vdd}})
VDDD vddd 0 PWL(0 0 10n {{vddd}})
VREFP refp_src 0 0.85
RREFP refp_src vrefp 20
VREFN refn_src 0 0.25
RREFN refn_src vrefn 20
VCMS cm_src 0 {vcm}
RCM cm_src vcm 20
IBIAS 0 ibias 10u

* differential tone, 200 ohm per side
VINP inp_src 0 SIN({vcm} {half} {tone} {start} 0 0)
VINN inn_src 0 SIN({vcm} {minus_half} {tone} {start} 0 0)
RINP inp_src inp 200
RINN inn_src inn 200

* clock and reset through kit buffers
VCLK clk_src 0 PULSE(0 {{vddd}} {start} 100p 100p {high} {period})
XBCLK clk clk_src vddd 0 sg13g2_buf_4
VRST rst_src 0 PWL(0 0 {release} 0 {release_end} {{vddd}})
XBRST rst_n rst_src vddd 0 sg13g2_buf_1

* trim at mid-code
VT4 trim4 0 PWL(0 0 10n {{vdd}})
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0

XDUT inp inn vrefp vrefn vcm ibias clk rst_n trim0 trim1 trim2 trim3 trim4 dout vdda 0 vddd 0 savquad
XLOAD dout_q dout vddd 0 sg13g2_buf_1
CLOAD dout_q 0 5f

.control
set num_threads=1
save v(dout) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcms) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* no operating point: the switched-capacitor nodes have no DC path, so the run starts from the ramp
tran 0.1n {stop} 0 {max_step} uic
meas tran qa integ i(vdda) from={record} to={stop}
meas tran qd integ i(vddd) from={record} to={stop}
meas tran qrp integ i(vrefp) from={record} to={stop}
meas tran qrn integ i(vrefn) from={record} to={stop}
meas tran qcm integ i(vcms) from={record} to={stop}
rusage totiter traniter tranpoints trancuriters
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
linearize v(dout) v1 v2
wrdata {folder}/dout.txt v(dout) v1 v2
.endc
.end
"""


def cycle_start(cycle):
    return START + cycle * PERIOD


def input_samples(cycles):
    """Differential input at each cycle's sampling instant (end of P1), relative to VREF, from cycle 0."""
    instants = np.array([cycle_start(n) + PERIOD / 2 for n in range(cycles)])
    return AMPLITUDE * np.sin(2 * np.pi * TONE * (instants - START))


def write_deck(folder, cycles, lead_in, settings, max_step):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    stop = cycle_start(cycles) + 0.2e-9
    text = DECK.format(
        cycles=cycles, kit_cells=KIT_CELLS, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        settings=settings, max_step=max_step,
        vdd=vdd, vddd=vddd, vcm=VCM, half=AMPLITUDE * VREF / 2, minus_half=-AMPLITUDE * VREF / 2, tone=TONE,
        start=START, high=PERIOD / 2 - 100e-12, period=PERIOD, release=cycle_start(RELEASE), release_end=cycle_start(RELEASE) + 100e-12,
        stop=stop, record=cycle_start(lead_in), folder=folder)
    deck = folder / "modulator.sp"
    deck.write_text(text)
    return deck, vdd, vddd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=512, help="recorded cycles")
    parser.add_argument("--lead-in", type=int, default=96)
    parser.add_argument("--settings", default=SETTINGS, help="simulator options, for comparing settings")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in seconds")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    total = args.lead_in + args.cycles

    deck, vdd, vddd = write_deck(folder, total, args.lead_in, args.settings, args.max_step)
    log = folder / "modulator.log"
    began = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    minutes = (time.monotonic() - began) / 60
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        sys.exit(f"ngspice failed (exit {done.returncode}); see {log}")
    effort = measure.read_counts(text, {"points": "Transient timepoints", "iterations": "Transient iterations"})

    times, levels, stages = measure.read_wrdata(folder / "dout.txt", columns=3)
    instants = [cycle_start(n) + 0.75 * PERIOD for n in range(total)]
    bits = measure.sample_bits(times, levels, instants, vddd)
    record = bits[args.lead_in:]

    charges = measure.read_measures(text, ["qa", "qd", "qrp", "qrn", "qcm"])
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
