"""Draws the datasheet's plots from bench runs and the model's THD sweep."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from kraalhold.loopgain import LoopError, phase_margin_deg, unwrapped_phase_deg
from kraalhold.spice import SpiceError, read_columns
from kraalhold.stab import loop_gain
from kraalhold.thd import (
    RecordError,
    fundamental_power,
    harmonic_bins,
    power_spectrum,
    read_record,
    sfdr_dbc,
    thd_dbc,
)

SAMPLE_RATE = 20e6
SAMPLES = 64
CYCLES = 29
SETTLE_BAND = 1e-3

# The settling bench's +FS hold. Its clk crosses vdd/2 halfway down a 100 ps edge that starts at
# 2000 ns, which is where the bench starts its settling time, and its band search stops at 2024 ns.
HOLD_START_NS = 2000.05
HOLD_END_NS = 2024.0

SWEEP_COLUMNS = ["frequency_mhz", "amplitude_vpp", "thd_dbc", "sfdr_dbc", "corner"]

# 640 by 400 pixels
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000

# Bins that hold no power at all are drawn at this floor instead of minus infinity
FLOOR_DBC = -160.0


class DatasheetError(RuntimeError):
    pass


# Run folders

def run_source(folder):
    """Command and commit of the run that left the folder, from make datasheet's source.txt."""
    path = Path(folder) / "source.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the run cannot be named")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if value:
            fields[key] = value.strip()
    for key in ("commit", "command"):
        if key not in fields:
            raise DatasheetError(f"{path}: no {key} line")
    label = f"{fields['command']}, commit {fields['commit'][:7]}"
    if fields.get("tree", "clean") != "clean":
        label += " with local changes"
    return label


# Measurements

def spectrum_dbc(record, cycles=CYCLES, sample_rate=SAMPLE_RATE):
    """Frequency of each bin from DC to Nyquist and its power against the fundamental."""
    power = power_spectrum(record)
    reference = fundamental_power(record, cycles)
    frequency = np.arange(power.size) * sample_rate / len(record)
    level = np.full(power.size, FLOOR_DBC)
    positive = power > 0
    level[positive] = np.maximum(10 * np.log10(power[positive] / reference), FLOOR_DBC)
    return frequency, level


def read_settle(path):
    """Time, differential output and error share against the final value, one hold."""
    data = read_columns(path, 3)
    time_ns, vdiff, error = data[:, 0], data[:, -2], data[:, -1]
    if time_ns.size < 10:
        raise DatasheetError(f"{Path(path).name} holds {time_ns.size} points, too few for a hold")
    if np.any(np.diff(time_ns) <= 0):
        raise DatasheetError(f"{Path(path).name}: time does not rise")
    if np.any(error < 0):
        raise DatasheetError(f"{Path(path).name}: a negative error share")
    return time_ns, vdiff, error


def settling_time_ns(time_ns, error, start_ns, end_ns, band=SETTLE_BAND):
    """Time from start_ns to the last entry into the band before end_ns, interpolated."""
    inside = time_ns <= end_ns
    outside = np.nonzero((error > band) & inside)[0]
    if outside.size == 0:
        raise DatasheetError("the output is within the band over the whole window")
    k = outside[-1]
    if k + 1 >= error.size or not inside[k + 1]:
        raise DatasheetError(f"the output does not settle into the band before {end_ns:g} ns")
    share = (error[k] - band) / (error[k] - error[k + 1])
    return time_ns[k] + share * (time_ns[k + 1] - time_ns[k]) - start_ns


def read_noise(path):
    """Frequency and output noise density in V/sqrt(Hz)."""
    data = read_columns(path, 2)
    frequency, density = data[:, 0], data[:, -1]
    if frequency.size < 2:
        raise DatasheetError(f"{Path(path).name} holds {frequency.size} points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{Path(path).name}: frequency is not positive and rising")
    if np.any(density < 0):
        raise DatasheetError(f"{Path(path).name}: a negative noise density")
    return frequency, density


