"""Tests of the datasheet curves' file reader."""

import importlib.util
import os
import shutil

import numpy as np
import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "plot_curves.py")

spec = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_curves)


def case(name):
    return os.path.join(CASES, name)


def test_known_touchstone_reads_back():
    frequency, s = plot_curves.read_touchstone(case("curves_small.s2p"))
    assert frequency == pytest.approx([1e9, 2e9, 3e9])
    assert s[0, 0, 0] == pytest.approx(0.1 - 0.2j)
    assert s[0, 1, 0] == pytest.approx(3 + 4j)
    assert s[0, 0, 1] == pytest.approx(1e-3)
    assert s[0, 1, 1] == pytest.approx(-0.5 + 0.5j)
    assert s[1, 1, 0] == pytest.approx(-2j)
    assert 20*np.log10(abs(s[0, 1, 0])) == pytest.approx(20*np.log10(5))
    assert s[2, 0, 0] == pytest.approx(-0.1)


def test_touchstone_agrees_with_scikit_rf():
    skrf = pytest.importorskip("skrf")
    network = skrf.Network(case("curves_small.s2p"))
    frequency, s = plot_curves.read_touchstone(case("curves_small.s2p"))
    assert network.f == pytest.approx(frequency)
    assert np.allclose(network.s, s)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(plot_curves.CurveFileError, match="absent.s2p: missing"):
        plot_curves.read_touchstone(tmp_path / "absent.s2p")


def test_garbled_file_fails_clearly():
    with pytest.raises(plot_curves.CurveFileError, match=r"curves_garbled.s2p:4: not a number"):
        plot_curves.read_touchstone(case("curves_garbled.s2p"))


def test_short_row_fails_clearly():
    with pytest.raises(plot_curves.CurveFileError, match=r":2: 1 columns where 2 belong"):
        plot_curves.read_noise_figure(case("curves_noise_short.txt"))


def test_other_reference_impedance_fails(tmp_path):
    text = open(case("curves_small.s2p")).read().replace("R 50", "R 75")
    (tmp_path / "other.s2p").write_text(text)
    with pytest.raises(plot_curves.CurveFileError, match="option line"):
        plot_curves.read_touchstone(tmp_path / "other.s2p")


def test_detector_rise_sorts_each_band():
    curves = plot_curves.read_detector_rise(case("curves_detector.txt"))
    assert sorted(curves) == [2.45, 5.25]
    power, rise = curves[5.25]
    assert list(power) == [-40, -25]
    assert list(rise) == pytest.approx([0.92, 29.1])


def test_missing_run_stops_the_script(tmp_path, capsys):
    folder = tmp_path / "runs" / "sparam_sweep" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(case("curves_small.s2p"), folder / "sparam_wide.s2p")
    (folder / "cells.spice").write_text("* lna_core, extracted by Magic\n.subckt lna_core a b\n")
    status = plot_curves.main([str(tmp_path / "runs"), "--out", str(tmp_path / "plots")])
    assert status == 1
    error = capsys.readouterr().err
    assert "no sparam_wide.s2p of bench sparam_sweep at slow_cold" in error
    assert not any((tmp_path / "plots").glob("*.png"))


def test_low_gain_limits_read_back():
    rows = plot_curves.read_low_gain_limits(case("curves_project_rows.toml"))
    assert sorted(rows) == ["lg_s11_high_band", "lg_s11_low_band", "lg_s21_2g45", "lg_s21_5g25"]
    assert rows["lg_s21_2g45"] == (-10, 0)
    assert rows["lg_s21_5g25"] == (-11, -1)
    assert rows["lg_s11_low_band"] == (None, -7)
    assert rows["lg_s11_high_band"] == (None, -6)


def test_missing_low_gain_row_fails(tmp_path):
    text = open(case("curves_project_rows.toml")).read().replace('"lg_s11_high_band"', '"other"')
    (tmp_path / "rows.toml").write_text(text)
    with pytest.raises(plot_curves.CurveFileError, match="rows.toml: no rows lg_s11_high_band"):
        plot_curves.read_low_gain_limits(tmp_path / "rows.toml")


def test_low_gain_row_without_its_bound_fails(tmp_path):
    text = open(case("curves_project_rows.toml")).read().replace("max = -1\n", "")
    (tmp_path / "rows.toml").write_text(text)
    with pytest.raises(plot_curves.CurveFileError, match="row lg_s21_5g25 has no max"):
        plot_curves.read_low_gain_limits(tmp_path / "rows.toml")


def test_missing_configuration_fails_clearly(tmp_path):
    with pytest.raises(plot_curves.CurveFileError, match="absent.toml: missing"):
        plot_curves.read_low_gain_limits(tmp_path / "absent.toml")


def test_missing_power_down_run_stops_the_script(tmp_path, capsys):
    cells = "* lna_core, extracted by Magic\n.subckt lna_core a b\n"
    for corner in plot_curves.CORNERS:
        folder = tmp_path / "runs" / "sparam_sweep" / corner
        folder.mkdir(parents=True)
        for name in ("sparam_wide.s2p", "sparam_zoom.s2p", "sparam_zoom_lg.s2p"):
            shutil.copy(case("curves_small.s2p"), folder / name)
        (folder / "cells.spice").write_text(cells)
    status = plot_curves.main([str(tmp_path / "runs"), "--out", str(tmp_path / "plots"),
                               "--rows", case("curves_project_rows.toml")])
    assert status == 1
    error = capsys.readouterr().err
    assert "no sparam_zoom_pd.s2p of bench sparam_sweep at tt" in error
    assert not any((tmp_path / "plots").glob("*.png"))


def test_low_gain_and_power_down_plots_are_written(tmp_path):
    frequency, s = plot_curves.read_touchstone(case("curves_small.s2p"))
    curves = {corner: (frequency*2, s + 0.01) for corner in plot_curves.CORNERS}
    rows = plot_curves.read_low_gain_limits(case("curves_project_rows.toml"))
    corners = {corner: corner for corner in plot_curves.CORNERS}
    paths = plot_curves.plot_low_gain(curves, rows, corners, "schematic", tmp_path)
    paths += [plot_curves.plot_both_gains(curves, curves, corners, "schematic", name, tmp_path)
              for name in ("S22", "S12")]
    paths += plot_curves.plot_power_down(curves, corners, "schematic", tmp_path)
    assert sorted(path.name for path in paths) == [
        "s11_zoom_lg.png", "s11_zoom_pd.png", "s12_zoom_gains.png", "s21_zoom_lg.png",
        "s21_zoom_pd.png", "s22_zoom_gains.png"]
    assert all(path.stat().st_size > 1000 for path in paths)
