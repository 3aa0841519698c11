import numpy as np
import pytest

from kraalhold import modelbench
from kraalhold.modelbench import BenchError
from kraalhold.spice import SpiceError


def test_parameter_lines_are_read():
    text = "noise\nmp a0_mid 2825.27\nmp cs_p_f 2.58921E-12\nother 1\n"
    assert modelbench.log_values(text, ["a0_mid", "cs_p_f"]) == {"a0_mid": 2825.27, "cs_p_f": 2.58921e-12}


@pytest.mark.parametrize(
    "text, message",
    [
        ("mp a0_mid 2825\n", "lacks cs_p_f"),
        ("mp a0_mid 2825\nmp cs_p_f\n", "garbled"),
        ("mp a0_mid 2825\nmp cs_p_f abc\n", "not a number"),
        ("mp a0_mid 2825\nmp cs_p_f nan\n", "not finite"),
        ("mp a0_mid 2825\nmp a0_mid 2826\nmp cs_p_f 1\n", "twice"),
    ],
)
def test_missing_or_garbled_parameter_lines_fail(text, message):
    with pytest.raises(BenchError, match=message):
        modelbench.log_values(text, ["a0_mid", "cs_p_f"])


def test_held_values_in_order():
    text = "held 1 0.3 0.95 0.36\nheld 0 -0.3 0.94 0.35\nheld 2 0.6 0.96 0.37\n"
    rows = modelbench.held_values(text, 3)
    assert list(rows[:, 0]) == [-0.3, 0.3, 0.6]
    assert list(rows[:, 1]) == [0.94, 0.95, 0.96]


def test_missing_held_value_fails():
    with pytest.raises(BenchError, match="expected 0 to 2"):
        modelbench.held_values("held 0 -0.3 0.9 0.3\nheld 2 0.6 0.9 0.3\n", 3)


def test_held_line_without_common_modes_fails():
    with pytest.raises(BenchError, match="garbled"):
        modelbench.held_values("held 0 -0.3\n", 1)


def test_transconductance_of_a_tanh_pair():
    # i = I tanh(gm vd / I): slope gm at zero, and the smaller of the two ends for slewing
    vd = np.linspace(-0.4, 0.4, 161)
    ip = 430e-6 * np.tanh(5.8e-3 * vd / 860e-6)
    ip[0] *= 1.1
    table = np.column_stack([vd, ip, vd, -ip, vd, 2 * ip])
    gm, slew = modelbench.transconductance(table)
    assert gm == pytest.approx(5.8e-3, rel=1e-3)
    assert slew == pytest.approx(abs(ip[-1]), rel=1e-9)
    table[:, 1] = table[::-1, 1] * -1
    assert modelbench.transconductance(table)[1] == pytest.approx(abs(ip[-1]), rel=1e-9)


def test_sweep_without_zero_fails():
    vd = np.linspace(0.01, 0.4, 40)
    table = np.column_stack([vd, vd, vd, vd, vd, vd])
    with pytest.raises(BenchError, match="0 V"):
        modelbench.transconductance(table)


def test_staircase_steps_in_mid_hold_before_each_read():
    levels = np.array([-0.6, 0.0, 0.6])
    text_p, text_n = modelbench.staircase_sources(1.8, levels, first=41)
    values_p = text_p.split()
    assert values_p[:2] == ["0.0000n", "0.600000"]
    # with the first read at rise 41, level 1 steps 62.5 ns before its read at 2125 ns, in the
    # hold before its sampling phase
    assert modelbench.read_time(1, first=41) == pytest.approx(2125e-9)
    assert values_p[2:6] == ["2062.5000n", "0.600000", "2062.6000n", "0.900000"]
    assert text_n.split()[5] == "0.900000"
    assert text_n.split()[-1] == "0.600000"


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "switch.txt"
    path.write_text("0.5 16 0.5 16\n0.6 17 0.6 17\n")
    with pytest.raises(BenchError, match="columns"):
        modelbench.read_table(path, 1)
    with pytest.raises(SpiceError, match="wrote no"):
        modelbench.read_table(tmp_path / "none.txt", 2)


def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "missing environment" in capsys.readouterr().err


def test_first_read_defaults_to_the_cut_lead_in():
    assert modelbench.FIRST_READ_RISE == 14
    # rise 14 comes 13 periods after the first rise at 25 ns
    assert modelbench.read_time(0) == pytest.approx(675e-9)


def test_capacitance_lines_give_both_tables():
    text = "cap 0.46 7.3e-13 3.1e-12\nnoise\ncap 0.51 7.4e-13 3.2e-12\ncap 0.56 7.6e-13 3.3e-12\n"
    input_cap, plate_cap = modelbench.capacitance_tables(text, 3)
    assert list(input_cap["v"]) == [0.46, 0.51, 0.56]
    assert list(input_cap["c_f"]) == [7.3e-13, 7.4e-13, 7.6e-13]
    assert list(plate_cap["c_f"]) == [3.1e-12, 3.2e-12, 3.3e-12]


@pytest.mark.parametrize(
    "text, message",
    [
        ("cap 0.46 7.3e-13 3.1e-12\n", "printed 1 capacitance levels, expected 2"),
        ("cap 0.46 7.3e-13\ncap 0.51 7.4e-13 3.2e-12\n", "garbled"),
        ("cap 0.46 7.3e-13 abc\ncap 0.51 7.4e-13 3.2e-12\n", "garbled"),
        ("cap 0.46 7.3e-13 nan\ncap 0.51 7.4e-13 3.2e-12\n", "not finite"),
        ("cap 0.51 7.3e-13 3.1e-12\ncap 0.46 7.4e-13 3.2e-12\n", "do not rise"),
    ],
)
def test_missing_or_garbled_capacitance_lines_fail(text, message):
    with pytest.raises(BenchError, match=message):
        modelbench.capacitance_tables(text, 2)


def test_record_samples_in_order():
    text = "sample 1 0.25\nsample 0 -0.5\nsample 2 0.5\n"
    assert list(modelbench.record_values(text, 3)) == [-0.5, 0.25, 0.5]


@pytest.mark.parametrize(
    "text, message",
    [
        ("sample 0 -0.5\nsample 2 0.5\n", "expected 0 to 2"),
        ("sample 0 -0.5\nsample 1\nsample 2 0.5\n", "garbled"),
        ("sample 0 -0.5\nsample 1 inf\nsample 2 0.5\n", "not finite"),
    ],
)
def test_missing_or_garbled_samples_fail(text, message):
    with pytest.raises(BenchError, match=message):
        modelbench.record_values(text, 3)


def test_record_phase_keeps_the_thd_bench_samples():
    # a first read at rise 41 is the THD bench's original phase; each period earlier adds 163.125 deg
    assert modelbench.record_phase_deg(41) == 17
    assert modelbench.record_phase_deg(14) == pytest.approx(17 + 27 * 163.125)
