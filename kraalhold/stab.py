"""Phase margins of the hold-phase loop and of the common-mode loop, from the transistors.

We run one ngspice deck: a transient into the hold phase, then operating points in which every
capacitor without a DC path keeps the voltage it had in the transient, then AC runs with
Middlebrook's double injection. The differential loop is broken at the plates ap and an between
sh_flip and sh_core. The common-mode loop is broken inside a copy of sh_core, schematic or
extracted, whose control gates take their voltage on a net of their own.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from kraalhold.netlist import logical_lines, split_parameters
from kraalhold.loopgain import LoopError, middlebrook, phase_margin_deg
from kraalhold.spice import SpiceError, lead_periods, read_columns, run_deck, signoff_environment, without_includes

OP_TOLERANCE = 10e-3

# The transient reads the sampling phase after clock rise LEAD_RISE and the hold after it, counted
# from the operating point; signoff sim --at lead=N moves it. The study of this lead-in is in the
# datasheet's section on bench lead-ins.
LEAD_RISE = 14
FREQUENCY_SWEEP = "dec 40 1k 10g"


class StabError(SpiceError):
    pass


# Netlist surgery

def subckt_body(text, name):
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if start is None and len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            start = index
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            return lines[start : index + 1]
    raise StabError(f"no subcircuit {name} in the netlist")


def instance_parts(tokens):
    """Nodes and model (or subcircuit) name of an X line, parameters left out."""
    head, _ = split_parameters(tokens)
    return head[1:-1], head[-1]


def is_transistor(model):
    return re.search(r"[np]fet", model) is not None


def break_control_net(text, core="sh_core", amplifier="ota_fc", net="vcmfb"):
    """Copy of the core in which the control gates sit on net_a and the rest of net on net_c.

    The control input is found in either form of the core: the amplifier's instance in the
    schematic, or, in a flat extracted netlist, the transistors whose gate is on the net.
    """
    body = subckt_body(text, core)
    out = []
    amplifier_lines = 0
    gate_lines = 0
    for line in body:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            if net in tokens:
                raise StabError(f"{net} is a port of {core}, so the loop cannot be broken inside it")
            out.append(" ".join([tokens[0], core + "_break"] + tokens[2:] + [net + "_c", net + "_a"]))
            continue
        if tokens and tokens[0].lower() == ".ends":
            out.append(".ends " + core + "_break")
            continue
        if not tokens or tokens[0].startswith("*") or net not in tokens:
            out.append(line)
            continue
        replaced = [token if token != net else net + "_c" for token in tokens]
        if tokens[0][0].lower() == "x":
            nodes, model = instance_parts(tokens)
            if model == amplifier:
                amplifier_lines += 1
                replaced = [token if token != net else net + "_a" for token in tokens]
            elif is_transistor(model) and len(nodes) == 4 and nodes[1] == net:
                gate_lines += 1
                replaced[2] = net + "_a"
        out.append(" ".join(replaced))
    if amplifier_lines and gate_lines:
        raise StabError(f"{core} has both an {amplifier} instance and transistors gated by {net}")
    if amplifier_lines > 1:
        raise StabError(f"{core} must hold exactly one {amplifier} instance, found {amplifier_lines}")
    if not amplifier_lines and not gate_lines:
        raise StabError(f"no {amplifier} instance and no transistor gate of {core} is on net {net}")
    return "\n".join(out) + "\n"


# Deck

DECK = """* kraal-hold loop gains
.include {header}
.include {netlist}

{core_break}
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {half}
ibias vdd ibias 20u

vsp srcp 0 {half}
vsn srcn 0 {half}
rsp srcp inp 50
rsn srcn inn 50

* DC value low, so the operating points hold unless altered
vclk clksrc 0 dc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clksrc clk 50

xclk vdd vss clk p1 p1b p1a p1ab p2 p2b p2o p2ob p2ao p2aob sh_clkgen
xbias vdd vss ibias vbp vbpc vbnc vbn vbcm sh_bias
xvcm vdd vss vcmo vcmx sh_vcm
xin inp inn ap an p1 p1b vdd vss sh_input
xcore vdd vss ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b vcmfb_c vcmfb_a sh_core_break
xflip vdd vss apf anf outp outn p1 p1b p2 p2b sh_flip
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

* loop breaks, load side first
vbrkp ap apf dc 0 ac 0
vbrkn an anf dc 0 ac 0
iinjp 0 ap dc 0 ac 0
iinjn 0 an dc 0 ac 0
vbrkc vcmfb_a vcmfb_c dc 0 ac 0
iinjc 0 vcmfb_a dc 0 ac 0

* held capacitor voltages, open during the transient
rhsp xcore.xp hsp 1e15 noisy=0
vhsp hsp ap dc 0
rhsn xcore.xn hsn 1e15 noisy=0
vhsn hsn an dc 0
rhcp vcmfb_c hcp 1e15 noisy=0
vhcp hcp outp dc 0
rhcn vcmfb_c hcn 1e15 noisy=0
vhcn hcn outn dc 0

