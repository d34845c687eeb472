import numpy as np
import pytest

from bench import rest_post
from measure.waveform import MeasureError


def ramp(first_ma, last_ma, stop=30e-9, points=301):
    # source current is negative while the supply delivers
    time = np.linspace(0.0, stop, points)
    return time, -1e-3 * np.linspace(first_ma, last_ma, points)


def test_known_mean_current():
    time, current = ramp(1.0, 4.0)
    assert rest_post.drain_current_ma(time, current, 15e-9, 30e-9) == pytest.approx(3.25, rel=1e-3)


def test_sign_follows_the_supply():
    time, current = ramp(-2.0, -2.0)
    assert rest_post.drain_current_ma(time, current, 15e-9, 30e-9) == pytest.approx(-2.0, rel=1e-3)


def test_window_outside_the_run_fails():
    time, current = ramp(1.0, 1.0)
    with pytest.raises(MeasureError):
        rest_post.drain_current_ma(time, current, 15e-9, 40e-9)


def test_reversed_window_fails():
    time, current = ramp(1.0, 1.0)
    with pytest.raises(MeasureError):
        rest_post.drain_current_ma(time, current, 30e-9, 15e-9)


@pytest.mark.parametrize("order", [("disabled", "stopped"), ("stopped", "disabled")])
def test_worst_state_in_both_orders(order):
    values = {"disabled": 0.02, "stopped": 0.7}
    currents = {state: values[state] for state in order}
    assert rest_post.worst(currents) == ("stopped", 0.7)


def test_no_state_fails():
    with pytest.raises(MeasureError):
        rest_post.worst({})


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        rest_post.main()
