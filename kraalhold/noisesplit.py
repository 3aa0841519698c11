"""Hold-phase output noise of the schematic, split by device group."""

import argparse
import os
import re
import sys
from pathlib import Path

SPLIT_FILE = "split_hold.txt"

# Device paths as the schematic names them; the first pattern that matches takes the device.
GROUPS = [
    ("pair", r"\.xota\.xmi[pn]\."),
    ("tail", r"\.xota\.xmt\."),
    ("sinks", r"\.xota\.xms[pn][12]\."),
    ("ncascodes", r"\.xota\.xmcn[pn]\."),
    ("pcascodes", r"\.xota\.xmcp[pn]\."),
    ("sources", r"\.xota\.xmp[pn]\."),
    ("switches", r"\.xflip\.|\.xcore\.xs[ib][pn]\."),
    ("load", r"^[a-z]\.xnext\."),
    ("cmfb", r"\.xcmfb\."),
    ("bias", r"\.xbias\.|\.xvcm\."),
]

# Parts of one device's noise, which ngspice lists beside the device's own total
PART = re.compile(r"\.(1overf|id|ig[bds]?|rb[a-z]{2}|r[dgs]|corl)$")

# Groups that every schematic of the OTA must have, so a renamed or extracted netlist fails
REQUIRED = ("pair", "sinks", "ncascodes", "pcascodes", "sources")


class SplitError(ValueError):
    pass


def read_split(text):
    """Total and per-device rms noise from ngspice's 'print all' of the summary plot."""
    total = None
    devices = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            raise SplitError(f"line {number} is not 'name = number': {line!r}") from None
        if not equals or value < 0:
            raise SplitError(f"line {number} is not a noise total: {line!r}")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total.") and not PART.search(name):
            devices[name[len("onoise_total."):]] = value
    if total is None or total <= 0:
        raise SplitError("no onoise_total in the split")
    if not devices:
        raise SplitError("the split holds no per-device totals")
    return total, devices


def group_power(devices):
    """Noise power (V^2) of each group; devices in no group go to 'other'."""
    power = {name: 0.0 for name, _ in GROUPS}
    power["other"] = 0.0
    for device, rms in devices.items():
        for name, pattern in GROUPS:
            if re.search(pattern, device):
                power[name] += rms * rms
                break
        else:
            power["other"] += rms * rms
    missing = [name for name in REQUIRED if power[name] == 0.0]
    if missing:
        raise SplitError(f"no device of group {', '.join(missing)}: is this the schematic?")
    return power


def report(total, power):
    # the device powers must add up to the total, since each is integrated on its own
    summed = sum(power.values())
    if abs(summed - total * total) > 0.02 * total * total:
        raise SplitError(f"groups add up to {summed ** 0.5 * 1e6:.1f} uV against {total * 1e6:.1f} uV")
    lines = []
    for name, value in power.items():
        lines.append(f"split_{name}_pct = {100 * value / (total * total):.2f}")
        lines.append(f"split_{name}_uv = {value ** 0.5 * 1e6:.2f}")
    pair = power["pair"]
    lines.append(f"split_nef = {total * total / pair:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    path = Path(args.dir) / SPLIT_FILE
    try:
        total, devices = read_split(path.read_text())
        lines = report(total, group_power(devices))
    except (OSError, SplitError) as error:
        print(f"noisesplit: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
