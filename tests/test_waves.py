import pytest

from donresi.waves import WaveError, read_wrdata

TABLE = """ time v(valid) v(data9)
 0.000000e+00 0.0 1.8
 1.000000e-09 1.8 0.0
 2.000000e-09 0.9 1.8
"""


def test_reads_named_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(TABLE)
    waves = read_wrdata(path, ["v(data9)", "v(valid)"])
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(valid)"]) == [0.0, 1.8, 0.9]
    assert list(waves["v(data9)"]) == [1.8, 0.0, 1.8]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no waveform file"):
        read_wrdata(tmp_path / "none.txt", ["v(valid)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(TABLE)
    with pytest.raises(WaveError, match="missing vectors v.data8."):
        read_wrdata(path, ["v(data8)"])


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(TABLE + " 3.0e-09 nonsense 1.8\n")
    with pytest.raises(WaveError, match=":5:"):
        read_wrdata(path, ["v(valid)"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(TABLE + " 3.0e-09 1.8\n")
    with pytest.raises(WaveError, match="2 fields"):
        read_wrdata(path, ["v(valid)"])
