"""Model bench: block runs for the model's parameters, the model, and the transistors' own staircase."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kraalhold import model, thd
from kraalhold.spice import SpiceError, lead_periods, read_columns, run_deck, signoff_environment, without_includes

SOURCE_OHM = 50
BIAS_A = 20e-6
PROBE_HZ = 1e6
SWITCH_SPAN_V = 0.35
CAP_STEP_V = 0.05
CAP_POINTS = int(round(2 * SWITCH_SPAN_V / CAP_STEP_V)) + 1
TARGET_TOLERANCE_V = 2e-3
SHORT_DRIVES = 5

# clock as in the whole-circuit benches: high samples, low holds
CLOCK = "pulse(0 {vdd} 25n 100p 100p 24.9n 50n)"
# The first level is read where clk rises for the FIRST_READ_RISE-th time from the operating point,
# then each level for two periods; signoff sim --at lead=N moves the first read. The study of this
# lead-in is in the datasheet's section on bench lead-ins.
FIRST_READ_RISE = 14
PERIODS_PER_LEVEL = 2


class BenchError(SpiceError):
    pass


# Block runs

HEAD = """* kraal-hold model bench: {title}
.include {header}
.include {netlist}
{nextstage}
.option sparse

vdd vdd 0 {vdd}
vhalf half 0 {half}
ibias vdd ibias {bias}
xbias vdd 0 ibias vbp vbpc vbnc vbn vbcm sh_bias
xvcm vdd 0 vcmo vcmx sh_vcm
vclosed closed 0 {vdd}
vopen open 0 0
"""

# Each core is in its hold configuration (p2 closed, p1 and p1a open) unless said. Its summing
# nodes and vcmfb are driven by bench sources, so the OTA is measured open loop, at the input and
# output common modes that the whole circuit holds at that level (the SC CMFB leaves the output
# common mode tens of millivolts off vcmo). The outputs carry what they carry in hold: the flip
# switches, the open input switches to a source at the level's input, and the next stage, whose
# leakage at 125 C takes a quarter of the gain at ff_hot. The summing nodes' drive is limited to
# +-50 mV, since without the limit the operating point of the +-0.6 V points found a solution
# with the summing nodes far below ground.
GAIN_POINT = """
* gain point {name}: slow servo on the differential output, which carries its hold-phase load
xi{name} in{name}p in{name}n ap{name} an{name} open closed vdd 0 {input}
xc{name} vdd 0 ap{name} an{name} out{name}p out{name}n vcmo vcmx vbp vbpc vbnc vbn vbcm open closed open closed closed open sh_core
xf{name} vdd 0 ap{name} an{name} out{name}p out{name}n open closed closed open sh_flip
xn{name} vdd 0 out{name}p out{name}n closed open closed open half nextstage
vi{name}p in{name}p 0 {in_p}
vi{name}n in{name}n 0 {in_n}
vd{name} vd{name} vs{name} dc 0 ac 1
bsv{name} sd{name} 0 v = 1000*({target} - (v(out{name}p) - v(out{name}n)))
rsv{name} sd{name} vs{name} 1g
csv{name} vs{name} 0 1
bxp{name} xc{name}.xp 0 v = {in_cm} - 0.05*tanh(10*v(vd{name}))
bxn{name} xc{name}.xn 0 v = {in_cm} + 0.05*tanh(10*v(vd{name}))
bcm{name} xc{name}.vcmfb 0 v = v(vbn) + 0.4*tanh(2500*(0.5*(v(out{name}p) + v(out{name}n)) - {out_cm}))
"""

GAIN_CONTROL = """
.control
set num_threads=1
op
let vcmo_v = v(vcmo)
let out_mid = v(outmidp) - v(outmidn)
let out_hi = v(outhip) - v(outhin)
let out_lo = v(outlop) - v(outlon)
let cm_mid = (v(outmidp) + v(outmidn))/2
echo "mp vcmo_v $&vcmo_v"
echo "mp out_mid_v $&out_mid"
echo "mp out_hi_v $&out_hi"
echo "mp out_lo_v $&out_lo"
echo "mp cm_mid_v $&cm_mid"

