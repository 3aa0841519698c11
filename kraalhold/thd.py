"""THD and SFDR of a coherent record of held samples."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HARMONIC_ORDERS = range(2, 10)

# A fundamental this far below the record's largest magnitude is rounding left over from a
# constant record, so it is treated as zero.
ZERO_FUNDAMENTAL = 1e-9


class RecordError(ValueError):
    pass


# Bins and coherence

def folded_bin(frequency_bin, samples):
    k = frequency_bin % samples
    return min(k, samples - k)


def harmonic_bin(order, cycles, samples):
    return folded_bin(order * cycles, samples)


def check_coherent(cycles, samples):
    if samples < 4:
        raise RecordError(f"a record needs at least 4 samples, got {samples}")
    if not 0 < cycles < samples / 2:
        raise RecordError(f"{cycles} cycles is outside 1 to {samples // 2 - 1} for {samples} samples")
    if math.gcd(cycles, samples) != 1:
        raise RecordError(
            f"{cycles} cycles in {samples} samples is not coherent "
            f"(common factor {math.gcd(cycles, samples)}), so samples repeat"
        )


def harmonic_bins(cycles, samples, orders=HARMONIC_ORDERS):
    check_coherent(cycles, samples)
    bins = {}
    for order in orders:
        k = harmonic_bin(order, cycles, samples)
        if k == 0:
            raise RecordError(f"harmonic {order} folds onto DC with {cycles} cycles in {samples} samples")
        if k == cycles:
            raise RecordError(
                f"harmonic {order} folds onto the fundamental with {cycles} cycles in {samples} samples"
            )
        bins[order] = k
    return bins


# Spectrum

def amplitude_spectrum(record):
    """Peak amplitude of each bin from DC to Nyquist, with the mean removed."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise RecordError(f"a record must be a list of at least 4 samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds a NaN or infinite sample")

    amplitude = np.abs(np.fft.rfft(values - values.mean())) * 2 / values.size
    amplitude[0] = 0.0
    if values.size % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def power_spectrum(record):
    return amplitude_spectrum(record) ** 2 / 2


def fundamental_vpk(record, cycles):
    check_coherent(cycles, len(record))
    amplitude = amplitude_spectrum(record)[cycles]
    if amplitude <= ZERO_FUNDAMENTAL * np.max(np.abs(record)):
        raise RecordError(f"the fundamental at bin {cycles} is zero, so nothing can be measured against it")
    return float(amplitude)


def fundamental_power(record, cycles):
    return fundamental_vpk(record, cycles) ** 2 / 2


def harmonic_powers(record, cycles, orders=HARMONIC_ORDERS):
    power = power_spectrum(record)
    return {order: float(power[k]) for order, k in harmonic_bins(cycles, len(record), orders).items()}


# Figures

def thd_dbc(record, cycles, orders=HARMONIC_ORDERS):
    # Harmonics that fold onto the same bin are counted once, because the bin holds their
    # combined power. With 29 cycles in 64 samples every harmonic has its own bin.
    bins = set(harmonic_bins(cycles, len(record), orders).values())
    fundamental = fundamental_power(record, cycles)
    power = power_spectrum(record)
    harmonics = sum(float(power[k]) for k in bins)
    if harmonics == 0.0:
        raise RecordError("the harmonic bins hold no power at all, so THD is unbounded")
    return 10 * math.log10(harmonics / fundamental)


def sfdr_dbc(record, cycles):
    power = power_spectrum(record)
    fundamental = fundamental_power(record, cycles)
    spurs = np.delete(power[1:], cycles - 1)
    largest = float(np.max(spurs))
    if largest == 0.0:
        raise RecordError("every bin but the fundamental is empty, so SFDR is unbounded")
    return 10 * math.log10(fundamental / largest)


def worst_harmonic(record, cycles, orders=HARMONIC_ORDERS):
    powers = harmonic_powers(record, cycles, orders)
    return max(powers, key=lambda order: (powers[order], -order))


# Record file

def read_record(path, samples):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file") from None
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None

    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        # wrdata puts the scale first and the vector last, and some versions add columns between
        if not math.isfinite(row[-1]):
            raise RecordError(f"{path}:{number}: sample is {fields[-1]}")
        values.append(row[-1])

    if not values:
        raise RecordError(f"{path}: the file holds no samples")
    if len(values) != samples:
        raise RecordError(f"{path}: {len(values)} samples where {samples} were expected")
    return np.array(values)


def default_path():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        raise RecordError("no record given and SIGNOFF_DIR is not set")
    return Path(run_folder) / "held.txt"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m kraalhold.thd",
        description="THD and SFDR of the THD bench's held samples.",
    )
    parser.add_argument("path", nargs="?", help="wrdata file of held samples (default $SIGNOFF_DIR/held.txt)")
    parser.add_argument("--cycles", type=int, default=29, help="input cycles in the record (default 29)")
    parser.add_argument("--samples", type=int, default=64, help="samples in the record (default 64)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        check_coherent(arguments.cycles, arguments.samples)
        path = arguments.path if arguments.path is not None else default_path()
        record = read_record(path, arguments.samples)
        figures = {
            "thd_dbc": f"{thd_dbc(record, arguments.cycles):.4f}",
            "sfdr_dbc": f"{sfdr_dbc(record, arguments.cycles):.4f}",
            "fund_vpk": f"{fundamental_vpk(record, arguments.cycles):.6f}",
            "worst_harmonic": f"{worst_harmonic(record, arguments.cycles)}",
        }
    except RecordError as error:
        print(f"kraalhold.thd: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
