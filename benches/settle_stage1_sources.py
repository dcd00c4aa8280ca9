"""Control sources of the stage-1 settling bench, written to benches/settle_stage1_sources.inc."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402

OUTPUT = ROOT / "benches" / "settle_stage1_sources.inc"

# gate rail of stage 2's sampling switches in the bench, which the deck names vgate
RAISED = "{vdd + 0.55}"

# bench timing and tone, as in benches/settle.sp
START = 5e-9
PERIOD = 23.364e-9
TONE = 10.7836e6
AMPLITUDE = 0.35
CYCLES = 73
RELEASE = 25

# The bench starts from its operating point at cycle ORIGIN, five reset cycles before the release,
# and the cycles keep their numbers. START is the time of the run's first CLK rising edge, so the
# tone and the decisions after the release are those of a run from cycle 0.
ORIGIN = 20

# Edge times in ns after the CLK source's rising (R) or falling (F) edge, and 10-90% times in ps,
# of each driver's input node at tt, ss_cold and ff_cold. They were read from the clocks bench's deck
# (benches/clocks.sp) with CLK and RST_N driven through kit buffers as in settle.sp, reset released
# on a CLK rising edge, and the clocks bench's estimated loads. Normal operation is read in cycles 8
# and 9, reset in cycle 2 and the release in cycle 4.
#
# The outputs agree with the clocks bench at tt, which prints gap_p2_p1_ns 0.414 and gap_p1_p2_ns
# 0.423 (here P2 falls at R+0.475 and P1E rises at R+0.889, P1 falls at F+0.496 and P2E rises at
# F+0.919). The early phases lead by 0.153 ns (P1E falls at F+0.343) and 0.144 ns (P2E falls at
# R+0.331). On the same deck the gaps are 0.665 and 0.686 ns at ss_cold and the leads 0.235 and
# 0.222 ns, and at ff_cold 0.269, 0.275, 0.101 and 0.095 ns.
#
# The clock generator runs from VDDD alone, and ss_hot's edges lie within 0.04 ns of ss_cold's, so
# the bench picks the table by the digital supply: 1.08 V takes ss, 1.32 V ff, others tt.
CORNERS = ("tt", "ss", "ff")
TIMING = {
    ("p1_in", "into_p1"): ("R", (0.900, 49), (1.391, 68), (0.624, 36)),
    ("p1_in", "into_p2"): ("F", (0.384, 68), (0.558, 87), (0.280, 47)),
    ("p1b_in", "into_p1"): ("R", (0.886, 78), (1.367, 101), (0.614, 55)),
    ("p1b_in", "into_p2"): ("F", (0.366, 69), (0.529, 95), (0.268, 49)),
    ("p1e_in", "into_p1"): ("R", (0.754, 58), (1.161, 80), (0.525, 42)),
    ("p1e_in", "into_p2"): ("F", (0.229, 54), (0.316, 68), (0.177, 38)),
    ("p2_in", "into_p1"): ("R", (0.379, 70), (0.550, 90), (0.279, 49)),
    ("p2_in", "into_p2"): ("F", (0.938, 51), (1.454, 70), (0.646, 38)),
    ("p2b_in", "into_p1"): ("R", (0.352, 69), (0.508, 96), (0.262, 49)),
    ("p2b_in", "into_p2"): ("F", (0.915, 79), (1.418, 102), (0.631, 56)),
    ("p2e_in", "into_p1"): ("R", (0.217, 54), (0.297, 69), (0.171, 38)),
    ("p2e_in", "into_p2"): ("F", (0.784, 58), (1.213, 79), (0.542, 41)),
    ("gate", "on"): ("F", (0.988, 175), (1.531, 243), (0.683, 134)),
    ("gate", "off"): ("R", (0.400, 136), (0.581, 180), (0.293, 93)),
    ("gate_n", "on"): ("F", (1.050, 75), (1.638, 99), (0.724, 55)),
    ("gate_n", "off"): ("R", (0.451, 53), (0.667, 71), (0.327, 38)),
    ("select", "on"): ("R", (1.984, 193), (3.142, 263), (1.331, 145)),
    ("select", "off"): ("R", (1.494, 267), (2.339, 358), (1.010, 184)),
    ("select_n", "on"): ("R", (2.047, 77), (3.253, 99), (1.373, 56)),
    ("select_n", "off"): ("R", (1.565, 80), (2.467, 107), (1.056, 55)),
    ("reset_a1s", "on"): ("R", (0.988, 112), (1.535, 153), (0.679, 84)),
    ("reset_a1s", "off"): ("F", (1.472, 269), (2.317, 360), (0.995, 185)),
    ("reset_a1s_n", "on"): ("R", (1.038, 57), (1.618, 73), (0.713, 41)),
    ("reset_a1s_n", "off"): ("F", (1.543, 80), (2.446, 108), (1.041, 56)),
    ("reset_a1x", "on"): ("R", (1.067, 146), (1.654, 197), (0.734, 104)),
    ("reset_a1x", "off"): ("F", (0.517, 282), (0.760, 374), (0.368, 194)),
    ("reset_a1x_n", "on"): ("R", (1.125, 66), (1.751, 84), (0.772, 47)),
    ("reset_a1x_n", "off"): ("F", (0.590, 81), (0.890, 109), (0.416, 57)),
    ("reset_b1s", "on"): ("F", (1.083, 143), (1.684, 197), (0.742, 102)),
    ("reset_b1s", "off"): ("R", (0.499, 274), (0.734, 366), (0.359, 189)),
    ("reset_b1s_n", "on"): ("F", (1.140, 65), (1.782, 85), (0.778, 46)),
    ("reset_b1s_n", "off"): ("R", (0.571, 79), (0.864, 107), (0.406, 56)),
    ("reset_b1x", "on"): ("F", (1.083, 143), (1.684, 197), (0.742, 102)),
    ("reset_b1x", "off"): ("R", (0.472, 201), (0.692, 273), (0.341, 139)),
    ("reset_b1x_n", "on"): ("F", (1.139, 65), (1.781, 85), (0.778, 46)),
    ("reset_b1x_n", "off"): ("R", (0.534, 66), (0.802, 89), (0.382, 46)),
    ("release_b1s", "off"): ("R", (0.370, 272), (0.534, 364), (0.269, 188)),
    ("release_b1s_n", "off"): ("R", (0.442, 79), (0.663, 105), (0.316, 55)),
    ("release_b1x", "off"): ("R", (0.343, 200), (0.493, 272), (0.252, 138)),
    ("release_b1x_n", "off"): ("R", (0.406, 66), (0.601, 88), (0.292, 46)),
    ("release_a1s", "on"): ("R", (0.873, 193), (1.356, 264), (0.599, 145)),
    ("release_a1s", "off"): ("R", (1.492, 268), (2.339, 358), (1.009, 184)),
    ("release_a1s_n", "on"): ("R", (0.937, 76), (1.466, 97), (0.641, 55)),
    ("release_a1s_n", "off"): ("R", (1.563, 80), (2.466, 107), (1.055, 56)),
}

# Selects in normal operation: the capacitor in use drops at P1 rising and the other one follows
# once it is released (break-before-make). Each select has its own driver input (low turns it on)
# and its complement's (high turns the select on).
#
# In reset, capacitor A is joined straight and crossed in P1 and capacitor B in P2. A straight also
# comes on whenever B drops, so it overlaps B at the start of each P2 in reset. At a release on a
# CLK rising edge B drops a little earlier, as RST_N rises with CLK, and A straight is on from then
# until SEL toggles on P1 rising.


def cycle_start(cycle):
    """Time in seconds of a cycle's CLK rising edge in the run."""
    return START + (cycle - ORIGIN) * PERIOD