* open-loop gain at 1 Hz
ac lin 1 1 1
let a_mid = mag(v(outmidp) - v(outmidn))/mag(v(xcmid.xn) - v(xcmid.xp))
let a_hi = mag(v(outhip) - v(outhin))/mag(v(xchi.xn) - v(xchi.xp))
let a_lo = mag(v(outlop) - v(outlon))/mag(v(xclo.xn) - v(xclo.xp))
echo "mp a0_mid $&a_mid"
echo "mp a0_hi $&a_hi"
echo "mp a0_lo $&a_lo"
.endc
.end
"""

NOISE_CONTROL = """
.control
set num_threads=1
op
let out_mid = v(outmidp) - v(outmidn)
echo "mp out_mid_v $&out_mid"
noise v(outmidp, outmidn) vdmid dec 10 1k 10g
setplot noise1
wrdata noise.txt inoise_spectrum
echo "mp noise_done 1"
.endc
.end
"""

# Outputs, input plates and summing nodes all driven, at the mid level's common modes; the next
# stage hangs on the outputs. The gain point's vcmfb sets the sinks.
SHORT_CIRCUIT = """
xis vcmx vcmx aps ans open closed vdd 0 {input}
xcs vdd 0 aps ans outsp outsn vcmo vcmx vbp vbpc vbnc vbn vbcm open closed open closed closed open sh_core
xnexts vdd 0 outsp outsn closed open closed open half nextstage
vops outsp 0 dc {out_cm} ac 0
vons outsn 0 dc {out_cm} ac 0
vaps aps 0 dc {out_cm} ac 0
vans ans 0 dc {out_cm} ac 0
vds vds 0 dc 0 ac 0
bxps xps 0 v = {in_cm} - 0.5*v(vds)
vixps xps xcs.xp dc 0
bxns xns 0 v = {in_cm} + 0.5*v(vds)
vixns xns xcs.xn dc 0
bcms xcs.vcmfb 0 v = v(xcmid.vcmfb)
"""

SHORT_CONTROL = """
.control
set num_threads=1
op

* output currents at the five drives that gm and the slewing current need
setplot const
let drives = vector(5)
let drives[0] = -0.4
let drives[1] = -0.005
let drives[2] = 0
let drives[3] = 0.005
let drives[4] = 0.4
let k = 0
while k < 5
  let drive = drives[k]
  alter @vds[dc] = $&drive
  op
  let ip = i(vops)
  let in = i(vons)
  echo "short $&k $&drive $&ip $&in"
  destroy all
  setplot const
  let k = k + 1
end
alter @vds[dc] = 0

* capacitances at 1 MHz, one drive at a time
alter @vds[acmag] = 1
ac lin 1 {probe} {probe}
let c_sum_p = imag(i(vixps))/(-0.5*{omega})
let c_sum_n = imag(i(vixns))/(0.5*{omega})
echo "mp c_sum_p_f $&c_sum_p"
echo "mp c_sum_n_f $&c_sum_n"

alter @vds[acmag] = 0
alter @vaps[acmag] = 0.5
alter @vans[acmag] = 0.5
alter @vans[acphase] = 180
ac lin 1 {probe} {probe}
let cs_p = -imag(i(vixps))/(0.5*{omega})
let cs_n = imag(i(vixns))/(0.5*{omega})
echo "mp cs_p_f $&cs_p"
echo "mp cs_n_f $&cs_n"

alter @vaps[acmag] = 0
alter @vans[acmag] = 0
alter @vops[acmag] = 0.5
alter @vons[acmag] = 0.5
alter @vons[acphase] = 180
ac lin 1 {probe} {probe}
let c_out_sum_p = -imag(i(vixps))/(0.5*{omega})
let c_out_sum_n = imag(i(vixns))/(0.5*{omega})
let c_load_p = -imag(i(vops))/(0.5*{omega})
let c_load_n = imag(i(vons))/(0.5*{omega})
echo "mp c_out_sum_p_f $&c_out_sum_p"
echo "mp c_out_sum_n_f $&c_out_sum_n"
echo "mp c_load_p_f $&c_load_p"
echo "mp c_load_n_f $&c_load_n"
.endc
.end
"""

# Sampling configuration: 1 mV across each input switch at the swept voltage, and across each
# bottom-plate switch at vcmx. The outputs are shorted as sh_flip shorts them.
SWITCHES = """
xiw inw inw apw anw closed open vdd 0 {input}
xcw vdd 0 apw anw outw outw vcmo vcmx vbp vbpc vbnc vbn vbcm closed open closed open open closed sh_core
vinw inw 0 {vic}
vswp apw inw dc 1m
vswn anw inw dc 1m
bbwp xbwp 0 v = v(vcmx) + 1m
vibwp xbwp xcw.xp dc 0
bbwn xbwn 0 v = v(vcmx) + 1m
vibwn xbwn xcw.xn dc 0
bcmw xcw.vcmfb 0 v = v(vbn) + 0.4*tanh(2500*(v(outw) - v(vcmo)))
"""

SWITCH_CONTROL = """
.control
set num_threads=1
op
let r_bottom = 2m/(abs(i(vibwp)) + abs(i(vibwn)))
echo "mp r_bottom_ohm $&r_bottom"
dc vinw {switch_low} {switch_high} 0.01
let r_p = 1m/abs(i(vswp))
let r_n = 1m/abs(i(vswn))
wrdata switch.txt r_p r_n
echo "mp switch_done 1"

