# ==============================================================================
# test_model_fit.py  Known answers for the channel model's parameter fit
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import model_bench  # noqa: E402


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_results_read_last_value():
    text = "result gain_1k_db 40.0\nnote\nresult gain_1k_db 44.05\nresult balance -2.3E-03\n"
    assert fit.read_results(text, ("gain_1k_db", "balance")) == {"gain_1k_db": 44.05, "balance": -2.3e-3}


def test_missing_result_fails():
    with pytest.raises(fit.FitError, match="no result balance"):
        fit.read_results("result gain_1k_db 44.05\n", ("gain_1k_db", "balance"))


def test_garbled_result_fails():
    # a failed vector leaves ngspice's echo empty or with text in place of the number
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_results("result gain_1k_db 4.4Note: Starting dynamic gmin stepping\n", ("gain_1k_db",))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_results("result gain_1k_db \n", ("gain_1k_db",))


def test_problems_found_and_kit_warnings_passed():
    text = ("OSDI(debug) n.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
            "Note: Transient op started\nError: no such vector v(vlp)\n")
    assert fit.problems(text) == ["Note: Transient op started", "Error: no such vector v(vlp)"]
    assert fit.problems("Note: Dynamic gmin stepping completed\n") == []
    recovered = "Warning: singular matrix:  check node xpreamp.net_1\nNote: Starting dynamic gmin stepping\n"
    assert fit.problems(recovered) == []
    assert fit.problems(recovered + "Note: Transient op started\n") == ["Note: Transient op started"]
    assert fit.problems("Error: singular matrix\n") == ["Error: singular matrix"]


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def one_pole(frequency, gain, corner, sign=-1):
    return sign * gain / (1 + 1j * frequency / corner)


SERVO_SWEEP = numpy.logspace(-6, 5, 111)


def test_pole_response_known():
    gain, corner = fit.pole_response(SERVO_SWEEP, one_pole(SERVO_SWEEP, 0.98, 7.4e-4), -1)
    assert gain == pytest.approx(0.98, rel=1e-3)
    assert corner == pytest.approx(7.4e-4, rel=1e-3)


def test_pole_response_of_a_follower_low_pass():
    gain, corner = fit.pole_response(SERVO_SWEEP, one_pole(SERVO_SWEEP, 0.874, 6.2, sign=1), 1)
    assert gain == pytest.approx(0.874, rel=1e-3)
    assert corner == pytest.approx(6.2, rel=1e-3)


def test_pole_response_ignores_feedthrough_and_later_pole():
    # the stack's capacitance passes 1.7e-5 of the drive at high frequency,
    # which brings the phase back to its DC value above about 40 Hz
    response = one_pole(SERVO_SWEEP, 0.98, 7.4e-4) - 1.7e-5
    gain, corner = fit.pole_response(SERVO_SWEEP, response, -1)
    assert gain == pytest.approx(0.98, rel=0.01)
    assert corner == pytest.approx(7.4e-4, rel=0.05)
    response = one_pole(SERVO_SWEEP, 9.1, 2.2e3) / (1 + 1j * SERVO_SWEEP / 2e5)
    assert fit.pole_response(SERVO_SWEEP, response, -1)[1] == pytest.approx(2.2e3, rel=0.05)


def test_pole_response_of_wrong_sign_fails():
    with pytest.raises(fit.FitError, match="start flat"):
        fit.pole_response(SERVO_SWEEP, one_pole(SERVO_SWEEP, 0.98, 7.4e-4, sign=1), -1)
    with pytest.raises(fit.FitError, match="start flat"):
        fit.pole_response(SERVO_SWEEP, one_pole(SERVO_SWEEP, 0.874, 6.2), 1)


def test_pole_response_without_a_corner_fails():
    flat = numpy.full(SERVO_SWEEP.size, -0.98 + 0j)
    with pytest.raises(fit.FitError, match="integrator"):
        fit.pole_response(SERVO_SWEEP, flat, -1)


def test_pole_response_of_garbled_sweep_fails():
    response = one_pole(SERVO_SWEEP, 0.98, 7.4e-4)
    with pytest.raises(fit.FitError, match="one response a frequency"):
        fit.pole_response(SERVO_SWEEP, response[:-1], -1)
    garbled = response.copy()
    garbled[50] = numpy.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.pole_response(SERVO_SWEEP, garbled, -1)
    with pytest.raises(fit.FitError, match="sign"):
        fit.pole_response(SERVO_SWEEP, response, 0)


