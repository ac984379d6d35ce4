import numpy as np
import pytest

from donresi.lift import LiftError, lowest_lift, windows

TIME = np.linspace(0, 10e-6, 10001)


def test_known_answer():
    pin = np.full_like(TIME, 0.5)
    gate = np.where((TIME > 1e-6) & (TIME < 2e-6), 2.3, 0.0)
    # a dip to 1.9 V inside the window, and a deeper one outside it that must not count
    gate[1500] = 1.9
    gate[5000] = 0.2
    assert lowest_lift(TIME, gate, pin, [(1.1e-6, 1.9e-6)]) == pytest.approx(1.4)


def test_window_ends_are_interpolated():
    gate = 1.0 + TIME / 10e-6
    pin = np.zeros_like(TIME)
    assert lowest_lift(TIME, gate, pin, [(3.00005e-6, 4e-6)]) == pytest.approx(1.300005)


@pytest.mark.parametrize("first, second", [(1.5, 1.3), (1.3, 1.5)])
def test_unequal_windows_in_both_orders(first, second):
    pin = 0.2 + 0.1 * np.sin(TIME / 1e-6)
    gate = pin.copy()
    gate[(TIME > 1e-6) & (TIME < 2e-6)] += first
    gate[(TIME > 5e-6) & (TIME < 6e-6)] += second
    spans = [(1.2e-6, 1.8e-6), (5.2e-6, 5.8e-6)]
    assert lowest_lift(TIME, gate, pin, spans) == pytest.approx(min(first, second))
    assert lowest_lift(TIME, gate, pin, spans[::-1]) == pytest.approx(min(first, second))


@pytest.mark.parametrize("time, gate, pin, spans", [
    (TIME, None, np.zeros_like(TIME), [(1e-6, 2e-6)]),
    (TIME, np.zeros_like(TIME), np.zeros(5), [(1e-6, 2e-6)]),
    (TIME, np.full_like(TIME, np.nan), np.zeros_like(TIME), [(1e-6, 2e-6)]),
    (TIME, ["high"] * TIME.size, np.zeros_like(TIME), [(1e-6, 2e-6)]),
    (TIME[::-1], np.zeros_like(TIME), np.zeros_like(TIME), [(1e-6, 2e-6)]),
    (TIME, np.zeros_like(TIME), np.zeros_like(TIME), []),
    (TIME, np.zeros_like(TIME), np.zeros_like(TIME), [(2e-6, 1e-6)]),
    (TIME, np.zeros_like(TIME), np.zeros_like(TIME), [(9e-6, 11e-6)]),
    (TIME, np.zeros_like(TIME), np.zeros_like(TIME), [("start", 2e-6)]),
])
def test_missing_or_garbled_input_fails(time, gate, pin, spans):
    with pytest.raises(LiftError):
        lowest_lift(time, gate, pin, spans)


def test_windows_run_from_boost_to_the_sampling_edge():
    boost = np.where(((TIME > 1.25e-6) & (TIME < 2.25e-6)) | ((TIME > 6.25e-6) & (TIME < 7.25e-6)), 1.8, 0.0)
    sample = np.where(((TIME > 1e-6) & (TIME < 2.25e-6)) | ((TIME > 6e-6) & (TIME < 7.25e-6)), 1.8, 0.0)
    found = windows(TIME, boost, sample, 0.9, 50e-9)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1.3005e-6, abs=2e-9)
    assert found[1][1] == pytest.approx(7.2505e-6, abs=2e-9)


def test_windows_need_a_sampling_edge():
    with pytest.raises(LiftError):
        windows(TIME, np.zeros_like(TIME), np.zeros_like(TIME), 0.9, 50e-9)
