import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LSB_MV = 1.171875
MID_SCALE = 0.6
CORNERS = ("tt", "ss_cold", "ff_hot")

# Below this the model carries every term but the delay as zero.
BOUND_LSB = 0.05

# the readout's gain step must have reached the plates
MINIMUM_STEP_MV = 1.0

RUN = re.compile(r"sampling_error (\S+) phase=(-?\d+(?:\.\d+)?): (.+)")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")

# signoff's trailer, the make target's timing and our own fit lines
OTHER_LINES = (
    re.compile(r"Not a sign-off\. .*"),
    re.compile(r"CPU time: .*"),
    re.compile(r"fit \S+ .*"),
)


class SamplingError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    phase: float
    level: float      # V
    slope: float      # V/us
    error: float      # LSB


@dataclass(frozen=True)
class Fit:
    corner: str
    points: int
    a: float          # LSB
    b: float          # LSB per V/us
    c: float          # LSB per V/us per V
    d: float          # LSB per (V/us)^2
    e: float          # LSB per V
    bound: float      # worst error after the b term, LSB
    misfit: float     # worst error after the whole fit, LSB

    @property
    def delay_ns(self):
        # 1 V/us is 1 mV/ns, and a late sample reads low on a rising input
        return -self.b * LSB_MV


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SamplingError(f"{path}: cannot read the record: {error.strerror}") from None
    return parse(text, str(path))


def parse(text, where="record"):
    """Returns the record's header line and its points."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Written by "):
        raise SamplingError(f"{where}:1: the record does not start with '# Written by'")

    points, seen = [], set()
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        place = f"{where}:{number}"
        if not line or line.startswith("#") or any(other.fullmatch(line) for other in OTHER_LINES):
            continue
        run = RUN.fullmatch(line)
        if not run:
            raise SamplingError(f"{place}: not a record line: {line!r}")
        corner, phase = run[1], float(run[2])
        if (corner, phase) in seen:
            raise SamplingError(f"{place}: {corner} at phase {phase:g} again")
        seen.add((corner, phase))

        figures = {}
        for item in run[3].split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise SamplingError(f"{place}: not a figure: {item!r}")
            figures[name] = value
        values = {}
        for name in ("level_v", "slope_v_us", "moved_mv", "error_lsb"):
            value = figures.get(name)
            if value is None:
                raise SamplingError(f"{place}: no {name}")
            if not NUMBER.fullmatch(value):
                raise SamplingError(f"{place}: {name}={value} is not one number")
            values[name] = float(value)
        if values["moved_mv"] < MINIMUM_STEP_MV:
            raise SamplingError(f"{place}: the gain step moved the plates by {values['moved_mv']} mV only")
        points.append(Point(corner, phase, values["level_v"], values["slope_v_us"], values["error_lsb"]))

    if not points:
        raise SamplingError(f"{where}: no sampling_error runs")
    return lines[0], points


def fit(points):
    """Least squares over one corner, with x = level - 0.6 V.

    error = a + b * slope + c * slope * x + d * slope^2 + e * x

    b is the delay at mid-scale, c its change with the level and d an even term. e is the
    droop of the input's low-pass at the sine's frequency, a gain error that belongs to
    that frequency alone.
    """
    corners = {point.corner for point in points}
    if len(corners) != 1:
        raise SamplingError(f"one corner at a time, not {sorted(corners)}")
    corner = corners.pop()
    x = np.array([point.level for point in points]) - MID_SCALE
    slope = np.array([point.slope for point in points])
    error = np.array([point.error for point in points])

    terms = np.column_stack([np.ones_like(slope), slope, slope * x, slope ** 2, x])
    if len(points) <= terms.shape[1] or np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise SamplingError(f"{corner}: {len(points)} points do not pin down the fit, which "
                            "takes both slope signs at several levels and the slope at zero")
    solution, *_ = np.linalg.lstsq(terms, error, rcond=None)
    a, b, c, d, e = (float(value) for value in solution)
    return Fit(corner=corner, points=len(points), a=a, b=b, c=c, d=d, e=e,
               bound=float(np.max(np.abs(error - b * slope))),
               misfit=float(np.max(np.abs(error - terms @ solution))))


def fit_corners(points, corners=CORNERS):
    fits = []
    for corner in corners:
        chosen = [point for point in points if point.corner == corner]
        if not chosen:
            raise SamplingError(f"no runs at {corner}")
        fits.append(fit(chosen))
    return fits


def describe(result):
    return (f"fit {result.corner} over {result.points} phases: "
            f"a = {result.a:.4f} LSB, b = {result.b:.4f} LSB per V/us (delay {result.delay_ns:.3f} ns), "
            f"c = {result.c:.4f} LSB per V/us per V, d = {result.d:.4f} LSB per (V/us)^2, "
            f"e = {result.e:.4f} LSB per V, worst {result.bound:.4f} LSB after the delay term, "
            f"worst misfit {result.misfit:.4f} LSB")


def coefficients(header, fits):
    """Text of the model's coefficient file."""
    source = header.removeprefix("# Written by ")
    lines = [
        f"# Written by python3 -m donresi.sampling from the record written by {source}",
        "# error in LSB = a + b * slope + c * slope * x + d * slope^2 + e * x, slope of the source "
        "in V/us and x = level - 0.6 V at the sampling instant",
        f"# all but b are 0 where the bound, the worst error after the b term, is under {BOUND_LSB} LSB",
        "# corner a b c d e bound",
    ]
    for result in fits:
        carried = result.bound >= BOUND_LSB
        others = [result.a, result.c, result.d, result.e] if carried else [0.0] * 4
        values = [others[0], result.b, *others[1:], result.bound]
        lines.append(" ".join([result.corner, *(f"{value:.5f}" for value in values)]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m donresi.sampling",
                                     description="Fit the sampling error bench's record per corner.")
    parser.add_argument("record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--coefficients", help="write the model's coefficients here")
    options = parser.parse_args(argv)
    try:
        header, points = read(options.record)
        fits = fit_corners(points, options.corners.split(","))
    except SamplingError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1

    for result in fits:
        print(describe(result))
    if options.coefficients:
        Path(options.coefficients).write_text(coefficients(header, fits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
