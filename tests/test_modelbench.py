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