* Capacitances at 1 MHz with pins and plates moving alike, so that no current crosses the
* switches: what the pins draw besides the plates' current, and what each plate draws.
setplot const
let capn = 0
while capn < {cap_points}
  let caplevel = {switch_low} + capn*{cap_step}
  alter @vinw[dc] = $&caplevel
  alter @vinw[acmag] = 1
  ac lin 1 {probe} {probe}
  let c_in = imag(i(vswp) + i(vswn) - i(vinw))/(2*{omega})
  let c_plate = -imag(i(vswp) + i(vswn))/(2*{omega})
  echo "cap $&caplevel $&c_in $&c_plate"
  destroy all
  setplot const
  let capn = capn + 1
end
.endc
.end
"""


GAIN_LEVELS = {"lo": -0.6, "mid": 0.0, "hi": 0.6}


# The bootstrapped switch conducts only with its boost capacitor charged, which no operating point
# gives, so its sweep is a transient: one clock period a level, the leaf's own p1 low for the first
# half while the capacitor charges. Late in the track half, 1 mV across each switch gives R_on.
# Then, with nothing across the switches, a ramp of RAMP_V in RAMP_S on pins and plates alike gives
# the capacitances as the AC deck defines them, with the ramp's slope in place of the angular
# frequency. With the 1 mV left on, the switch current's own drift over the ramp read as +-30 fF
# on the bootstrapped switch's 30 fF.
# vcmfb is held at vbn, because the AC deck's servo on it rings in a transient. The capacitive
# currents are a few microamps beside the switches' 60 uA, so the deck runs at reltol 1e-5: at
# 1e-4 the capacitances scattered by 10 %.
RAMP_V = 0.01
RAMP_S = 5e-9
CLOCKED_SWITCHES = """
vpw pw 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vpwb pwb 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
xiw inw inw apw anw pw pwb vdd 0 {input}
xcw vdd 0 apw anw outw outw vcmo vcmx vbp vbpc vbnc vbn vbcm closed open closed open open closed sh_core
vinw inw 0 pwl({levels})
vswp apw inw pwl({offsets})
vswn anw inw pwl({offsets})
bbwp xbwp 0 v = v(vcmx) + 1m
vibwp xbwp xcw.xp dc 0
bbwn xbwn 0 v = v(vcmx) + 1m
vibwn xbwn xcw.xn dc 0
vcmw xcw.vcmfb vbn dc 0
"""

CLOCKED_SWITCH_CONTROL = """
.options reltol=1e-5
.control
set num_threads=1
save v(inw) i(vswp) i(vswn) i(vinw) i(vibwp) i(vibwn)
op
let r_bottom = 2m/(abs(i(vibwp)) + abs(i(vibwn)))
echo "mp r_bottom_ohm $&r_bottom"
tran 20p {stop}n
let isum = i(vswp) + i(vswn)
let ipin = i(vswp) + i(vswn) - i(vinw)
let k = 0
while k < {points}
  let tr = k*50e-9 + 37e-9
  let tb = k*50e-9 + 37.95e-9
  let tc = k*50e-9 + 42e-9
  meas tran level find v(inw) at=$&tr
  meas tran ip find i(vswp) at=$&tr
  meas tran in find i(vswn) at=$&tr
  meas tran sum0 find isum at=$&tb
  meas tran sum1 find isum at=$&tc
  meas tran pin0 find ipin at=$&tb
  meas tran pin1 find ipin at=$&tc
  let r_p = 1m/abs(ip)
  let r_n = 1m/abs(in)
  let c_in = (pin1 - pin0)/(2*{slope})
  let c_plate = -(sum1 - sum0)/(2*{slope})
  echo "ron $&k $&level $&r_p $&r_n"
  echo "cap $&level $&c_in $&c_plate"
  let k = k + 1
end
echo "mp switch_done 1"
.endc
.end
"""


def clocked_levels(low, step, points):
    """PWL of the swept input: each level from its period's start, a ramp late in its track half."""
    pairs = []
    for index in range(points):
        level = low + index * step
        start = index * 50e-9
        pairs += [(start + 0.1e-9 if index else 0.0, level), (start + 38e-9, level),
                  (start + 38e-9 + RAMP_S, level + RAMP_V), (start + 49.9e-9, level + RAMP_V)]
    return " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in pairs)


