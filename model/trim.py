"""Successive-approximation trim of CiB on the image of an 8192-cycle record."""

import numpy as np

import loop
import parameters as blocks

LENGTH = 8192
TONE, IMAGE = LENGTH // 4 + 12, LENGTH // 4 - 12
AMPLITUDE = 0.35

# One record's shaped noise moves the in-phase reading by about two LSB, and the same start and
# phase give the same noise at every code. Each reading therefore averages eight records with the
# tone's phase spread over half a turn.
RECORDS = 8


def bins(parameters, code, phase=0.0, seed=1):
    """Image, DOUT tone and x - y tone of one record (complex FFT bins, Blackman window)."""
    n = np.arange(LENGTH)
    angle = 2 * np.pi * TONE / LENGTH * n + phase
    x = AMPLITUDE * np.sin(angle)
    slope = AMPLITUDE * 2 * np.pi * TONE / LENGTH * loop.FS * np.cos(angle)
    y, _, _ = loop.run(blocks.to_loop(parameters, code), x, seed=seed, slope=slope)
    window = 0.42 - 0.5 * np.cos(2 * np.pi * n / LENGTH) + 0.08 * np.cos(4 * np.pi * n / LENGTH)
    output = np.fft.fft(y * window)
    error = np.fft.fft((x - y) * window)
    return output[IMAGE], output[TONE], error[TONE]


def records(parameters, code):
    """bins() of every record of one reading, as an array of rows (image, DOUT tone, x - y tone)."""
    return np.array([bins(parameters, code, np.pi * k / RECORDS, seed=k + 1) for k in range(RECORDS)])


def in_phase(parameters, code):
    """In-phase part of the image against the x - y tone, averaged over the records.

    The image is the tone's mirror, so it is compared with the tone's conjugate.
    """
    image, _, error = records(parameters, code).T
    return float(np.mean((image / np.conj(error)).real))


def search(parameters, measure=in_phase):
    """Trim code found bit by bit from the MSB, each bit kept when measure says CiB is still too small."""
    code = 0
    for bit in reversed(range(blocks.BITS)):
        trial = code | 1 << bit
        # A positive in-phase part means CiB is larger than CiA (+0.5% gives +2.5e-3 in the
        # nominal loop), so the bit stays on only while the reading is negative.
        if measure(parameters, trial) < 0:
            code = trial
    return code
