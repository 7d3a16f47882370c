import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit
import velt_va


def test_committed_model_is_the_generator_output():
    assert (ROOT / "model" / "velt.va").read_text() == velt_va.text()


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(1, 6, 26)
    density = np.sqrt((30e-9) ** 2 + (8e-6) ** 2 / frequency)
    white, flicker = fit.noise_fit({"frequency": frequency, "onoise_spectrum": density}, 1e5)
    assert white == pytest.approx(30e-9, rel=1e-6)
    assert flicker == pytest.approx(8e-6, rel=1e-6)


def test_crossover_of_a_two_pole_loop():
    # GBW 4 MHz, pole 10 MHz: |T| = 1 where (f/4M) sqrt(1 + (f/10M)^2) = 1
    frequency = np.logspace(3, 8, 2001)
    loop = 4e6 / (1j * frequency) / (1 + 1j * frequency / 10e6)
    table = {"frequency": frequency, "gain_db": 20 * np.log10(abs(loop)),
             "phase_deg": np.degrees(np.angle(loop))}
    fc, margin = fit.crossover(table)
    expected = 10e6 * math.sqrt((math.sqrt(1 + 4 * (4e6 / 10e6) ** 2) - 1) / 2)
    assert fc == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 10e6)), abs=0.05)


def test_loop_that_never_crosses_fails():
    table = {"frequency": np.array([1.0, 10.0]), "gain_db": np.array([-1.0, -3.0]),
             "phase_deg": np.array([-90.0, -90.0])}
    with pytest.raises(fit.FitError):
        fit.crossover(table)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" frequency onoise_spectrum\n 1.0 2.0\n 2.0 x3\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" frequency onoise_spectrum\n 1.0 2.0\n 2.0\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "none.dat")
