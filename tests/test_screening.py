"""Screening arithmetic on dies with known figures."""

import math
import os

import numpy as np
import pytest

from model import screening

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_wilson_interval_of_known_shares():
    share, low, high = screening.wilson(0, 10)
    assert (share, low) == (0.0, 0.0)
    assert high == pytest.approx(0.2775, abs=1e-4)
    share, low, high = screening.wilson(5, 10)
    assert share == 0.5
    assert (low, high) == (pytest.approx(0.2366, abs=1e-4), pytest.approx(0.7634, abs=1e-4))


def test_wilson_of_no_dies_fails():
    with pytest.raises(screening.ScreeningError):
        screening.wilson(0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_meets_judges_each_die_in_either_order(order):
    figures = {
        "s21_2g45_db": [12.0, 7.9, 12.0, 12.0][::order],
        "s21_5g25_db": [11.0, 11.0, 11.0, 11.0],
        "s11_low_band_db": [-12.0, -12.0, -6.9, -12.0][::order],
        "s11_high_band_db": [-15.0, -15.0, -15.0, -15.0],
        "notch_ghz": [3.6, 3.6, 3.6, 3.95][::order],
        "notch_depth_db": [30.0, 30.0, 30.0, 30.0],
    }
    expected = np.array([True, False, False, False])[::order]
    assert list(screening.meets(figures)) == list(expected)


def test_missing_notch_fails_the_die_and_missing_gain_stops_the_run():
    figures = {name: [1.0, 1.0] for name in screening.ROWS}
    figures.update(notch_ghz=[3.6, math.nan], notch_depth_db=[30.0, math.nan],
                   s21_2g45_db=[12.0, 12.0], s21_5g25_db=[12.0, 12.0],
                   s11_low_band_db=[-12.0, -12.0], s11_high_band_db=[-12.0, -12.0])
    assert list(screening.meets(figures)) == [True, False]
    figures["s21_2g45_db"] = [12.0, math.nan]
    with pytest.raises(screening.ScreeningError):
        screening.meets(figures)


def population(readings, good):
    return {"typical": {"readings": {name: np.asarray(values, dtype=float)
                                     for name, values in readings.items()},
                        "good": np.asarray(good)}}


@pytest.mark.parametrize("order", [1, -1])
def test_limits_span_the_good_dies_and_reject_the_rest(order):
    readings = {
        "rise_2g45_mv": [30.0, 34.0, 20.0, 36.0][::order],
        "rise_5g25_mv": [25.0, 28.0, 26.0, 27.0][::order],
        "rise_3g3_mv": [10.0, 14.0, 12.0, 60.0][::order],
        "rise_3g9_mv": [11.0, 9.0, 10.0, 1.0][::order],
        "sort_ratio_db": [-0.4, 1.9, 0.8, 17.8][::order],
    }
    good = [True, True, False, False][::order]
    limits = screening.set_limits(population(readings, good), guard=0.0)
    assert limits["rise_2g45_mv"] == (30.0, None)
    assert limits["rise_3g3_mv"] == (10.0, 14.0)
    assert limits["sort_ratio_db"] == (-0.4, 1.9)
    reject = screening.rejected(population(readings, good)["typical"]["readings"], limits)
    assert list(reject) == [False, False, True, True][::order]
    rows = screening.score(population(readings, good), limits)
    assert rows[-1] == ("all", 2, 2, 2, 0)


def test_readings_floor_the_sort_ratio_at_the_meter():
    generator = np.random.default_rng(1)
    figures = {name: np.full(20000, 10.0) for name in screening.RISES}
    figures["rise_3g9_mv"] = np.full(20000, 0.0)
    factors = {name: 1.0 for name in screening.RISES}
    factors["rise_3g3_mv"] = 2.0
    readings = screening.tester_readings(figures, factors, generator)
    assert np.mean(readings["rise_3g3_mv"]) == pytest.approx(20.0, abs=0.01)
    assert np.std(readings["rise_2g45_mv"]) == pytest.approx(screening.METER_MV * math.sqrt(2),
                                                             rel=0.03)
    assert np.max(readings["sort_ratio_db"]) <= 10 * math.log10(21.0 / screening.METER_MV)


def test_record_gives_the_transistor_over_model_ratio():
    figures = screening.read_figures(os.path.join(CASES, "screening_record.txt"))
    factors = screening.calibration(figures, "tt")
    assert factors["rise_2g45_mv"] == pytest.approx(0.9)
    assert factors["rise_5g25_mv"] == pytest.approx(1.2)
    assert factors["rise_3g3_mv"] == pytest.approx(1.1)
    assert factors["rise_3g9_mv"] == pytest.approx(0.9)


def test_record_keeps_ranges_and_refuses_a_spread_rise():
    figures = screening.read_figures(os.path.join(CASES, "screening_record.txt"))
    assert figures["noise"] == {"nf_2g45_db": (2.17, 2.17), "nf_5g25_db": (3.19, 3.19)}
    figures["detector"]["rise_2g45_mv"] = (35.0, 36.0)
    with pytest.raises(screening.ScreeningError, match="more than one"):
        screening.calibration(figures, "tt")


def test_record_without_a_bench_fails():
    figures = screening.read_figures(os.path.join(CASES, "screening_record.txt"))
    del figures["sort_tones"]
    with pytest.raises(screening.ScreeningError, match="sort_tones"):
        screening.calibration(figures, "tt")


def test_garbled_and_missing_records_fail():
    with pytest.raises(screening.ScreeningError, match="unreadable"):
        screening.read_figures(os.path.join(CASES, "screening_garbled.txt"))
    with pytest.raises(screening.ScreeningError, match="not found"):
        screening.read_figures(os.path.join(CASES, "no_such_record.txt"))


def test_too_few_dies_or_one_seed_stop_the_run():
    with pytest.raises(screening.ScreeningError):
        screening.main(["p_{corner}", "r_{corner}", "--dies", "100"])
    with pytest.raises(screening.ScreeningError):
        screening.main(["p_{corner}", "r_{corner}", "--seeds", "3", "3"])
