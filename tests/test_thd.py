import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kraalhold.thd import (
    RecordError,
    fundamental_vpk,
    harmonic_bin,
    harmonic_bins,
    sfdr_dbc,
    thd_dbc,
    worst_harmonic,
)

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 29
SAMPLES = 64
AMPLITUDE = 0.6


def tone_record(harmonics_dbc=(), spurs_dbc=(), offset=0.9, cycles=CYCLES, samples=SAMPLES):
    """Full-scale sine plus harmonics {order: dBc} and spurs {bin: dBc}, with fixed odd phases."""
    n = np.arange(samples)
    record = offset + AMPLITUDE * np.sin(2 * np.pi * cycles * n / samples + 0.3)
    for order, level in dict(harmonics_dbc).items():
        amplitude = AMPLITUDE * 10 ** (level / 20)
        record += amplitude * np.cos(2 * np.pi * order * cycles * n / samples + 1.1 * order)
    for k, level in dict(spurs_dbc).items():
        amplitude = AMPLITUDE * 10 ** (level / 20)
        record += amplitude * np.sin(2 * np.pi * k * n / samples - 0.7)
    return record


def write_wrdata(path, record, extra_column=False):
    lines = []
    for index, value in enumerate(record):
        middle = f"  {index:.9e}" if extra_column else ""
        lines.append(f" {index:.9e}{middle}  {value:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_thd(*arguments, env=None):
    # One BLAS thread per child, because numpy would otherwise start a thread on every core
    env = {**(os.environ if env is None else env), "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run(
        [sys.executable, "-m", "kraalhold.thd", *map(str, arguments)],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=30,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


# Bin table

def test_folded_bins_for_29_of_64():
    assert [harmonic_bin(order, CYCLES, SAMPLES) for order in range(2, 10)] == [6, 23, 12, 17, 18, 11, 24, 5]
    assert list(harmonic_bins(CYCLES, SAMPLES).values()) == [6, 23, 12, 17, 18, 11, 24, 5]


def test_harmonic_on_dc_or_fundamental_is_an_error():
    with pytest.raises(RecordError, match="onto DC"):
        harmonic_bins(3, 8, orders=[8])
    with pytest.raises(RecordError, match="onto the fundamental"):
        harmonic_bins(3, 8, orders=[9])


def test_non_coherent_cycles_are_an_error():
    with pytest.raises(RecordError, match="not coherent"):
        harmonic_bins(28, 64)
    with pytest.raises(RecordError, match="not coherent"):
        thd_dbc(tone_record(), 30)


# Known records

def test_known_harmonics_give_known_thd_and_sfdr():
    record = tone_record({2: -70.0, 3: -60.0})
    expected = 10 * math.log10(10 ** -7 + 10 ** -6)
    assert thd_dbc(record, CYCLES) == pytest.approx(expected, abs=0.01)
    assert sfdr_dbc(record, CYCLES) == pytest.approx(60.0, abs=0.01)
    assert fundamental_vpk(record, CYCLES) == pytest.approx(AMPLITUDE, rel=1e-9)


def test_all_harmonics_are_counted():
    levels = {order: -70.0 - order for order in range(2, 10)}
    expected = 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))
    assert thd_dbc(tone_record(levels), CYCLES) == pytest.approx(expected, abs=0.01)


def test_double_amplitude_is_six_db():
    single = thd_dbc(tone_record({3: -60.0}), CYCLES)
    doubled = thd_dbc(tone_record({3: -60.0 + 20 * math.log10(2)}), CYCLES)
    assert single == pytest.approx(-60.0, abs=0.01)
    assert doubled - single == pytest.approx(6.0206, abs=0.01)


def test_powers_are_summed_not_amplitudes():
    # Two equal harmonics add 3 dB as powers, 6 dB as amplitudes
    assert thd_dbc(tone_record({2: -66.0, 5: -66.0}), CYCLES) == pytest.approx(-62.9897, abs=0.01)


def test_signs_of_clean_record():
    record = tone_record({2: -80.0, 3: -75.0})
    assert thd_dbc(record, CYCLES) < 0
    assert sfdr_dbc(record, CYCLES) > 0
    assert sfdr_dbc(record, CYCLES) == pytest.approx(75.0, abs=0.01)


