import importlib.util
import math
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from kraalhold.spice import SpiceError
from kraalhold.thd import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CYCLES = 29
SAMPLES = 64
AMPLITUDE = 0.6


def tone_record(harmonics_dbc):
    n = np.arange(SAMPLES)
    record = 0.9 + AMPLITUDE * np.sin(2 * np.pi * CYCLES * n / SAMPLES + 0.3)
    for order, level in harmonics_dbc.items():
        record += AMPLITUDE * 10 ** (level / 20) * np.cos(2 * np.pi * order * CYCLES * n / SAMPLES + 1.1 * order)
    return record


def write_rows(path, *columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))
    return path


def write_source(folder, bench="thd", corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "source.txt").write_text(
        "commit 2982067aa0000000000000000000000000000000\ntree clean\n"
        f"command signoff sim signoff/kraal_hold.toml {bench} --corner {corner}\n"
    )


def check_png(path):
    assert path.stat().st_size < 100_000
    assert matplotlib.image.imread(path).shape[:2] == (400, 640)


# Spectrum

def test_spectrum_levels_and_bins():
    frequency, level = plots.spectrum_dbc(tone_record({2: -70.0, 3: -60.0}))
    assert frequency.size == 33
    assert frequency[CYCLES] == pytest.approx(9.0625e6)
    assert level[CYCLES] == pytest.approx(0.0, abs=1e-9)
    # harmonics 2 and 3 fold to bins 6 and 23
    assert level[6] == pytest.approx(-70.0, abs=0.01)
    assert level[23] == pytest.approx(-60.0, abs=0.01)
    assert level[0] == plots.FLOOR_DBC
    assert np.all(level[[1, 2, 12, 17]] < -100)


def test_spectrum_of_a_record_without_fundamental_fails():
    with pytest.raises(RecordError, match="fundamental"):
        plots.spectrum_dbc(np.full(SAMPLES, 0.9))


def test_spectrum_plot(tmp_path):
    folder = tmp_path / "thd.tt"
    write_source(folder)
    write_rows(folder / "held.txt", np.arange(SAMPLES), tone_record({3: -60.0}))
    plots.plot_spectrum(folder, "tt", tmp_path / "spectrum.png")
    check_png(tmp_path / "spectrum.png")


# Settling

def settle_window(tau_ns=2.0, end_ns=2026.0):
    time_ns = np.linspace(1990.0, end_ns, 1801)
    into = np.clip(time_ns - 2000.0, 0, None)
    error = np.exp(-into / tau_ns)
    # the output is shorted again once clk rises at 2025 ns
    error[time_ns > 2025.0] = 1.0
    return time_ns, AMPLITUDE * (1 - error), error


def test_settling_time_of_an_exponential(tmp_path):
    path = write_rows(tmp_path / "settle_hold.txt", *settle_window(tau_ns=2.0))
    time_ns, _, error = plots.read_settle(path)
    settle = plots.settling_time_ns(time_ns, error, 2000.0, 2024.0)
    assert settle == pytest.approx(2.0 * math.log(1000), abs=0.02)

    time_ns, _, error = plots.read_settle(write_rows(tmp_path / "slow.txt", *settle_window(tau_ns=1.0)))
    assert plots.settling_time_ns(time_ns, error, 2000.0, 2024.0) == pytest.approx(math.log(1000), abs=0.02)


def test_settle_plot(tmp_path):
    runs = []
    for corner, tau_ns in (("ff_hot", 1.5), ("ss_cold", 2.0)):
        folder = tmp_path / f"settle.{corner}"
        write_source(folder, "settle", corner)
        write_rows(folder / "settle_hold.txt", *settle_window(tau_ns=tau_ns))
        runs.append((corner, folder))
    plots.plot_settle(runs, tmp_path / "settle_step.png")
    check_png(tmp_path / "settle_step.png")


def test_settling_past_the_hold_fails(tmp_path):
    time_ns, _, error = settle_window(tau_ns=4.0)
    with pytest.raises(plots.DatasheetError, match="does not settle"):
        plots.settling_time_ns(time_ns, error, 2000.0, 2024.0)


