#!/usr/bin/env python3
"""Logic bench: the real-number model in Verilator against the ideal code, and the reset test in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "donresi_control.sv", ROOT / "rtl" / "donresi_combine.sv"]
MODEL = ROOT / "model" / "donresi_model.sv"
MODEL_TB = ROOT / "model" / "donresi_model_tb.sv"
RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"
COSIM = ROOT / "rtl" / "donresi_cosim.v"
IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"

PARAMETERS = {
    "c_coarse2", "c_coarse1", "c_coarse0", "c_terminator",
    "c_fine7", "c_fine6", "c_fine5", "c_fine4", "c_fine3", "c_fine2", "c_fine1", "c_fine0",
    "c_bridge", "c_hold", "c_top_ground", "c_x_ground", "c_x_top",
    "vref", "vcm", "offset", "injection", "hold_follows", "hold_square", "noise_rms", "temperature", "ktc_noise", "seed",
}


class BenchError(Exception):
    pass


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or name not in PARAMETERS:
            raise BenchError(f"{path}:{number}: not a model parameter: {line}")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {value.strip()}") from None
    missing = PARAMETERS - values.keys()
    if missing:
        raise BenchError(f"{path}: missing {', '.join(sorted(missing))}")
    return values


def ideal_code(vin, vref):
    return min(1023, max(0, math.floor(vin * 1024 / vref)))


def levels(vref):
    lsb = vref / 1024
    cases = []

    # Every code centre
    cases += [((code + 0.5) * lsb, "centre") for code in range(1024)]

    # Residue of 64..127 LSB after the coarse decision
    for coarse in range(8):
        for residue in (64, 65, 80, 100, 126, 127):
            cases.append(((128 * coarse + residue + 0.25) * lsb, "upper residue"))
    cases.append((0.7, "upper residue"))

    # Within 2 LSB of a coarse boundary
    for boundary in range(128, 1024, 128):
        for step in (-1.75, -1.25, -0.75, -0.25, 0.25, 0.75, 1.25, 1.75):
            cases.append(((boundary + step) * lsb, "coarse boundary"))

    # Fine bits 3..0 all set
    for code in range(15, 1024, 16):
        cases += [((code + 0.1) * lsb, "fine nibble"), ((code + 0.9) * lsb, "fine nibble")]

    # Outside the input range
    for vin in (-0.2, -0.05, -0.0001, 1.2, 1.2001, 1.25, 1.4):
        cases.append((vin, "out of range"))

    return cases


def parse_codes(text, count):
    codes = {}
    for line in text.splitlines():
        match = re.fullmatch(r"level (\d+) vin (\S+) code (\d+)", line.strip())
        if match:
            codes[int(match[1])] = int(match[3])
    if sorted(codes) != list(range(count)) or f"done {count}" not in text:
        raise BenchError(f"model run returned {len(codes)} of {count} codes")
    return [codes[index] for index in range(count)]


def run(command, work):
    result = subprocess.run([str(part) for part in command], cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError(f"{Path(str(command[0])).name} exited with {result.returncode}")
    return result.stdout


def model_bench(work, parameters):
    vref = parameters["vref"]
    cases = levels(vref)
    inputs = work / "levels.txt"
    inputs.write_text("".join(f"{vin:.12f}\n" for vin, _ in cases))

    run(["verilator", "--binary", "--timing", "-sv", "--top-module", "donresi_model_tb",
         "-Mdir", work / "model_obj", "--build-jobs", "2",
         MODEL_TB, MODEL, *RTL], work)
    plusargs = [f"+{name}={value:.12g}" for name, value in sorted(parameters.items())]
    output = run([work / "model_obj" / "Vdonresi_model_tb", f"+inputs={inputs}", "+power_down_after=100", *plusargs], work)
    codes = parse_codes(output, len(cases))

    failures = 0
    for (vin, kind), code in zip(cases, codes):
        expected = ideal_code(vin, vref)
        if code != expected:
            failures += 1
            if failures <= 20:
                print(f"miss: {kind} vin {vin:.6f} V code {code} expected {expected}")
    return failures, len(codes)


def reset_test(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", image, RESET_TB, COSIM, *RTL], work)
    output = run(["vvp", "-n", image], work)
    for line in output.splitlines():
        if line.startswith("unknown:"):
            print(line)
    match = re.search(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if not match:
        raise BenchError("reset test printed no count")
    return int(match[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=IDEAL, help="model parameter file")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    args = parser.parse_args()

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_parameters(args.parameters)
        failures, checked = model_bench(work, parameters)
        print(f"failures = {failures}")
        print(f"checked = {checked}")
        unknown = reset_test(work)
        print(f"unknown_outputs = {unknown}")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
