"""Behavioural model of the flip-around sample-and-hold, one function a term."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from kraalhold import thd

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 20e6
FULL_SCALE_VPP = 1.2

# 9.0625 MHz at 20 MS/s is 29 cycles in 64 samples; 64 repeats of that pattern
RECORD_SAMPLES = 4096
RECORD_CYCLES = 1856

STAIRCASE_LEVELS = np.linspace(-0.6, 0.6, 9)
TRACK_STEPS = 400

SCALARS = {
    "vdd_v": "supply",
    "temp_c": "temperature",
    "vic_v": "input common mode",
    "vcm_out_v": "output common mode in hold",
    "r_source_ohm": "source resistance, each side",
    "r_bottom_ohm": "bottom-plate switch at vcmx",
    "cs_p_f": "sampling capacitance, input plate to summing node, p side",
    "cs_n_f": "sampling capacitance, n side",
    "c_out_sum_p_f": "output to summing node, differential, p side",
    "c_out_sum_n_f": "output to summing node, differential, n side",
    "c_sum_p_f": "summing node total, differential, p side",
    "c_sum_n_f": "summing node total, differential, n side",
    "c_load_f": "output load of one side, next stage included",
    "a0_lo": "open-loop gain at vd = -0.6 V",
    "a0_mid": "open-loop gain at vd = 0",
    "a0_hi": "open-loop gain at vd = +0.6 V",
    "gm_s": "input pair transconductance, half circuit",
    "i_slew_a": "largest output current of one side",
    "t_track_s": "bottom plates closed",
    "t_hold_s": "flip switches closed until the held value is read",
}
# input_cap is one side's input pin with the switch closed and its plate moving alike, plate_cap
# one side's input plate with Cs included
TABLES = {
    "switch": ("v", "r_ohm"),
    "noise": ("f_hz", "v2_hz"),
    "input_cap": ("v", "c_f"),
    "plate_cap": ("v", "c_f"),
}

# step of the central difference that gives a source's slope
SLOPE_STEP_S = 1e-12


# an ideal OTA has infinite gain and gm; wiring between output and summing node can couple either way
UNBOUNDED = {"a0_lo", "a0_mid", "a0_hi", "gm_s"}
NOT_NEGATIVE = {"r_source_ohm", "r_bottom_ohm"}
POSITIVE = set(SCALARS) - NOT_NEGATIVE - {"temp_c", "c_out_sum_p_f", "c_out_sum_n_f"}


class ModelError(ValueError):
    pass


# Parameters

def check_parameters(parameters):
    """The model's parameters, every one present, finite and of the right sign."""
    missing = [name for name in list(SCALARS) + list(TABLES) if name not in parameters]
    if missing:
        raise ModelError("missing parameter: " + " ".join(missing))
    checked = {}
    for name in SCALARS:
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {parameters[name]!r}") from None
        if math.isnan(value) or (math.isinf(value) and name not in UNBOUNDED):
            raise ModelError(f"parameter {name} is {value}")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"parameter {name} must be positive, got {value}")
        if name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"parameter {name} must not be negative, got {value}")
        checked[name] = value
    for name, (x_name, y_name) in TABLES.items():
        table = parameters[name]
        try:
            x = np.asarray(table[x_name], dtype=float)
            y = np.asarray(table[y_name], dtype=float)
        except (TypeError, KeyError, ValueError):
            raise ModelError(f"table {name} needs columns {x_name} and {y_name}") from None
        if x.ndim != 1 or x.size < 2 or x.shape != y.shape:
            raise ModelError(f"table {name} needs two equal columns of at least 2 rows, got {x.shape} and {y.shape}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"table {name} holds a NaN or infinite value")
        if np.any(np.diff(x) <= 0):
            raise ModelError(f"table {name} must rise strictly in {x_name}")
        if np.any(y < 0):
            raise ModelError(f"table {name} holds a negative {y_name}")
        checked[name] = {x_name: x, y_name: y}
    if checked["c_sum_p_f"] < checked["cs_p_f"] or checked["c_sum_n_f"] < checked["cs_n_f"]:
        raise ModelError("the summing node's total capacitance is below its sampling capacitance")
    return checked


# Sampling

def swept_value(parameters, name, voltage):
    """A table of the switch deck at the given input voltages, which must lie inside its sweep."""
    x_name, y_name = TABLES[name]
    table = parameters[name]
    if np.any(voltage < table[x_name][0] - 1e-9) or np.any(voltage > table[x_name][-1] + 1e-9):
        raise ModelError(
            f"input {np.min(voltage):.3f} to {np.max(voltage):.3f} V leaves the {name} sweep "
            f"{table[x_name][0]:.3f} to {table[x_name][-1]:.3f} V"
        )
    return np.interp(voltage, table[x_name], table[y_name])


def switch_resistance(parameters, voltage):
    """Input switch on-resistance at the voltage it passes, from the conductance sweep."""
    return swept_value(parameters, "switch", voltage)


def source_loading_drop(parameters, voltage, slope):
    """Drop across the source resistance from the switch's own capacitance on the input pin.

    The input switch's wells and channel load inp with C_in(v), which the source charges at
    C_in(v) dv/dt. The drop lags the signal, and the change of C_in over the swing bends it.
    """
    return parameters["r_source_ohm"] * swept_value(parameters, "input_cap", voltage) * slope


def plate_loading_drop(parameters, voltage, slope):
    """Drop across the source and the switch from the input plate's capacitance beyond Cs.

    The flip switch and the input switch's far side load the plate. That current passes the
    source resistance and R_on but not the bottom-plate switch, so it is taken apart from Cs.
    """
    sampling = (parameters["cs_p_f"] + parameters["cs_n_f"]) / 2
    parasitic = swept_value(parameters, "plate_cap", voltage) - sampling
    resistance = parameters["r_source_ohm"] + switch_resistance(parameters, voltage)
    return resistance * parasitic * slope


def loaded_source(parameters, source):
    """The source as the sampling capacitor sees it, less both loading drops.

    Each drop is small against the signal, so it is taken at the source's own voltage and slope.
    """
    def drive(t):
        t = np.asarray(t, dtype=float)
        voltage = source(t)
        slope = (source(t + SLOPE_STEP_S) - source(t - SLOPE_STEP_S)) / (2 * SLOPE_STEP_S)
        return (voltage - source_loading_drop(parameters, voltage, slope)
                - plate_loading_drop(parameters, voltage, slope))
    return drive


def sampled_through_switch(parameters, source, times, start, side_cs):
    """Input-plate voltage, against the summing node's rest level, when the bottom plate opens.

    The plate tracks source(t) through R_s + R_on(v) + R_bottom from start. R_on is taken at the
    source's voltage, a few millivolts off the plate's. Every sample's window is integrated at
    once, by fourth-order Runge-Kutta.
    """
    if not np.any(parameters["switch"]["r_ohm"]) and parameters["r_source_ohm"] + parameters["r_bottom_ohm"] == 0:
        return source(np.asarray(times, dtype=float))
    step = parameters["t_track_s"] / TRACK_STEPS
    t0 = np.asarray(times, dtype=float) - parameters["t_track_s"]
    voltage = np.array(start, dtype=float)

    def slope(t, capacitor):
        drive = source(t)
        resistance = parameters["r_source_ohm"] + switch_resistance(parameters, drive) + parameters["r_bottom_ohm"]
        return (drive - capacitor) / (resistance * side_cs)

    for index in range(TRACK_STEPS):
        t = t0 + index * step
        k1 = slope(t, voltage)
        k2 = slope(t + step / 2, voltage + step / 2 * k1)
        k3 = slope(t + step / 2, voltage + step / 2 * k2)
        k4 = slope(t + step, voltage + step * k3)
        voltage = voltage + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return voltage


def ktc_noise_v2(parameters):
    """Differential noise power frozen on the sampling capacitors, kT/C of each side."""
    kt = BOLTZMANN * (parameters["temp_c"] + 273.15)
    return kt / parameters["cs_p_f"] + kt / parameters["cs_n_f"]


# Hold: charge transfer

def feedback_factors(parameters):
    """beta and the charge gain Cs/Cf of each side.

    In hold the input plate is on the output, so the feedback capacitance is Cs plus the wiring
    from the output to the summing node, and the sampled charge is Cs times the input.
    """
    sides = {}
    for side in ("p", "n"):
        cs = parameters[f"cs_{side}_f"]
        cf = cs + parameters[f"c_out_sum_{side}_f"]
        sides[side] = (cf / parameters[f"c_sum_{side}_f"], cs / cf)
    return sides


def mean_beta(parameters):
    return sum(side[0] for side in feedback_factors(parameters).values()) / 2


def mean_feedback_capacitance_f(parameters):
    return sum(parameters[f"cs_{side}_f"] + parameters[f"c_out_sum_{side}_f"] for side in ("p", "n")) / 2


def summing_node_parasitic_f(parameters):
    """Cp: what the summing node carries besides the feedback capacitance, mean of both sides."""
    parasitic = [
        parameters[f"c_sum_{side}_f"] - parameters[f"cs_{side}_f"] - parameters[f"c_out_sum_{side}_f"]
        for side in ("p", "n")
    ]
    return sum(parasitic) / 2


def capacitor_mismatch(parameters):
    """Relative difference of the two sampling capacitances, p against n."""
    return 2 * (parameters["cs_p_f"] - parameters["cs_n_f"]) / (parameters["cs_p_f"] + parameters["cs_n_f"])


def half_circuit_terms(parameters):
    """s, t and delta of  vd (s + 1/A) = t vid - delta (vcm_out - vic).

    The differential gain t/s is even in the mismatch between the halves, because swapping
    the halves swaps the sign of vd and vid alike; the mismatch shows as the offset delta.
    """
    (beta_p, gain_p), (beta_n, gain_n) = feedback_factors(parameters).values()
    s = (beta_p + beta_n) / 2
    t = (beta_p * gain_p + beta_n * gain_n) / 2
    delta = beta_p * gain_p - beta_n * gain_n
    return s, t, delta


def incremental_gain(parameters, vd):
    """The OTA's small-signal gain over the output swing: 1/A is a parabola through the three gain points."""
    return 1 / np.maximum(np.polyval(inverse_gain_coefficients(parameters), vd), 1e-300)


def inverse_gain_coefficients(parameters):
    inverse = np.array([1 / parameters["a0_lo"], 1 / parameters["a0_mid"], 1 / parameters["a0_hi"]])
    return np.polyfit([-0.6, 0.0, 0.6], inverse, 2)


def open_loop_gain(parameters, vd):
    """Large-signal gain vd / (input needed), the chord of the incremental gain from 0 to vd.

    The input needed for vd is the integral of 1/A over the swing, so the chord's 1/A is the
    parabola's mean from 0 to vd: c0 + c1 vd / 2 + c2 vd^2 / 3.
    """
    quadratic, linear, constant = inverse_gain_coefficients(parameters)
    value = constant + linear * vd / 2 + quadratic * np.asarray(vd) ** 2 / 3
    return np.where(value > 0, 1 / np.maximum(value, 1e-300), np.inf)


def static_hold(parameters, sampled):
    """Held differential output once settled, with finite A(vd), Cp and the halves' mismatch."""
    s, t, delta = half_circuit_terms(parameters)
    offset_drive = delta * (parameters["vcm_out_v"] - parameters["vic_v"])
    vd = (t * sampled - offset_drive) / s
    for _ in range(50):
        gain = open_loop_gain(parameters, vd)
        updated = (t * sampled - offset_drive) / (s + 1 / gain)
        if np.max(np.abs(updated - vd)) < 1e-12:
            return updated
        vd = updated
    raise ModelError("the held value did not converge over A(vd)")


# Hold: settling

def load_capacitance_f(parameters):
    """Load of one output while the loop settles: its own load and the feedback network's series part."""
    return parameters["c_load_f"] + mean_feedback_capacitance_f(parameters) * (1 - mean_beta(parameters))


def settling_residual(parameters, final):
    """What the output still lacks when the held value is read, slewing first and then linear.

    Each output starts the hold near the common mode and heads for half the final differential
    value. The OTA gives gm times beta times the error, up to the slew current.
    """
    beta = mean_beta(parameters)
    load = load_capacitance_f(parameters)
    gm = parameters["gm_s"]
    if math.isinf(gm):
        return np.zeros_like(final)
    tau = load / (beta * gm)
    # the flip shares the output's charge with the feedback network's series capacitance
    jump = mean_feedback_capacitance_f(parameters) * (1 - beta) / load
    error = np.abs(final / 2) * (1 - jump)
    linear_limit = parameters["i_slew_a"] / (gm * beta)
    slew_time = np.where(error > linear_limit, (error - linear_limit) * load / parameters["i_slew_a"], 0.0)
    start = np.minimum(error, linear_limit)
    remaining = np.maximum(parameters["t_hold_s"] - slew_time, 0.0)
    still_slewing = error - parameters["i_slew_a"] * parameters["t_hold_s"] / load
    left = np.where(parameters["t_hold_s"] > slew_time, start * np.exp(-remaining / tau), still_slewing)
    return 2 * np.sign(final) * left


def hold(parameters, sampled):
    """Held differential output for a sampled differential voltage."""
    final = static_hold(parameters, sampled)
    return final - settling_residual(parameters, final)


# Figures

def gain_error_pp(held, levels):
    """Slope of a straight-line fit of held against input, less one, in percentage points."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != held.shape or levels.size < 2 or np.ptp(levels) == 0:
        raise ModelError(f"a gain fit needs at least two distinct levels and a held value each, got {levels.shape} and {held.shape}")
    if not np.all(np.isfinite(held)):
        raise ModelError("a held value is NaN or infinite")
    slope = np.polyfit(levels, held, 1)[0]
    return 100 * (slope - 1)


def staircase_gain_error_pp(parameters, levels=STAIRCASE_LEVELS):
    """The transistor bench's staircase through the model: DC levels track fully."""
    return gain_error_pp(hold(parameters, np.asarray(levels)), levels)


def ota_output_noise_v2(parameters):
    """Hold-phase output noise of the OTA: its input-referred density through 1/beta and the closed loop."""
    table = parameters["noise"]
    beta = mean_beta(parameters)
    bandwidth = beta * parameters["gm_s"] / (2 * math.pi * load_capacitance_f(parameters))
    response = 1 / (1 + (table["f_hz"] / bandwidth) ** 2)
    density = table["v2_hz"] * response / beta**2
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(table["f_hz"])))