def test_dc_offset_is_ignored():
    levels = {2: -70.0, 3: -60.0}
    assert thd_dbc(tone_record(levels, offset=0.0), CYCLES) == pytest.approx(
        thd_dbc(tone_record(levels, offset=1.5), CYCLES), abs=1e-6
    )


# Worst picks

@pytest.mark.parametrize(
    "levels, worst, sfdr",
    [
        ({2: -65.0, 3: -75.0}, 2, 65.0),
        ({2: -75.0, 3: -65.0}, 3, 65.0),
        ({7: -72.0, 9: -68.0}, 9, 68.0),
        ({7: -68.0, 9: -72.0}, 7, 68.0),
    ],
)
def test_worst_pick_follows_larger_spur(levels, worst, sfdr):
    record = tone_record(levels)
    assert worst_harmonic(record, CYCLES) == worst
    assert sfdr_dbc(record, CYCLES) == pytest.approx(sfdr, abs=0.01)


def test_sfdr_counts_non_harmonic_spurs():
    # Bin 2 is no harmonic's bin, so the spur sets SFDR but leaves THD alone
    record = tone_record({3: -70.0}, spurs_dbc={2: -64.0})
    assert sfdr_dbc(record, CYCLES) == pytest.approx(64.0, abs=0.01)
    assert thd_dbc(record, CYCLES) == pytest.approx(-70.0, abs=0.01)
    assert worst_harmonic(record, CYCLES) == 3


def test_zero_fundamental_is_an_error():
    with pytest.raises(RecordError, match="fundamental"):
        thd_dbc(np.full(SAMPLES, 0.9), CYCLES)
    with pytest.raises(RecordError, match="fundamental"):
        sfdr_dbc(np.zeros(SAMPLES), CYCLES)


# Command line

def test_cli_prints_figures(tmp_path):
    path = write_wrdata(tmp_path / "held.txt", tone_record({2: -70.0, 3: -60.0}))
    result = run_thd(path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"thd_dbc", "sfdr_dbc", "fund_vpk", "worst_harmonic"}
    assert figures["thd_dbc"] == pytest.approx(-59.5861, abs=0.01)
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)
    assert figures["fund_vpk"] == pytest.approx(AMPLITUDE, abs=1e-5)
    assert figures["worst_harmonic"] == 3


def test_cli_reads_signoff_dir_and_last_column(tmp_path):
    write_wrdata(tmp_path / "held.txt", tone_record({2: -62.0, 5: -68.0}), extra_column=True)
    result = run_thd(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["sfdr_dbc"] == pytest.approx(62.0, abs=0.01)
    assert figures["worst_harmonic"] == 2


def bad_records(tmp_path):
    good = [f" {index:.9e}  {value:.9e}" for index, value in enumerate(tone_record({3: -60.0}))]
    garbled = good.copy()
    garbled[10] = " 1.000000000e+01  0.58x"
    not_a_number = good.copy()
    not_a_number[20] = " 2.000000000e+01  nan"
    infinite = good.copy()
    infinite[5] = " 5.000000000e+00  -inf"
    return {
        "no such file": None,
        "no samples": "",
        "not a row of numbers": "\n".join(garbled),
        "63 samples where 64": "\n".join(good[:-1]),
        "65 samples where 64": "\n".join(good + [good[0]]),
        "sample is nan": "\n".join(not_a_number),
        "sample is -inf": "\n".join(infinite),
    }


@pytest.mark.parametrize(
    "message",
    ["no such file", "no samples", "not a row of numbers", "63 samples where 64",
     "65 samples where 64", "sample is nan", "sample is -inf"],
)
def test_cli_rejects_bad_record(tmp_path, message):
    text = bad_records(tmp_path)[message]
    path = tmp_path / "held.txt"
    if text is not None:
        path.write_text(text)
    result = run_thd(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_rejects_non_coherent_cycles(tmp_path):
    path = write_wrdata(tmp_path / "held.txt", tone_record())
    result = run_thd(path, "--cycles", "32")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_cli_without_record_or_signoff_dir():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_thd(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
