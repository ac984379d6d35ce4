"""Model bench: block runs at this corner and sample, then the real-number model on a ramp and a sine.

Run by signoff as `python3 -m donresi.model`, once for each corner and mismatch sample.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

from . import blocks, linearity, record, spectrum
from .codes import FULL_SCALE

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vdonresi_model_tb"
SAMPLING_ERROR = ROOT / "model" / "sampling_error.txt"

# ramp for DNL, noise off
RAMP_HITS = 32
RAMP_MARGIN = 16

# sine for SNDR, noise on
SINE_POINTS = 4096
SAMPLE_RATE = 200e3
SINE_TARGET = 99e3
SINE_DBFS = -0.5

# centre of the sampling-error fit's level term
FIT_CENTRE = 0.6


class ModelError(RuntimeError):
    pass


def ramp(vref):
    """Uniform ramp from RAMP_MARGIN LSB below code 0 to as far above code 1023."""
    lsb = vref / FULL_SCALE
    points = RAMP_HITS * (FULL_SCALE + 2 * RAMP_MARGIN)
    low = -RAMP_MARGIN * lsb
    step = (FULL_SCALE + 2 * RAMP_MARGIN) * lsb / points
    return [low + (index + 0.5) * step for index in range(points)]


def sampling_error(corner, path=SAMPLING_ERROR):
    """Fitted sampling error of the input path at this corner: (a, b, c, d, e), slope in V/us."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no sampling-error fit: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields or fields[0] != corner:
            continue
        try:
            a, b, c, d, e, _ = (float(field) for field in fields[1:])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a fit: {line}") from None
        return a, b, c, d, e
    raise ModelError(f"{path} has no fit for corner {corner}")


def sine(vref, cycles, fit=(0.0, 0.0, 0.0, 0.0, 0.0)):
    """Coherent sine at the sampling instants, with the input path's fitted sampling error."""
    a, b, c, d, e = fit
    lsb = vref / FULL_SCALE
    amplitude = 0.5 * vref * 10 ** (SINE_DBFS / 20)
    omega = 2 * math.pi * cycles * SAMPLE_RATE / SINE_POINTS
    levels = []
    for index in range(SINE_POINTS):
        phase = 2 * math.pi * cycles * index / SINE_POINTS
        level = 0.5 * vref + amplitude * math.sin(phase)
        slope = amplitude * omega * math.cos(phase) * 1e-6
        offset = level - FIT_CENTRE
        levels.append(level + lsb * (a + b * slope + c * slope * offset + d * slope ** 2 + e * offset))
    return levels


def run_model(work, name, parameters, levels, residues=None, decisions=None):
    """Convert levels with the model; returns the codes. residues, if given, is the file that
    receives vtop - vhold before every decision; decisions, if given, a file of every
    decision to take in place of the model's comparator."""
    if not BINARY.is_file():
        raise ModelError(f"no model binary {BINARY}; run make model")
    inputs = work / f"{name}_levels.txt"
    inputs.write_text("".join(f"{level:.12f}\n" for level in levels))
    plusargs = [f"+{key}={value:.12g}" for key, value in sorted(parameters.items())]
    if residues is not None:
        plusargs.append(f"+residues={residues}")
    if decisions is not None:
        plusargs.append(f"+decisions={decisions}")
    result = subprocess.run([str(BINARY), f"+inputs={inputs}", *plusargs],
                            cwd=work, capture_output=True, text=True)
    output = work / f"{name}.txt"
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} exited with {result.returncode}, see {output}")
    _, codes = record.read(output)
    if len(codes) != len(levels):
        raise ModelError(f"model run {name} gave {len(codes)} codes for {len(levels)} levels")
    return codes


def model_parameters(measured, seed, noise):
    parameters = dict(measured)
    parameters["seed"] = seed
    parameters["ktc_noise"] = 1 if noise else 0
    if not noise:
        parameters["noise_rms"] = 0.0
    return parameters


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0) + 1
    figures = {}
    try:
        measured = blocks.run_blocks(work, figures)
        blocks.print_parameters(measured, figures)
        vref = measured["vref"]

        # DNL and missing codes
        codes = run_model(work, "ramp", model_parameters(measured, seed, False), ramp(vref))
        transfer = linearity.linearity(codes)
        print(f"dnl_lsb = {abs(transfer.worst_dnl):.4f}")
        print(f"dnl_signed_lsb = {transfer.worst_dnl:.4f}")
        print(f"dnl_code = {transfer.worst_dnl_code}")
        print(f"inl_lsb = {abs(transfer.worst_inl):.4f}")
        print(f"missing_codes = {len(transfer.missing)}")

        # SNDR near Nyquist
        cycles = spectrum.coherent_cycles(SINE_POINTS, SAMPLE_RATE, SINE_TARGET)
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise ModelError("SIGNOFF_CORNER is not set")
        fit = sampling_error(corner)
        levels = sine(vref, cycles, fit)
        codes = run_model(work, "sine", model_parameters(measured, seed, True), levels)
        print(f"sine_frequency_khz = {cycles * SAMPLE_RATE / SINE_POINTS / 1e3:.4f}")
        result = spectrum.sndr(codes, cycles)
        print(f"sndr_db = {result.sndr_db:.3f}")
        print(f"enob = {result.enob:.3f}")
    except (blocks.BlockError, ModelError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