def output_noise_uv(parameters):
    """Differential output noise, rms: OTA noise in hold and the sampled kT/C, an estimate."""
    return 1e6 * math.sqrt(ota_output_noise_v2(parameters) + ktc_noise_v2(parameters))


def sine_record(parameters, frequency, amplitude_vpp, samples=RECORD_SAMPLES):
    """Held differential outputs for a full differential sine, one per clock period."""
    omega = 2 * math.pi * frequency
    peak = amplitude_vpp / 4
    times = np.arange(samples) / SAMPLE_RATE

    def side(sign):
        def source(t):
            return parameters["vic_v"] + sign * peak * np.sin(omega * t)
        return source

    sampled = []
    for sign, cs in ((1, parameters["cs_p_f"]), (-1, parameters["cs_n_f"])):
        source = side(sign)
        # A window starts where the previous sample left the plate. Tracking lasts over 20 time
        # constants, so the source's value there stands in for that sample.
        start = source(times - 1 / SAMPLE_RATE)
        sampled.append(sampled_through_switch(parameters, loaded_source(parameters, source), times, start, cs))
    return hold(parameters, sampled[0] - sampled[1])


def spectrum_figures(record, cycles):
    """THD and SFDR of a coherent record whose pattern may repeat (every bin but harmonics is empty)."""
    samples = len(record)
    power = thd.power_spectrum(record)
    fundamental = float(power[cycles])
    if fundamental <= 0:
        raise ModelError("the fundamental's bin is empty")
    harmonic_bins = {thd.folded_bin(order * cycles, samples) for order in thd.HARMONIC_ORDERS}
    harmonic_bins.discard(cycles)
    harmonic_bins.discard(0)
    harmonics = sum(float(power[k]) for k in harmonic_bins)
    spurs = np.delete(power[1:], cycles - 1)
    largest = float(np.max(spurs))
    if harmonics <= 0 or largest <= 0:
        raise ModelError("no harmonic power at all, so THD and SFDR are unbounded")
    third = float(power[thd.folded_bin(3 * cycles, samples)])
    return {
        "thd_dbc": 10 * math.log10(harmonics / fundamental),
        "sfdr_dbc": 10 * math.log10(fundamental / largest),
        "hd3_dbc": 10 * math.log10(max(third, 1e-300) / fundamental),
    }