def clocked_offsets(points):
    """PWL of the 1 mV across each switch, taken away before each ramp."""
    pairs = []
    for index in range(points):
        start = index * 50e-9
        pairs += [(start + 0.1e-9 if index else 0.0, 1e-3), (start + 37.5e-9, 1e-3),
                  (start + 37.6e-9, 0.0), (start + 49.9e-9, 0.0)]
    return " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in pairs)


def clocked_switch_deck(vic, vdd, input_cell):
    low = round(vic - SWITCH_SPAN_V, 3)
    return CLOCKED_SWITCHES.format(
        vdd=vdd, input=input_cell, levels=clocked_levels(low, CAP_STEP_V, CAP_POINTS),
        offsets=clocked_offsets(CAP_POINTS),
    ) + CLOCKED_SWITCH_CONTROL.format(
        stop=f"{CAP_POINTS * 50:.1f}", points=CAP_POINTS, slope=RAMP_V / RAMP_S,
    )


def clocked_resistance(text, count):
    """Swept level and on-resistance of both sides from the clocked deck's 'ron' lines."""
    rows = indexed_lines(text, "ron", count, 3)
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError("the clocked sweep's levels do not rise")
    return rows


def capacitance_tables(text, count):
    """Input-pin and plate capacitance of one side at each level of the switch deck's 'cap' lines."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "cap":
            if len(fields) != 4:
                raise BenchError(f"garbled capacitance line: {line.strip()!r}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled capacitance line: {line.strip()!r}") from None
    if len(rows) != count:
        raise BenchError(f"the switch deck printed {len(rows)} capacitance levels, expected {count}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError("a capacitance is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError("the capacitance levels do not rise")
    return {"v": table[:, 0], "c_f": table[:, 1]}, {"v": table[:, 0], "c_f": table[:, 2]}


def gain_points(common_modes, vic, input_cell, names=("mid", "hi", "lo")):
    """Gain points, each at the (output, input) common modes of its level, its source at the level."""
    return "".join(
        GAIN_POINT.format(
            name=name, input=input_cell, target=GAIN_LEVELS[name], out_cm=common_modes[name][0], in_cm=common_modes[name][1],
            in_p=vic + GAIN_LEVELS[name] / 2, in_n=vic - GAIN_LEVELS[name] / 2,
        )
        for name in names
    )


# Whole-circuit staircase

WHOLE_CIRCUIT = """* kraal-hold model bench: {title}
.include {header}
.include {netlist}
{nextstage}

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {half}
ibias vdd ibias {bias}

vsp srcp 0 {drive_p}
vsn srcn 0 {drive_n}
rsp srcp inp {source}
rsn srcn inn {source}

vclk clksrc 0 {clock}
rclk clksrc clk 50

xclk vdd vss clk p1 p1b p1a p1ab p2 p2b p2o p2ob p2ao p2aob sh_clkgen
xbias vdd vss ibias vbp vbpc vbnc vbn vbcm sh_bias
xvcm vdd vss vcmo vcmx sh_vcm
xin inp inn ap an p1 p1b vdd vss {input}
xcore vdd vss ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b sh_core
xflip vdd vss ap an outp outn p1 p1b p2 p2b sh_flip
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage
"""

STAIRCASE_CONTROL = """.control
set num_threads=1
save v(outp) v(outn) v(clk) v(half) v(p2) v(p1a) v(xcore.xp) v(xcore.xn)
tran 50p {stop}n
let vdiff = v(outp) - v(outn)
* held common mode three periods before the first read, on the same first level
let nearly = {first} - 3
meas tran tearly when v(clk)=v(half) rise=$&nearly
meas tran epk find v(outp) at=$&tearly
meas tran enk find v(outn) at=$&tearly
let ecm = (epk + enk)/2
echo "mp early_cm_v $&ecm"
let k = 0
while k < {levels}
  let nrise = {first} + {per_level}*k
  meas tran tk when v(clk)=v(half) rise=$&nrise
  meas tran vk find vdiff at=$&tk
  meas tran opk find v(outp) at=$&tk
  meas tran onk find v(outn) at=$&tk
  meas tran xpk find v(xcore.xp) at=$&tk
  meas tran xnk find v(xcore.xn) at=$&tk
  let ocm = (opk + onk)/2
  let xcm = (xpk + xnk)/2
  echo "held $&k $&vk $&ocm $&xcm"
  let k = k + 1
