"""Charge-level difference equations of the savquad loop.

Each stage holds two capacitor pairs, A (even cycles) and B (odd cycles). A pair's state is the
differential output it gives when connected straight; connected crossed it gives the negative.
Stage 1 integrates G1 (x - y) in P2, stage 2 integrates G2 v1 - 0.25 y, and the comparator, which
reads stage 2 crossed at the end of P2, gives the decision used two cycles later.
"""

from dataclasses import dataclass, field

import numpy as np

FS = 42.8e6
VREF = 0.6
RIPPLE_FREQUENCY = 10.75e6


def polarity(cycle):
    """+1, +1, -1, -1 for cycles 0, 1, 2, 3 (mod 4)."""
    return 1.0 if cycle % 4 < 2 else -1.0


@dataclass
class Stage:
    """One resonator: gains and the non-ideal terms of its OTA and capacitors (all relative)."""

    gain: float                      # sampling branch Cs/Ci
    dac: float                       # DAC branch weight
    leak: tuple = (0.0, 0.0)         # charge lost per use by finite OTA gain, capacitors A and B
    ratio: tuple = (1.0, 1.0)        # Ci nominal over Ci actual, capacitors A and B
    settle: float = 0.0              # residue of each transfer left unsettled
    swap_error: float = 0.0          # residue of the output step at a capacitor swap
    noise: float = 0.0               # sampled noise per transfer, rms at the stage's input
    summing: float = 0.0             # capacitance on the summing node in P2 over Ci, for OTA input errors


@dataclass
class Loop:
    stage1: Stage = field(default_factory=lambda: Stage(0.25, 0.25))
    stage2: Stage = field(default_factory=lambda: Stage(0.5, 0.25))
    comparator_noise: float = 0.0    # rms, relative to VREF
    comparator_offset: float = 0.0
    comparator_sign: float = 1.0     # +1 for the crossed comparator of the plan, -1 uncrossed
    jitter: float = 0.0              # input sampling edge, rms seconds
    ripple: float = 0.0              # peak differential error at each OTA input from supply ripple
    ripple_frequency: float = RIPPLE_FREQUENCY


def run(loop, x, noise1=None, noise2=None, seed=1, slope=None):
    """Run the loop on the input samples x (relative to VREF).

    noise1 and noise2 are sampled noise added to each stage's transfer (relative to VREF), on top
    of the stages' own noise terms. slope is the input's derivative at each sampling edge (per
    second), needed when the loop has jitter. Every random term has its own stream from seed.
    Returns the decisions y and the stage outputs seen in P1 (v1, v2).
    """
    cycles = len(x)
    first, second = loop.stage1, loop.stage2
    n1 = np.zeros(cycles) if noise1 is None else np.array(noise1, float)
    n2 = np.zeros(cycles) if noise2 is None else np.array(noise2, float)

    # The comparator draws from seed itself and every other term from its own [seed, k] stream,
    # so switching one term on leaves the draws of the others alone.
    comparator = loop.comparator_noise * np.random.default_rng(seed).standard_normal(cycles)
    if first.noise:
        n1 += first.gain * first.noise * np.random.default_rng([seed, 1]).standard_normal(cycles)
    if second.noise:
        n2 += second.gain * second.noise * np.random.default_rng([seed, 2]).standard_normal(cycles)
    x = np.asarray(x, float)
    if loop.jitter:
        if slope is None or len(slope) != cycles:
            raise ValueError("jitter needs the input's slope at every sampling edge")
        x = x + np.asarray(slope, float) * loop.jitter * np.random.default_rng([seed, 3]).standard_normal(cycles)

    # supply ripple at the OTA inputs, read at the end of P2
    ripple = loop.ripple * np.sin(2 * np.pi * loop.ripple_frequency / FS * (np.arange(cycles) + 1))
    n1 -= first.summing * ripple
    n2 -= second.summing * ripple

    s1, s2 = [0.0, 0.0], [0.0, 0.0]
    y = np.ones(cycles + 2)
    v1_out, v2_out = np.zeros(cycles), np.zeros(cycles)
    out1_last = out2_last = 0.0
    for n in range(cycles):
        k, sign = n % 2, polarity(n)

        # swap: the OTA now shows capacitor k in this cycle's polarity
        v1 = sign * s1[k] * (1 - first.leak[k])
        v2 = sign * s2[k] * (1 - second.leak[k])
        v1 += first.swap_error * (out1_last - v1)
        v2 += second.swap_error * (out2_last - v2)
        v1_out[n], v2_out[n] = v1, v2

        # integration in P2
        d1 = (first.gain * x[n] - first.dac * y[n] + n1[n]) * first.ratio[k]
        d2 = (second.gain * v1 - second.dac * y[n] + n2[n]) * second.ratio[k]
        out1 = v1 + d1 * (1 - first.settle)
        out2 = v2 + d2 * (1 - second.settle)
        s1[k], s2[k] = sign * out1, sign * out2
        out1_last, out2_last = out1, out2

        # strobe: crossed inputs read -out2, which is the next use's state
        decision = -loop.comparator_sign * out2 + loop.comparator_offset + comparator[n]
        y[n + 2] = 1.0 if decision > 0 else -1.0
    return y[:cycles], v1_out, v2_out
