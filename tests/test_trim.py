import dataclasses

import numpy as np
import pytest

import figures
import parameters
import trim

NOMINAL = parameters.Parameters.nominal()


def mismatched(fraction):
    """Nominal blocks with CiB at mid-code larger than CiA by fraction."""
    return dataclasses.replace(NOMINAL, cib=NOMINAL.cib + fraction * NOMINAL.cia)


def ideal_code(blocks):
    return (blocks.cia - blocks.cib) / parameters.TRIM_LSB


def dout_in_phase(blocks, code):
    image, tone, _ = trim.records(blocks, code).T
    return float(np.mean((image / np.conj(tone)).real))


@pytest.fixture(scope="module")
def found():
    return {fraction: trim.search(mismatched(fraction)) for fraction in (0.005, -0.005)}


def test_search_walks_down_from_the_msb():
    # a reading that crosses zero at 19.3 must give 19; a flipped sign or order would not
    assert trim.search(NOMINAL, lambda blocks, code: code - 19.3) == 19
    assert trim.search(NOMINAL, lambda blocks, code: code - 0.5) == 0
    assert trim.search(NOMINAL, lambda blocks, code: -1.0) == 31


def test_in_phase_sign_follows_the_mismatch():
    assert trim.in_phase(mismatched(0.005), parameters.MID_CODE) == pytest.approx(2.5e-3, rel=0.3)
    assert trim.in_phase(mismatched(-0.005), parameters.MID_CODE) == pytest.approx(-2.5e-3, rel=0.3)


@pytest.mark.parametrize("fraction", [0.005, -0.005])
def test_trim_cancels_the_mismatch(found, fraction):
    blocks = mismatched(fraction)
    assert abs(found[fraction] - ideal_code(blocks)) <= 4
    assert figures.image_untrimmed_dbc(blocks) > -82
    assert figures.image_dbc(blocks, found[fraction]) < -85


def test_reference_from_the_dout_tone_misses():
    for fraction in (0.005, -0.005):
        blocks = mismatched(fraction)
        assert abs(trim.search(blocks, dout_in_phase) - ideal_code(blocks)) > 4