def edge_time(cycle, edge, corner):
    """Mid-supply time in seconds, and ramp in seconds, of a named edge in a cycle at a corner."""
    half, *figures = TIMING[edge]
    delay, rise = figures[CORNERS.index(corner)]
    middle = cycle_start(cycle) + (PERIOD / 2 if half == "F" else 0.0) + delay * 1e-9
    return middle, rise * 1e-12 / 0.8


class Waveform:
    """A driver input as timed transitions between 0 and its high level, one time for each corner."""

    def __init__(self, level):
        self.level = level
        self.points = [((0.0,) * len(CORNERS), level)]

    def move(self, cycle, edge, level):
        if level == self.level:
            raise ValueError(f"{edge} in cycle {cycle} moves to the level already held")
        begin, end = [], []
        for index, corner in enumerate(CORNERS):
            middle, ramp = edge_time(cycle, edge, corner)
            if middle - ramp / 2 <= self.points[-1][0][index]:
                raise ValueError(f"{edge} in cycle {cycle} comes before the last transition at {corner}")
            begin.append(middle - ramp / 2)
            end.append(middle + ramp / 2)
        self.points += [(tuple(begin), self.level), (tuple(end), level)]
        self.level = level

    def level_at(self, time, corner="tt"):
        """Level at a time, taken from the middle of each ramp."""
        index, level = CORNERS.index(corner), self.points[0][1]
        for (begin, _), (end, after) in zip(self.points[1::2], self.points[2::2]):
            if (begin[index] + end[index]) / 2 <= time:
                level = after
        return level

    def pwl(self, high="{vddd}"):
        """PWL points, each time chosen by the digital supply as the clock generator's would be."""
        def chosen(times):
            if len(set(times)) == 1:
                return f"{times[0] * 1e9:.4f}n"
            typical, slow, fast = (f"{time * 1e9:.4f}n" for time in times)
            return f"{{vddd < 1.14 ? {slow} : vddd > 1.26 ? {fast} : {typical}}}"
        return [f"{chosen(times)} {high if level else 0}" for times, level in self.points]


