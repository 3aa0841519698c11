"""Third harmonic of each node of the sampling path, read at the sampling instant, as phasors.

The steps between records add up as vectors to the held output's third harmonic, so each cause
gets its share: the projection of its phasor on the held one. Phases are against three times the
fundamental's phase: 90 deg is a lag term, 180 deg compression.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kraalhold import thd
from kraalhold.modelbench import BenchError, indexed_lines

SAMPLES = 64
CYCLES = 29
RECORDS = ("source", "pins", "plates", "sampled", "held")
STEPS = (("source_loading", "source", "pins"), ("input_switch", "pins", "plates"),
         ("bottom_plate", "plates", "sampled"), ("hold", "sampled", "held"))


class SplitError(ValueError):
    pass


def split_rows(text, samples=SAMPLES):
    """Held value, then source, pins, plates and summing nodes of both sides, one row a sample."""
    return indexed_lines(text, "split", samples, 9)


def records(rows):
    held, sp, sn, ip, in_, ap, an, xp, xn = rows.T
    return {"source": sp - sn, "pins": ip - in_, "plates": ap - an,
            "sampled": (ap - xp) - (an - xn), "held": held}


def third_harmonic(record, cycles=CYCLES):
    """HD3 phasor against the fundamental, turned by three times the fundamental's phase."""
    values = np.asarray(record, dtype=float)
    spectrum = np.fft.fft(values - values.mean())
    samples = values.size
    fundamental = spectrum[cycles]
    if abs(fundamental) == 0:
        raise SplitError("the record has no fundamental")
    # a cosine at 3 * cycles lands on bin (3 * cycles) mod samples with its own phase
    harmonic = spectrum[(3 * cycles) % samples]
    return harmonic / fundamental * (abs(fundamental) / fundamental) ** 2


def db(value):
    return 20 * math.log10(abs(value)) if abs(value) > 0 else -400.0


def figures(rows):
    found = records(rows)
    phasors = {name: third_harmonic(found[name]) for name in RECORDS}
    lines = {}
    for name in RECORDS:
        lines[f"hd3_{name}_dbc"] = db(phasors[name])
        lines[f"hd3_{name}_deg"] = math.degrees(math.atan2(phasors[name].imag, phasors[name].real))
    held = phasors["held"]
    for step, before, after in STEPS:
        term = phasors[after] - phasors[before]
        lines[f"step_{step}_dbc"] = db(term)
        lines[f"step_{step}_share_pct"] = 100 * (term * np.conj(held)).real / abs(held) ** 2
    lines["thd_held_dbc"] = thd.thd_dbc(found["held"], CYCLES)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kraalhold.split")
    parser.add_argument("path", nargs="?", help="the deck's log (default: run.log in SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.path:
            path = Path(arguments.path)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise SplitError("no log named and no SIGNOFF_DIR")
        lines = figures(split_rows(path.read_text(errors="replace")))
    except (OSError, BenchError, SplitError, thd.RecordError) as error:
        print(f"kraalhold.split: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
