"""The conversion list of the convert bench."""
import math
from dataclasses import dataclass
from pathlib import Path

from .codes import FULL_SCALE, code_centre, ideal_code

ROLES = ("midscale", "level", "clamp", "wakeup")

# An input written as this word is the corner's supply.
SUPPLY = "vdd"


@dataclass(frozen=True)
class Conversion:
    role: str
    code: int
    volts: float
    why: str
    source: str = ""

    @property
    def label(self):
        """Name of the conversion in the printed figures."""
        if self.source == SUPPLY:
            return f"{self.role}_{SUPPLY}_{self.code}"
        return f"{self.role}_{self.code}"


def parse_input(text, vdd):
    if text == SUPPLY:
        if vdd is None:
            raise ValueError(f"an input of '{SUPPLY}' needs the corner's supply")
        return vdd
    volts = float(text)
    if not math.isfinite(volts):
        raise ValueError(f"input {text} is not a voltage")
    return volts


def read_levels(path, vref=1.2, vdd=None):
    """Read the list; an input meant to sit at a code centre must sit within 1 uV of it.

    A clamp conversion lies outside 0 to vref and must name the end code it gives.
    """
    conversions = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = text.split(None, 3)
        if len(fields) < 3 or fields[0] not in ROLES:
            raise ValueError(f"{where}: expected 'role code input_v why'")
        role = fields[0]
        try:
            code = int(fields[1])
            volts = parse_input(fields[2], vdd)
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if not 0 <= code < FULL_SCALE:
            raise ValueError(f"{where}: code {code} is outside 0 to {FULL_SCALE - 1}")

        if role == "clamp":
            if 0 <= volts < vref:
                raise ValueError(f"{where}: a clamp input must lie outside 0 to {vref} V")
            if code != ideal_code(volts, vref):
                raise ValueError(f"{where}: {volts} V gives code {ideal_code(volts, vref)}, not {code}")
        elif abs(volts - code_centre(code, vref)) > 1e-6:
            raise ValueError(f"{where}: {volts} V is not the centre of code {code}")

        source = SUPPLY if fields[2] == SUPPLY else ""
        conversions.append(Conversion(role, code, volts, fields[3] if len(fields) > 3 else "", source))

    if [c.role for c in conversions].count("midscale") != 1:
        raise ValueError(f"{path}: needs exactly one midscale conversion")
    labels = [c.label for c in conversions]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise ValueError(f"{path}: two conversions would print as {', '.join(repeated)}")
    return conversions
