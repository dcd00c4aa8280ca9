"""Whole savquad on transistors, its pure logic as events: 64 lead-in and 512 recorded cycles with a
0.35 FS tone, then the model on the same cycles from the same start, on the block parameters of the
same corner. Prints tone_dbfs, agree_db and power_mw."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import parameters as blocks  # noqa: E402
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

# Trapezoidal steps at reltol=1e-3 kept the decisions of a gear run at reltol=1e-4 in a third of the
# time, and a truncation tolerance of 15 saves a fifth more over the full record. A charge
# tolerance of 2e-14 takes a tenth of the Newton iterations off and kept the stages nearer a run at
# reltol=1e-4 than the default did; 1e-13 stopped within five cycles. A looser tolerance stops more
# often, so the recovery segments after a stop run at the default ones.
SETTINGS = "method=trap reltol=1e-3 trtol=15 chgtol=2e-14"
RECOVERY_SETTINGS = "method=trap reltol=1e-3"
MAX_STEP = 0.5e-9

# The run goes in segments, each started from every node's voltage at the end of the last. A run
# in one piece stopped on 'timestep too small' at a few select edges out of thousands, at places
# that moved with any change of settings. A segment that stops keeps its cycles up to the last
# cycle boundary before the stop, and a short recovery segment with a shorter largest step takes
# the run over the trouble spot.
SEGMENT = 64
RECOVERY = 4
RETRY_STEPS = (0.8, 0.6, 0.4)
# nodes driven by the bench's own sources take no initial condition
DRIVEN = {"vdda", "vddd", "refp_src", "refn_src", "cm_src", "inp_src", "inn_src", "clk_src", "rst_src",
          "trim0", "trim1", "trim2", "trim3", "trim4"}

DECK = """savquad whole modulator, cycles {first_cycle} to {last_cycle}
.include "{header}"
.option {settings}
.option klu
.include "{netlist}"
.include "{kit_cells}"
.include "{top}"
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
* the XSPICE logic would otherwise drop the truncation tolerance to 1
set xtrtol=15
set filetype=binary
save all
tran 0.1n {length} 0 {max_step} {start_mode}
rusage totiter traniter tranpoints trancuriters
write {folder}/state.raw
.endc
.end
"""

# supply sources whose charge gives the power
SOURCES = {"vdda": "i(vdda)", "vddd": "i(vddd)", "vrefp": "i(vrefp)", "vrefn": "i(vrefn)", "vcm": "i(vcms)"}

# The sequencer runs as events in the whole circuit and draws nothing there, so its share of the
# digital supply comes from its kit cells driven by the run's own P1 and COMP over the first 32
# recorded cycles, with the clock generator's gates and the output buffer as its loads.
LOGIC_CYCLES = 32
SEQUENCER_DECK = """savquad sequencer on its kit cells, for its share of the digital supply
.include "{header}"
.include "{netlist}"
.include "{kit_cells}"
.param vdd={vdd} vddd={vddd}
VDDS vdds 0 PWL(0 0 1n {vddd})
VLOAD vload 0 PWL(0 0 1n {vddd})
VRST rst_n 0 PWL(0 0 {release} 0 {release_end} {vddd})
VP1 p1 0 PWL({p1})
VCOMP comp 0 PWL({comp})
XSEQ p1 rst_n comp sel pa_pol pb_pol y vdds 0 sequencer

* loads as in the clock generator and the bench
XSEL1 sel_1 sel vload 0 sg13g2_inv_1
XSEL2 sel_2 sel 0 vload 0 sg13g2_nor2_1
XSEL3 sel_3 sel vload 0 sg13g2_dlygate4sd3_1
XPA1 pa_1 pa_pol vload 0 sg13g2_inv_1
XPA2 pa_2 0 pa_pol 0 vload 0 sg13g2_a21oi_1
XPA3 pa_3 0 pa_pol 0 vload 0 sg13g2_a21oi_1
XPB1 pb_1 pb_pol vload 0 sg13g2_inv_1
XPB2 pb_2 0 pb_pol 0 vload 0 sg13g2_a21oi_1
XPB3 pb_3 0 pb_pol 0 vload 0 sg13g2_a21oi_1
XY1 y_1 y vload 0 sg13g2_inv_1
XY2 y_2 vload y vload 0 sg13g2_nand2_1
XY3 y_3 y vload 0 sg13g2_buf_1

