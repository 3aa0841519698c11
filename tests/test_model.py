import math

import numpy as np
import pytest

from kraalhold import model
from kraalhold.model import ModelError


def design(**changes):
    """Parameters near the design's at tt, with a flat switch and an OTA that can be made ideal."""
    voltage = np.linspace(0.5, 1.3, 81)
    parameters = {
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "vic_v": 0.9,
        "vcm_out_v": 0.953,
        "r_source_ohm": 50.0,
        "r_bottom_ohm": 270.0,
        "cs_p_f": 2.6e-12,
        "cs_n_f": 2.6e-12,
        "c_out_sum_p_f": 0.0,
        "c_out_sum_n_f": 0.0,
        "c_sum_p_f": 3.6e-12,
        "c_sum_n_f": 3.6e-12,
        "c_load_f": 7.6e-12,
        "a0_lo": 2400.0,
        "a0_mid": 2800.0,
        "a0_hi": 2400.0,
        "gm_s": 5.8e-3,
        "i_slew_a": 430e-6,
        "t_track_s": 23.6e-9,
        "t_hold_s": 23.3e-9,
        "switch": {"v": voltage, "r_ohm": np.full_like(voltage, 15.0)},
        "noise": {"f_hz": np.logspace(3, 10, 71), "v2_hz": np.full(71, 1e-17)},
        "input_cap": {"v": voltage, "c_f": np.zeros_like(voltage)},
        "plate_cap": {"v": voltage, "c_f": np.full_like(voltage, 2.6e-12)},
    }
    parameters.update(changes)
    return model.check_parameters(parameters)


def ideal(**changes):
    base = dict(a0_lo=math.inf, a0_mid=math.inf, a0_hi=math.inf, gm_s=math.inf)
    base.update(changes)
    return design(**base)


def parabolic_switch(curvature, centre=0.9):
    voltage = np.linspace(0.5, 1.3, 161)
    return {"v": voltage, "r_ohm": 15.0 + curvature * (voltage - centre) ** 2}


def parabolic_capacitance(base, curvature, centre=0.9):
    voltage = np.linspace(0.5, 1.3, 161)
    return {"v": voltage, "c_f": base + curvature * (voltage - centre) ** 2}


# Known answers

def test_ideal_switch_and_infinite_gain_give_no_error():
    flat = np.linspace(0.5, 1.3, 3)
    parameters = ideal(switch={"v": flat, "r_ohm": np.zeros(3)}, r_source_ohm=0.0, r_bottom_ohm=0.0)
    assert model.staircase_gain_error_pp(parameters) == pytest.approx(0.0, abs=1e-12)
    record = model.sine_record(parameters, 29 / 64 * model.SAMPLE_RATE, 1.2, samples=64)
    expected = 0.6 * np.sin(2 * np.pi * 29 * np.arange(64) / 64)
    assert np.max(np.abs(record - expected)) < 1e-12


def test_finite_gain_error_is_one_over_beta_a():
    # beta 0.5 and A 1000: vd = vid / (1 + 1/(beta A)), so the gain error is -100/501 pp
    parameters = design(a0_lo=1000.0, a0_mid=1000.0, a0_hi=1000.0, c_sum_p_f=5.2e-12, c_sum_n_f=5.2e-12,
                        gm_s=math.inf)
    assert model.staircase_gain_error_pp(parameters) == pytest.approx(-100 / 501, rel=1e-9)


def test_gain_falling_over_the_swing_bends_the_held_values():
    flat = design(a0_lo=1000.0, a0_mid=1000.0, a0_hi=1000.0, gm_s=math.inf)
    bent = design(a0_lo=500.0, a0_mid=1000.0, a0_hi=500.0, gm_s=math.inf)
    assert model.incremental_gain(bent, np.array([0.6, 0.0, -0.6])) == pytest.approx([500, 1000, 500])
    assert model.staircase_gain_error_pp(bent) < model.staircase_gain_error_pp(flat)


def test_large_signal_gain_is_the_chord_of_the_incremental_gain():
    # 1/A = (1 + (vd/0.6)^2)/1000, so the input needed for 0.6 V is (0.6 + 0.2)/1000
    bent = design(a0_lo=500.0, a0_mid=1000.0, a0_hi=500.0)
    assert model.open_loop_gain(bent, np.array([0.6, -0.6, 0.0])) == pytest.approx([0.6 / 0.8e-3, 0.6 / 0.8e-3, 1000])


def test_output_coupling_sets_the_charge_gain():
    # 26 fF from output to summing node is 1 % of Cs in the feedback capacitance
    parameters = ideal(c_out_sum_p_f=26e-15, c_out_sum_n_f=26e-15)
    assert model.staircase_gain_error_pp(parameters) == pytest.approx(100 * (2.6 / 2.626 - 1), rel=1e-9)