end

* phases of the last period: bottom plates closed, then flip closed until the read
let tlast = tk
let tfrom = tlast - 30e-9
meas tran tfall when v(clk)=v(half) fall=1 td=$&tfrom
meas tran tp2 when v(p2)=v(half) rise=1 td=$&tfall
let tfrom = tlast - 60e-9
meas tran tarise when v(p1a)=v(half) rise=1 td=$&tfrom
meas tran tafall when v(p1a)=v(half) fall=1 td=$&tarise
let t_hold = tlast - tp2
let t_track = tafall - tarise
echo "mp t_hold_s $&t_hold"
echo "mp t_track_s $&t_track"
echo "mp staircase_done 1"
.endc
.end
"""


# Sine record on the transistors, as the THD bench takes it: 29 cycles of 9.0625 MHz in 64 held
# samples, the first read at clock rise first. The sine moves 163.125 degrees a period, so the
# phase keeps the samples where the THD bench puts them.
RECORD_SAMPLES = 64
RECORD_CYCLES = 29

RECORD_CONTROL = """.control
set num_threads=1
save v(outp) v(outn) v(clk) v(half)
tran 50p {stop}n
let vdiff = v(outp) - v(outn)
let k = 0
while k < {samples}
  let nrise = {first} + k
  meas tran tk when v(clk)=v(half) rise=$&nrise
  meas tran vk find vdiff at=$&tk
  echo "sample $&k $&vk"
  let k = k + 1
end
echo "mp record_done 1"
.endc
.end
"""


def record_phase_deg(first):
    return 17 + (41 - first) * 163.125


def record_values(text, count):
    """The held differential samples of the record deck's 'sample' lines, in order."""
    return indexed_lines(text, "sample", count, 1)[:, 0]


def transistor_record(folder, header, netlist, nextstage, vdd, input_cell, first=FIRST_READ_RISE):
    """THD of the whole circuit's own 64-sample record at this corner."""
    half = vdd / 2
    deck = WHOLE_CIRCUIT.format(
        title="64-sample sine record on the transistors", header=header, netlist=netlist, input=input_cell,
        nextstage=nextstage, vdd=vdd, half=half, bias=BIAS_A, source=SOURCE_OHM, clock=CLOCK.format(vdd=vdd),
        drive_p=f"sin({half} 0.3 9.0625meg 0 0 {record_phase_deg(first)})",
        drive_n=f"sin({half} -0.3 9.0625meg 0 0 {record_phase_deg(first)})",
    ) + RECORD_CONTROL.format(
        samples=RECORD_SAMPLES, first=first, stop=f"{((first + RECORD_SAMPLES - 1) * 50e-9 + 25e-9) * 1e9:.1f}",
    )
    text = run_deck(folder, "record", deck)
    log_values(text, ["record_done"])
    record = record_values(text, RECORD_SAMPLES)
    try:
        return thd.thd_dbc(record, RECORD_CYCLES)
    except thd.RecordError as error:
        raise BenchError(f"transistor record: {error}") from None


def read_time(index, first=FIRST_READ_RISE):
    """Where clk rises after the hold that gives level index's held value."""
    return 25e-9 + 50e-9 * (first - 1 + PERIODS_PER_LEVEL * index)


def staircase_sources(vdd, levels, first=FIRST_READ_RISE):
    """PWL pairs of both sides: level 0 from the start, each next one in mid-hold before its reads."""
    half = vdd / 2
    points_p = [(0.0, half + levels[0] / 2)]
    points_n = [(0.0, half - levels[0] / 2)]
    for index in range(1, len(levels)):
        step = read_time(index, first) - 62.5e-9
        points_p += [(step, points_p[-1][1]), (step + 0.1e-9, half + levels[index] / 2)]
        points_n += [(step, points_n[-1][1]), (step + 0.1e-9, half - levels[index] / 2)]

    def text(points):
        return " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in points)

    return text(points_p), text(points_n)


# Running

