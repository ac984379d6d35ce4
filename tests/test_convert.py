import numpy as np
import pytest

from donresi import convert
from donresi.codes import CodeError
from donresi.levels import Conversion

VDD = 1.8
CONVERSIONS = [Conversion("midscale", 512, 0.600586, ""), Conversion("level", 100, 0.117773, ""),
               Conversion("clamp", 1023, 1.25, "")]
WAKEUP = CONVERSIONS + [Conversion("wakeup", 853, 1.000195, "")]


def synthetic(conversions, results, shift=0.0):
    """Waves as the converter would show them: sampling edge in cycle 4, code and valid in cycle 17.

    A power-down ends the acquisition it cuts into, with no strobe.
    """
    starts, power_downs = convert.schedule(conversions)
    time = np.arange(0, starts[-1] + 5e-6 + shift + 1e-6, 1e-9)
    waves = {"time": time}
    points = [float(value) for value in convert.input_wave(conversions).split()]
    waves["v(vin_source)"] = np.interp(time, points[0::2], points[1::2])
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    for assert_time, _ in power_downs:
        sample[(time >= assert_time - convert.POWER_DOWN_DELAY) & (time < assert_time)] = VDD
    for start, code in zip(starts, results):
        start += shift
        sample[(time >= start) & (time < start + 5 * 250e-9)] = VDD
        strobe = (time >= start + 17 * 250e-9) & (time < start + 18 * 250e-9)
        valid[strobe] = VDD
        for bit in range(10):
            bits[9 - bit, time >= start + 17 * 250e-9] = VDD * ((code >> bit) & 1)
    waves["v(xdut.sample)"] = sample
    waves["v(valid)"] = valid
    for index, pin in enumerate(convert.DATA):
        waves[f"v({pin})"] = bits[index]
    return waves


def test_input_wave_holds_each_level_through_its_sampling_edge():
    points = [float(value) for value in convert.input_wave(WAKEUP).split()]
    times, volts = points[0::2], points[1::2]
    for start, conversion in zip(convert.schedule(WAKEUP)[0], WAKEUP):
        edge = start + 5 * 250e-9
        assert np.interp(edge, times, volts) == pytest.approx(conversion.volts, abs=1e-9)


def test_wakeup_follows_a_power_down_released_in_the_clock_low_phase():
    starts, power_downs = convert.schedule(WAKEUP)
    assert starts[:3] == pytest.approx([convert.FIRST_ACQUISITION + k * 5e-6 for k in range(3)])
    (assert_time, release), = power_downs
    assert assert_time == pytest.approx(starts[2] + 5e-6 + convert.POWER_DOWN_DELAY)
    assert release - assert_time >= convert.POWER_DOWN_HOLD
    phase = (release - convert.CLOCK_DELAY) % 250e-9
    assert 130e-9 < phase < 245e-9
    # fifth rising edge after the release
    assert starts[3] - release == pytest.approx(4 * 250e-9 + (250e-9 - phase))


def test_measure_reads_each_code_in_order():
    waves = synthetic(CONVERSIONS, [515, 97, 1023])
    assert convert.measure(waves, CONVERSIONS, VDD) == [515, 97, 1023]


def test_measure_refuses_a_missing_strobe():
    waves = synthetic(CONVERSIONS, [515, 97, 1023])
    waves["v(valid)"][waves["time"] > convert.FIRST_ACQUISITION + 2 * 5e-6] = 0
    with pytest.raises(CodeError, match="2 valid strobes for 3 conversions"):
        convert.measure(waves, CONVERSIONS, VDD)


def test_measure_refuses_a_schedule_that_samples_the_wrong_level():
    waves = synthetic(CONVERSIONS, [515, 97, 1023], shift=3e-6)
    with pytest.raises(CodeError, match="input at the sampling edge"):
        convert.measure(waves, CONVERSIONS, VDD)


def test_measure_pairs_the_wakeup_code_with_its_own_sampling_edge():
    waves = synthetic(WAKEUP, [512, 100, 1023, 852])
    assert convert.measure(waves, WAKEUP, VDD) == [512, 100, 1023, 852]