def test_settling_without_slewing_is_exponential():
    parameters = design(a0_lo=math.inf, a0_mid=math.inf, a0_hi=math.inf, i_slew_a=1.0)
    beta = 2.6 / 3.6
    load = 7.6e-12 + 2.6e-12 * (1 - beta)
    tau = load / (beta * 5.8e-3)
    jump = 2.6e-12 * (1 - beta) / load
    residual = model.settling_residual(parameters, np.array([0.6, -0.6]))
    expected = 0.6 * (1 - jump) * math.exp(-23.3e-9 / tau)
    assert residual == pytest.approx([expected, -expected], rel=1e-9)


def test_slewing_leaves_more_error_than_linear_settling():
    fast = design(i_slew_a=1.0)
    slow = design(i_slew_a=100e-6)
    final = np.array([0.6])
    assert abs(model.settling_residual(slow, final)[0]) > 10 * abs(model.settling_residual(fast, final)[0])


def test_slew_that_never_ends_leaves_the_unslewed_part():
    parameters = design(i_slew_a=10e-6)
    load = model.load_capacitance_f(parameters)
    beta = 2.6 / 3.6
    jump = 2.6e-12 * (1 - beta) / load
    left = 0.3 * (1 - jump) - 10e-6 * 23.3e-9 / load
    assert model.settling_residual(parameters, np.array([0.6]))[0] == pytest.approx(2 * left, rel=1e-9)


def test_twice_the_switch_resistance_change_gives_6_db_more_hd3():
    results = []
    for curvature in (100.0, 200.0):
        parameters = ideal(switch=parabolic_switch(curvature))
        results.append(model.sine_figures(parameters, cycles=29, samples=64)["hd3_dbc"])
    assert results[1] - results[0] == pytest.approx(20 * math.log10(2), abs=0.3)


def test_source_loading_drop_is_r_times_c_times_slope():
    # 50 ohm and 1 pF at 0.9 V: 1 V/ns gives 50 mV; the plate's 0.4 pF beyond Cs adds (50 + 15) * 0.4 pF
    parameters = design(input_cap=parabolic_capacitance(1e-12, 0.0), plate_cap=parabolic_capacitance(3.0e-12, 0.0))
    assert model.source_loading_drop(parameters, np.array([0.9]), np.array([1e9]))[0] == pytest.approx(0.05, rel=1e-9)
    assert model.plate_loading_drop(parameters, np.array([0.9]), np.array([1e9]))[0] == pytest.approx(0.026, rel=1e-9)
    assert model.source_loading_drop(parameters, np.array([0.9]), np.array([-1e9]))[0] == pytest.approx(-0.05, rel=1e-9)


def test_constant_loading_capacitance_gives_no_harmonic():
    flat = ideal(input_cap=parabolic_capacitance(1.3e-12, 0.0), plate_cap=parabolic_capacitance(3.6e-12, 0.0))
    figures = model.sine_figures(flat, cycles=29, samples=64)
    assert figures["hd3_dbc"] < -150
    assert figures["thd_dbc"] < -150


@pytest.mark.parametrize("table, base", [("input_cap", 0.8e-12), ("plate_cap", 3.0e-12)])
def test_twice_the_loading_capacitance_change_gives_6_db_more_hd3(table, base):
    results = []
    for curvature in (1e-12, 2e-12):
        parameters = ideal(**{table: parabolic_capacitance(base, curvature)})
        results.append(model.sine_figures(parameters, cycles=29, samples=64)["hd3_dbc"])
    assert results[1] - results[0] == pytest.approx(20 * math.log10(2), abs=0.3)
    assert results[0] > -120


def test_loading_tables_must_cover_the_input():
    voltage = np.array([0.8, 1.0])
    narrow = design(input_cap={"v": voltage, "c_f": np.full(2, 1e-12)})
    with pytest.raises(ModelError, match="leaves the input_cap sweep"):
        model.sine_figures(narrow, cycles=29, samples=64)
    parameters = dict(design())
    parameters["plate_cap"] = {"v": voltage, "c_f": np.array([3e-12, -1e-12])}
    with pytest.raises(ModelError, match="negative"):
        model.check_parameters(parameters)


def test_flat_switch_gives_no_distortion_from_sampling():
    parabolic = ideal(switch=parabolic_switch(200.0))
    flat = ideal()
    assert model.sine_figures(flat, cycles=29, samples=64)["hd3_dbc"] < model.sine_figures(
        parabolic, cycles=29, samples=64)["hd3_dbc"] - 40


