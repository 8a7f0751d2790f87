import math

import numpy
import pytest

from kerbuf import model

NMOS = model.Mismatch(vt=0.007, beta=0.0, width=0.0, length=0.0)


def device(name="m", gm=100e-6, current=10e-6, width=10e-6, length=10e-6, degeneration=0.0, mismatch=NMOS):
    return model.Device(name, gm, current, width, length, degeneration, mismatch)


def test_one_kilohm_at_27_c():
    assert model.resistor_noise(1e3, 27) == pytest.approx(4.0710e-9, rel=1e-4)


def test_resistor_noise_grows_with_the_root_of_resistance_and_kelvin():
    assert model.resistor_noise(4e3, 27) == pytest.approx(2 * model.resistor_noise(1e3, 27))
    ratio = model.resistor_noise(1e3, 105) / model.resistor_noise(1e3, -40)
    assert ratio == pytest.approx(math.sqrt((105 + 273.15) / (-40 + 273.15)))


def test_source_alone():
    result = model.input_noise(1e-3, {}, 1e3, 27)
    assert result.total == pytest.approx(model.resistor_noise(1e3, 27))


def test_group_referred_by_the_input_gm():
    result = model.input_noise(1e-3, {"pairs": 4e-12}, 1e3, 27)
    assert result.terms["pairs"] == pytest.approx(4e-9)
    assert result.total == pytest.approx(math.hypot(4e-9, model.resistor_noise(1e3, 27)))
    doubled = model.input_noise(2e-3, {"pairs": 4e-12}, 1e3, 27)
    assert doubled.terms["pairs"] == pytest.approx(2e-9)


@pytest.mark.parametrize("density", [-1e-12, float("nan"), "1e-12", None])
def test_garbled_group_fails(density):
    with pytest.raises(model.ModelError):
        model.input_noise(1e-3, {"pairs": density}, 1e3, 27)


@pytest.mark.parametrize("gm", [0.0, -1e-3, float("inf")])
def test_input_gm_must_be_positive(gm):
    with pytest.raises(model.ModelError):
        model.input_noise(gm, {}, 1e3, 27)


def test_error_db_in_both_orders():
    assert model.error_db(10.0, 10.0 * 10 ** (1 / 20)) == pytest.approx(1.0)
    assert model.error_db(10.0 * 10 ** (1 / 20), 10.0) == pytest.approx(1.0)
    assert model.error_db(3.0, 3.0) == 0.0
    with pytest.raises(model.ModelError):
        model.error_db(0.0, 1.0)


def test_pelgrom_on_100_um2():
    assert model.pelgrom(0.007, 10e-6, 10e-6) == pytest.approx(0.7e-3)
    assert model.pelgrom(0.007, 40e-6, 10e-6) == pytest.approx(0.35e-3)


def test_one_pair_offset():
    pair = [device("p"), device("n")]
    assert model.offset_sigma(100e-6, pair) == pytest.approx(math.sqrt(2) * 0.7e-3)


def test_degeneration_divides_by_one_plus_gm_r():
    plain = model.current_sigma(device())
    degenerated = model.current_sigma(device(degeneration=10e3))
    assert degenerated == pytest.approx(plain / 2)


def test_beta_term_scales_with_current():
    beta_only = model.Mismatch(vt=0.0, beta=0.005, width=0.0, length=0.0)
    assert model.current_sigma(device(current=10e-6, width=1e-6, length=1e-6, mismatch=beta_only)) == \
        pytest.approx(50e-9)


def test_no_devices_fails():
    with pytest.raises(model.ModelError):
        model.offset_sigma(1e-3, [])


def test_gm_sigma_of_two_equal_devices():
    vt_only = device(width=30e-6, length=30e-6)
    # curvature 10 /V turns 7/30 mV of threshold into 0.233% of gm, per device
    assert model.gm_sigma(vt_only, vt_only, 10.0) == pytest.approx(math.sqrt(2) * 10 * 0.007 / 30)


def geometric(step, first=80e-6):
    return [first * (1 + step) ** code for code in range(16)]


def flat_spread(value=1.0):
    return {code: [value] * 9 for code in range(16)}


def test_quantisation_within_half_a_step():
    curve = geometric(0.02)
    result = model.trim(curve, curve, flat_spread(), 0.0, 100e-6)
    assert result.step == pytest.approx(0.02)
    assert numpy.max(numpy.abs(result.errors)) <= 0.0101
    assert numpy.max(numpy.abs(result.errors)) > 0.009
    assert result.yield_trimmed == 1.0


def test_wide_step_loses_yield():
    curve = geometric(0.08)
    result = model.trim(curve, curve, flat_spread(), 0.0, 100e-6)
    expected = (math.log(1.03) - math.log(0.97)) / math.log(1.08)
    assert result.yield_trimmed == pytest.approx(expected, abs=0.01)


def test_mismatch_sigma_comes_through():
    curve = geometric(0.001, 100e-6 / 1.001 ** 7.5)
    result = model.trim(curve, curve, flat_spread(), 0.01, 100e-6)
    assert numpy.std(result.errors) == pytest.approx(0.01, rel=0.05)


def test_monitor_offset_against_m1_is_not_trimmed_out():
    monitor = geometric(0.001, 100e-6 / 1.001 ** 7.5)
    reference = [value * 1.02 for value in monitor]
    result = model.trim(monitor, reference, flat_spread(), 0.0, 100e-6)
    assert numpy.mean(result.errors) == pytest.approx(0.02, abs=0.001)


def test_spread_picks_the_worst_point_in_either_order():
    curve = geometric(0.02)
    first = {code: [1.10, 1.0, 1.0] for code in range(16)}
    last = {code: [1.0, 1.0, 1.10] for code in range(16)}
    for spread in (first, last):
        result = model.trim(curve, curve, spread, 0.0, 100e-6)
        assert result.yield_spread == 0.0
        assert numpy.min(result.spreads) > 0.08
    low = {code: [0.90, 1.0, 1.0] for code in range(16)}
    assert model.trim(curve, curve, low, 0.0, 100e-6).yield_spread == 0.0


def test_fixed_seed_repeats():
    curve = geometric(0.02)
    first = model.trim(curve, curve, flat_spread(), 0.003, 100e-6)
    second = model.trim(curve, curve, flat_spread(), 0.003, 100e-6)
    assert numpy.array_equal(first.errors, second.errors)


def test_tie_goes_to_the_lower_code_in_either_order():
    assert int(model.nearest_codes(numpy.array([99e-6, 101e-6]), 100e-6)) == 0
    assert int(model.nearest_codes(numpy.array([101e-6, 99e-6]), 100e-6)) == 0


def test_too_few_samples_fail():
    curve = geometric(0.02)
    with pytest.raises(model.ModelError):
        model.trim(curve, curve, flat_spread(), 0.0, 100e-6, samples=9999)


@pytest.mark.parametrize("curve", [geometric(0.02)[:15], geometric(0.02)[:15] + [float("nan")],
                                   geometric(0.02)[:15] + [0.0]])
def test_garbled_curve_fails(curve):
    with pytest.raises(model.ModelError):
        model.trim(curve, geometric(0.02), flat_spread(), 0.0, 100e-6)


def test_target_outside_the_range_fails():
    curve = geometric(0.02)
    with pytest.raises(model.ModelError):
        model.trim(curve, curve, flat_spread(), 0.0, 500e-6)


def test_missing_spread_fails():
    curve = geometric(0.02)
    spread = flat_spread()
    del spread[5]
    with pytest.raises(model.ModelError):
        model.trim(curve, curve, spread, 0.0, 100e-6)
