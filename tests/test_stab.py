import numpy as np
import pytest

from kraalhold.spice import SpiceError
from kraalhold.stab import (
    LEAD_RISE,
    StabError,
    break_control_net,
    check_operating_point,
    log_figure,
    loop_margin,
    operating_point,
    read_ratio,
)

CORE = """* The cells
.subckt ota_fc vdd vss inp inn outp outn vcmfb vbp
m1 outp inp vss vss nmos
.ends ota_fc
.subckt sh_core vdd vss xp xn outp outn
xamp vdd vss xn xp outp outn
+ vcmfb vbp ota_fc
xcmfb vdd vss outp outn vcmfb vcmo vbn cmfb_sc
cw vcmfb vss 5f
.ends sh_core
"""


def test_break_splits_control_net():
    text = break_control_net(CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt sh_core_break vdd vss xp xn outp outn vcmfb_c vcmfb_a"
    assert "xamp vdd vss xn xp outp outn vcmfb_a vbp ota_fc" in lines
    assert "xcmfb vdd vss outp outn vcmfb_c vcmo vbn cmfb_sc" in lines
    assert "cw vcmfb_c vss 5f" in lines
    assert lines[-1] == ".ends sh_core_break"
    assert "vcmfb " not in text


def test_break_refuses_missing_or_doubled_amplifier():
    with pytest.raises(StabError, match="no subcircuit"):
        break_control_net(CORE.replace("sh_core", "sh_other"))
    with pytest.raises(StabError, match="exactly one"):
        break_control_net(CORE.replace("cmfb_sc", "ota_fc"))
    with pytest.raises(StabError, match="is on net vcmfb"):
        break_control_net(CORE.replace("+ vcmfb vbp", "+ vctl vbp"))


FLAT = """* sh_core, extracted
.subckt sh_core vdd vss xp xn outp outn
X0 xota_foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=1.5
X1 xota_foldp vbn vss vss sky130_fd_pr__nfet_01v8 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=1.5
X2 vcmfb outn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 xcmfb_rtn p1b vcmfb vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X4 xota_foldp vcmfb
+ vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5
C0 vcmfb vss 3.1f
.ends sh_core
"""


def test_break_flat_netlist_moves_gates_only():
    lines = break_control_net(FLAT).splitlines()
    assert lines[0] == ".subckt sh_core_break vdd vss xp xn outp outn vcmfb_c vcmfb_a"
    assert any(line.startswith("X0 xota_foldn vcmfb_a vss vss sky130_fd_pr__nfet_01v8") for line in lines)
    assert any(line.startswith("X4 xota_foldp vcmfb_a vss vss") for line in lines)
    assert any(line.startswith("X1 xota_foldp vbn vss vss") for line in lines)
    # the sense capacitor, the switch's source and the wiring stay on the CMFB side
    assert "X2 vcmfb_c outn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in lines
    assert any(line.startswith("X3 xcmfb_rtn p1b vcmfb_c vdd") for line in lines)
    assert "C0 vcmfb_c vss 3.1f" in lines


def test_break_flat_netlist_without_control_gate_fails():
    with pytest.raises(StabError, match="is on net vcmfb"):
        break_control_net(FLAT.replace("X0 xota_foldn vcmfb", "X0 xota_foldn vbn").replace("X4 xota_foldp vcmfb", "X4 xota_foldp vbn"))
    mixed = FLAT.replace("C0 vcmfb vss 3.1f", "xamp vdd vss xn xp outp outn vcmfb vbp ota_fc")
    with pytest.raises(StabError, match="both"):
        break_control_net(mixed)


def write_ratio(path, frequency, ratio):
    np.savetxt(path, np.column_stack([frequency, ratio.real, ratio.imag]))


def test_loop_margin_from_files(tmp_path):
    frequency = np.logspace(3, 10, 281)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 100e3)) * (1 + s / (2 * np.pi * 300e6)))
    driver = np.full(frequency.size, 100.0)
    load = 1 / (s * 2.5e-12)
    write_ratio(tmp_path / "tv.txt", frequency, gain + driver / load)
    write_ratio(tmp_path / "ti.txt", frequency, (gain + 1) * load / driver)
    margin, unity, low = loop_margin(tmp_path, "tv.txt", "ti.txt")
    loaded = gain * load / (load + driver)
    k = np.argmin(np.abs(np.abs(loaded) - 1))
    assert margin == pytest.approx(180 + np.degrees(np.angle(loaded[k])), abs=0.5)
    assert low == pytest.approx(abs(loaded[0]), rel=1e-6)


def test_operating_point_check():
    assert check_operating_point([0.9, 0.91, 0.905, 0.912], "hold") == pytest.approx(5e-3)
    for values in ([0.9, 0.91, 0.92, 0.91], [0.92, 0.91, 0.9, 0.91], [0.9, 0.93, 0.9, 0.91], [0.9, 0.91, 0.9, 0.93]):
        with pytest.raises(StabError, match="misses"):
            check_operating_point(values, "hold")


def test_operating_point_line():
    log = "noise\nopcheck hold 0.9 0.91 0.905 0.912\nopcheck sample 0.8 0.8 0.8 0.8\n"
    assert operating_point(log, "hold") == [0.9, 0.91, 0.905, 0.912]
    with pytest.raises(StabError, match="0 opcheck lines"):
        operating_point("nothing here", "hold")
    with pytest.raises(StabError, match="garbled"):
        operating_point("opcheck hold 0.9 x 0.9 0.9", "hold")
    with pytest.raises(StabError, match="4 finite"):
        operating_point("opcheck hold 0.9 0.9 0.9", "hold")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        read_ratio(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 0.5 0.1\n2e3 oops 0.1\n")
    with pytest.raises(SpiceError, match="garbled"):
        read_ratio(garbled)
    nan = tmp_path / "nan.txt"
    nan.write_text("1e3 0.5 0.1\n2e3 nan 0.1\n")
    with pytest.raises(SpiceError, match="NaN"):
        read_ratio(nan)


def test_lead_defaults_to_the_cut_lead_in():
    assert LEAD_RISE == 14


def test_log_figure_needs_one_finite_line():
    assert log_figure("x\ncm_drift_mv = 0.25\n", "cm_drift_mv") == pytest.approx(0.25)
    with pytest.raises(StabError, match="0 lines"):
        log_figure("nothing here\n", "cm_drift_mv")
    with pytest.raises(StabError, match="2 lines"):
        log_figure("cm_drift_mv = 1\ncm_drift_mv = 2\n", "cm_drift_mv")
    with pytest.raises(StabError, match="garbled"):
        log_figure("cm_drift_mv = abc\n", "cm_drift_mv")
    with pytest.raises(StabError, match="not finite"):
        log_figure("cm_drift_mv = nan\n", "cm_drift_mv")
