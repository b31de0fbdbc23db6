"""tools/mirror_mc.py: the statistic, the reader, the deck's checks and one run of each kind."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mirror_mc  # noqa: E402


def test_sigma_known_answer_population():
    mean, sigma = mirror_mc.mean_sigma([0.01, -0.01, 0.01, -0.01])
    assert mean == pytest.approx(0.0, abs=1e-15)
    # 1/N: 0.01 exactly (1/(N-1) would give 0.01155, twice the spread 0.02)
    assert sigma == pytest.approx(0.01, rel=1e-12)


def test_sigma_same_in_both_orders():
    values = [0.03, -0.01, 0.002, 0.05]
    assert mirror_mc.mean_sigma(values) == pytest.approx(mirror_mc.mean_sigma(values[::-1]))
    assert mirror_mc.mean_sigma(values)[0] == pytest.approx(0.018)


def test_sigma_needs_two_values():
    with pytest.raises(ValueError):
        mirror_mc.mean_sigma([0.01])


def test_reader_takes_every_sample_in_any_order():
    text = "noise\nratio 1 = -0.02\nratio 0 = 0.03\n"
    assert mirror_mc.read_ratios(text, 2) == [0.03, -0.02]


@pytest.mark.parametrize("text", [
    "ratio 0 = 0.01\n",                       # one of two missing
    "ratio 0 = 0.01\nratio 1 = abc\n",        # garbled value
    "ratio 0 = 0.01\nratio one = 0.02\n",     # garbled index
    "ratio 0 = 0.01\nratio 1 = nan\n",        # not finite
    "",                                       # nothing at all
])
def test_reader_fails_on_missing_or_garbled(text):
    with pytest.raises(ValueError):
        mirror_mc.read_ratios(text, 2)


def test_currents_parse():
    assert mirror_mc.amps("150n") == pytest.approx(1.5e-7)
    assert mirror_mc.amps("2.5u") == pytest.approx(2.5e-6)
    with pytest.raises(ValueError):
        mirror_mc.amps("150x")


@pytest.mark.parametrize("args", [
    ("nokit", "2u", "4u", 10, 1, 25e-9, 280e-9, 8),   # no such device kind
    ("n", "2u", "4u", 10, 1, 280e-9, 25e-9, 8),       # swapped currents
    ("n", "2u", "4u", 0, 1, 25e-9, 280e-9, 8),        # no input unit
])
def test_deck_refuses_bad_input(args):
    with pytest.raises(ValueError):
        mirror_mc.deck(*args)


def test_nominal_run_has_no_spread():
    mean, sigma = mirror_mc.run("n", "2u", "4u", 10, 1, 25e-9, 280e-9, samples=4, nominal=True)
    assert sigma < 1e-6
    assert abs(mean) < 0.01


def test_mismatch_run_matches_the_rule_of_area():
    # 2u/4u NMOS 10:1 over 10..265 nA: 2.76% with 64 samples; a factor of 2 either way fails
    _, small = mirror_mc.run("n", "2u", "4u", 10, 1, 10e-9, 265e-9, samples=64)
    assert 0.015 < small < 0.045
    # four times the area (2u/16u) spreads less: at most about half
    _, large = mirror_mc.run("n", "2u", "16u", 10, 1, 10e-9, 265e-9, samples=64)
    assert large < 0.6 * small
