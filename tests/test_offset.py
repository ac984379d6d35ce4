import numpy as np
import pytest

from donresi import offset
from donresi.codes import CodeError

VDD = 1.8
VREF = 1.2
START = 1.27e-6
PERIOD = 250e-9


def synthetic(code, residue, kick=0.04):
    """One conversion: sampling edge after cycle 4, code and valid in cycle 17, preamp kick at valid."""
    time = np.arange(0, START + 18.5 * PERIOD, 1e-9)
    waves = {"time": time, "v(vin_source)": np.full_like(time, offset.VOLTS)}
    waves["v(xdut.sample)"] = np.where((time >= START) & (time < START + 5 * PERIOD), VDD, 0.0)
    strobe = (time >= START + 17 * PERIOD) & (time < START + 18 * PERIOD)
    waves["v(valid)"] = np.where(strobe, VDD, 0.0)
    after = time >= START + 17 * PERIOD
    for index, pin in enumerate(offset.DATA):
        bit = (code >> (9 - index)) & 1
        waves[f"v({pin})"] = np.where(after, VDD * bit, 0.0)
    waves["v(xdut.xcore.vhold)"] = np.where(after, 0.5, 0.59)
    waves["v(xdut.xcore.vtop)"] = waves["v(xdut.xcore.vhold)"] + residue + np.where(after, kick, 0.0)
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


def test_code_above_centre_gives_positive_offset():
    code, offset_mv, residue_mv = offset.measure(synthetic(515, 1.5e-3), VDD, VREF)
    assert code == 515
    assert offset_mv == pytest.approx(3.515625, abs=1e-9)
    assert residue_mv == pytest.approx(1.5, abs=1e-6)


def test_code_below_centre_gives_negative_offset():
    code, offset_mv, residue_mv = offset.measure(synthetic(509, -2.0e-3), VDD, VREF)
    assert code == 509
    assert offset_mv == pytest.approx(-3.515625, abs=1e-9)
    assert residue_mv == pytest.approx(-2.0, abs=1e-6)


def test_residue_is_read_before_the_preamp_kick():
    _, _, residue_mv = offset.measure(synthetic(512, 0.3e-3, kick=0.05), VDD, VREF)
    assert residue_mv == pytest.approx(0.3, abs=1e-6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / offset.WAVES, synthetic(510, -1.0e-3))
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert int(printed["code"]) == 510
    assert float(printed["offset_mv"]) == pytest.approx(-2.34375, abs=1e-4)
    assert float(printed["vtop_minus_vhold_mv"]) == pytest.approx(-1.0, abs=1e-3)


def test_missing_waves_fail(tmp_path, monkeypatch, capsys):
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "no waveform file" in output.err
    assert "offset_mv" not in output.out


def test_garbled_waves_fail(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / offset.WAVES, synthetic(512, 0.0))
    with open(tmp_path / offset.WAVES, "a") as table:
        table.write("6.0e-06 garbled\n")
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "fields" in output.err
    assert "offset_mv" not in output.out


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    waves = synthetic(512, 0.0)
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
    waves = synthetic(512, 0.0)
    waves["v(valid)"] = np.zeros_like(waves["time"])
    with pytest.raises(CodeError, match="0 valid strobes"):
        offset.measure(waves, VDD, VREF)


def test_wrong_input_level_fails():
    waves = synthetic(512, 0.0)
    waves["v(vin_source)"] = waves["v(vin_source)"] + 1e-3
    with pytest.raises(CodeError, match="sampling edge"):
        offset.measure(waves, VDD, VREF)


def test_undecided_data_bit_fails():
    waves = synthetic(512, 0.0)
    waves["v(data3)"] = np.full_like(waves["time"], 0.5 * VDD)
    with pytest.raises(CodeError, match="data bit 3"):
        offset.measure(waves, VDD, VREF)