.control
set num_threads=1
save v(ap) v(an) v(apf) v(anf) v(xcore.xp) v(xcore.xn) v(vcmfb_c) v(vcmfb_a) v(outp) v(outn) i(vbrkp) i(vbrkn) i(vbrkc)
tran 50p {tstop}n
let d_vcmfb_c_outn = v(vcmfb_c) - v(outn)
let d_vcmfb_c_outp = v(vcmfb_c) - v(outp)
let d_xn_an = v(xcore.xn) - v(an)
let d_xp_ap = v(xcore.xp) - v(ap)

* late hold at {thold} ns, late sampling at {tsample} ns
meas tran hcsp find d_xp_ap at={thold}n
meas tran hcsn find d_xn_an at={thold}n
meas tran hccp find d_vcmfb_c_outp at={thold}n
meas tran hccn find d_vcmfb_c_outn at={thold}n
meas tran hop find v(outp) at={thold}n
meas tran hon find v(outn) at={thold}n
meas tran sccp find d_vcmfb_c_outp at={tsample}n
meas tran sccn find d_vcmfb_c_outn at={tsample}n
meas tran sop find v(outp) at={tsample}n
meas tran son find v(outn) at={tsample}n
* held common mode three periods earlier, against the late hold's
meas tran eop find v(outp) at={tearly}n
meas tran eon find v(outn) at={tearly}n
let cmdrift = abs((hop + hon)/2 - (eop + eon)/2)*1000
echo "cm_drift_mv = $&cmdrift"
set hcsp_v = "$&hcsp"
set hcsn_v = "$&hcsn"
set hccp_v = "$&hccp"
set hccn_v = "$&hccn"
set hop_v = "$&hop"
set hon_v = "$&hon"
set sccp_v = "$&sccp"
set sccn_v = "$&sccn"
set sop_v = "$&sop"
set son_v = "$&son"

* hold configuration
alter @vhsp[dc] = $hcsp_v
alter @vhsn[dc] = $hcsn_v
alter @vhcp[dc] = $hccp_v
alter @vhcn[dc] = $hccn_v
* 100 Mohm, since the off switches' leakage at 125 C through 1 Gohm moved the operating point
* by 19 mV; with 2.5 pF the corner is still at 640 Hz, below the 1 kHz start of every sweep
alter rhsp = 1e8
alter rhsn = 1e8
alter rhcp = 1e8
alter rhcn = 1e8
op
let opp = v(outp)
let opn = v(outn)
echo "opcheck hold $&opp $&opn $hop_v $hon_v"

alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac {sweep}
let tv = -(v(apf) - v(anf))/(v(ap) - v(an))
wrdata tv_dm.txt tv

alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac {sweep}
let idrv = i(vbrkp) - i(vbrkn)
let ti = idrv/(1 - idrv)
wrdata ti_dm.txt ti

alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vbrkc[acmag] = 1
ac {sweep}
let tv = -v(vcmfb_c)/v(vcmfb_a)
wrdata tv_cm_hold.txt tv

alter @vbrkc[acmag] = 0
alter @iinjc[acmag] = 1
ac {sweep}
let ti = i(vbrkc)/(1 - i(vbrkc))
wrdata ti_cm_hold.txt ti

* sampling configuration: the plates are driven, only the CMFB capacitors float
alter @iinjc[acmag] = 0
alter vclk dc = {vdd}
alter rhsp = 1e15
alter rhsn = 1e15
* 10 Mohm for the CMFB capacitors here: the off refresh switches, lvt, leak at 125 C, and through
* 100 Mohm they moved the sampling operating point by 11 to 12 mV at ss_hot and ff_hot. Cc and Cr
* together (0.74 pF) then have their corner at 21 kHz, three decades below the sampling
* configuration's common-mode unity-gain frequency (23 to 29 MHz at tt, ss_hot and ff_hot)
alter rhcp = 1e7
alter rhcn = 1e7
alter @vhcp[dc] = $sccp_v
alter @vhcn[dc] = $sccn_v
op
let opp = v(outp)
let opn = v(outn)
echo "opcheck sample $&opp $&opn $sop_v $son_v"

alter @vbrkc[acmag] = 1
ac {sweep}
let tv = -v(vcmfb_c)/v(vcmfb_a)
wrdata tv_cm_sample.txt tv

