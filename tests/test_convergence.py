import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import convergence  # noqa: E402


def run(fc_errors, settling, margins=None):
    """A run's figures: the cutoff errors of passband and range100, and events with their periods."""
    names = [("sequence", "release into 1 kHz", 7.8125), ("sequence100", "release into 100 Hz", 78.125)]
    margins = margins if margins is not None else [500.0] * len(settling)
    events = [{"bench": bench, "name": name, "tolerance_us": tolerance, "settling_us": value,
               "margin_us": margin}
              for (bench, name, tolerance), value, margin in zip(names, settling, margins)]
    return {"fc_error_db": dict(zip(convergence.CUTOFF_BENCHES, fc_errors)), "events": events, "voided": {}}


def test_moves_are_ci_less_tight():
    moves, beyond, lost = convergence.compare(run([0.0184, 0.02], [1650.0, 16500.0]),
                                        run([0.0185, 0.021], [1650.0, 16450.0]))
    assert moves["fc_error_db"]["passband"] == pytest.approx(-0.0001)
    assert moves["fc_error_db"]["range100"] == pytest.approx(-0.001)
    assert moves["settling_us"] == pytest.approx([0.0, 50.0])
    assert beyond == []


@pytest.mark.parametrize("ci, tight", [(0.024, 0.018), (0.018, 0.024)])
def test_fc_error_beyond_tolerance_either_way_names_its_bench(ci, tight):
    _, beyond, _ = convergence.compare(run([0.02, ci], [1000.0]), run([0.02, tight], [1000.0]))
    assert len(beyond) == 1 and "fc_error_db of range100" in beyond[0]


@pytest.mark.parametrize("ci, tight", [([1650.0, 16600.0], [1650.0, 16500.0]),
                                       ([1650.0, 16500.0], [1650.0, 16600.0])])
def test_settling_beyond_half_a_filter_period_names_its_event(ci, tight):
    _, beyond, _ = convergence.compare(run([0.02, 0.02], ci), run([0.02, 0.02], tight))
    assert beyond == [f"the settling of sequence100, release into 100 Hz, moved {ci[1] - tight[1]:+.1f} us"]


def test_one_period_at_64_khz_is_beyond_and_at_6k4_within():
    _, beyond, _ = convergence.compare(run([0.02, 0.02], [1665.6, 16656.25]),
                                    run([0.02, 0.02], [1650.0, 16500.0]))
    assert beyond == ["the settling of sequence, release into 1 kHz, moved +15.6 us",
                      "the settling of sequence100, release into 100 Hz, moved +156.2 us"]
    _, beyond, _ = convergence.compare(run([0.02, 0.02], [1650.0, 16550.0]),
                                    run([0.02, 0.02], [1650.0, 16500.0]))
    assert beyond == []


def test_unequal_events_fail():
    with pytest.raises(convergence.BadRecord):
        convergence.compare(run([0.02, 0.02], [1000.0, 2000.0]), run([0.02, 0.02], [1000.0]))


def test_a_run_without_its_figures_reads_voided_with_the_log_s_reason(tmp_path):
    log = tmp_path / "tight.log"
    log.write_text("$ signoff sim ...\npassband tt_1v80_27c: ngspice: Error: time reversal\n"
                   "range100 tt_1v80_27c: dc_gain=-0.99, fc_error_db=0.02\n")
    run = convergence.read_run(tmp_path, log)
    assert run["fc_error_db"] == {"passband": None, "range100": None}
    assert run["voided"]["passband"] == "ngspice: Error: time reversal"
    assert run["voided"]["range100"] == "no figure and no reason in the log"
    assert set(run["voided"]) == set(convergence.BENCHES)
    assert all(event["settling_us"] is None for event in run["events"])


def test_a_garbled_sequence_run_fails(tmp_path):
    for bench in convergence.SEQUENCE_BENCHES:
        folder = tmp_path / "spec" / bench / convergence.CORNER
        folder.mkdir(parents=True)
        (folder / "sequence.dat").write_text("time vd\n0 0\n1 1\n")
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)


def test_a_voided_bench_is_listed_and_not_compared():
    ci = run([0.02, 0.02], [1650.0, 16500.0])
    tight = run([None, 0.021], [1650.0, None])
    tight["voided"] = {"passband": "time reversal", "sequence100": "time reversal"}
    moves, beyond, lost = convergence.compare(ci, tight)
    assert moves["fc_error_db"]["passband"] is None
    assert moves["settling_us"] == [0.0, None]
    assert beyond == []
    assert lost == ["passband was voided in the tight run (time reversal)",
                    "sequence100 was voided in the tight run (time reversal)"]
    text = convergence.markdown({"command": "c", "commit": "0" * 40, "date": "d", "changed": []},
                                ci, tight, moves, beyond, lost)
    assert "| fc_error_db (passband), dB | 0.0200 | voided |  |" in text
    assert "Not compared, because passband was voided" in text


def test_signed_differences_keep_their_sign_and_drop_it_on_zero():
    assert convergence.signed(-15.6, 1) == "-15.6"
    assert convergence.signed(15.6, 1) == "+15.6"
    assert convergence.signed(-0.00001, 1) == "+0.0"


def test_tight_tree_takes_trtol_1_and_the_tight_options(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "BUILT", ())
    tree = convergence.tight_tree(convergence.ROOT, tmp_path / "tight")
    assert "reltol=1e-4" in (tree / convergence.SOLVER).read_text()
    decks = {deck.name: deck.read_text() for deck in (tree / "benches").glob("*.sp")}
    assert "set xtrtol=1" in decks["sequence100.sp"] and "set xtrtol=7" not in decks["sequence100.sp"]
    assert all(convergence.CI_TRTOL not in text for text in decks.values())
    original = (convergence.ROOT / "benches" / "sequence100.sp").read_text()
    assert convergence.CI_TRTOL in original
