"""Every bench deck runs ngspice on one thread, so parallel sign-off runs share the cores one each."""

import re
from pathlib import Path

import pytest

BENCHES = sorted((Path(__file__).resolve().parents[1] / "benches").glob("*.sp"))


def one_thread(text):
    """True when the deck's control block sets num_threads=1 before anything else."""
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.M | re.S)
    return bool(match) and match.group(1).splitlines()[0].strip() == "set num_threads=1"


def test_known_answers():
    assert one_thread(".control\nset num_threads=1\ntran 1u 1m\n.endc\n")
    assert not one_thread(".control\ntran 1u 1m\n.endc\n")
    assert not one_thread(".control\nset num_threads=2\n.endc\n")
    assert not one_thread("* no control block\n.tran 1u 1m\n.end\n")


def test_there_are_decks():
    assert len(BENCHES) >= 9


@pytest.mark.parametrize("deck", BENCHES, ids=lambda p: p.name)
def test_deck_runs_one_thread(deck):
    assert one_thread(deck.read_text())