.control
set num_threads=1
option reltol=1e-3
tran 0.1n {stop} 0 0.5n uic
meas tran sequencer_charge integ i(vdds) from={begin} to={stop}
.endc
.end
"""


def model_bench():
    """benches/model.py, whose block simulations give the model its parameters at this corner."""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


class BlockRuns(threading.Thread):
    """The model bench's block simulations, run beside the whole circuit on a core of their own."""

    def __init__(self, folder):
        super().__init__(daemon=True)
        self.folder, self.block, self.error = folder, None, None

    def run(self):
        try:
            self.block, _ = model_bench().measure(self.folder)
        except Exception as error:  # reported by main once the whole circuit has run
            self.error = error


def segment_settings(level, settings, recovery_settings, max_step):
    """Simulator options and largest step of a segment, normal at level 0 and after a stop above it."""
    if level == 0:
        return settings, max_step
    return recovery_settings, max_step * RETRY_STEPS[level - 1]


def cycle_start(cycle):
    return START + cycle * PERIOD


def sampling_instants(cycles):
    """Each cycle's sampling instant (end of P1) from cycle 0."""
    return np.array([cycle_start(n) + PERIOD / 2 for n in range(cycles)])


def input_samples(cycles):
    """Differential input at each cycle's sampling instant, relative to VREF, from cycle 0."""
    return AMPLITUDE * np.sin(2 * np.pi * TONE * (sampling_instants(cycles) - START))


def input_slopes(cycles):
    """Slope of the input at each sampling instant, per second, for the model's jitter term."""
    return AMPLITUDE * 2 * np.pi * TONE * np.cos(2 * np.pi * TONE * (sampling_instants(cycles) - START))


def tone_phase(offset):
    """Phase in degrees at which a segment starting at offset seconds takes up the tone."""
    return 360.0 * ((TONE * (offset - START)) % 1.0)