def test_swapped_mismatch_flips_the_offset_and_keeps_the_gain_error():
    # 1 % more Cs on one side: beta differs, and the offset is -delta (vcmo - vic) / s
    plus = design(cs_p_f=2.626e-12, c_sum_p_f=3.626e-12)
    minus = design(cs_n_f=2.626e-12, c_sum_n_f=3.626e-12)
    beta_p, beta_n = 2.626 / 3.626, 2.6 / 3.6
    expected_mv = -1e3 * (beta_p - beta_n) * (0.953 - 0.9) / ((beta_p + beta_n) / 2)
    assert model.figures(plus)["offset_model_mv"] == pytest.approx(expected_mv, rel=1e-6)
    assert model.figures(minus)["offset_model_mv"] == pytest.approx(-expected_mv, rel=1e-6)
    assert model.capacitor_mismatch(plus) == pytest.approx(-model.capacitor_mismatch(minus))
    assert model.staircase_gain_error_pp(plus) == pytest.approx(model.staircase_gain_error_pp(minus), abs=1e-9)


def test_ktc_noise_of_two_1_pf_capacitors():
    parameters = design(cs_p_f=1e-12, cs_n_f=1e-12, c_sum_p_f=1.5e-12, c_sum_n_f=1.5e-12)
    kt = 1.380649e-23 * 300.15
    assert model.ktc_noise_v2(parameters) == pytest.approx(2 * kt / 1e-12)


def test_white_ota_noise_through_a_single_pole():
    # integral of S / beta^2 / (1 + (f/fc)^2) from 0 to far above fc is S fc pi / 2 / beta^2
    frequency = np.linspace(0, 1e12, 2_000_001)
    parameters = design(noise={"f_hz": frequency, "v2_hz": np.full(frequency.size, 1e-17)})
    beta = 2.6 / 3.6
    corner = beta * 5.8e-3 / (2 * math.pi * model.load_capacitance_f(parameters))
    assert model.ota_output_noise_v2(parameters) == pytest.approx(1e-17 * corner * math.pi / 2 / beta**2, rel=2e-3)


def test_gain_fit_is_the_slope_and_not_an_endpoint():
    levels = np.array([-0.6, 0.0, 0.6])
    assert model.gain_error_pp(levels * 0.999 + 0.002, levels) == pytest.approx(-0.1)
    assert model.gain_error_pp(levels * 1.002, levels) == pytest.approx(0.2)


def test_coherent_cycles_are_odd():
    assert model.coherent_cycles(1e6) % 2 == 1
    assert model.coherent_cycles(9.0625e6) == 1857
    assert model.coherent_cycles(10e6) == 2047
    with pytest.raises(ModelError):
        model.coherent_cycles(11e6)


# Missing and garbled parameters

def test_missing_parameter_fails():
    parameters = dict(design())
    del parameters["a0_mid"]
    with pytest.raises(ModelError, match="a0_mid"):
        model.check_parameters(parameters)


@pytest.mark.parametrize("value", ["abc", "nan", None, -1.0, 0.0])
def test_garbled_or_wrong_sign_parameter_fails(value):
    parameters = dict(design())
    parameters["cs_p_f"] = value
    with pytest.raises(ModelError, match="cs_p_f"):
        model.check_parameters(parameters)


def test_infinite_capacitance_fails():
    parameters = dict(design())
    parameters["c_load_f"] = math.inf
    with pytest.raises(ModelError, match="c_load_f"):
        model.check_parameters(parameters)


def test_switch_table_must_rise_and_cover_the_input():
    parameters = dict(design())
    parameters["switch"] = {"v": np.array([1.0, 0.5]), "r_ohm": np.array([10.0, 10.0])}
    with pytest.raises(ModelError, match="rise"):
        model.check_parameters(parameters)
    narrow = design(switch={"v": np.array([0.8, 1.0]), "r_ohm": np.array([10.0, 10.0])})
    with pytest.raises(ModelError, match="leaves the switch sweep"):
        model.sine_figures(narrow, cycles=29, samples=64)


def test_parameter_file_round_trip(tmp_path):
    parameters = design()
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters)
    again = model.read_parameters(path)
    assert again["gm_s"] == parameters["gm_s"]
    assert np.array_equal(again["switch"]["r_ohm"], parameters["switch"]["r_ohm"])


def test_parameter_file_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, design())
    text = path.read_text().replace("gm_s = ", "gm_s := ")
    path.write_text(text)
    with pytest.raises(ModelError, match="not a parameter line"):
        model.read_parameters(path)


def test_parameter_file_missing_a_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, design())
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("t_hold_s")))
    with pytest.raises(ModelError, match="t_hold_s"):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_parameters(tmp_path / "none.txt")


def test_sweep_command_writes_every_point(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SWEEP_FREQUENCIES_MHZ", (1, 10))
    monkeypatch.setattr(model, "SWEEP_AMPLITUDES_VPP", (0.6, 1.2))
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, design())
    out = tmp_path / "sweep.csv"
    assert model.main([str(path), "--corner", "tt", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner"
    assert len(lines) == 1 + len(model.SWEEP_FREQUENCIES_MHZ) * len(model.SWEEP_AMPLITUDES_VPP)


def test_sweep_command_fails_on_a_missing_file(tmp_path):
    assert model.main([str(tmp_path / "none.txt"), "--corner", "tt", "--out", str(tmp_path / "x.csv")]) == 1
