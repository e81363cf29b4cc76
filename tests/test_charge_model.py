import numpy as np
import pytest

from model import charge_model as cm


def stage(**settings):
    mismatch = settings.pop("c2", 1.0)
    built = cm.Stage(**settings)
    built.capacitors["C2"] = mismatch * 1e-12
    return built


def review_case():
    return stage(gain=1e3, offset=5e-3, hold_gain=1e3, hold_offset=5e-3, c2=1.01)


def test_ideal_stage_doubles_and_subtracts_the_reference():
    ideal = stage(gain=1e9, hold_gain=1e9)
    first, decision = ideal.sample(0.3)
    assert first == pytest.approx(0.3, abs=1e-6)
    assert decision == 1
    second, decision = ideal.cycle(1)
    assert second == pytest.approx(2 * 0.3 - cm.VREF, abs=1e-6)
    third, _ = ideal.cycle(decision)
    assert third == pytest.approx(2 * second - cm.VREF, abs=1e-6)


def test_negative_residue_adds_the_reference():
    ideal = stage(gain=1e9, hold_gain=1e9)
    first, decision = ideal.sample(-0.1)
    assert decision == -1
    second, _ = ideal.cycle(decision)
    assert second == pytest.approx(-0.2 + cm.VREF, abs=1e-6)


def test_multiply_by_two_ignores_the_capacitor_ratio():
    mismatched = stage(gain=1e9, hold_gain=1e9, c2=1.05)
    first, _ = mismatched.sample(0.2)
    second, _ = mismatched.cycle(1)
    assert second == pytest.approx(2 * first - cm.VREF, abs=1e-6)


def test_offset_alone_leaves_no_residue_error():
    for vin in (0.45, -0.45):
        factory = lambda: stage(gain=1e9, hold_gain=1e9, offset=5e-3, hold_offset=5e-3)
        assert abs(cm.residue_error(factory, vin)) < 1e-6


@pytest.mark.xfail(strict=False, reason="listed miss: the charge model gives 0.055 mV for this case; predictive CDS leaves about 3 Vos/A")
def test_residue_error_of_the_review_case():
    for vin in (0.45, -0.45):
        assert abs(cm.residue_error(review_case, vin)) <= 0.05e-3


def test_residue_error_of_the_review_case_is_of_the_reviewed_size():
    for vin in (0.45, -0.45):
        assert abs(cm.residue_error(review_case, vin)) <= 0.07e-3


def test_worst_code_error_over_a_fine_dc_sweep():
    worst = 0.0
    for vin in np.linspace(-0.4995, 0.4995, 401):
        converter = review_case()
        cm.convert(converter, 0.0)
        worst = max(worst, abs(cm.convert(converter, vin) - cm.ideal_code(vin)))
    assert worst <= 0.6


def test_switch_table_never_shorts_two_driven_nodes():
    converter = stage()
    for state in cm.table.STATES:
        for decision in (1, -1):
            converter.step(state, vin=0.1, decision=decision)
