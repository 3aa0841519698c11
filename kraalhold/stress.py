"""Largest voltage across any two terminals of every device of one leaf, over a full-scale record."""

import argparse
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from kraalhold import modelbench
from kraalhold.netlist import logical_lines, split_parameters
from kraalhold.spice import SpiceError, read_columns, run_deck, signoff_environment, without_includes

KIT_PREFIX = "sky130_fd_pr__"

# Lead-in as in the THD deck, then 16 held periods: the 9.0625 MHz sine visits its peaks several
# times over them, at both signs, while both phases come and go. Only those periods are read. In
# the lead-in from the operating point the outputs start near a rail, and the held plate that the
# input switch sees reached 2.1 V at ff_hot, which is the bench's start and not the circuit's.
PERIODS = 16

# Gear integration: with the bootstrapped leaf's light load on p1 and p1b, the default trapezoidal
# rule rings on the clock pins by some tens of millivolts, which is the simulator's and would be
# read as stress.
STRESS_CONTROL = """.options method=gear
.control
set num_threads=1
save {saves}
tran 50p {stop}n
wrdata stress.txt {saves}
echo "stress_done 1"
.endc
.end
"""


class StressError(SpiceError):
    pass


def subcircuits(text):
    """Each subcircuit's ports and instance lines (name, nodes, model) in a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports, _ = split_parameters(fields[2:])
            current = found[fields[1]] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xd":
            head, _ = split_parameters(fields)
            current["instances"].append((head[0], head[1:-1], head[-1]))
    return found


def devices(text, cell, path):
    """Every kit device under cell, as (hierarchical name, hierarchical terminal nets)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise StressError(f"the netlist holds no subcircuit {cell}")

    def walk(name, prefix, nets):
        found = []
        for instance, nodes, model in cells[name]["instances"]:
            mapped = [nets.get(node, f"{prefix}.{node}") for node in nodes]
            if model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(nodes):
                    raise StressError(f"{instance} has {len(nodes)} nodes, {model} has {len(ports)} ports")
                found += walk(model, f"{prefix}.{instance}", dict(zip(ports, mapped)))
            elif model.startswith(KIT_PREFIX) or instance[0].lower() == "d":
                found.append((f"{prefix}.{instance}", mapped))
            else:
                raise StressError(f"{instance} is a {model}, neither a kit device nor a subcircuit of the netlist")
        return found

    ports = cells[cell]["ports"]
    if len(ports) != len(path):
        raise StressError(f"{cell} has {len(ports)} ports, the bench wires {len(path)}")
    found = walk(cell, "xin", dict(zip(ports, path)))
    if not found:
        raise StressError(f"{cell} holds no device")
    return found


def node_name(net):
    return "0" if net in ("0", "gnd") else net


def worst_pairs(table, nets, found):
    """Largest |v(a) - v(b)| of each device over its terminal pairs, largest first."""
    column = {net: 2 * index + 1 for index, net in enumerate(nets)}
    results = []
    for name, terminals in found:
        best = (0.0, "", "")
        for a, b in combinations(sorted(set(terminals)), 2):
            va = 0.0 if a == "0" else table[:, column[a]]
            vb = 0.0 if b == "0" else table[:, column[b]]
            peak = float(np.max(np.abs(va - vb)))
            if peak > best[0]:
                best = (peak, a, b)
        results.append((best[0], name, best[1], best[2]))
    return sorted(results, reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kraalhold.stress")
    parser.add_argument("--input", default="sh_input_boot", help="the input leaf whose devices are checked")
    parser.add_argument("--nextstage", default="benches/nextstage.spice")
    arguments = parser.parse_args(argv)
    try:
        environment = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
        folder = Path(environment["SIGNOFF_DIR"])
        netlist = environment["SIGNOFF_NETLIST"]
        vdd = float(environment["SIGNOFF_VDD"])
        first = modelbench.FIRST_READ_RISE

        found = devices(Path(netlist).read_text(), arguments.input,
                        ["inp", "inn", "ap", "an", "p1", "p1b", "vdd", "vss"])
        nets = sorted({node_name(net) for _, terminals in found for net in terminals} - {"0"})
        half = vdd / 2
        deck = modelbench.WHOLE_CIRCUIT.format(
            title=f"terminal voltages of {arguments.input}", header=environment["SIGNOFF_HEADER"], netlist=netlist,
            input=arguments.input, nextstage=without_includes(arguments.nextstage), vdd=vdd, half=half,
            bias=modelbench.BIAS_A, source=modelbench.SOURCE_OHM, clock=modelbench.CLOCK.format(vdd=vdd),
            drive_p=f"sin({half} 0.3 9.0625meg 0 0 {modelbench.record_phase_deg(first)})",
            drive_n=f"sin({half} -0.3 9.0625meg 0 0 {modelbench.record_phase_deg(first)})",
        ) + STRESS_CONTROL.format(
            saves=" ".join(f"v({net})" for net in nets), stop=f"{((first + PERIODS) * 50e-9) * 1e9:.1f}",
        )
        text = run_deck(folder, "stress", deck)
        if "stress_done 1" not in text:
            raise StressError("the stress deck did not finish")
        table = read_columns(folder / "stress.txt", 2 * len(nets))
        if table.shape[1] != 2 * len(nets):
            raise StressError(f"stress.txt holds {table.shape[1]} columns, expected {2 * len(nets)}")
        table = table[table[:, 0] >= (first - 1) * 50e-9]
        if table.shape[0] < 2:
            raise StressError("stress.txt holds no time point after the lead-in")
        results = worst_pairs(table, nets, [(name, [node_name(net) for net in terminals])
                                            for name, terminals in found])
    except (SpiceError, OSError, ValueError) as error:
        print(f"kraalhold.stress: error: {error}", file=sys.stderr)
        return 1

    for peak, name, a, b in results:
        print(f"# {name}: {peak:.4f} V between {a} and {b}")
    print(f"devices = {len(results)}")
    print(f"stress_max_v = {results[0][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
