"""Write the bootstrapped mode's decks from the transmission-gate mode's own.

Each deck in DECKS is copied from benches/ to benches/boot/ with the top level kraal_hold_boot in
place of kraal_hold, and the include paths one folder deeper. The two modes differ only in the
input leaf, so their benches differ only in that name; the copies are generated, never edited.
"""

import argparse
import sys
from pathlib import Path

DECKS = ("func", "holdiso", "startup", "power", "thd_split")
SOURCE = Path("benches")
TARGET = Path("benches/boot")
TOP = "kraal_hold"
BOOT_TOP = "kraal_hold_boot"


class DeckError(ValueError):
    pass


def boot_deck(text, name):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{name}: no title line")
    title = lines[0] + f", bootstrapped mode (written by scripts/boot_decks.py from benches/{name}.sp)"
    out = [title]
    tops = 0
    includes = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            path = fields[1]
            if path == f"../ip/{TOP}.spice":
                path = f"../../ip/{BOOT_TOP}.spice"
            else:
                path = "../" + path
            line = f".include {path}"
            includes += 1
        elif fields and fields[0].lower().startswith("x") and fields[-1] == TOP:
            line = " ".join(fields[:-1] + [BOOT_TOP])
            tops += 1
        out.append(line)
    if tops != 1:
        raise DeckError(f"{name}: {tops} instances of {TOP}, expected one")
    if includes == 0:
        raise DeckError(f"{name}: no includes")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/boot_decks.py")
    parser.add_argument("--check", action="store_true", help="fail if a written deck is out of date")
    arguments = parser.parse_args(argv)
    stale = []
    for name in DECKS:
        try:
            text = boot_deck((SOURCE / f"{name}.sp").read_text(), name)
        except (OSError, DeckError) as error:
            print(f"boot_decks: {error}", file=sys.stderr)
            return 1
        target = TARGET / f"{name}.sp"
        if arguments.check:
            if not target.exists() or target.read_text() != text:
                stale.append(str(target))
        else:
            TARGET.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
    if stale:
        print("boot_decks: out of date: " + " ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
