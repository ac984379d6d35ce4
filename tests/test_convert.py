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


# Residues before the fine decisions

def residue_waves(conversions, residues):
    """vtop - vhold that steps to each fine decision's residue at the start of its cycle."""
    starts = convert.schedule(conversions)[0]
    time = np.arange(0, starts[-1] + 5e-6, 1e-9)
    top = np.full_like(time, 0.6)
    for start, values in zip(starts, residues):
        for cycle, value in zip(convert.FINE_CYCLES, values):
            top[time >= start + cycle * 250e-9 + 20e-9] = 0.6 + value
        top[time >= start + 17 * 250e-9] = 0.6
    return {"time": time, "v(xdut.xcore.vtop)": top, "v(xdut.xcore.vhold)": np.full_like(time, 0.6)}


def test_fine_residues_are_read_in_each_fine_cycle():
    residues = [[1e-3 * (k + 1) for k in range(8)], [-2e-3 * (k + 1) for k in range(8)]]
    conversions = CONVERSIONS[:2]
    read = convert.fine_residues(residue_waves(conversions, residues), convert.schedule(conversions)[0])
    assert np.allclose(read, residues, atol=1e-12)


def test_fine_residues_refuse_a_run_that_ends_early():
    conversions = CONVERSIONS[:2]
    waves = residue_waves(conversions, [[0.0] * 8] * 2)
    cut = waves["time"] < convert.schedule(conversions)[0][1] + 10 * 250e-9
    waves = {name: wave[cut] for name, wave in waves.items()}
    with pytest.raises(CodeError, match="ends before the fine decisions"):
        convert.fine_residues(waves, convert.schedule(conversions)[0])


def model_file(tmp_path, values):
    path = tmp_path / "residues.txt"
    path.write_text("".join(f"residue {value:.9f}\n" for value in values))
    return path


def test_model_residues_skip_the_coarse_decisions(tmp_path):
    values = [0.5, 0.25, 0.125] + [1e-3 * k for k in range(8)] + [-0.5, -0.25, -0.125] + [-1e-3 * k for k in range(8)]
    read = convert.read_model_residues(model_file(tmp_path, values), CONVERSIONS[:2])
    assert read == [values[3:11], values[14:22]]


@pytest.mark.parametrize("text", ["residue 0.1\n" * 21, "residue 0.1\n" * 21 + "residue x\n",
                                  "residue 0.1\n" * 21 + "vtop 0.1\n", "residue 0.1\n" * 21 + "residue nan\n"])
def test_model_residues_refuse_a_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "residues.txt"
    path.write_text(text)
    with pytest.raises(CodeError):
        convert.read_model_residues(path, CONVERSIONS[:2])


def test_residue_difference_keeps_the_worst_level_in_either_order():
    conversions = [Conversion("level", 100, 0.117773, ""), Conversion("level", 200, 0.234961, "")]
    transistor = [[0.0] * 8, [0.0] * 8]
    small, large = [1e-4] + [0.0] * 7, [0.0] * 7 + [-3e-4]
    assert convert.residue_difference(conversions, transistor, [small, large]) == pytest.approx(-3e-4)
    assert convert.residue_difference(conversions, transistor, [large, small]) == pytest.approx(-3e-4)
    # the sign is model less transistors
    assert convert.residue_difference(conversions, [[2e-4] + [0.0] * 7, [0.0] * 8],
                                      [[0.0] * 8, [0.0] * 8]) == pytest.approx(-2e-4)


def test_residue_difference_counts_levels_only():
    conversions = [Conversion("midscale", 512, 0.600586, ""), Conversion("level", 100, 0.117773, "")]
    assert convert.residue_difference(conversions, [[0.0] * 8] * 2,
                                      [[5e-3] * 8, [1e-4] * 8]) == pytest.approx(1e-4)
    with pytest.raises(CodeError, match="no level"):
        convert.residue_difference(conversions[:1], [[0.0] * 8], [[1e-4] * 8])


def test_lsb_at_comparator_of_an_ideal_array():
    unit = 20.0
    parameters = {"c_coarse2": 32 * unit, "c_coarse1": 16 * unit, "c_coarse0": 8 * unit, "c_terminator": 8 * unit,
                  "c_fine7": 8 * unit, "c_fine6": 4 * unit, "c_fine5": 2 * unit, "c_fine4": unit,
                  "c_fine3": 8 * unit, "c_fine2": 4 * unit, "c_fine1": 2 * unit, "c_fine0": unit,
                  "c_bridge": unit, "c_top_ground": 0.0, "c_x_ground": 0.0, "c_x_top": 0.0,
                  "vref": 1.2, "hold_follows": 0.0}
    # vtop carries 80 units with the bridge and vx 16, so 8 units on vtop move it by
    # 8 * 16 / (80 * 16 - 1) of their step, and one LSB is 1/128 of that
    assert convert.lsb_at_comparator(parameters) == pytest.approx(1.2 / 1279, rel=1e-9)
    parameters["hold_follows"] = 0.25
    assert convert.lsb_at_comparator(parameters) == pytest.approx(0.75 * 1.2 / 1279, rel=1e-9)


def decision_waves(conversions, coarse, fine):
    starts = convert.schedule(conversions)[0]
    time = np.arange(0, starts[-1] + 5e-6, 1e-9)
    waves = {"time": time}
    for node in convert.COARSE_BITS + convert.FINE_BITS:
        waves[f"v({node})"] = np.zeros_like(time)
    for start, coarse_code, fine_code in zip(starts, coarse, fine):
        span = (time >= start + 5 * 250e-9) & (time < start + 18 * 250e-9)
        for index, node in enumerate(convert.COARSE_BITS):
            waves[f"v({node})"][span] = VDD * ((coarse_code >> (2 - index)) & 1)
        span = (time >= start + 9 * 250e-9) & (time < start + 18 * 250e-9)
        for index, node in enumerate(convert.FINE_BITS):
            waves[f"v({node})"][span] = VDD * ((fine_code >> (7 - index)) & 1)
    return waves


def test_decisions_clear_the_bits_that_were_cleared():
    conversions = CONVERSIONS[:2]
    waves = decision_waves(conversions, [0b110, 0b001], [0b10010001, 0b01111110])
    found = convert.decisions(waves, convert.schedule(conversions)[0], VDD)
    assert found == [[0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 0], [1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 1]]


def test_decisions_refuse_an_undecided_bit():
    conversions = CONVERSIONS[:2]
    waves = decision_waves(conversions, [0b110, 0b001], [0b10010001, 0b01111110])
    waves["v(xdut.fb3)"][:] = 0.5 * VDD
    with pytest.raises(CodeError, match="xdut.fb3"):
        convert.decisions(waves, convert.schedule(conversions)[0], VDD)
