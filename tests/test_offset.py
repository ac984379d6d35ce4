import numpy as np
import pytest

from donresi import offset
from donresi.codes import CodeError

VDD = 1.8
VREF = 1.2
LSB_MV = 1.171875
START = 1.27e-6
PERIOD = 250e-9
FRAME = 20 * PERIOD


def synthetic(found, residues, kick=0.04):
    """Four conversions: sampling edge after cycle 4, code and valid in cycle 17, preamp kick at valid."""
    time = np.arange(0, START + 3 * FRAME + 18.5 * PERIOD, 1e-9)
    waves = {"time": time, "v(vin_source)": np.full_like(time, offset.VOLTS[0])}
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    hold = np.full_like(time, 0.59)
    top = hold.copy()
    for index, (code, residue) in enumerate(zip(found, residues)):
        start = START + index * FRAME
        waves["v(vin_source)"][time >= start - 2e-6] = offset.VOLTS[index]
        sample[(time >= start) & (time < start + 5 * PERIOD)] = VDD
        valid[(time >= start + 17 * PERIOD) & (time < start + 18 * PERIOD)] = VDD
        after = time >= start + 17 * PERIOD
        for bit in range(10):
            bits[9 - bit, after] = VDD * ((code >> bit) & 1)
        deciding = (time >= start + 9 * PERIOD) & (time < start + 17 * PERIOD)
        top[deciding] = 0.59 + residue
        kicked = (time >= start + 17 * PERIOD) & (time < start + 20 * PERIOD)
        top[kicked] = 0.59 + kick
    waves["v(xdut.sample)"] = sample
    waves["v(valid)"] = valid
    for index, pin in enumerate(offset.DATA):
        waves[f"v({pin})"] = bits[index]
    waves["v(xdut.xcore.vhold)"] = hold
    waves["v(xdut.xcore.vtop)"] = top
    return waves


def write_table(path, waves):
    names = ["time", *offset.SAVED]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    status = offset.main()
    return status, capsys.readouterr()


def test_inputs_sit_a_quarter_lsb_apart_around_the_code_centre():
    lsb = VREF / 1024
    for volts, step in zip(offset.VOLTS, offset.STEPS_LSB):
        assert volts == pytest.approx((offset.CODE + 0.5 + step) * lsb, abs=1e-9)


@pytest.mark.parametrize("shift", [-3.3, -0.9, -0.2, 0.0, 0.2, 0.6, 2.45])
def test_estimate_of_an_ideal_converter_is_within_an_eighth(shift):
    # an ideal converter with an offset of `shift` LSB gives floor(input + shift)
    found = [int(np.floor(offset.CODE + 0.5 + step + shift)) for step in offset.STEPS_LSB]
    assert offset.estimate(found) == pytest.approx(shift, abs=0.125 + 1e-9)


def test_estimate_takes_the_mean_of_codes_that_do_not_rise():
    assert offset.estimate([512, 511, 512, 512]) == pytest.approx(-0.25)
    assert offset.estimate([513, 512, 513, 513]) == pytest.approx(0.75)


def test_estimate_refuses_missing_codes():
    with pytest.raises(CodeError, match="3 codes"):
        offset.estimate([512, 512, 513])


def test_codes_above_centre_give_positive_offset():
    found, offset_mv, residues = offset.measure(synthetic([514, 515, 515, 515], [1.5e-3] * 4), VDD, VREF)
    assert found == [514, 515, 515, 515]
    assert offset_mv == pytest.approx(2.75 * LSB_MV, abs=1e-9)
    assert residues == pytest.approx([1.5] * 4, abs=1e-6)


def test_codes_below_centre_give_negative_offset():
    found, offset_mv, _ = offset.measure(synthetic([508, 508, 509, 509], [-2.0e-3] * 4), VDD, VREF)
    assert found == [508, 508, 509, 509]
    assert offset_mv == pytest.approx(-3.5 * LSB_MV, abs=1e-9)


def test_residue_is_read_before_the_preamp_kick_in_each_conversion():
    _, _, residues = offset.measure(synthetic([512] * 4, [0.3e-3, -0.1e-3, 0.2e-3, 0.0], kick=0.05), VDD, VREF)
    assert residues == pytest.approx([0.3, -0.1, 0.2, 0.0], abs=1e-6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / offset.WAVES, synthetic([510, 510, 510, 511], [-1.0e-3] * 4))
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert [int(printed[f"code_{index}"]) for index in range(4)] == [510, 510, 510, 511]
    assert float(printed["offset_mv"]) == pytest.approx(-1.75 * LSB_MV, abs=1e-4)
    assert float(printed["vtop_minus_vhold_3_mv"]) == pytest.approx(-1.0, abs=1e-3)


def test_missing_waves_fail(tmp_path, monkeypatch, capsys):
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "no waveform file" in output.err
    assert "offset_mv" not in output.out


def test_garbled_waves_fail(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / offset.WAVES, synthetic([512] * 4, [0.0] * 4))
    with open(tmp_path / offset.WAVES, "a") as table:
        table.write("6.0e-06 garbled\n")
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "fields" in output.err
    assert "offset_mv" not in output.out


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    waves = synthetic([512] * 4, [0.0] * 4)
    names = ["time", *[name for name in offset.SAVED if name != "v(xdut.xcore.vhold)"]]
    rows = np.column_stack([waves[name] for name in names])
    (tmp_path / offset.WAVES).write_text(" ".join(names) + "\n"
                                         + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "v(xdut.xcore.vhold)" in output.err


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_strobe_fails():
    waves = synthetic([512] * 4, [0.0] * 4)
    waves["v(valid)"][waves["time"] > START + 3 * FRAME] = 0
    with pytest.raises(CodeError, match="3 valid strobes"):
        offset.measure(waves, VDD, VREF)


def test_wrong_input_level_fails():
    waves = synthetic([512] * 4, [0.0] * 4)
    waves["v(vin_source)"] = waves["v(vin_source)"] + 1e-3
    with pytest.raises(CodeError, match="sampling edge"):
        offset.measure(waves, VDD, VREF)


def test_undecided_data_bit_fails():
    waves = synthetic([512] * 4, [0.0] * 4)
    waves["v(data3)"] = np.full_like(waves["time"], 0.5 * VDD)
    with pytest.raises(CodeError, match="data bit 3"):
        offset.measure(waves, VDD, VREF)