def integrated_noise(frequency, density):
    """rms of a density over the swept band, by the trapezoid rule on the power."""
    power = density**2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def read_sweep(path):
    """Rows of the model's THD sweep, grouped by corner and amplitude and sorted by frequency."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (make model-sweep writes it)")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != SWEEP_COLUMNS:
            raise DatasheetError(f"{path}: the header must be {','.join(SWEEP_COLUMNS)}, got {header}")
        groups = {}
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != len(SWEEP_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(row)} fields where {len(SWEEP_COLUMNS)} were expected")
            try:
                frequency, amplitude, thd, sfdr = (float(field) for field in row[:4])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number in {row[:4]}") from None
            if not all(math.isfinite(value) for value in (frequency, amplitude, thd, sfdr)):
                raise DatasheetError(f"{path}:{number}: a NaN or infinite value")
            if frequency <= 0 or amplitude <= 0:
                raise DatasheetError(f"{path}:{number}: frequency and amplitude must be positive")
            corner = row[4].strip()
            if not corner:
                raise DatasheetError(f"{path}:{number}: no corner")
            groups.setdefault((corner, amplitude), []).append((frequency, thd, sfdr))
    if not groups:
        raise DatasheetError(f"{path}: no rows")
    return {key: sorted(rows) for key, rows in groups.items()}


# Plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.025 * (source.count("\n") + 1), 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    description = f"Generated by scripts/datasheet_plots.py (make datasheet) from {source}"
    figure.savefig(path, dpi=DPI, metadata={"Description": description})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def plot_spectrum(folder, corner, target):
    record = read_record(Path(folder) / "held.txt", SAMPLES)
    frequency, level = spectrum_dbc(record)
    bins = harmonic_bins(CYCLES, SAMPLES)
    figure, (axis,) = new_figure()

    shown = slice(1, None)
    axis.vlines(frequency[shown] / 1e6, FLOOR_DBC, level[shown], color="tab:blue", linewidth=1.5)
    axis.plot(frequency[shown] / 1e6, level[shown], "o", color="tab:blue", markersize=3)
    for order, k in bins.items():
        axis.annotate(str(order), (frequency[k] / 1e6, level[k]), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize=7, color="tab:red")

    floor = max(FLOOR_DBC, float(np.min(level[shown])) - 10)
    axis.set_ylim(floor, 10)
    axis.set_xlim(0, SAMPLE_RATE / 2e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(
        f"Output spectrum at {corner}, 64 held samples, 9.0625 MHz at 20 MS/s\n"
        f"THD {thd_dbc(record, CYCLES):.2f} dBc, SFDR {sfdr_dbc(record, CYCLES):.2f} dBc "
        "(harmonic orders in red)",
        fontsize=9,
    )
    axis.grid(True, alpha=0.3)
    save(figure, target, run_source(folder))


def plot_settle(runs, target):
    figure, (top, bottom) = new_figure(rows=2)
    for corner, folder in runs:
        time_ns, vdiff, error = read_settle(Path(folder) / "settle_hold.txt")
        into_hold = time_ns - HOLD_START_NS
        settle = settling_time_ns(time_ns, error, HOLD_START_NS, HOLD_END_NS)
        top.plot(into_hold, vdiff, linewidth=1.2, label=corner)
        bottom.semilogy(into_hold, np.maximum(error, 1e-6) * 100, linewidth=1.2,
                        label=f"{corner}, within 0.1 % after {settle:.2f} ns")

    top.set_ylabel("outp - outn (V)")
    top.set_title("Hold-phase step response, +FS hold, time from the fall of clk", fontsize=9)
    top.legend(fontsize=7)
    bottom.axhline(SETTLE_BAND * 100, color="0.3", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("time from the fall of clk (ns)")
    bottom.set_ylim(1e-4, 200)
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, target, "\n".join(run_source(folder) for _, folder in runs))


def plot_loop(folder, corner, target):
    frequency, loop = loop_gain(folder, "tv_dm.txt", "ti_dm.txt")
    margin, unity = phase_margin_deg(frequency, loop)
    figure, (top, bottom) = new_figure(rows=2)

    top.semilogx(frequency, 20 * np.log10(np.abs(loop)), color="tab:blue")
    top.axhline(0, color="0.3", linewidth=0.8)
    top.axvline(unity, color="0.3", linestyle="--", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title(
        f"Hold-phase differential loop gain at {corner}\n"
        f"unity gain at {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg",
        fontsize=9,
    )
    bottom.semilogx(frequency, unwrapped_phase_deg(loop), color="tab:orange")
    bottom.axhline(-180, color="0.3", linewidth=0.8)
    bottom.axvline(unity, color="0.3", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, target, run_source(folder))


def plot_noise(folder, corner, target):
    frequency, density = read_noise(Path(folder) / "noise_hold.txt")
    total = integrated_noise(frequency, density)
    figure, (axis,) = new_figure()
    axis.loglog(frequency, density * 1e9, color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title(
        f"Differential output noise density of the hold phase at {corner}\n"
        f"{total * 1e6:.1f} uV rms from {frequency[0] / 1e3:g} kHz to {frequency[-1] / 1e9:g} GHz, "
        "without the sampled kT/C",
        fontsize=9,
    )
    axis.grid(True, which="both", alpha=0.3)
    save(figure, target, run_source(folder))


def plot_sweep(path, target):
    groups = read_sweep(path)
    figure, (axis,) = new_figure()
    for (corner, amplitude), rows in sorted(groups.items()):
        frequency = [row[0] for row in rows]
        thd = [row[1] for row in rows]
        axis.plot(frequency, thd, "o-", markersize=3, linewidth=1.2, label=f"{corner}, {amplitude:g} Vpp")
    axis.axhline(-56, color="tab:red", linestyle="--", linewidth=0.8, label="limit, -56 dBc")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("THD (dBc)")
    axis.set_title("THD against input frequency at 20 MS/s, Python model", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, target, f"Python model, {Path(path).name}")


# Command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="scripts/datasheet_plots.py")
    parser.add_argument("--runs", default="build/datasheet", help="run folders left by make datasheet")
    parser.add_argument("--sweep", default="build/model/thd_sweep.csv", help="the model's THD sweep")
    parser.add_argument("--out", default="doc/datasheet", help="folder of the PNGs")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    runs = Path(arguments.runs)
    out = Path(arguments.out)
    plots = [
        lambda: plot_spectrum(runs / "thd.tt", "tt", out / "spectrum_tt.png"),
        lambda: plot_spectrum(runs / "thd.ss_cold", "ss_cold", out / "spectrum_ss_cold.png"),
        lambda: plot_settle([("ff_hot", runs / "settle.ff_hot"), ("ss_cold", runs / "settle.ss_cold")],
                            out / "settle_step.png"),
        lambda: plot_loop(runs / "stab.ff_cold", "ff_cold", out / "loop_gain.png"),
        lambda: plot_noise(runs / "noise.ff_hot", "ff_hot", out / "noise_density.png"),
        lambda: plot_sweep(arguments.sweep, out / "thd_model.png"),
    ]

    # Every plot is tried, so one missing input does not hide the state of the others
    failures = 0
    for plot in plots:
        try:
            plot()
        except (DatasheetError, RecordError, SpiceError, LoopError, OSError) as error:
            print(f"datasheet_plots: error: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