def test_settle_file_faults(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        plots.read_settle(tmp_path / "none.txt")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.99e+03  0.1  0.8\n 1.991e+03  0.1x  0.8\n")
    with pytest.raises(SpiceError, match="garbled"):
        plots.read_settle(garbled)

    time_ns, vdiff, error = settle_window()
    backwards = write_rows(tmp_path / "backwards.txt", time_ns[::-1], vdiff, error)
    with pytest.raises(plots.DatasheetError, match="does not rise"):
        plots.read_settle(backwards)

    two_columns = write_rows(tmp_path / "two.txt", time_ns, vdiff)
    with pytest.raises(SpiceError, match="expected 3 columns"):
        plots.read_settle(two_columns)


# Noise

def test_white_density_integrates_to_its_rms(tmp_path):
    frequency = np.logspace(3, 10, 141)
    path = write_rows(tmp_path / "noise_hold.txt", frequency, np.full(frequency.size, 10e-9))
    frequency, density = plots.read_noise(path)
    assert plots.integrated_noise(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e10 - 1e3), rel=1e-9)


def test_two_levels_add_as_powers(tmp_path):
    frequency = np.array([1e3, 1e6, 1e6 * (1 + 1e-9), 2e6])
    density = np.array([40e-9, 40e-9, 30e-9, 30e-9])
    expected = math.sqrt(40e-9**2 * (1e6 - 1e3) + 30e-9**2 * 1e6)
    assert plots.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_noise_file_faults(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        plots.read_noise(tmp_path / "none.txt")
    falling = write_rows(tmp_path / "falling.txt", np.array([1e4, 1e3]), np.array([1e-8, 1e-8]))
    with pytest.raises(plots.DatasheetError, match="rising"):
        plots.read_noise(falling)
    nan = tmp_path / "nan.txt"
    nan.write_text(" 1e3  1e-8\n 1e4  nan\n")
    with pytest.raises(SpiceError, match="NaN"):
        plots.read_noise(nan)


# Loop gain

def test_loop_plot(tmp_path):
    frequency = np.logspace(3, 10, 281)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 100e3)) * (1 + s / (2 * np.pi * 300e6)))
    driver = np.full(frequency.size, 100.0)
    load = 1 / (s * 2.5e-12)
    tv = gain + driver / load
    ti = (gain + 1) * load / driver
    write_rows(tmp_path / "tv_dm.txt", frequency, tv.real, tv.imag)
    write_rows(tmp_path / "ti_dm.txt", frequency, ti.real, ti.imag)
    write_source(tmp_path, "stab", "ff_cold")
    plots.plot_loop(tmp_path, "ff_cold", tmp_path / "loop_gain.png")
    check_png(tmp_path / "loop_gain.png")


# Model sweep

def test_sweep_case_groups_and_sorts():
    groups = plots.read_sweep(CASES / "thd_sweep_small.csv")
    assert set(groups) == {("tt", 1.2), ("ss_cold", 1.2)}
    assert [row[0] for row in groups[("tt", 1.2)]] == [1.0, 4.0, 9.0625]
    assert groups[("ss_cold", 1.2)][-1] == (9.0625, -58.9, 60.2)


def test_sweep_plot(tmp_path):
    plots.plot_sweep(CASES / "thd_sweep_small.csv", tmp_path / "thd_model.png")
    check_png(tmp_path / "thd_model.png")


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "header"),
        ("frequency_mhz,thd_dbc,sfdr_dbc,corner\n9.0625,-60,62,tt\n", "header"),
        ("frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner\n", "no rows"),
        ("frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner\n9.0625,1.2,-60,tt\n", "4 fields"),
        ("frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner\n9.0625,1.2,-6o,62,tt\n", "not a number"),
        ("frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner\n9.0625,1.2,nan,62,tt\n", "NaN"),
        ("frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner\n9.0625,1.2,-60,62,\n", "no corner"),
    ],
)
def test_sweep_faults(tmp_path, text, message):
    path = tmp_path / "thd_sweep.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plots.DatasheetError, match=message):
        plots.read_sweep(path)


# Run folders and the command line

def test_source_names_the_run(tmp_path):
    write_source(tmp_path, "stab", "ff_cold")
    assert plots.run_source(tmp_path) == "signoff sim signoff/kraal_hold.toml stab --corner ff_cold, commit 2982067"
    (tmp_path / "source.txt").write_text("tree clean\n")
    with pytest.raises(plots.DatasheetError, match="no commit"):
        plots.run_source(tmp_path)
    with pytest.raises(plots.DatasheetError, match="no such file"):
        plots.run_source(tmp_path / "missing")


def test_missing_runs_fail_every_plot(tmp_path, capsys):
    status = plots.main(["--runs", str(tmp_path / "none"), "--sweep", str(tmp_path / "none.csv"),
                         "--out", str(tmp_path / "out")])
    assert status == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 6
    assert all(line.startswith("datasheet_plots: error:") for line in errors)
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
