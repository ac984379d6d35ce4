from pathlib import Path

import numpy as np
import pytest

from donresi import record
from donresi.record import RecordError

CASE = Path(__file__).parent / "cases" / "model_record.txt"
GOOD = CASE.read_text()


def test_model_record_with_verilator_report():
    vin, code = record.read(CASE)
    assert len(vin) == len(code) == 14
    assert vin[0] == 0.05 and code[0] == 42
    assert vin[12] == -0.01 and code[12] == 0
    assert vin[13] == 1.25 and code[13] == 1023
    assert code.dtype.kind == "i"

    # same from the text
    text_vin, text_code = record.parse(GOOD)
    assert np.array_equal(vin, text_vin) and np.array_equal(code, text_code)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        record.read(tmp_path / "absent.txt")


def test_empty_record(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(RecordError, match="empty"):
        record.read(path)
    with pytest.raises(RecordError, match="empty"):
        record.parse("done 0\n- Verilator: cpu 0.000 s on 1 threads; allocated 6 MB\n")


@pytest.mark.parametrize("old, new, message", [
    ("level 3 vin 0.350000000 code 298", "level 3 vin 0.35O000000 code 298", "not a record line"),
    ("level 3 vin 0.350000000 code 298", "level 3 vin 0.350000000 code", "not a record line"),
    ("level 3 vin 0.350000000 code 298", "error: no valid for level 3", "not a record line"),
    ("- Verilator: $finish", "- Verilator $finish", r"after 'done': '- Verilator \$finish"),
    ("level 5 vin", "- Verilog: something\nlevel 5 vin", "not a record line"),
    ("level 3 vin 0.350000000 code 298\n", "", "level 4 where level 3"),
    ("level 3 vin", "level 4 vin", "level 4 where level 3"),
    ("level 1 vin 0.150000000 code 128\n",
     "level 1 vin 0.150000000 code 128\nlevel 1 vin 0.150000000 code 128\n", "level 1 where level 2"),
    ("done 14\n", "", "no 'done'"),
    ("done 14", "done 15", "'done 15' after 14"),
    ("done 14\n", "done 14\nlevel 14 vin 0.1 code 85\n", "after 'done'"),
    ("code 981", "code 1024", "code 1024 outside"),
    ("code 981", "code -1", "code -1 outside"),
])
def test_bad_record(old, new, message):
    assert old in GOOD
    with pytest.raises(RecordError, match=message):
        record.parse(GOOD.replace(old, new, 1))


def test_record_error_is_a_value_error():
    assert issubclass(RecordError, ValueError)
