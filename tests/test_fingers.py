import pytest

from kraalhold import fingers

NETLIST = """* NGSPICE file created from sh_core.ext - technology: sky130A
.subckt sh_core vdd vss xp xn
X0 a p1b vcmfb vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X1 foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74
+ ps=12.58 w=6 l=1.5 M=19
X2 xp ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10 M=3
C0 xp vss 1.2f
.ends
"""


def parameters(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_merged_fingers_become_w_and_nf():
    lines = fingers.convert(NETLIST).splitlines()
    sink = parameters(next(line for line in lines if line.startswith("X1 ")))
    assert sink["w"] == "114" and sink["nf"] == "19" and sink["l"] == "1.5"
    assert float(sink["ad"]) == pytest.approx(33.06) and float(sink["pd"]) == pytest.approx(239.02)
    assert "M" not in sink and "m" not in sink
    # a device without M is left alone, and so is a parasitic capacitor
    assert "X0 a p1b vcmfb vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15" in lines
    assert "C0 xp vss 1.2f" in lines


def test_wiring_capacitors_come_out_in_one_order():
    head = ".subckt sh_core a b c\nX0 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    one = head + "C0 c a 2f\nC1 a b 1f\nC2 b c 0.5f\n.ends\n"
    other = head + "C0 b c 0.5f\nC1 c a 2f\nC2 a b 1f\n.ends\n"
    assert fingers.convert(one) == fingers.convert(other)
    lines = fingers.convert(one).splitlines()
    assert lines[-4:] == ["C0 a b 1f", "C1 c a 2f", "C2 b c 0.5f", ".ends"]


def test_merged_capacitors_become_separate_instances():
    lines = [line for line in fingers.convert(NETLIST).splitlines() if "cap_mim" in line]
    assert lines == [f"X2_{index} xp ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10" for index in (1, 2, 3)]


def test_scaled_values_are_read():
    line = "X5 d g s b sky130_fd_pr__nfet_01v8 ad=1k pd=2u as=1 ps=1 w=6 l=1.5 M=2"
    out = parameters(fingers.convert_line(line)[0])
    assert float(out["ad"]) == pytest.approx(2000) and float(out["pd"]) == pytest.approx(4e-6)


@pytest.mark.parametrize(
    "line",
    [
        "X5 d g s b sky130_fd_pr__nfet_01v8 w=6 l=1.5 M=2.5",
        "X5 d g s b sky130_fd_pr__nfet_01v8 w=6 l=1.5 M=two",
        "X5 d g s b sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 M=2",
        "X5 a b sky130_fd_pr__res_high_po w=0.69 l=7 M=2",
    ],
)
def test_garbled_or_unknown_merge_fails(line):
    with pytest.raises(fingers.NetlistError):
        fingers.convert_line(line)


def test_netlist_without_one_subcircuit_fails(tmp_path):
    with pytest.raises(fingers.NetlistError, match="one subcircuit"):
        fingers.convert("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
