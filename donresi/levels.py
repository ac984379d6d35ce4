"""The conversion list of the convert bench."""
from dataclasses import dataclass
from pathlib import Path

from .codes import code_centre

ROLES = ("midscale", "level", "clamp", "wakeup")


@dataclass(frozen=True)
class Conversion:
    role: str
    code: int
    volts: float
    why: str


def read_levels(path, vref=1.2):
    """Read the list; an input meant to sit at a code centre must sit within 1 uV of it."""
    conversions = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 3)
        if len(fields) < 3 or fields[0] not in ROLES:
            raise ValueError(f"{path}:{number}: expected 'role code input_v why'")
        role, code, volts = fields[0], int(fields[1]), float(fields[2])
        if role != "clamp" and abs(volts - code_centre(code, vref)) > 1e-6:
            raise ValueError(f"{path}:{number}: {volts} V is not the centre of code {code}")
        conversions.append(Conversion(role, code, volts, fields[3] if len(fields) > 3 else ""))
    if [c.role for c in conversions].count("midscale") != 1:
        raise ValueError(f"{path}: needs exactly one midscale conversion")
    return conversions