def supply_levels():
    """Analog and digital supply of the corner that signoff gives."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return vdd, float(os.environ.get("SIGNOFF_VDDD", vdd))


def subckt_line(text, name):
    """Words of a subcircuit's .subckt line, its + continuations joined."""
    found = re.search(rf"^\.subckt\s+{name}\s(?:.*\n\+.*)*.*$", text, flags=re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found[0].replace("\n+", " ").split()[2:]


def netlist_text(path):
    """A netlist with the files it includes written in, as ngspice reads it."""
    def included(found):
        name = Path(found[1])
        return netlist_text(name if name.is_absolute() else Path(path).parent / name)
    return re.sub(r'^\.include\s+"?([^"\s]+)"?\s*$', included, Path(path).read_text(), flags=re.M | re.I)


def state_vectors(netlist):
    """{parameter: vector in the raw file} for the state of each of the event sequencer's flip-flops.

    A flip-flop on one of the sequencer's ports is read on the net it drives in savquad, and so on
    the bench's own node where that net is a port of savquad; another is read on its NET_level node.
    """
    words = subckt_line(netlist, "sequencer_events")
    ports = [word for word in words if "=" not in word]
    states = [word.split("=")[0] for word in words if word.startswith("state_")]
    top = (ROOT / "spice" / "savquad.spice").read_text()
    instance = re.search(r"^XSEQ\s+(.*)\s+sequencer\s*$", top, flags=re.M)
    if not instance:
        raise ValueError("spice/savquad.spice holds no instance XSEQ of the sequencer")
    nets = dict(zip((port.lower() for port in ports), instance[1].split()))
    outer = dict(zip((port.lower() for port in subckt_line(top, "savquad")),
                     re.search(r"^XDUT\s+(.*)\s+savquad\s*$", DECK, flags=re.M)[1].split()))
    vectors = {}
    for state in states:
        net = state[len("state_"):]
        if net in nets:
            inside = nets[net].lower()
            vectors[state] = f"v({outer[inside]})" if inside in outer else f"v(xdut.{inside})"
        else:
            vectors[state] = f"v(xdut.xseq.{net}_level)"
    return vectors


def event_top(folder, states=None):
    """spice/savquad.spice with its pure logic as XSPICE digital models, written to folder.

    The sequencer (cell sequencer_events) and seven of the clock generator's eight stage-2 delay
    cells (cell clock_generator_events) run as events with the kit cells' Liberty delays in place of
    276 transistors. Every cell that drives or senses an analog node stays on transistors. .ic sets
    no event state, so a later segment's flip-flops start from the states given, {parameter: 0 or 1}.
    """
    source = ROOT / "spice" / "savquad.spice"
    text = source.read_text()
    held = "".join(f" {name}={value}" for name, value in sorted((states or {}).items()))
    for instance, cell in ((r"^(XSEQ\s.*\s)sequencer\s*$", "sequencer_events" + held),
                           (r"^(\+.*\s)clock_generator\s*$", "clock_generator_events")):
        text, count = re.subn(instance, rf"\g<1>{cell}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{source} holds {count} instances that {cell} could replace, not one")
    text = re.sub(r"^\.include\s+\"?([^\"\s]+)\"?", lambda found: f'.include "{source.parent / found.group(1)}"', text,
                  flags=re.M)
    top = folder / "savquad_events.spice"
    top.write_text(text)
    return top


def write_deck(folder, first, last, total, initial, settings, max_step, states=None):
    """Deck of cycles first to last - 1 in its own time, which starts at first * PERIOD."""
    vdd, vddd = supply_levels()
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

    text = DECK.format(
        first_cycle=first, last_cycle=last - 1, kit_cells=Path(os.environ["PDK_ROOT"], KIT_CELLS), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], top=event_top(folder, states), settings=settings, max_step=max_step,
        vdd=vdd, vddd=vddd, vcm=VCM, half=AMPLITUDE * VREF / 2, minus_half=-AMPLITUDE * VREF / 2, tone=TONE,
        supply=supply, supply_digital=supply_digital, trim=trim, reset=reset, delay=delay, phase=f"{phase:.9f}",
        start=START, high=PERIOD / 2 - 100e-12, period=PERIOD, length=f"{end - offset:.12e}", start_mode=mode,
        initial=initial, folder=folder)
    deck = folder / "modulator.sp"
    deck.write_text(text)
    return deck, offset, end


