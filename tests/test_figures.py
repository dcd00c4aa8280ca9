import dataclasses
import math

import numpy as np
import pytest

import figures
import loop
import parameters
import spectrum

NOMINAL = parameters.Parameters.nominal()
BAND_SHARE = 200e3 / (loop.FS / 2)
SIGNAL = figures.AMPLITUDE ** 2 / 2

# kT/C of the noise budget: 4kT(1+1)/Cs1 at 85 C
KTC1_PLAN = math.sqrt(8 * 1.380649e-23 * 358.15 / 1.25e-12)


def with_(**changes):
    return dataclasses.replace(NOMINAL, **changes)


def combined_db(*terms_db):
    return -10 * np.log10(sum(10 ** (-term / 10) for term in terms_db))


@pytest.fixture(scope="module")
def ideal_db():
    x, _ = figures.tone(figures.SNDR_LENGTH, figures.SNDR_TONE, figures.SNDR_PHASE)
    y, _, _ = loop.run(loop.Loop(), x)
    return spectrum.sndr_db(y, figures.SNDR_TONE * loop.FS / figures.SNDR_LENGTH)


def test_nominal_blocks_give_the_ideal_loop(ideal_db):
    assert figures.sndr_db(NOMINAL) == pytest.approx(ideal_db, abs=0.05)
    assert ideal_db == pytest.approx(78.9, abs=1.5)


def test_ktc_noise_costs_what_the_budget_says(ideal_db):
    for scale in (1, 10):
        noise = (scale * KTC1_PLAN / NOMINAL.vref) ** 2 * BAND_SHARE
        expected = combined_db(ideal_db, 10 * np.log10(SIGNAL / noise))
        assert figures.sndr_db(with_(ktc1_v=scale * KTC1_PLAN)) == pytest.approx(expected, abs=1)


def test_jitter_costs_what_the_budget_says(ideal_db):
    frequency = figures.SNDR_TONE * loop.FS / figures.SNDR_LENGTH
    jitter_db = 10 * np.log10(1 / (BAND_SHARE * (2 * np.pi * frequency * 50e-12) ** 2))
    assert figures.sndr_db(with_(jitter_s=50e-12)) == pytest.approx(combined_db(ideal_db, jitter_db), abs=1)


def test_reversed_stage2_dac_breaks_the_loop():
    assert figures.sndr_db(with_(cd2=-NOMINAL.cd2)) < 40


def test_ripple_spur_follows_the_psrr():
    # 5 mV peak through 40 dB is 50 uV at the input, -81.6 dBFS against 0.6 V
    expected = 20 * np.log10(5e-3 / 100 / NOMINAL.vref)
    assert figures.ripple_spur_dbfs(with_(psrr_db=40.0)) == pytest.approx(expected, abs=0.5)
    assert figures.ripple_spur_dbfs(with_(psrr_db=46.0)) == pytest.approx(expected - 6, abs=0.5)
    assert figures.ripple_spur_dbfs(NOMINAL) < -100


def test_image_of_a_one_percent_mismatch():
    mismatched = with_(cib=NOMINAL.cib + 0.01 * NOMINAL.cia)
    assert figures.image_untrimmed_dbc(mismatched) == pytest.approx(-74, abs=1.5)
    assert figures.image_untrimmed_dbc(NOMINAL) < -88


def test_capacitor_figures():
    assert figures.cap_mismatch_pct(NOMINAL) == pytest.approx(0, abs=1e-9)
    assert figures.trim_half_range_pct(NOMINAL) == pytest.approx(31 * 2.15e-15 / 2 / 5e-12 * 100)
    assert figures.cap_mismatch_pct(with_(cib=NOMINAL.cib - 0.003 * NOMINAL.cia)) == pytest.approx(-0.3)

    # parasitics of off bits shorten every step
    parasitic = tuple(0.1 * on for on in NOMINAL.trim_on)
    assert figures.trim_half_range_pct(with_(trim_off=parasitic)) == pytest.approx(0.9 * figures.trim_half_range_pct(NOMINAL))
    assert figures.cap_mismatch_pct(with_(trim_off=parasitic)) == pytest.approx(-0.1 * 16 * 2.15e-15 / 5e-12 * 100)


def test_finite_gain_leaks_each_capacitor():
    stage1 = parameters.to_loop(with_(gain1_db=60.0, cib=NOMINAL.cib + 0.01 * NOMINAL.cia)).stage1
    assert stage1.leak[0] == pytest.approx(0.25 / 1001)
    assert stage1.leak[1] == pytest.approx(0.25 / 1.01 / 1001)
    assert stage1.ratio == pytest.approx((1, 1 / 1.01))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "5p"])
def test_a_non_finite_parameter_fails(value):
    with pytest.raises(ValueError):
        with_(gain1_db=value)
    with pytest.raises(ValueError):
        with_(trim_on=NOMINAL.trim_on[:4] + (value,))


def test_a_missing_parameter_fails():
    values = dataclasses.asdict(NOMINAL)
    del values["ktc2_v"]
    with pytest.raises(TypeError, match="ktc2_v"):
        parameters.Parameters(**values)


def test_malformed_parameters_fail():
    for changes in ({"trim_on": NOMINAL.trim_on[:4]}, {"trim_code": 32}, {"trim_code": 3.5}, {"cia": 0.0},
                    {"settle1": 1.0}, {"ktc1_v": -1e-6}, {"vref": 0.0}):
        with pytest.raises(ValueError):
            with_(**changes)


def test_jitter_without_a_slope_fails():
    with pytest.raises(ValueError):
        loop.run(parameters.to_loop(with_(jitter_s=5e-12)), np.zeros(64))