def test_upper_edge_known():
    frequency = numpy.logspace(1, 8, 141)
    response = 1.0 / (1 + 1j * frequency / 2e6)
    assert fit.upper_edge(frequency, response, 1e3) == pytest.approx(2e6, rel=0.01)


def test_flat_response_has_no_edge():
    frequency = numpy.logspace(1, 8, 141)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.upper_edge(frequency, numpy.ones_like(frequency), 1e3)


def test_falling_frequency_fails():
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.upper_edge(numpy.array([1e3, 1e2, 1e4]), numpy.ones(3), 1e3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_terms_known():
    frequency = numpy.logspace(0, 4, 81)
    white, flicker = 6.8e-16, 2.2e-11
    found = fit.noise_terms(frequency, numpy.sqrt(white + flicker / frequency), 10, 7500)
    assert found[0] == pytest.approx(white, rel=0.02)
    assert found[1] == pytest.approx(flicker, rel=0.02)


def test_noise_terms_keep_the_power():
    # a servo's density that falls faster than 1/f near the top of the band
    frequency = numpy.logspace(0, 4, 81)
    density = 1.4e-5 / numpy.sqrt(frequency) / (1 + (frequency / 3e3) ** 2)
    white, flicker = fit.noise_terms(frequency, density, 10, 7500)
    power = numpy.trapezoid(density[(frequency >= 10) & (frequency <= 7500)] ** 2,
                            frequency[(frequency >= 10) & (frequency <= 7500)])
    assert white == 0
    assert white * 7490 + flicker * math.log(750) == pytest.approx(power, rel=0.05)


def test_non_positive_density_fails():
    frequency = numpy.logspace(0, 4, 81)
    density = numpy.full_like(frequency, 1e-8)
    density[40] = 0
    with pytest.raises(fit.FitError, match="not positive"):
        fit.noise_terms(frequency, density, 10, 7500)


def test_input_noise_adds_in_power():
    total = fit.input_noise([3e-8], [4e-7], 0.1)
    assert total[0] == pytest.approx(5e-8)
    with pytest.raises(fit.FitError, match="differ"):
        fit.input_noise([3e-8, 1e-8], [4e-7], 0.1)


# ------------------------------------------------------------------------------
# Preamp
# ------------------------------------------------------------------------------

def test_saturation_curve_known():
    level = numpy.linspace(-0.2, 0.2, 81)
    current = 4.3e-6 * fit.knee_shape(level, 4.3e-6 / 1.2e-4, 6.5)
    limit, knee = fit.saturation_curve(level, current + 1e-9, 1.2e-4)
    assert limit == pytest.approx(4.3e-6, rel=1e-3)
    assert knee == pytest.approx(6.5, abs=0.05)


def test_saturation_curve_of_wrong_sign_fails():
    level = numpy.linspace(-0.2, 0.2, 81)
    with pytest.raises(fit.FitError, match="straddle"):
        fit.saturation_curve(level, -4.3e-6 * numpy.tanh(level / 0.04), 1.2e-4)


def test_tanh_limit_known():
    limit, slope, level = 11e-6, 1.235e-4, 0.0378
    falling = slope * (1 - math.tanh(slope * level / limit) ** 2)
    assert fit.tanh_limit(slope, falling, level) == pytest.approx(limit, rel=1e-6)
    assert fit.tanh_limit(slope, falling, -level) == pytest.approx(limit, rel=1e-6)


def test_tanh_limit_of_rising_slope_fails():
    with pytest.raises(fit.FitError, match="outside"):
        fit.tanh_limit(1e-4, 2e-4, 0.03)


def test_rejection_known():
    assert fit.rejection_db(1e-4, 1e-7, 0, 0.1) == pytest.approx(60.0)
    assert fit.rejection_db(1e-4, 1e-7, 1e-3, 0.1) == pytest.approx(-20 * math.log10(1.1e-3))
    with pytest.raises(fit.FitError, match="zero"):
        fit.rejection_db(0, 1e-7, 0, 0.1)


def test_gain_error_either_order():
    assert fit.gain_error_db(44.09, 44.04) == pytest.approx(0.05)
    assert fit.gain_error_db(44.04, 44.09) == pytest.approx(0.05)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.gain_error_db(float("nan"), 44.04)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_every_fitted_parameter_is_in_the_model():
    source = (ROOT / "models" / "channel_model.va").read_text()
    declared = set(re.findall(r"^parameter real (\w+)", source, re.MULTILINE))
    assert {name for name, _ in model_bench.PARAMETERS} <= declared


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.environment()
