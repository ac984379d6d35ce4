#!/usr/bin/env python3
"""Short tests of the logic bench's own arithmetic and parsing."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "scripts"))

import logic_bench  # noqa: E402


def test_ideal_code():
    assert logic_bench.ideal_code(0.7, 1.2) == 597
    assert logic_bench.ideal_code(0.6, 1.2) == 512
    assert logic_bench.ideal_code(0.6, 2.4) == 256
    assert logic_bench.ideal_code(-0.1, 1.2) == 0
    assert logic_bench.ideal_code(1.2, 1.2) == 1023


def test_levels_cover_the_cases():
    kinds = {kind for _, kind in logic_bench.levels(1.2)}
    assert kinds == {"centre", "upper residue", "coarse boundary", "fine nibble", "out of range"}
    codes = {logic_bench.ideal_code(vin, 1.2) for vin, _ in logic_bench.levels(1.2)}
    assert codes == set(range(1024))


def test_parameters_rejected():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "parameters.txt"
        good = logic_bench.IDEAL.read_text()
        for text in (good + "c_spare = 1\n", good.replace("vref = 1.2", "vref = high"),
                     good.replace("seed = 1", "")):
            path.write_text(text)
            try:
                logic_bench.read_parameters(path)
            except logic_bench.BenchError:
                continue
            raise AssertionError(f"accepted: {text[-40:]!r}")
        path.write_text(good)
        assert logic_bench.read_parameters(path)["c_coarse2"] == 633.6


def test_missing_codes_rejected():
    text = "level 0 vin 0.1 code 85\nlevel 2 vin 0.3 code 256\ndone 3\n"
    try:
        logic_bench.parse_codes(text, 3)
    except logic_bench.BenchError:
        pass
    else:
        raise AssertionError("a missing level was accepted")
    assert logic_bench.parse_codes("level 0 vin 0.1 code 85\ndone 1\n", 1) == [85]


if __name__ == "__main__":
    for name, test in sorted(globals().items()):
        if name.startswith("test_"):
            test()
    print("logic bench tests passed")
