#!/usr/bin/env python3
"""Datasheet figures"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
from calibrate import BenchError, figures  # noqa: E402
from fit import detector_v  # noqa: E402

RUNS = ROOT / "build/signoff"
OUT = ROOT / "doc"
BANDS = {0: ("lower band, ring open", 24.25, 27.5, 25.5), 1: ("upper band, ring shorted", 26.5, 29.5, 28.0)}
SIZE = (7.0, 3.2)


class FigureError(Exception):
    pass


def columns(path):
    """Columns of a wrdata file with vector names, by name."""
    if not path.exists():
        raise FigureError(f"{path} is missing; run make figures")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise FigureError(f"{path}:{number} has {len(values)} values for {len(names)} names")
        for name, value in zip(names, values):
            data[name].append(float(value))
    if not data[names[0]]:
        raise FigureError(f"{path} holds no data")
    return data


def run_folder(config, bench, pattern):
    found = sorted((RUNS / f"{config}.sim.{bench}/spec/{bench}").glob(pattern))
    if not found:
        raise FigureError(f"no run of {config} {bench} matches {pattern}; run make figures")
    return found[0]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)
    print(f"figures: wrote doc/{name}")


def s21_codes():
    folder = run_folder("figures", "response", "tt*")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for band, axis in zip(BANDS, axes):
        title, low, high, tone = BANDS[band]
        for code in range(8):
            data = columns(folder / f"sparams_b{band}_c{code}.txt")
            axis.plot([f / 1e9 for f in data["frequency"]], data["s21_db"], label=str(code), lw=1)
        axis.axvspan(low, high, color="0.92")
        axis.axvline(tone, color="0.4", ls=":", lw=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("S21 (dB)")
    axes[1].legend(title="code", fontsize=7, title_fontsize=7, ncol=2)
    save(figure, "s21_codes.png")


def s11_nf():
    folder = run_folder("figures", "response", "tt*")
    figure, (match, noise) = plt.subplots(1, 2, figsize=SIZE)
    for band in BANDS:
        data = columns(folder / f"sparams_b{band}_c3.txt")
        match.plot([f / 1e9 for f in data["frequency"]], data["s11_db"], label=f"band {band}, code 3", lw=1)
    match.axvspan(24.25, 29.5, color="0.92")
    match.axhline(-6, color="0.4", ls=":", lw=1)
    match.set_xlabel("frequency (GHz)")
    match.set_ylabel("S11 (dB)")
    match.legend(fontsize=7)
    match.grid(alpha=0.3)
    data = columns(folder / "noise_b1_c3.txt")
    noise.plot([f / 1e9 for f in data["frequency"]], data["nf_db"], lw=1)
    noise.axhline(5.5, color="0.4", ls=":", lw=1)
    noise.set_xlabel("frequency (GHz)")
    noise.set_ylabel("noise figure (dB), band 1, code 3")
    noise.grid(alpha=0.3)
    save(figure, "s11_nf.png")


def calibration():
    folder = run_folder("lna", "calibrate", "tt_band_1*record_1*")
    data = columns(folder / "calibration.txt")
    time = [t * 1e9 for t in data["time"]]
    high = max(data["v(rst_n)"])
    code = [sum(2 ** bit * (data[f"v(code{bit})"][i] > high / 2) for bit in range(3)) for i in range(len(time))]
    figure, (codes, detector, compare) = plt.subplots(3, 1, figsize=(7.0, 5.4), sharex=True)
    codes.step(time, code, where="post", lw=1, label="code")
    codes.plot(time, [2 * (v > high / 2) for v in data["v(done)"]], lw=1, label="done (high = 2)")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, loc="upper left")
    detector.plot(time, data["v(xlna.xanalog.det)"], lw=0.8)
    detector.set_ylabel("det (V)")
    for name in ("x", "hold"):
        compare.plot(time, data[f"v(xlna.xanalog.{name})"], lw=0.8, label=name)
    compare.set_xlabel("time after the operating point (ns)")
    compare.set_ylabel("level (V)")
    compare.legend(fontsize=7, loc="upper left")
    for axis in (codes, detector, compare):
        axis.grid(alpha=0.3)
    save(figure, "calibration.png")


def sweep_points(log):
    """Input power, output power and detector level of each step of the model bench's power sweep."""
    if not log.exists():
        raise FigureError(f"{log} is missing; run make figures")
    text = log.read_text()
    try:
        steps = range(int(figures(text, ["power_steps"], log)["power_steps"]))
        value = figures(text, [f"{kind}{step}_{unit}" for step in steps
                               for kind, unit in (("pin", "dbm"), ("pout", "dbm"), ("det", "v"))], log)
    except BenchError as error:
        raise FigureError(str(error)) from None
    return [(value[f"pin{step}_dbm"], value[f"pout{step}_dbm"], value[f"det{step}_v"]) for step in steps]


def model_parameters(path):
    if not path.exists():
        raise FigureError(f"{path} is missing; run make figures")
    return {name: float(number) for name, number in re.findall(r"(?m)^\s*([\w.\[\]]+) = (\S+);", path.read_text())}


def records(name):
    path = ROOT / "build/model" / name
    if not path.exists():
        raise FigureError(f"{path} is missing; run make figures")
    with open(path, newline="") as file:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(file)]


def model_against_transistors():
    folder = RUNS / "lna.sim.model/spec/model/tt"
    points = sweep_points(folder / "power.log")
    parameters = model_parameters(folder / "lna_parameters.svh")
    power = records("power_tt.csv")
    figure, (gain, detector) = plt.subplots(1, 2, figsize=SIZE)
    gain.plot([row["pin_dbm"] for row in power], [row["gain_db"] for row in power], lw=1, label="model")
    gain.plot([p for p, _, _ in points], [o - p for p, o, _ in points], "o", ms=3, label="transistors")
    gain.set_xlabel("input power at 28 GHz (dBm)")
    gain.set_ylabel("gain (dB), upper band, best code")
    gain.legend(fontsize=7)
    model_level = [detector_v(o, parameters["detector.quiet_v"], parameters["detector.square_v_per_mw"],
                              parameters["detector.saturation_v"]) for _, o, _ in points]
    detector.plot([p for p, _, _ in points], model_level, lw=1, label="model")
    detector.plot([p for p, _, _ in points], [d for _, _, d in points], "o", ms=3, label="transistors")
    detector.axvline(-35, color="0.4", ls=":", lw=1)
    detector.set_xlabel("input power at 28 GHz (dBm)")
    detector.set_ylabel("det (V)")
    detector.legend(fontsize=7)
    for axis in (gain, detector):
        axis.grid(alpha=0.3)
    save(figure, "model_power.png")

    frequency = records("frequency_tt.csv")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for band, axis in zip(BANDS, axes):
        for code in range(8):
            rows = [row for row in frequency if row["band"] == band and row["code"] == code]
            line, = axis.plot([row["freq_ghz"] for row in rows], [row["gain_db"] for row in rows], lw=1, label=str(code))
            data = columns(folder / f"s21_b{band}_c{code}.txt")
            kept = [(f / 1e9, g) for f, g in zip(data["frequency"], data["gain_db"]) if 22e9 <= f <= 32e9]
            axis.plot([f for f, _ in kept][::3], [g for _, g in kept][::3], ".", ms=2, color=line.get_color())
        axis.set_title(BANDS[band][0] + ": model (lines), transistors (dots)", fontsize=8)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[1].legend(title="code", fontsize=7, title_fontsize=7, ncol=2)
    save(figure, "model_frequency.png")


def main():
    for make in (s21_codes, s11_nf, calibration, model_against_transistors):
        make()


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
