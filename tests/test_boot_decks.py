import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("boot_decks", Path(__file__).parent.parent / "scripts" / "boot_decks.py")
boot_decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(boot_decks)

DECK = """* kraal-hold trial deck
.include ../ip/kraal_hold.spice
.include nextstage.spice
xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage
"""


def test_the_top_level_and_includes_move_to_the_other_mode():
    lines = boot_decks.boot_deck(DECK, "trial").splitlines()
    assert lines[0].startswith("* kraal-hold trial deck, bootstrapped mode")
    assert lines[1] == ".include ../../ip/kraal_hold_boot.spice"
    assert lines[2] == ".include ../nextstage.spice"
    assert lines[3].endswith(" kraal_hold_boot")
    assert lines[4].endswith(" nextstage")


def test_a_deck_without_its_top_level_is_refused():
    with pytest.raises(boot_decks.DeckError):
        boot_decks.boot_deck(DECK.replace(" kraal_hold\n", " other\n"), "trial")
    with pytest.raises(boot_decks.DeckError):
        boot_decks.boot_deck(DECK + DECK.splitlines()[3] + "\n", "trial")
    with pytest.raises(boot_decks.DeckError):
        boot_decks.boot_deck(DECK.split("\n", 1)[1], "trial")


def test_the_written_decks_are_current(monkeypatch):
    monkeypatch.chdir(Path(__file__).parent.parent)
    assert boot_decks.main(["--check"]) == 0
