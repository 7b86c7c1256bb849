"""Tests of the noise breakdown."""

import os

import pytest

from measure import noise_breakdown

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_shares_of_known_contributions():
    frequency, shares = noise_breakdown.shares(case("noise_two_elements.txt"))
    assert frequency == pytest.approx(2.45e9)
    assert shares["xrf.xcore.xm1"] == (pytest.approx(0.36), 2)
    assert shares["xrf.xlg"] == (pytest.approx(0.64), 1)
    assert shares["bench rsup"] == (pytest.approx(0.0), 1)


def test_partial_terms_are_not_counted_twice():
    _, _, totals = noise_breakdown.read_summary(case("noise_two_elements.txt"))
    assert not any(name.endswith(("_idid", "_thermal")) for name in totals)


def test_table_puts_the_largest_first_in_either_order(tmp_path):
    lines = open(case("noise_two_elements.txt")).read().splitlines()
    swapped = [line.replace("= 3.0", "= 4.X").replace("= 4.0", "= 3.0").replace("= 4.X", "= 4.0")
               for line in lines]
    (tmp_path / "swapped.txt").write_text("\n".join(swapped) + "\n")
    first = noise_breakdown.table([case("noise_two_elements.txt")]).splitlines()[2]
    second = noise_breakdown.table([str(tmp_path / "swapped.txt")]).splitlines()[2]
    assert first.startswith("xrf.xlg")
    assert second.startswith("xrf.xcore.xm1 (2)")


def test_garbled_file_fails():
    with pytest.raises(noise_breakdown.NoiseFileError):
        noise_breakdown.shares(case("noise_garbled.txt"))


def test_contributions_that_miss_the_total_fail():
    with pytest.raises(noise_breakdown.NoiseFileError):
        noise_breakdown.shares(case("noise_short.txt"))


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert noise_breakdown.main([str(tmp_path / "absent.txt")]) == 1
    assert "noise breakdown failed" in capsys.readouterr().err