def initial_conditions(names, kinds, values, skipped=()):
    """.ic lines that start the next segment from every node's voltage at one instant.

    A node in skipped gets none: KLU refuses an .ic on a node that only a bridge drives.
    """
    lines = ["* every node's voltage where the last segment handed over"]
    for name, kind, value in zip(names, kinds, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind != "voltage" or "#" in node or node in DRIVEN or name in skipped:
            continue
        lines.append(f".ic v({node})={value:.9e}")
    return "\n".join(lines) + "\n"


def handover(first, stopped_at):
    """Last cycle boundary that a segment starting at cycle first passed before it stopped, or None.

    Reset must have been released by then, since later segments hold it released.
    """
    boundary = int(np.floor(stopped_at / PERIOD))
    if stopped_at - boundary * PERIOD < 1e-12:
        boundary -= 1
    if boundary <= first or boundary * PERIOD < cycle_start(RELEASE) + 100e-12:
        return None
    return boundary


def run_segment(folder, first, last, total, initial, settings, max_step, states=None):
    """One ngspice run of cycles first to last - 1. Returns its log, the raw table and the cycle it reached."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, offset, end = write_deck(folder, first, last, total, initial, settings, max_step, states)
    log = folder / "modulator.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    stopped = done.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text
    try:
        names, kinds, table = measure.read_raw(folder / "state.raw")
    except ValueError:
        if not stopped:
            raise
        return text, None, first
    (folder / "state.raw").unlink()
    if not stopped:
        return text, (names, kinds, table, offset, end), last
    reached = handover(first, offset + table[-1, names.index("time")])
    if reached is None:
        return text, None, first
    return text, (names, kinds, table, offset, reached * PERIOD), reached


def edge_pwl(times, values, supply, ramp=100e-12):
    """PWL pairs that redraw a logic waveform from its mid-supply crossings, with ramps of 100 ps."""
    high = values > supply / 2
    pairs = [(0.0, supply if high[0] else 0.0)]
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        crossing = times[index] + (times[index + 1] - times[index]) * (supply / 2 - values[index]) / (
            values[index + 1] - values[index])
        start = max(crossing - ramp / 2, pairs[-1][0] + 1e-12)
        pairs += [(start, 0.0 if high[index + 1] else supply), (start + ramp, supply if high[index + 1] else 0.0)]
    text = [f"{time:.9e} {value:.4f}" for time, value in pairs]
    return "\n+ ".join(" ".join(text[index:index + 4]) for index in range(0, len(text), 4))


def sequencer_power(folder, times, p1, comp, first):
    """Mean power in watts that the sequencer's kit cells draw from VDDD over LOGIC_CYCLES cycles from
    cycle first, driven by the run's P1 and COMP, after two cycles of reset that set its flip-flops."""
    vdd, vddd = supply_levels()
    lead = 2 * PERIOD
    window = (times >= cycle_start(first) - lead) & (times <= cycle_start(first + LOGIC_CYCLES))
    if times[0] > cycle_start(first) - lead or times[-1] < cycle_start(first + LOGIC_CYCLES):
        raise ValueError("the run does not cover the sequencer's cycles")
    local = times[window] - (cycle_start(first) - lead)
    run = folder / "sequencer"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "sequencer.sp"
    deck.write_text(SEQUENCER_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        kit_cells=Path(os.environ["PDK_ROOT"], KIT_CELLS), vdd=vdd, vddd=vddd,
        release=f"{PERIOD:.6e}", release_end=f"{PERIOD + 100e-12:.6e}",
        p1=edge_pwl(local, p1[window], vddd), comp=edge_pwl(local, comp[window], vddd),
        begin=f"{lead:.6e}", stop=f"{local[-1]:.6e}"))
    with open(run / "sequencer.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], stdout=stream, stderr=subprocess.STDOUT, cwd=run)
    text = (run / "sequencer.log").read_text(errors="replace")
    found = re.search(r"(?m)^sequencer_charge\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", text)
    if done.returncode != 0 or not found:
        raise ValueError(f"the sequencer's deck failed; see {run / 'sequencer.log'}")
    charge = float(found[1])
    return measure.source_power({"sequencer": (vddd, charge)}, local[-1] - lead)["sequencer"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=512, help="recorded cycles")
    parser.add_argument("--lead-in", type=int, default=64)
    parser.add_argument("--settings", default=SETTINGS, help="simulator options, for comparing settings")
    parser.add_argument("--recovery-settings", default=RECOVERY_SETTINGS, help="simulator options after a stop")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in seconds")
    parser.add_argument("--segment", type=int, default=SEGMENT, help="cycles per segment")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("modulator: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    total = args.lead_in + args.cycles

    vdd, vddd = supply_levels()
    if args.segment * PERIOD <= cycle_start(RELEASE) + 100e-12 and args.segment < total:
        sys.exit(f"the first segment must be longer than the {RELEASE} cycles held in reset")
    record_from, record_to = cycle_start(args.lead_in), cycle_start(total) + 0.2e-9

    began = time.monotonic()
    blocks_run = BlockRuns(folder / "blocks")
    blocks_run.start()
    initial, stops, level = "", 0, 0
    held, states = state_vectors(netlist_text(os.environ["SIGNOFF_NETLIST"])), None
    pieces = []
    effort = {"points": 0, "iterations": 0}
    charges = dict.fromkeys(SOURCES, 0.0)
    first = 0
    while first < total:
        # normal segments at the full step; after a stop, a short one at the next shorter step
        settings, max_step = segment_settings(level, args.settings, args.recovery_settings, args.max_step)
        last = min(first + (args.segment if level == 0 else RECOVERY), total)
        if first == 0:
            last = min(args.segment, total)
        segment = folder / f"segment_{first:04d}"
        text, run, reached = run_segment(segment, first, last, total, initial, settings, max_step, states)
        counts = measure.read_counts(text, {"points": "Transient timepoints", "iterations": "Transient iterations"})
        for key in effort:
            effort[key] += counts[key]
        if reached < last:
            stops += 1
            print(f"segment from cycle {first} stopped with a largest step of {max_step * 1e9:.2f} ns; "
                  f"kept up to cycle {reached}", file=sys.stderr, flush=True)
            if run is None:
                level += 1
                if level > len(RETRY_STEPS):
                    sys.exit(f"ngspice stopped at every step size after cycle {first}; see {segment / 'modulator.log'}")
                continue
            level = min(level + 1, len(RETRY_STEPS))
        else:
            level = 0

        # waveforms and supply charge up to the handover
        names, kinds, table, offset, until = run
        local = table[:, names.index("time")]
        keep = local < until - offset if reached < total else slice(None)
        columns = [table[:, names.index(name)] for name in ("v(dout)", "v(xdut.v1p)", "v(xdut.v1n)",
                                                            "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.p1)", "v(xdut.comp)")]
        pieces.append(np.column_stack([local[keep] + offset, columns[0][keep], (columns[1] - columns[2])[keep],
                                       (columns[3] - columns[4])[keep], columns[5][keep], columns[6][keep]]))
        low, high = max(record_from, offset), min(record_to, until)
        if high > low:
            for name, vector in SOURCES.items():
                charges[name] += measure.integral(local, table[:, names.index(vector)], low - offset, high - offset)
        if reached < total:
            values = measure.values_at(names, table, until - offset)
            initial = initial_conditions(names, kinds, values, [vector for vector in held.values() if "_level" in vector])
            states = {name: int(values[names.index(vector)] > vddd / 2) for name, vector in held.items()}
        first = reached
        print(f"cycles up to {reached} of {total} done after {(time.monotonic() - began) / 60:.1f} min",
              file=sys.stderr, flush=True)
    joined = np.vstack(pieces)
    times, levels, stages = joined[:, 0], joined[:, 1], [joined[:, 2], joined[:, 3]]

    instants = [cycle_start(n) + 0.75 * PERIOD for n in range(total)]
    bits = measure.sample_bits(times, levels, instants, vddd)
    record = bits[args.lead_in:]

    window = cycle_start(total) + 0.2e-9 - cycle_start(args.lead_in)
    levels_of = {"vdda": vdd, "vddd": vddd, "vrefp": 0.85, "vrefn": 0.25, "vcm": VCM}
    supplies = {name: (levels_of[name], charges[name]) for name in SOURCES}
    powers = measure.source_power(supplies, window)
    try:
        powers["sequencer"] = sequencer_power(folder, times, joined[:, 4], joined[:, 5], args.lead_in)
    except ValueError as error:
        sys.exit(f"modulator: {error}")

    # the model, on this corner's block parameters, starts where reset releases the integrators
    if args.lead_in <= RELEASE:
        sys.exit(f"the lead-in must be longer than the {RELEASE} cycles held in reset")
    blocks_run.join()
    if blocks_run.error is not None:
        sys.exit(f"modulator: the model's block simulations failed: {blocks_run.error}")
    minutes = (time.monotonic() - began) / 60
    y_model, _, _ = loop.run(blocks.to_loop(blocks_run.block), input_samples(total)[RELEASE:],
                             slope=input_slopes(total)[RELEASE:])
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
    print(f"segment_stops = {stops}")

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
