import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import modelfit, spectrum
from measure.signals import MeasureError

FREQUENCY = np.logspace(4, 9, 101)


# FIT
def test_one_pole_known_answer():
    response = modelfit.one_pole(FREQUENCY, 2000.0, 120e6)
    fitted = modelfit.fit_one_pole(FREQUENCY, response)
    assert fitted["gain"] == pytest.approx(2000.0, rel=1e-6)
    assert fitted["pole_hz"] == pytest.approx(120e6, rel=1e-6)
    assert fitted["rms"] < 1e-6


def test_amplifier_fit_returns_its_own_parameters():
    truth = {"rz": modelfit.RZ, "rf_high": 1975.0, "rf_low": 244.0, "rin": 110.0, "lin": 30e-9,
             "cin": 1.5e-12, "cz_high": 1.1e-12, "cz_low": 5.5e-12, "tau": 0.7e-9, "rout": 120.0}
    s = 2j * np.pi * FREQUENCY
    y_sipm = s * 5e-12 + 1 / 20e3
    y_load = s * 50e-15 + s * 1e-12 / (1 + s * 500 * 1e-12)
    zt = {(high, sipm): modelfit.closed_loop(FREQUENCY, truth, high, y_sipm if sipm else 0.0, y_load)
          for high in (True, False) for sipm in (True, False)}
    fitted = modelfit.fit_amplifier(FREQUENCY, zt, y_sipm, y_load)
    for name in modelfit.FITTED:
        assert fitted[name] == pytest.approx(truth[name], rel=2e-2), name
    assert fitted["rf_high"] == pytest.approx(1975.0, rel=2e-3)


def test_load_network_known_answer():
    s = 2j * np.pi * FREQUENCY
    fitted = modelfit.load_network(FREQUENCY, s * 40e-15 + s * 1.1e-12 / (1 + s * 450 * 1.1e-12))
    assert fitted["c_direct"] == pytest.approx(40e-15, rel=1e-3)
    assert fitted["r_series"] == pytest.approx(450.0, rel=1e-3)
    assert fitted["c_series"] == pytest.approx(1.1e-12, rel=1e-3)


def test_fit_refuses_a_garbled_curve():
    response = modelfit.one_pole(FREQUENCY, 2000.0, 120e6)
    response[40] = np.nan
    with pytest.raises(MeasureError):
        modelfit.fit_one_pole(FREQUENCY, response)
    with pytest.raises(MeasureError):
        modelfit.fit_amplifier(FREQUENCY, {(True, True): response}, 0.0, 0.0)


# SPECTRUM
def two_peaks(first_height, second_height, valley_height):
    """Smoothed counts with peaks at 1 and 2 and a flat valley between them."""
    centres = np.linspace(0, 3, 301)
    counts = np.zeros_like(centres)
    counts[np.abs(centres - 1) < 0.2] = valley_height
    counts[np.abs(centres - 2) < 0.2] = valley_height
    counts[(centres > 1) & (centres < 2)] = valley_height
    counts[100] = first_height
    counts[200] = second_height
    return centres, counts


@pytest.mark.parametrize("first, second", [(150.0, 100.0), (100.0, 150.0)])
def test_valley_ratio_known_answer_in_both_orders(first, second):
    centres, counts = two_peaks(first, second, 30.0)
    ratio, one, two = spectrum.valley_ratio(centres, counts, 1.0)
    assert ratio == pytest.approx(30.0 / second)
    assert one == pytest.approx(1.0)
    assert two == pytest.approx(2.0)


def test_valley_ratio_of_gaussian_peaks():
    centres = np.linspace(-0.5, 3.5, 801)
    width = 0.3
    counts = (0.149 * np.exp(-(centres - 1) ** 2 / (2 * width ** 2))
              + 0.224 * np.exp(-(centres - 2) ** 2 / (2 * width ** 2)))
    ratio, _, _ = spectrum.valley_ratio(centres, counts, 1.0)
    between = (centres >= 1) & (centres <= 2)
    second = counts[np.argmin(np.abs(centres - 2))]
    assert ratio == pytest.approx(counts[between].min() / second, rel=1e-3)
    assert 0.1 < ratio < 0.9


def test_spectrum_is_fixed_by_its_seed():
    peaks = [0.0, 0.076, 0.151, 0.226, 0.300]
    first = spectrum.amplitudes(peaks, -0.05, -3.4, 0.8e-3, 2000, seed=3)
    second = spectrum.amplitudes(peaks, -0.05, -3.4, 0.8e-3, 2000, seed=3)
    assert np.array_equal(first, second)
    edges, counts, smoothed = spectrum.histogram(first, peaks[1])
    assert counts.sum() == 2000
    ratio, one, _ = spectrum.valley_ratio((edges[:-1] + edges[1:]) / 2, smoothed, peaks[1])
    assert ratio < 0.05
    assert one == pytest.approx(peaks[1], abs=peaks[1] / 10)


def test_spectrum_refuses_bad_input():
    with pytest.raises(MeasureError):
        spectrum.amplitudes([0.0, 0.076, 0.05], 0.0, 0.0, 1e-3, 100, seed=1)
    with pytest.raises(MeasureError):
        spectrum.histogram([0.1, np.nan], 0.076)
    centres, counts = two_peaks(150.0, 100.0, 30.0)
    with pytest.raises(MeasureError):
        spectrum.valley_ratio(centres[:150], counts[:150], 1.0)


def test_model_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = ROOT
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
