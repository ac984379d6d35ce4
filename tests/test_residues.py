import pytest

from donresi import residues
from donresi.codes import CodeError
from donresi.levels import Conversion

CONVERSIONS = [Conversion("midscale", 512, 0.600586, ""), Conversion("level", 100, 0.117773, "")]


def write(tmp_path, text):
    path = tmp_path / "residues.txt"
    path.write_text(text)
    return path


def test_rows_are_read_in_the_levels_order(tmp_path):
    path = write(tmp_path, "midscale_512 " + " ".join(["0.001"] * 8) + "\nlevel_100 " + " ".join(["-0.002"] * 8) + "\n")
    assert residues.transistor_residues(path, CONVERSIONS) == [[0.001] * 8, [-0.002] * 8]


@pytest.mark.parametrize("text", ["level_100 " + "0.1 " * 8 + "\nmidscale_512 " + "0.1 " * 8,
                                  "midscale_512 " + "0.1 " * 7 + "\nlevel_100 " + "0.1 " * 8,
                                  "midscale_512 " + "0.1 " * 7 + "x\nlevel_100 " + "0.1 " * 8,
                                  "midscale_512 " + "0.1 " * 8])
def test_rows_out_of_order_short_or_garbled_fail(tmp_path, text):
    with pytest.raises(CodeError):
        residues.transistor_residues(write(tmp_path, text), CONVERSIONS)


def test_lsb_is_read_from_the_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_lsb = 0\nlsb_at_comparator_mv = 0.5999\nresidue_diff_mv = 0.1\n")
    assert residues.run_lsb(log) == pytest.approx(0.5999e-3)
    log.write_text("error_lsb = 0\n")
    with pytest.raises(CodeError, match="no lsb_at_comparator_mv"):
        residues.run_lsb(log)
