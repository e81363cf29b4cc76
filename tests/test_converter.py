import dataclasses
import math

import numpy as np
import pytest

from model import charge_model as cm
from model import converter as cv


def parameters(**changes):
    values = dict(temperature_c=27.0, main_gain_db=60.0, main_offset_mv=5.0, main_tau_ns=1e-3, main_noise_uv=0.0,
                  hold_gain_db=60.0, hold_offset_mv=5.0, hold_tau_ns=1e-3, hold_noise_uv=0.0,
                  comparator_offset_mv=0.1, comparator_noise_uv=0.0, mismatch_percent=0.0)
    values.update(changes)
    return cv.Parameters(**values)


def quantisation_limit(bits, amplitude, full_scale):
    lsb = full_scale / 2 ** bits
    return 10 * math.log10((amplitude ** 2 / 2) / (lsb ** 2 / 12))


# SNDR

def test_ideal_converter_is_quantisation_limited():
    limit = quantisation_limit(10, cv.AMPLITUDE, 1.0)
    assert limit == pytest.approx(60.96, abs=0.02)
    found = cv.draw_sndr(cv.ideal_parameters(), None, noise=False)
    assert found == pytest.approx(limit, abs=0.1)


def test_sndr_of_a_known_noise():
    # A sine with white noise of rms sigma: SNDR = 10 log10(A^2 / 2 / sigma^2).
    generator = np.random.default_rng(3)
    sigma = 1e-3
    record = cv.sine() + sigma * generator.standard_normal(cv.SAMPLES)
    assert cv.sndr_db(record) == pytest.approx(10 * math.log10(cv.AMPLITUDE ** 2 / 2 / sigma ** 2), abs=0.1)


def test_sndr_counts_a_harmonic_as_distortion_and_ignores_dc():
    second = 0.01 * cv.AMPLITUDE * np.sin(2 * np.pi * 2 * cv.CYCLES * np.arange(cv.SAMPLES) / cv.SAMPLES)
    assert cv.sndr_db(cv.sine() + second + 0.2) == pytest.approx(40.0, abs=0.01)


def test_codes_to_volts_spans_the_full_scale():
    assert cv.volts([0, 1023]) == pytest.approx([-0.5 + cm.LSB / 2, 0.5 - cm.LSB / 2])


# DC codes

def test_vectorised_path_matches_the_stage_on_a_dc_sweep():
    chosen = parameters()
    inputs = np.linspace(-0.4995, 0.4995, 41)
    found = cv.code(inputs, chosen)
    expected = []
    for vin in inputs:
        stage = cv.build_stage(chosen)
        cm.convert(stage, 0.0)
        expected.append(cm.convert(stage, vin))
    assert list(found) == expected


def test_vectorised_residues_match_the_stage():
    chosen = parameters(main_gain_db=50.0, hold_offset_mv=-3.0)
    steps = cv.Steps(cv.build_stage(chosen), chosen, noise=False)
    start = cv.warm_start(steps)
    values = start.copy()
    for state, _, _ in cv.schedule()[:4]:
        matrix, base, slope, _ = steps.affine(state, 1)
        values = matrix @ values + base + slope * 0.3
    stage = cv.build_stage(chosen)
    cm.convert(stage, 0.0)
    first, _ = stage.sample(0.3)
    assert values[steps.out[0]] - values[steps.out[1]] == pytest.approx(first, abs=1e-9)


def test_known_gain_error_gives_the_known_code_error(monkeypatch):
    # A reference 1% low shrinks the LSB by 1%, so vin converts as vin / 0.99 does on the right one.
    # Capacitor ratios give no such error: the input is sampled on the capacitor that subtracts Vref.
    monkeypatch.setattr(cm, "VREF", 0.99 * cm.VREF)
    inputs = np.array([0.4, -0.3, 0.123])
    expected = np.floor(inputs / 0.99 / cm.LSB + 512).astype(int)
    assert list(cv.code(inputs, cv.ideal_parameters())) == list(expected)
    assert list(expected - np.floor(inputs / cm.LSB + 512).astype(int)) == [4, -3, 2]


def test_capacitor_ratios_leave_the_codes_alone():
    chosen = cv.ideal_parameters()
    scales = {("C1", side): 1.03 for side in cm.SIDES} | {("C4", "p"): 0.98}
    steps = cv.Steps(cv.build_stage(chosen, scales=scales), chosen, noise=False)
    inputs = np.array([0.4, -0.3, 0.123])
    codes, _ = cv.run(steps, inputs, None, cv.warm_start(steps))
    assert list(codes) == list(np.floor(inputs / cm.LSB + 512).astype(int))