alter @vbrkc[acmag] = 0
alter @iinjc[acmag] = 1
ac {sweep}
let ti = i(vbrkc)/(1 - i(vbrkc))
wrdata ti_cm_sample.txt ti
.endc
.end
"""


def deck_text(header, netlist, vdd, nextstage, lead=LEAD_RISE):
    core_break = break_control_net(Path(netlist).read_text())
    return DECK.format(
        header=header,
        netlist=netlist,
        core_break=core_break + "\n" + without_includes(nextstage) + "\n",
        vdd=vdd,
        half=vdd / 2,
        sweep=FREQUENCY_SWEEP,
        tstop=50 * lead + 20,
        thold=50 * lead + 19,
        tsample=50 * lead - 5,
        tearly=50 * lead - 131,
    )


# Results

def read_ratio(path):
    data = read_columns(path, 3)
    return data[:, 0], data[:, -2] + 1j * data[:, -1]


def operating_point(log_text, name):
    """Operating-point outputs and the transient's, from the deck's opcheck line."""
    lines = [line.split() for line in log_text.splitlines() if line.startswith("opcheck " + name + " ")]
    if len(lines) != 1:
        raise StabError(f"the log has {len(lines)} opcheck lines for the {name} configuration, expected 1")
    try:
        values = [float(token) for token in lines[0][2:]]
    except ValueError as error:
        raise StabError(f"garbled opcheck line for the {name} configuration: {' '.join(lines[0])}") from error
    if len(values) != 4 or not np.all(np.isfinite(values)):
        raise StabError(f"the {name} opcheck line needs 4 finite values: {' '.join(lines[0])}")
    return values


def check_operating_point(values, name):
    miss = max(abs(values[0] - values[2]), abs(values[1] - values[3]))
    if miss > OP_TOLERANCE:
        raise StabError(
            f"the {name} operating point misses the transient's outputs by {miss * 1e3:.1f} mV "
            f"(outp {values[0]:.4f} against {values[2]:.4f} V, outn {values[1]:.4f} against {values[3]:.4f} V)"
        )
    return miss


def loop_gain(folder, voltage_file, current_file):
    frequency, tv = read_ratio(Path(folder) / voltage_file)
    frequency_i, ti = read_ratio(Path(folder) / current_file)
    if frequency.size != frequency_i.size or not np.allclose(frequency, frequency_i):
        raise StabError(f"{voltage_file} and {current_file} are on different frequencies")
    return frequency, middlebrook(tv, ti)


def loop_margin(folder, voltage_file, current_file):
    frequency, loop = loop_gain(folder, voltage_file, current_file)
    margin, unity = phase_margin_deg(frequency, loop)
    return margin, unity, abs(loop[0])


def log_figure(log_text, name):
    """The one "name = number" line that the deck echoes."""
    lines = [line.split("=", 1)[1] for line in log_text.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(lines) != 1:
        raise StabError(f"the log has {len(lines)} lines for {name}, expected 1")
    try:
        value = float(lines[0])
    except ValueError as error:
        raise StabError(f"garbled {name} line: {lines[0].strip()}") from error
    if not np.isfinite(value):
        raise StabError(f"{name} is not finite: {lines[0].strip()}")
    return value


def measure(folder, log_text):
    figures = {}
    figures["cm_drift_mv"] = log_figure(log_text, "cm_drift_mv")
    figures["op_miss_hold_mv"] = check_operating_point(operating_point(log_text, "hold"), "hold") * 1e3
    figures["op_miss_sample_mv"] = check_operating_point(operating_point(log_text, "sample"), "sampling") * 1e3

    margin, unity, low = loop_margin(folder, "tv_dm.txt", "ti_dm.txt")
    figures["pm_deg"] = margin
    figures["ugb_mhz"] = unity / 1e6
    figures["loop_gain_1khz_db"] = 20 * np.log10(low)

    hold, hold_unity, _ = loop_margin(folder, "tv_cm_hold.txt", "ti_cm_hold.txt")
    sample, sample_unity, _ = loop_margin(folder, "tv_cm_sample.txt", "ti_cm_sample.txt")
    figures["cm_pm_hold_deg"] = hold
    figures["cm_ugb_hold_mhz"] = hold_unity / 1e6
    figures["cm_pm_sample_deg"] = sample
    figures["cm_ugb_sample_mhz"] = sample_unity / 1e6
    figures["cm_pm_deg"] = min(hold, sample)
    return figures


def run(folder, header, netlist, vdd, nextstage, lead=LEAD_RISE):
    text = run_deck(folder, "stab", deck_text(header, netlist, vdd, nextstage, lead))
    return measure(folder, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kraalhold.stab")
    parser.add_argument("--nextstage", default="benches/nextstage.spice")
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
        figures = run(
            environment["SIGNOFF_DIR"],
            environment["SIGNOFF_HEADER"],
            environment["SIGNOFF_NETLIST"],
            float(environment["SIGNOFF_VDD"]),
            Path(args.nextstage).resolve(),
            lead_periods(os.environ, LEAD_RISE),
        )
    except (SpiceError, LoopError, OSError, ValueError) as error:
        print(f"kraalhold.stab: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