def coherent_cycles(frequency, samples=RECORD_SAMPLES):
    """Odd cycle count nearest the frequency, so the record is coherent."""
    cycles = int(round(frequency / SAMPLE_RATE * samples))
    if cycles % 2 == 0:
        cycles += 1 if cycles + 1 < samples // 2 else -1
    if not 0 < cycles < samples // 2:
        raise ModelError(f"{frequency / 1e6:.3f} MHz is outside the first Nyquist zone")
    return cycles


def sine_figures(parameters, cycles=RECORD_CYCLES, amplitude_vpp=FULL_SCALE_VPP, samples=RECORD_SAMPLES):
    frequency = cycles / samples * SAMPLE_RATE
    return spectrum_figures(sine_record(parameters, frequency, amplitude_vpp, samples), cycles)


def figures(parameters):
    """Every figure of the model, and the derived terms a reader checks by hand."""
    parameters = check_parameters(parameters)
    s, t, delta = half_circuit_terms(parameters)
    switch = parameters["switch"]["r_ohm"]
    result = {
        "gain_err_model_pp": staircase_gain_error_pp(parameters),
        "beta": s,
        "charge_gain": t / s,
        "cp_f": summing_node_parasitic_f(parameters),
        "cs_mismatch_pct": 100 * capacitor_mismatch(parameters),
        "offset_model_mv": -1e3 * delta * (parameters["vcm_out_v"] - parameters["vic_v"]) / s,
        "a0_mid_db": 20 * math.log10(parameters["a0_mid"]),
        "a0_lo_db": 20 * math.log10(parameters["a0_lo"]),
        "a0_hi_db": 20 * math.log10(parameters["a0_hi"]),
        "load_f": load_capacitance_f(parameters),
        "tau_ns": 1e9 * load_capacitance_f(parameters) / (s * parameters["gm_s"]),
        "r_on_min_ohm": float(np.min(switch)),
        "r_on_max_ohm": float(np.max(switch)),
        "noise_ota_uv": 1e6 * math.sqrt(ota_output_noise_v2(parameters)),
        "noise_ktc_uv": 1e6 * math.sqrt(ktc_noise_v2(parameters)),
        "noise_model_uv": output_noise_uv(parameters),
    }
    result.update(sine_figures(parameters))
    return result


