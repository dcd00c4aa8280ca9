"""Figures of the loop for one set of block parameters."""

import numpy as np

import loop
import parameters as blocks
import spectrum
import trim

AMPLITUDE = 0.35

# SNDR record: the tone 92 bins (60 kHz) above fs/4
SNDR_LENGTH = 65536
SNDR_TONE = SNDR_LENGTH // 4 + 92
SNDR_PHASE = 0.5

# Ripple record: 10.75 MHz is 215/856 of fs, so a multiple of 856 cycles holds it in one bin.
# The tone stays on, 77 bins above fs/4, to keep the loop out of its idle patterns.
RIPPLE_VPP = 10e-3
RIPPLE_LENGTH = 856 * 64
RIPPLE_TONE = RIPPLE_LENGTH // 4 + 77


def tone(length, bin_, phase):
    """Input samples and their slope (per second) of a 0.35 FS tone in the given bin."""
    angle = 2 * np.pi * bin_ / length * np.arange(length) + phase
    return AMPLITUDE * np.sin(angle), AMPLITUDE * 2 * np.pi * bin_ / length * loop.FS * np.cos(angle)


def sndr_db(parameters):
    x, slope = tone(SNDR_LENGTH, SNDR_TONE, SNDR_PHASE)
    y, _, _ = loop.run(blocks.to_loop(parameters), x, slope=slope)
    return spectrum.sndr_db(y, SNDR_TONE * loop.FS / SNDR_LENGTH)


def image_dbc(parameters, code):
    """Image 12 bins below fs/4 against the tone 12 bins above, power over the trim's records."""
    image, tone_bin, _ = trim.records(parameters, code).T
    return float(10 * np.log10(np.sum(np.abs(image) ** 2) / np.sum(np.abs(tone_bin) ** 2)))


def image_untrimmed_dbc(parameters):
    return image_dbc(parameters, blocks.MID_CODE)


def image_trimmed_dbc(parameters):
    return image_dbc(parameters, trim.search(parameters))


def ripple_spur_dbfs(parameters):
    x, slope = tone(RIPPLE_LENGTH, RIPPLE_TONE, 0.0)
    y, _, _ = loop.run(blocks.to_loop(parameters, ripple_vpp=RIPPLE_VPP), x, slope=slope)
    return spectrum.tone_dbfs(y, loop.RIPPLE_FREQUENCY)


def cap_mismatch_pct(parameters):
    """CiB at mid-code against CiA."""
    return 100 * (parameters.cib_at(blocks.MID_CODE) / parameters.cia - 1)


def trim_half_range_pct(parameters):
    return 100 * (parameters.cib_at((1 << blocks.BITS) - 1) - parameters.cib_at(0)) / 2 / parameters.cia