def input_samples(cycles):
    """Differential input at the end of each cycle's P1, relative to VREF."""
    instants = START + (np.arange(cycles) + 0.5) * PERIOD
    return AMPLITUDE * np.sin(2 * np.pi * TONE * (instants - START))


def decisions(cycles=CYCLES, release=RELEASE):
    """The DAC bit of every cycle: 0 in reset, then the loop model's decisions from the release."""
    y, _, _ = loop.run(loop.Loop(), input_samples(cycles)[release:])
    return [0] * release + [int(value > 0) for value in y]


def selects(cycles=CYCLES, release=RELEASE):
    """(select, cycle) in use from the release on: B straight first, then A crossed, B crossed, A straight.

    As in the sequencer, SEL toggles on each P1 rising edge from 0 in reset, and the idle
    capacitor's polarity toggles on P1 falling.
    """
    used = []
    polarity = {"a1": 0, "b1": 0}
    for cycle in range(release, cycles):
        capacitor, idle = ("b1", "a1") if (cycle - release) % 2 == 0 else ("a1", "b1")
        used.append((capacitor + ("x" if polarity[capacitor] else "s"), cycle))
        polarity[idle] ^= 1
    return used


PHASES = {
    # driver input: its level in P1
    "p1_in": 0, "p1b_in": 1, "p1e_in": 0, "p2_in": 1, "p2b_in": 0, "p2e_in": 1,
}


def waveforms(bits, cycles=CYCLES, release=RELEASE):
    found = {}

    # clock phases, the same every cycle
    for node, level in PHASES.items():
        wave = Waveform(1 - level)
        for cycle in range(ORIGIN, cycles):
            wave.move(cycle, (node, "into_p1"), level)
            wave.move(cycle, (node, "into_p2"), 1 - level)
        found[node] = wave

    # stage 2's sampling switches take P1 and P2 on a raised gate rail
    found["p1h_in"], found["p2h_in"] = found["p1_in"], found["p2_in"]

    # DAC gating from the decisions
    for name, bit in (("d", 1), ("db", 0)):
        gate, inverse = Waveform(1), Waveform(0)
        for cycle in range(ORIGIN, cycles):
            if bits[cycle] == bit:
                gate.move(cycle, ("gate", "on"), 0)
                gate.move(cycle + 1, ("gate", "off"), 1)
                inverse.move(cycle, ("gate_n", "on"), 1)
                inverse.move(cycle + 1, ("gate_n", "off"), 0)
        found[name + "_in"], found[name + "_n_in"] = gate, inverse

    # selects: reset, release, then each capacitor in turn
    events = {name: [] for name in ("a1s", "a1x", "b1s", "b1x")}
    for cycle in range(ORIGIN, release):
        for name in events:
            events[name] += [(cycle, "reset_" + name, "on"), (cycle, "reset_" + name, "off")]
    events["b1s"].append((release, "release_b1s", "off"))
    events["b1x"].append((release, "release_b1x", "off"))
    events["a1s"] += [(release, "release_a1s", "on"), (release, "release_a1s", "off")]
    for name, cycle in selects(cycles, release):
        events[name] += [(cycle, "select", "on"), (cycle + 1, "select", "off")]
    for name, listed in events.items():
        # the run starts in the P2 of a reset cycle, with B joined
        held = name.startswith("b1")
        select, complement = Waveform(0 if held else 1), Waveform(1 if held else 0)
        for cycle, group, kind in sorted(listed, key=lambda item: edge_time(item[0], (item[1], item[2]), "tt")[0]):
            if cycle < cycles:
                select.move(cycle, (group, kind), 0 if kind == "on" else 1)
                complement.move(cycle, (group + "_n", kind), 1 if kind == "on" else 0)
        found[name + "_in"], found[name + "b_in"] = select, complement
    return found


def write(path=OUTPUT, cycles=CYCLES, release=RELEASE):
    bits = decisions(cycles, release)
    lines = [
        "* Generated by benches/settle_stage1_sources.py from model/loop.py; edit the generator, not this file.",
        f"* Driver inputs of the stage-1 settling bench to cycle {cycles}, reset released at cycle {release}",
        "* decisions " + "".join(map(str, bits)),
        f"* The run starts at cycle {ORIGIN}, and origin is the time that cycles 0 to {ORIGIN - 1} would have taken.",
        f".param origin={ORIGIN * PERIOD * 1e9:.4f}n",
        ".csparam origin={origin}",
    ]
    for node, wave in waveforms(bits, cycles, release).items():
        pairs = wave.pwl(RAISED if node in ("p1h_in", "p2h_in") else "{vddd}")
        lines.append(f"V{node.upper()} {node} 0 PWL(")
        lines += ["+ " + " ".join(pairs[index:index + 3]) for index in range(0, len(pairs), 3)]
        lines.append("+ )")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=OUTPUT)
    write(parser.parse_args().output)


if __name__ == "__main__":
    main()
