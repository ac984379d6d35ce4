import re
from pathlib import Path

import numpy as np

from .codes import FULL_SCALE


class RecordError(ValueError):
    pass


LEVEL = re.compile(r"level (\d+) vin (-?\d+\.\d+) code (-?\d+)")
DONE = re.compile(r"done (\d+)")

# Verilator's own report around the testbench's lines. Any other unknown line is an error.
NOTICES = (
    re.compile(r"- \S+:\d+: Verilog \$finish"),
    re.compile(r"- S i m u l a t i o n   R e p o r t: .*"),
    re.compile(r"- Verilator: .*"),
)


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record: {error.strerror}") from None
    return parse(text, str(path))


def parse(text, where="record"):
    """Returns the input in volts and the code of every conversion, as numpy arrays."""
    inputs, codes, done = [], [], None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or any(notice.fullmatch(line) for notice in NOTICES):
            continue
        place = f"{where}:{number}"
        if done is not None:
            raise RecordError(f"{place}: line after 'done': {line!r}")
        level, end = LEVEL.fullmatch(line), DONE.fullmatch(line)
        if end:
            done = int(end[1])
        elif level:
            index, code = int(level[1]), int(level[3])
            if index != len(codes):
                raise RecordError(f"{place}: level {index} where level {len(codes)} was due")
            if not 0 <= code < FULL_SCALE:
                raise RecordError(f"{place}: code {code} outside 0..{FULL_SCALE - 1}")
            inputs.append(float(level[2]))
            codes.append(code)
        else:
            raise RecordError(f"{place}: not a record line: {line!r}")

    if not codes:
        raise RecordError(f"{where}: empty record, no conversions")
    if done is None:
        raise RecordError(f"{where}: no 'done' line after {len(codes)} conversions")
    if done != len(codes):
        raise RecordError(f"{where}: 'done {done}' after {len(codes)} conversions")
    return np.array(inputs), np.array(codes, dtype=int)