def log_values(text, expected):
    """Values of the deck's 'mp NAME VALUE' lines; each expected name exactly once, and finite."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "mp":
            if len(fields) != 3:
                raise BenchError(f"garbled parameter line: {line.strip()!r}")
            if fields[1] in values:
                raise BenchError(f"parameter {fields[1]} printed twice")
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"parameter {fields[1]} is not a number: {fields[2]!r}") from None
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError("the log lacks " + " ".join(missing))
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError("not finite: " + " ".join(bad))
    return values


def indexed_lines(text, tag, count, width):
    """The values of the deck's 'TAG index v1 .. vwidth' lines, one row an index from 0 to count - 1."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 2:
                raise BenchError(f"garbled {tag} line: {line.strip()!r}")
            try:
                rows[int(float(fields[1]))] = [float(field) for field in fields[2:]]
            except ValueError:
                raise BenchError(f"garbled {tag} line: {line.strip()!r}") from None
    if sorted(rows) != list(range(count)):
        raise BenchError(f"the deck printed {tag} lines {sorted(rows)[:5]}, expected 0 to {count - 1}")
    values = np.array([rows[index] for index in range(count)])
    if not np.all(np.isfinite(values)):
        raise BenchError(f"a {tag} value is not finite")
    return values


def held_values(text, count):
    """Held differential value, output common mode and summing-node common mode of each level."""
    return indexed_lines(text, "held", count, 3)


def read_table(path, vectors):
    """A wrdata table of the given number of vectors, each beside its own scale, over at least two points."""
    data = read_columns(path, 2 * vectors)
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise BenchError(f"{Path(path).name} holds {data.shape}, expected {2 * vectors} columns")
    return data


def transconductance(table):
    """gm of the pair, from the short-circuit output currents, and the smaller slewing current."""
    vd, ip, idiff = table[:, 0], table[:, 1], table[:, 5]
    centre = int(np.argmin(np.abs(vd)))
    if abs(vd[centre]) > 1e-9 or centre < 1 or centre > len(vd) - 2:
        raise BenchError("the short-circuit sweep has no point at 0 V inside it")
    gm = (idiff[centre + 1] - idiff[centre - 1]) / (vd[centre + 1] - vd[centre - 1])
    slew = min(abs(ip[0]), abs(ip[-1]))
    return gm, slew


def block_parameters(folder, header, netlist, nextstage, vdd, temp, common_modes, input_cell, clocked=False):
    vic = vdd / 2
    common = dict(header=header, netlist=netlist, nextstage=nextstage, vdd=vdd, half=vdd / 2, bias=BIAS_A)
    decks = {
        "gain": (gain_points(common_modes, vic, input_cell) + GAIN_CONTROL,
                 ["vcmo_v", "out_mid_v", "out_hi_v", "out_lo_v", "cm_mid_v", "a0_mid", "a0_hi", "a0_lo"]),
        "noise": (gain_points(common_modes, vic, input_cell, ["mid"]) + NOISE_CONTROL, ["out_mid_v", "noise_done"]),
        "short": (gain_points(common_modes, vic, input_cell, ["mid"])
                  + SHORT_CIRCUIT.format(out_cm=common_modes["mid"][0], in_cm=common_modes["mid"][1], input=input_cell)
                  + SHORT_CONTROL.format(probe=PROBE_HZ, omega=2 * math.pi * PROBE_HZ),
                  ["c_sum_p_f", "c_sum_n_f", "cs_p_f", "cs_n_f", "c_out_sum_p_f", "c_out_sum_n_f",
                   "c_load_p_f", "c_load_n_f"]),
        "switches": (clocked_switch_deck(vic, vdd, input_cell) if clocked else
                     SWITCHES.format(vic=vic, input=input_cell) + SWITCH_CONTROL.format(
                         switch_low=round(vic - SWITCH_SPAN_V, 3), switch_high=round(vic + SWITCH_SPAN_V, 3),
                         cap_points=CAP_POINTS, cap_step=CAP_STEP_V, probe=PROBE_HZ, omega=2 * math.pi * PROBE_HZ),
                     ["r_bottom_ohm", "switch_done"]),
    }
    values = {}
    logs = {}
    for name, (body, expected) in decks.items():
        deck = HEAD.format(title=name, **common) + body
        logs[name] = run_deck(folder, name, deck)
        found = log_values(logs[name], expected)
        values.update({key: value for key, value in found.items() if key not in values})
    input_cap, plate_cap = capacitance_tables(logs["switches"], CAP_POINTS)
    targets = (("out_mid_v", 0.0), ("out_hi_v", 0.6), ("out_lo_v", -0.6), ("cm_mid_v", common_modes["mid"][0]))
    for name, target in targets:
        if abs(values[name] - target) > TARGET_TOLERANCE_V:
            raise BenchError(f"gain point {name} is {values[name]:.4f} V, off its target {target} V")

    drives = indexed_lines(logs["short"], "short", SHORT_DRIVES, 3)
    short = np.column_stack([drives[:, 0], drives[:, 1], drives[:, 0], drives[:, 2],
                             drives[:, 0], drives[:, 1] - drives[:, 2]])
    gm, slew = transconductance(short)
    if clocked:
        rows = clocked_resistance(logs["switches"], CAP_POINTS)
        switch = np.column_stack([rows[:, 0], rows[:, 1], rows[:, 0], rows[:, 2]])
    else:
        switch = read_table(Path(folder) / "switch.txt", 2)
    noise = read_table(Path(folder) / "noise.txt", 1)

    parameters = {
        "vdd_v": vdd,
        "temp_c": temp,
        "vic_v": vic,
        "vcm_out_v": common_modes["mid"][0],
        "r_source_ohm": SOURCE_OHM,
        "r_bottom_ohm": values["r_bottom_ohm"],
        "cs_p_f": values["cs_p_f"],
        "cs_n_f": values["cs_n_f"],
        "c_out_sum_p_f": values["c_out_sum_p_f"],
        "c_out_sum_n_f": values["c_out_sum_n_f"],
        "c_sum_p_f": values["c_sum_p_f"],
        "c_sum_n_f": values["c_sum_n_f"],
        "c_load_f": (values["c_load_p_f"] + values["c_load_n_f"]) / 2,
        "a0_lo": values["a0_lo"],
        "a0_mid": values["a0_mid"],
        "a0_hi": values["a0_hi"],
        "gm_s": gm,
        "i_slew_a": slew,
        "switch": {"v": switch[:, 0], "r_ohm": (switch[:, 1] + switch[:, 3]) / 2},
        "noise": {"f_hz": noise[:, 0], "v2_hz": noise[:, 1] ** 2},
        "input_cap": input_cap,
        "plate_cap": plate_cap,
    }
    extra = {
        "switch_dr_pn_ohm": float(np.max(np.abs(switch[:, 1] - switch[:, 3]))),
        "vcmo_v": values["vcmo_v"],
        "vcm_out_lo_v": common_modes["lo"][0],
        "vcm_out_hi_v": common_modes["hi"][0],
        "vcm_sum_v": common_modes["mid"][1],
    }
    return parameters, extra


