import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jitter, linear  # noqa: E402
from model.params import BlockParams  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_block_params.json"
NOISE = {"frequency_hz": 800e6, "phase_noise": [[1e5, -78.0], [1e6, -98.0], [1e7, -118.0]],
         "tdc_jitter_s": 1e-12, "retime_jitter_s": 1e-12}


@pytest.fixture
def params():
    params = BlockParams.load(CASE)
    params.noise = dict(NOISE)
    return params


def test_flat_spectrum_integrates_to_its_known_jitter():
    offsets = jitter.offset_grid()
    psd = np.full_like(offsets, 2e-10)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert jitter.integrated_jitter_s(offsets, psd) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(14.06e-12, rel=1e-3)


def test_falling_spectrum_integrates_to_its_known_jitter():
    # -98 dBc/Hz at 1 MHz falling 20 dB a decade
    offsets = jitter.offset_grid()
    psd = 2 * 10 ** (-9.8) * (1e6 / offsets) ** 2
    variance = 2 * 10 ** (-9.8) * 1e12 * (1 / 10e3 - 1 / 25e6)
    expected = math.sqrt(variance) / (2 * math.pi * 800e6)
    assert jitter.integrated_jitter_s(offsets, psd) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("offsets, psd", [
    (np.geomspace(1e5, 25e6, 50), np.ones(50)),
    (np.geomspace(1e4, 1e6, 50), np.ones(50)),
    (np.geomspace(1e4, 25e6, 50), -np.ones(50)),
    (np.geomspace(1e4, 25e6, 50)[::-1], np.ones(50)),
    (np.geomspace(1e4, 25e6, 50), np.ones(49)),
])
def test_short_or_garbled_spectra_fail(offsets, psd):
    with pytest.raises(ValueError):
        jitter.integrated_jitter_s(offsets, psd)


def test_table_is_interpolated_extended_and_scaled():
    offsets = np.array([1e4, 1e6, 3.16227766e6, 25e6])
    level = jitter.dco_phase_noise_dbc(NOISE, offsets)
    assert level[1] == pytest.approx(-98.0)
    assert level[2] == pytest.approx(-108.0, abs=0.01)
    assert level[0] == pytest.approx(-58.0)
    half = dict(NOISE, frequency_hz=400e6)
    assert jitter.dco_phase_noise_dbc(half, offsets)[1] == pytest.approx(-98.0 + 6.02, abs=0.01)


@pytest.mark.parametrize("noise", [{}, {"frequency_hz": 800e6}, {"phase_noise": [[1e6, -98.0], [1e7, -118.0]]},
                                   {"frequency_hz": 800e6, "phase_noise": [[1e6, -98.0]]},
                                   {"frequency_hz": 800e6, "phase_noise": [[1e6, -98.0], [1e5, -78.0]]},
                                   {"frequency_hz": 800e6, "phase_noise": [[1e6, -98.0], [1e7, "low"]]}])
def test_missing_or_garbled_dco_noise_fails(noise):
    with pytest.raises(ValueError):
        jitter.dco_phase_noise_dbc(noise, [1e6])


def test_quantisation_of_even_and_alternating_codes():
    even = [(i - 7.5) * 30e-12 for i in range(16)]
    assert jitter.quantisation_variance_s2(even) == pytest.approx((30e-12) ** 2 / 12)
    widths = [21e-12 if i % 2 else 56e-12 for i in range(15)]
    alternating = np.concatenate(([0.0], np.cumsum(widths)))
    chosen = [widths[code - 1] for code in jitter.QUANTISED_CODES]
    expected = sum(w**3 for w in chosen) / 12 / sum(chosen)
    assert jitter.quantisation_variance_s2(alternating) == pytest.approx(expected)
    assert expected > (np.mean(chosen)) ** 2 / 12 * 1.2


def test_sources_and_total(params):
    result = jitter.jitter_by_source(params)
    assert set(result) == {"dco", "tdc_quantisation", "fine_step", "reference", "thermal", "total"}
    assert result["total"] == pytest.approx(math.sqrt(sum(v**2 for k, v in result.items() if k != "total")))
    assert 2e-12 < result["dco"] < 8e-12
    assert 0.5e-12 < result["reference"] < 2e-12


def test_faster_loop_filters_more_dco_and_passes_more_tdc_noise(params):
    slow = linear.Loop(1.0, 0.08, 1 / 1024, 0.2)
    fast = linear.Loop(2.0, 0.08, 1 / 2048, 0.2)
    slow_jitter = jitter.jitter_by_source(params, slow)
    fast_jitter = jitter.jitter_by_source(params, fast)
    assert fast_jitter["dco"] < 0.8 * slow_jitter["dco"]
    assert fast_jitter["tdc_quantisation"] > 1.2 * slow_jitter["tdc_quantisation"]


def test_missing_thermal_noise_fails(params):
    del params.noise["tdc_jitter_s"]
    with pytest.raises(ValueError):
        jitter.jitter_by_source(params)
