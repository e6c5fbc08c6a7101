"""Every bench deck runs ngspice on one thread, so parallel sign-off runs share the cores one each."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def expanded(deck, root=None):
    """The deck's text with each .include of a file in benches/ put in its place; a name that a
    script fills in at run time stays as it is."""
    root = root or deck.parents[1]
    lines = []
    for line in deck.read_text().splitlines():
        words = line.split()
        name = words[1].replace("$ROOT/", "") if len(words) == 2 else ""
        if words[:1] == [".include"] and name.startswith("benches/") and "$" not in name:
            lines.append(expanded(root / name, root))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# decks that include the event view, or a view that their script names at run time
EVENT_VIEW = re.compile(r"^\.include\s+\S*(kolvi_ctrl_events\.spice|\$VIEW\.inc)\s*$", re.M)
EVENT_DECKS = [deck for deck in BENCHES + sorted((ROOT / "model" / "decks").glob("*.sp"))
               if EVENT_VIEW.search(expanded(deck, ROOT))]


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


def restores_trtol(text):
    """True when the control block sets xtrtol=7 before its first analysis."""
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.M | re.S)
    if not match:
        return False
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:2] == ["set", "xtrtol=7"]:
            return True
        if words and words[0] in ("tran", "ac", "op", "noise", "dc"):
            return False
    return False


def test_trtol_known_answers():
    assert restores_trtol(".control\nset num_threads=1\nset xtrtol=7\ntran 1u 1m\n.endc\n")
    assert not restores_trtol(".control\nset num_threads=1\ntran 1u 1m\nset xtrtol=7\n.endc\n")
    assert not restores_trtol(".control\nset xtrtol=1\ntran 1u 1m\n.endc\n")
    assert not restores_trtol("* no control block\n")


def test_every_event_deck_is_found():
    names = {deck.name for deck in EVENT_DECKS}
    assert {"passband.sp", "sequence.sp", "sequence100.sp", "range_part.sp", "powerup_part.sp",
            "agreement.sp"} <= names
    assert "supply.sp" not in names
    # the THD record holds the logic in one range with sources, so that trtol 1 can run
    assert "thd.sp" not in names


def test_thd_record_takes_its_time_step_from_the_setting():
    text = (ROOT / "model" / "decks" / "thd.sp").read_text()
    assert re.search(r"^\.options \$TIME_STEP$", text, re.M)
    assert "xtrtol" not in text


@pytest.mark.parametrize("deck", EVENT_DECKS, ids=lambda p: p.name)
def test_event_deck_keeps_the_default_trtol(deck):
    # ngspice lowers trtol to 1 for XSPICE devices, which doubles a whole-filter run's time points
    assert restores_trtol(expanded(deck, ROOT))