def transistor_staircase(folder, header, netlist, nextstage, vdd, input_cell, first=FIRST_READ_RISE):
    levels = model.STAIRCASE_LEVELS
    pwl_p, pwl_n = staircase_sources(vdd, levels, first)
    last_read = read_time(len(levels) - 1, first)
    deck = WHOLE_CIRCUIT.format(
        title="held-value staircase on the transistors", header=header, netlist=netlist, input=input_cell,
        nextstage=nextstage, vdd=vdd, half=vdd / 2, bias=BIAS_A, source=SOURCE_OHM, clock=CLOCK.format(vdd=vdd),
        drive_p=f"pwl({pwl_p})", drive_n=f"pwl({pwl_n})",
    ) + STAIRCASE_CONTROL.format(
        levels=len(levels), first=first, per_level=PERIODS_PER_LEVEL, stop=f"{(last_read + 5e-9) * 1e9:.1f}",
    )
    text = run_deck(folder, "staircase", deck)
    timing = log_values(text, ["t_hold_s", "t_track_s", "staircase_done", "early_cm_v"])
    rows = held_values(text, len(levels))
    held = rows[:, 0]
    timing["cm_drift_mv"] = 1e3 * abs(float(rows[0, 1]) - timing["early_cm_v"])
    common_modes = {
        name: tuple(float(np.interp(level, levels, rows[:, column])) for column in (1, 2))
        for name, level in GAIN_LEVELS.items()
    }
    for name in ("t_hold_s", "t_track_s"):
        if not 5e-9 < timing[name] < 25e-9:
            raise BenchError(f"{name} is {timing[name] * 1e9:.2f} ns, outside a half period")
    return levels, held, timing, common_modes


# Report

