#!/usr/bin/env python3
"""Draws the datasheet figures from a convert run, a model run and the recorded on-resistance sweep.

Usage: plot_figures.py CONVERT_RUN_FOLDER MODEL_RUN_FOLDER
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donresi import convert, linearity, model, record, spectrum  # noqa: E402
from donresi.waves import read_wrdata  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


def conversion_plot(run_folder):
    waves = read_wrdata(Path(run_folder) / "convert.txt", convert.SAVED)
    time = waves["time"]
    start = convert.FIRST_ACQUISITION + convert.CYCLES * convert.PERIOD
    stop = start + convert.CYCLES * convert.PERIOD
    window = (time >= start) & (time <= stop)
    cycles = (time[window] - start) / convert.PERIOD
    difference = 1e3 * (waves["v(xdut.xcore.vtop)"] - waves["v(xdut.xcore.vhold)"])[window]

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(cycles, difference, linewidth=1)
    axis.set_xlabel("cycle")
    axis.set_ylabel("vtop - vhold (mV)")
    axis.set_ylim(-200, 200)
    axis.set_xticks(range(0, 21, 2))
    axis.grid(alpha=0.3)
    axis.set_title("Mid-scale conversion at tt, extracted array (convert bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "conversion_tt.png")


def ron_plot():
    record = (ROOT / "doc" / "runs" / "input_ron_ss_cold.txt").read_text()
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for line in record.splitlines():
        match = re.match(r"input_ron ss_cold temp=(\S+):", line)
        if not match:
            continue
        points = sorted((int(level) / 100, float(value))
                        for level, value in re.findall(r"ron_kohm_v(\d+)=(\S+?),", line))
        axis.plot([p[0] for p in points], [1e3 * p[1] for p in points], marker="o",
                  markersize=3, label=f"{float(match.group(1)):.0f} C")
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("input gates, 64u (Ohm)")
    axis.set_ylim(0, 800)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Input path on-resistance at ss_cold, switches as schematics (make ron-sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "input_ron_ss_cold.png")


def linearity_plot(run_folder, label):
    _, codes = record.read(Path(run_folder) / "ramp.txt")
    transfer = linearity.linearity(codes)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(transfer.dnl, linewidth=0.6)
    worst = transfer.worst_dnl_code
    upper.plot([worst], [transfer.dnl[worst]], marker="o", markersize=4, fillstyle="none", color="C3")
    upper.annotate(f"code {worst}: {transfer.dnl[worst]:+.2f}", (worst, transfer.dnl[worst]),
                   textcoords="offset points", xytext=(6, 4), fontsize=7, color="C3")
    print(f"worst DNL {transfer.dnl[worst]:+.3f} LSB at code {worst} ({worst % 128} within its coarse step)")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(transfer.inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"Model DNL and INL, {label} (model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "dnl_inl_tt.png")


def spectrum_plot(run_folder, label):
    _, codes = record.read(Path(run_folder) / "sine.txt")
    cycles = spectrum.coherent_cycles(model.SINE_POINTS, model.SAMPLE_RATE, model.SINE_TARGET)
    result = spectrum.sndr(codes, cycles)

    # power of each bin against a full-scale sine's
    values = np.asarray(codes, dtype=float)
    bins = np.abs(np.fft.rfft(values - values.mean())) ** 2
    full_scale = (len(values) * 512 / 2) ** 2
    frequency = np.arange(len(bins)) * model.SAMPLE_RATE / len(values) / 1e3
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(frequency[1:], 10 * np.log10(bins[1:] / full_scale + 1e-20), linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model spectrum near Nyquist, {label}, SNDR {result.sndr_db:.1f} dB (model bench)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "spectrum_tt.png")


def timing_plot():
    """Control outputs of one conversion from an Icarus run of the control logic."""
    sources = [ROOT / "scripts" / "timing_tb.sv", ROOT / "rtl" / "donresi_control.sv",
               ROOT / "rtl" / "donresi_combine.sv"]
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "timing.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                                text=True).stdout
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 19 and fields[0].isdigit():
            rows.append(dict(zip(fields[1::2], fields[2::2])))
    first = next(index for index, row in enumerate(rows) if row["sample"] == "1")
    rows = rows[first:first + 21]
    if len(rows) < 21:
        raise RuntimeError("timing run ended before one whole conversion")

    signals = ["sample", "boost", "reset", "vcm_en", "preamp_en", "compare", "valid"]
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for lane, name in enumerate(signals):
        base = (len(signals) + 1 - lane) * 1.5
        levels = [base + 0.8 * int(row[name]) for row in rows]
        axis.step(range(len(rows)), levels, where="post", linewidth=1.2)
        axis.text(-0.4, base + 0.3, name, ha="right", va="center", fontsize=8)
    bus = 0.6
    for cycle, row in enumerate(rows[:-1]):
        axis.text(cycle + 0.5, bus + 0.75, row["cbit"], ha="center", fontsize=6)
        axis.text(cycle + 0.5, bus, row["fbit"], ha="center", fontsize=6)
    axis.text(-0.4, bus + 0.85, "cbit", ha="right", va="center", fontsize=8)
    axis.text(-0.4, bus + 0.1, "fbit", ha="right", va="center", fontsize=8)
    axis.set_xlim(-0.2, 20)
    axis.set_ylim(0.3, (len(signals) + 2) * 1.5)
    axis.set_xticks(range(0, 21, 1))
    axis.tick_params(axis="x", labelsize=7)
    axis.set_yticks([])
    axis.set_xlabel("cycle (4 MHz clock, outputs change on the rising edge)")
    axis.grid(axis="x", alpha=0.3)
    axis.set_title("One conversion, control outputs from an Icarus run of the logic "
                   "(cmp alternating)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "timing.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    conversion_plot(sys.argv[1])
    ron_plot()
    timing_plot()
    label = Path(sys.argv[2]).name.replace("_", " ")
    linearity_plot(sys.argv[2], label)
    spectrum_plot(sys.argv[2], label)


if __name__ == "__main__":
    main()
