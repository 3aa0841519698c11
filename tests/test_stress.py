import numpy as np
import pytest

from kraalhold import stress

NETLIST = """* trial leaf
.subckt pair a b g vdd vss w=1
XN a g b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15
XP a g b vdd sky130_fd_pr__pfet_01v8 w={2*w}
+ l=0.15
.ends pair
.subckt leaf inp inn ap an p1 p1b vdd vss
XS inp ap p1 vdd vss pair w=4
XC boost inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 boost vss 1f
.ends leaf
"""

PORTS = ["inp", "inn", "ap", "an", "p1", "p1b", "vdd", "vss"]


def test_devices_are_found_through_the_hierarchy_on_the_parent_nets():
    found = dict(stress.devices(NETLIST, "leaf", PORTS))
    assert found == {
        "xin.XS.XN": ["inp", "p1", "ap", "vss"],
        "xin.XS.XP": ["inp", "p1", "ap", "vdd"],
        "xin.XC": ["xin.boost", "inp"],
    }


def test_a_missing_leaf_or_a_foreign_instance_is_an_error():
    with pytest.raises(stress.StressError):
        stress.devices(NETLIST, "other", PORTS)
    with pytest.raises(stress.StressError):
        stress.devices(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "mystery"), "leaf", PORTS)
    with pytest.raises(stress.StressError):
        stress.devices(NETLIST, "leaf", PORTS[:-1])


def test_the_worst_pair_of_each_device_over_time():
    nets = ["a", "b", "c"]
    time = np.linspace(0, 1, 5)
    values = {"a": [0, 1, 2, 1, 0], "b": [0, 0, 0, 0, 0], "c": [1, 1, 1, 1, 3.5]}
    table = np.column_stack([column for net in nets for column in (time, values[net])])
    results = stress.worst_pairs(table, nets, [("first", ["a", "b"]), ("second", ["a", "c", "0"])])
    assert results[0] == (3.5, "second", "0", "c")
    assert results[1] == (2.0, "first", "a", "b")
