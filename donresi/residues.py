"""The convert bench's residues against the model with no parameters, from a finished run folder.

`python3 -m donresi.residues RUN_FOLDER` runs the model on the run's levels with every parameter
at its default (ideal capacitors, no injection, no offset) and compares its residues with the
transistors' as the bench does. The bench's residue row must reject that model.
"""
import argparse
import sys
from pathlib import Path

from . import codes, convert, model
from .levels import read_levels

LSB_LINE = "lsb_at_comparator_mv = "


def transistor_residues(path, conversions):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise codes.CodeError(f"{path}:{number}: not a residue row: {line!r}") from None
        if len(values) != len(convert.FINE_CYCLES):
            raise codes.CodeError(f"{path}:{number}: {len(values)} residues, expected {len(convert.FINE_CYCLES)}")
        rows.append((fields[0], values))
    labels = [conversion.label for conversion in conversions]
    if [label for label, _ in rows] != labels:
        raise codes.CodeError(f"{path}: rows {[label for label, _ in rows]} are not the levels {labels}")
    return [values for _, values in rows]


def run_lsb(path):
    """The LSB at the comparator that the convert bench printed from its own block runs, in V."""
    for line in Path(path).read_text().splitlines():
        if line.startswith(LSB_LINE):
            return 1e-3 * float(line[len(LSB_LINE):])
    raise codes.CodeError(f"{path}: no {LSB_LINE.strip(' =')} line")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)

    folder = arguments.run_folder.resolve()
    conversions = read_levels(convert.LISTS["levels"], 1.2, arguments.vdd)
    try:
        transistor = transistor_residues(folder / "residues.txt", conversions)
        work = folder / "model_nominal"
        work.mkdir(exist_ok=True)
        lsb = run_lsb(folder / "command.log")
        residue_file = work / "levels_residues.txt"
        model.run_model(work, "levels", {}, [c.volts for c in conversions], residues=residue_file,
                        decisions=folder / "decisions.txt")
        predicted = convert.read_model_residues(residue_file, conversions)
        worst = convert.residue_difference(conversions, transistor, predicted)
    except (model.ModelError, codes.CodeError, OSError) as error:
        print(f"residues: {error}", file=sys.stderr)
        return 1
    print(f"residue_diff_signed_mv = {1e3 * worst:.4f}")
    print(f"residue_diff_mv = {1e3 * abs(worst):.4f}")
    print(f"residue_diff_lsb = {abs(worst) / lsb:.4f}")
    for conversion, measured, modelled in zip(conversions, transistor, predicted):
        print(f"{conversion.label}: " + " ".join(f"{1e3 * (b - a):+.3f}" for a, b in zip(measured, modelled)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