def test_ideal_dc_codes_round_down_to_the_lsb():
    inputs = np.array([-0.4995, -0.2502, -0.0004, 0.0004, 0.1, 0.4995])
    assert list(cv.code(inputs, cv.ideal_parameters())) == list(np.floor(inputs / cm.LSB + 512).astype(int))


def test_comparator_offset_moves_the_first_decision():
    assert cv.code(0.2e-3, parameters(comparator_offset_mv=0.0, main_offset_mv=0, hold_offset_mv=0)) >= 512
    assert cv.code(0.2e-3, parameters(comparator_offset_mv=0.5, main_offset_mv=0, hold_offset_mv=0)) <= 511


def test_slow_settling_costs_sndr():
    fast = cv.draw_sndr(parameters(main_tau_ns=100.0), None, noise=False)
    slow = cv.draw_sndr(parameters(main_tau_ns=600.0), None, noise=False)
    assert fast > 58
    assert slow < fast - 3


# noise

def test_kt_over_c_of_a_lone_capacitor():
    # C4 samples with a switch on each plate, so the charge across it has variance k T C4.
    chosen = cv.ideal_parameters()
    steps = cv.Steps(cv.build_stage(chosen), chosen)
    nodes, root = steps.sampled("P1", "P2", 1)
    covariance = root @ root.T
    where = {item: number for number, items in enumerate(nodes) for item in items}
    top, bottom = where[cm.plate("C4", "top", "p")], where[cm.plate("C4", "bottom", "p")]
    across = covariance[top, top] + covariance[bottom, bottom] - 2 * covariance[top, bottom]
    capacitance = steps.stage.capacitors["C4"]
    assert across == pytest.approx(cv.BOLTZMANN * 300.15 / capacitance, rel=0.01)


def test_noise_lowers_sndr_and_is_repeatable():
    chosen = parameters(main_noise_uv=100.0)
    first = cv.draw_sndr(chosen, 4)
    assert cv.draw_sndr(chosen, 4) == first
    assert first < cv.draw_sndr(chosen, 4, noise=False) - 0.5


def test_hotter_corner_is_noisier():
    cold = cv.draw_sndr(parameters(temperature_c=-40.0, mismatch_percent=1.0), 1)
    hot = cv.draw_sndr(parameters(temperature_c=105.0, mismatch_percent=1.0), 1)
    assert hot < cold


# mismatch draws

def test_same_seed_gives_the_same_draw():
    assert cv.mismatch(7, 0.01)[0] == cv.mismatch(7, 0.01)[0]


def test_different_seed_gives_a_different_draw():
    first, second = cv.mismatch(7, 0.01)[0], cv.mismatch(8, 0.01)[0]
    assert first != second
    spread = np.std([value - 1 for value in first.values()])
    assert 0.004 < spread < 0.02


def test_nominal_draw_has_no_mismatch():
    assert set(cv.mismatch(None, 0.01)[0].values()) == {1.0}


def test_worst_is_the_least_of_the_draws(monkeypatch):
    for order in ([58.0, 56.5, 57.0], [56.5, 58.0, 57.0]):
        found = iter(order)
        monkeypatch.setattr(cv, "draw_sndr", lambda *arguments, **settings: next(found))
        worst, values = cv.worst_sndr(parameters(), draws=3)
        assert worst == 56.5
        assert values == order


# parameters

def test_missing_parameter_fails_with_its_name():
    values = {field.name: 1.0 for field in dataclasses.fields(cv.Parameters)}
    del values["hold_tau_ns"]
    with pytest.raises(cv.ParameterError, match="missing parameter hold_tau_ns"):
        cv.Parameters.from_mapping(values)


def test_garbled_parameter_fails_with_its_name():
    values = {field.name: "1.0" for field in dataclasses.fields(cv.Parameters)}
    values["main_gain_db"] = "7O.5"
    with pytest.raises(cv.ParameterError, match="main_gain_db"):
        cv.Parameters.from_mapping(values)


def test_unknown_parameter_fails():
    values = {field.name: 1.0 for field in dataclasses.fields(cv.Parameters)}
    values["main_gain"] = 70.0
    with pytest.raises(cv.ParameterError, match="unknown parameter main_gain"):
        cv.Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [("main_tau_ns", 0.0), ("hold_noise_uv", -1.0), ("main_gain_db", math.nan),
                                         ("comparator_offset_mv", None), ("temperature_c", -300.0)])
def test_bad_parameter_values_fail(name, value):
    with pytest.raises(cv.ParameterError, match=name):
        parameters(**{name: value})
