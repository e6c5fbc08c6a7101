"""Every bench deck runs ngspice on one thread, so parallel sign-off runs share the cores one each."""

import re
from pathlib import Path

import pytest

BENCHES = sorted((Path(__file__).resolve().parents[1] / "benches").glob("*.sp"))


def expanded(deck):
    """The deck's text with each .include of a file in benches/ put in its place."""
    root = deck.parents[1]
    lines = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and words[1].startswith("benches/"):
            lines.append(expanded(root / words[1]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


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
    assert one_thread(expanded(deck))


def test_included_control_block_counts(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "body.inc").write_text(".control\nset num_threads=1\n.endc\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include benches/body.inc\n.end\n")
    assert one_thread(expanded(deck))
    (tmp_path / "benches" / "body.inc").write_text(".control\ntran 1u 1m\n.endc\n")
    assert not one_thread(expanded(deck))