def report(parameters, extra, levels, held, figures, thd_transistor):
    gain_transistor = model.gain_error_pp(held, levels)
    fit = np.polyfit(levels, held, 1)
    lines = {
        "gain_err_model_pp": figures["gain_err_model_pp"],
        "gain_err_transistor_pp": gain_transistor,
        "gain_err_delta_pp": abs(figures["gain_err_model_pp"] - gain_transistor),
        "sfdr_dbc": figures["sfdr_dbc"],
        "thd_dbc": figures["thd_dbc"],
        "thd_transistor_dbc": thd_transistor,
        "thd_delta_db": abs(figures["thd_dbc"] - thd_transistor),
        "hd3_dbc": figures["hd3_dbc"],
        "offset_model_mv": figures["offset_model_mv"],
        "offset_transistor_mv": 1e3 * fit[1],
        "noise_model_uv": figures["noise_model_uv"],
        "noise_ota_uv": figures["noise_ota_uv"],
        "noise_ktc_uv": figures["noise_ktc_uv"],
        "beta": figures["beta"],
        "charge_gain": figures["charge_gain"],
        "a0_mid_db": figures["a0_mid_db"],
        "a0_hi_db": figures["a0_hi_db"],
        "a0_lo_db": figures["a0_lo_db"],
        "gm_ms": 1e3 * parameters["gm_s"],
        "i_slew_ua": 1e6 * parameters["i_slew_a"],
        "tau_ns": figures["tau_ns"],
        "cs_p_pf": 1e12 * parameters["cs_p_f"],
        "cs_n_pf": 1e12 * parameters["cs_n_f"],
        "cs_mismatch_pct": figures["cs_mismatch_pct"],
        "c_sum_p_pf": 1e12 * parameters["c_sum_p_f"],
        "c_sum_n_pf": 1e12 * parameters["c_sum_n_f"],
        "cp_pf": 1e12 * figures["cp_f"],
        "c_out_sum_p_ff": 1e15 * parameters["c_out_sum_p_f"],
        "c_out_sum_n_ff": 1e15 * parameters["c_out_sum_n_f"],
        "c_load_pf": 1e12 * parameters["c_load_f"],
        "c_load_settling_pf": 1e12 * figures["load_f"],
        "r_on_min_ohm": figures["r_on_min_ohm"],
        "r_on_max_ohm": figures["r_on_max_ohm"],
        "switch_dr_pn_ohm": extra["switch_dr_pn_ohm"],
        "r_bottom_ohm": parameters["r_bottom_ohm"],
        "r_source_ohm": parameters["r_source_ohm"],
        "vcmo_v": extra["vcmo_v"],
        "vcm_out_v": parameters["vcm_out_v"],
        "vcm_out_lo_v": extra["vcm_out_lo_v"],
        "vcm_out_hi_v": extra["vcm_out_hi_v"],
        "vcm_sum_v": extra["vcm_sum_v"],
        "vic_v": parameters["vic_v"],
        "t_track_ns": 1e9 * parameters["t_track_s"],
        "t_hold_ns": 1e9 * parameters["t_hold_s"],
        "cm_drift_mv": extra["cm_drift_mv"],
    }
    print("# Figures ending _model, sfdr_dbc, thd_dbc, hd3_dbc, tau_ns and noise_* come from the Python model;")
    print("# _transistor figures from the whole circuit's staircase and sine record; the rest are the model's parameters,")
    print("# from block runs at this corner.")
    for index, (level, value) in enumerate(zip(levels, held)):
        print(f"# staircase level {level:+.3f} V: held {value:+.6f} V (transistors), "
              f"{float(model.hold(parameters, np.array([level]))[0]):+.6f} V (model)")
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kraalhold.modelbench")
    parser.add_argument("--nextstage", default="benches/nextstage.spice")
    parser.add_argument("--input", default="sh_input", help="the input switches' leaf: sh_input or sh_input_boot")
    parser.add_argument("--clocked-switch", action="store_true",
                        help="sweep the input switch in a clocked transient, for a leaf that conducts only after its own precharge")
    arguments = parser.parse_args(argv)
    try:
        environment = signoff_environment(
            ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
        folder = environment["SIGNOFF_DIR"]
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
        nextstage = without_includes(arguments.nextstage)

        first = lead_periods(os.environ, FIRST_READ_RISE)
        levels, held, timing, common_modes = transistor_staircase(folder, header, netlist, nextstage, vdd, arguments.input, first)
        thd_transistor = transistor_record(folder, header, netlist, nextstage, vdd, arguments.input, first)
        parameters, extra = block_parameters(folder, header, netlist, nextstage, vdd, temp, common_modes, arguments.input,
                                             arguments.clocked_switch)
        extra["cm_drift_mv"] = timing["cm_drift_mv"]
        parameters["t_track_s"] = timing["t_track_s"]
        parameters["t_hold_s"] = timing["t_hold_s"]
        model.write_parameters(Path(folder) / "parameters.txt", parameters)
        parameters = model.read_parameters(Path(folder) / "parameters.txt")
        figures = model.figures(parameters)
    except (SpiceError, model.ModelError, OSError, ValueError) as error:
        print(f"kraalhold.modelbench: error: {error}", file=sys.stderr)
        return 1
    report(parameters, extra, levels, held, figures, thd_transistor)
    return 0


if __name__ == "__main__":
    sys.exit(main())
