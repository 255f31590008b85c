import numpy as np
import pytest

from benches import agreement
from nahvel import measure


def test_step_error_known_answer():
    measured = np.array([1e-9, 0.5e-9, 0.1e-9])
    predicted = np.array([1e-9, 0.4e-9, 0.1e-9])
    assert agreement.step_error_pct(measured, predicted, 1e-9) == pytest.approx(10.0)
    assert agreement.step_error_pct(predicted, measured, 1e-9) == pytest.approx(10.0)
    assert agreement.step_error_pct(measured, predicted, -2e-9) == pytest.approx(5.0)


def test_step_error_worst_in_either_order():
    measured = np.array([0.0, 0.3e-9, -0.2e-9])
    predicted = np.array([0.0, 0.1e-9, 0.1e-9])
    assert agreement.step_error_pct(measured, predicted, 1e-9) == pytest.approx(30.0)
    assert agreement.step_error_pct(measured[::-1], predicted[::-1], 1e-9) == pytest.approx(30.0)


def test_step_error_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        agreement.step_error_pct([], [], 1e-9)
    with pytest.raises(measure.MeasureError):
        agreement.step_error_pct([1e-9, 0.0], [1e-9], 1e-9)
    with pytest.raises(measure.MeasureError):
        agreement.step_error_pct([1e-9], [1e-9], 0.0)
