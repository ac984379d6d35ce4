import numpy as np
import pytest

from donresi import convert
from donresi.codes import CodeError
from donresi.levels import Conversion

VDD = 1.8
CONVERSIONS = [Conversion("midscale", 512, 0.600586, ""), Conversion("level", 100, 0.117773, ""),
               Conversion("clamp", 1023, 1.25, "")]
WAKEUP = CONVERSIONS + [Conversion("wakeup", 853, 1.000195, "")]
OVERRANGE = [Conversion("midscale", 512, 0.600586, ""), Conversion("clamp", 0, -0.3, ""),
             Conversion("level", 100, 0.117773, ""), Conversion("clamp", 1023, 1.8, "", "vdd"),
             Conversion("level", 900, 1.055273, "")]


def synthetic(conversions, results, shift=0.0, currents=None):
    """Waves as the converter would show them: sampling edge in cycle 4, code and valid in cycle 17.

    A power-down ends the acquisition it cuts into, with no strobe. currents gives the pin
    current of each conversion, in amperes, while its level is applied.
    """
    starts, power_downs = convert.schedule(conversions)
    time = np.arange(0, starts[-1] + 5e-6 + shift + 1e-6, 1e-9)
    waves = {"time": time}
    points = [float(value) for value in convert.input_wave(conversions).split()]
    waves["v(vin_source)"] = np.interp(time, points[0::2], points[1::2])
    current = np.zeros_like(time)
    for index, amperes in (currents or {}).items():
        start = starts[index] - 2.5e-6 + 100e-9
        current[(time >= start) & (time < start + 4.8e-6)] = amperes
    waves["i(vin_source)"] = -current
    waves["v(vin)"] = waves["v(vin_source)"] - 1e3 * current
    waves["v(vref)"] = np.full_like(time, 1.2)
    boost = np.zeros_like(time)
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    for assert_time, _ in power_downs:
        sample[(time >= assert_time - convert.POWER_DOWN_DELAY) & (time < assert_time)] = VDD
    for start, code in zip(starts, results):
        start += shift
        sample[(time >= start) & (time < start + 5 * 250e-9)] = VDD
        boost[(time >= start + 250e-9) & (time < start + 5 * 250e-9)] = VDD
        strobe = (time >= start + 17 * 250e-9) & (time < start + 18 * 250e-9)
        valid[strobe] = VDD
        for bit in range(10):
            bits[9 - bit, time >= start + 17 * 250e-9] = VDD * ((code >> bit) & 1)
    waves["v(xdut.sample)"] = sample
    waves[f"v({convert.BOOTSTRAP_TOP})"] = VDD + boost * waves["v(vin)"] / VDD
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


def test_overrange_reads_pin_current_and_bootstrap_of_each_clamp():
    waves = synthetic(OVERRANGE, [512, 0, 100, 1023, 900], currents={1: -150e-6, 3: 40e-6})
    # vref lifts by 20 mV in the second clamp's acquisition only
    edge = convert.sampling_edges(waves, OVERRANGE, VDD)[3][0]
    waves["v(vref)"][(waves["time"] > edge - 600e-9) & (waves["time"] < edge - 500e-9)] = 1.22
    figures = convert.overrange(waves, OVERRANGE, VDD)
    assert list(figures)[:2] == ["clamp_0_pin_v", "clamp_0_inject_ua"]
    assert figures["clamp_0_inject_ua"] == pytest.approx(-150, abs=1e-6)
    assert figures["clamp_0_pin_v"] == pytest.approx(-0.15, abs=1e-6)
    assert figures["clamp_0_hold_inject_ua"] == pytest.approx(-150, abs=1e-6)
    assert figures["clamp_vdd_1023_inject_ua"] == pytest.approx(40, abs=1e-6)
    assert figures["clamp_vdd_1023_pin_v"] == pytest.approx(1.76, abs=1e-6)
    assert figures["clamp_vdd_1023_boost_top_v"] == pytest.approx(VDD + 1.76, abs=1e-3)
    assert figures["clamp_0_vref_max_v"] == pytest.approx(1.2)
    assert figures["clamp_vdd_1023_vref_max_v"] == pytest.approx(1.22)


def test_input_current_refuses_a_probe_of_the_wrong_sign():
    waves = synthetic(OVERRANGE, [512, 0, 100, 1023, 900], currents={1: -150e-6})
    waves["i(vin_source)"] = -waves["i(vin_source)"]
    with pytest.raises(CodeError, match="input probe reads"):
        convert.overrange(waves, OVERRANGE, VDD)


def test_recovery_error_keeps_the_worst_after_a_clamp_in_either_order():
    expected = [c.code for c in OVERRANGE]
    assert convert.recovery_error([514, 0, 104, 1023, 901], expected, OVERRANGE, 2) == 2
    assert convert.recovery_error([514, 0, 101, 1023, 904], expected, OVERRANGE, 2) == 2
    assert convert.recovery_error([514, 0, 99, 1023, 903], expected, OVERRANGE, 2) == -3
    # errors of conversions that do not follow a clamp are not counted
    assert convert.recovery_error([530, 0, 102, 1023, 902], expected, OVERRANGE, 2) == 0


def test_recovery_error_needs_a_conversion_after_a_clamp():
    with pytest.raises(CodeError, match="no conversion follows a clamp"):
        convert.recovery_error([512, 1023], [512, 1023], CONVERSIONS[::2], 0)


def test_clamp_misses_count_any_code_off_its_end():
    assert convert.clamp_misses(OVERRANGE, [512, 0, 100, 1023, 900]) == 0
    assert convert.clamp_misses(OVERRANGE, [512, 1, 100, 1023, 900]) == 1
    assert convert.clamp_misses(OVERRANGE, [512, 0, 100, 1022, 900]) == 1
    # an error on an ordinary level is error_lsb's, not a clamp miss
    assert convert.clamp_misses(OVERRANGE, [512, 3, 110, 1000, 900]) == 2
    with pytest.raises(CodeError, match="4 codes for 5 conversions"):
        convert.clamp_misses(OVERRANGE, [512, 0, 100, 1023])