# Parameter file: "name = value" lines, and "table NAME" blocks of two columns

def write_parameters(path, parameters):
    lines = [f"{name} = {float(parameters[name])!r}" for name in SCALARS]
    for name, (x_name, y_name) in TABLES.items():
        lines.append(f"table {name} {x_name} {y_name}")
        for x, y in zip(parameters[name][x_name], parameters[name][y_name]):
            lines.append(f"  {float(x)!r} {float(y)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    parameters = {}
    table = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "table":
            if len(fields) != 4 or fields[1] not in TABLES or tuple(fields[2:]) != TABLES[fields[1]]:
                raise ModelError(f"{path}:{number}: not a table heading: {line.strip()!r}")
            table = {fields[2]: [], fields[3]: []}
            parameters[fields[1]] = table
            columns = fields[2:]
        elif line.startswith(" ") and table is not None and len(fields) == 2:
            try:
                table[columns[0]].append(float(fields[0]))
                table[columns[1]].append(float(fields[1]))
            except ValueError:
                raise ModelError(f"{path}:{number}: not a table row: {line.strip()!r}") from None
        elif len(fields) == 3 and fields[1] == "=":
            table = None
            parameters[fields[0]] = fields[2]
        else:
            raise ModelError(f"{path}:{number}: not a parameter line: {line.strip()!r}")
    return check_parameters(parameters)


# THD over input frequency and amplitude

SWEEP_FREQUENCIES_MHZ = (1, 2, 3, 4, 5, 6, 7, 8, 9.0625, 10)
SWEEP_AMPLITUDES_VPP = (0.3, 0.6, 0.9, 1.2)


def sweep(parameters, corner):
    rows = []
    for frequency in SWEEP_FREQUENCIES_MHZ:
        cycles = coherent_cycles(frequency * 1e6)
        for amplitude in SWEEP_AMPLITUDES_VPP:
            result = sine_figures(parameters, cycles, amplitude)
            rows.append((cycles / RECORD_SAMPLES * SAMPLE_RATE / 1e6, amplitude, result["thd_dbc"], result["sfdr_dbc"], corner))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kraalhold.model", description="THD sweep of the model.")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="CSV to write")
    arguments = parser.parse_args(argv)
    try:
        parameters = read_parameters(arguments.parameters)
        rows = sweep(parameters, arguments.corner)
    except ModelError as error:
        print(f"kraalhold.model: error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = ["frequency_mhz,amplitude_vpp,thd_dbc,sfdr_dbc,corner"]
    lines += [f"{f:.4f},{a:.2f},{t:.2f},{s:.2f},{c}" for f, a, t, s, c in rows]
    out.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
