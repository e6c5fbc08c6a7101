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
    return {"fc_error_db": dict(zip(convergence.CUTOFF_BENCHES, fc_errors)), "events": events}


def test_moves_are_ci_less_tight():
    moves, beyond = convergence.compare(run([0.0184, 0.02], [1650.0, 16500.0]),
                                        run([0.0185, 0.021], [1650.0, 16450.0]))
    assert moves["fc_error_db"]["passband"] == pytest.approx(-0.0001)
    assert moves["fc_error_db"]["range100"] == pytest.approx(-0.001)
    assert moves["settling_us"] == pytest.approx([0.0, 50.0])
    assert beyond == []


@pytest.mark.parametrize("ci, tight", [(0.024, 0.018), (0.018, 0.024)])
def test_fc_error_beyond_tolerance_either_way_names_its_bench(ci, tight):
    _, beyond = convergence.compare(run([0.02, ci], [1000.0]), run([0.02, tight], [1000.0]))
    assert len(beyond) == 1 and "fc_error_db of range100" in beyond[0]


@pytest.mark.parametrize("ci, tight", [([1650.0, 16600.0], [1650.0, 16500.0]),
                                       ([1650.0, 16500.0], [1650.0, 16600.0])])
def test_settling_beyond_half_a_filter_period_names_its_event(ci, tight):
    _, beyond = convergence.compare(run([0.02, 0.02], ci), run([0.02, 0.02], tight))
    assert beyond == [f"the settling of sequence100, release into 100 Hz, moved {ci[1] - tight[1]:+.1f} us"]


def test_one_period_at_64_khz_is_beyond_and_at_6k4_within():
    _, beyond = convergence.compare(run([0.02, 0.02], [1665.6, 16656.25]),
                                    run([0.02, 0.02], [1650.0, 16500.0]))
    assert beyond == ["the settling of sequence, release into 1 kHz, moved +15.6 us",
                      "the settling of sequence100, release into 100 Hz, moved +156.2 us"]
    _, beyond = convergence.compare(run([0.02, 0.02], [1650.0, 16550.0]),
                                    run([0.02, 0.02], [1650.0, 16500.0]))
    assert beyond == []


def test_unequal_events_fail():
    with pytest.raises(convergence.BadRecord):
        convergence.compare(run([0.02, 0.02], [1000.0, 2000.0]), run([0.02, 0.02], [1000.0]))


def test_a_run_without_its_figures_fails(tmp_path):
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)
    for bench in convergence.CUTOFF_BENCHES:
        folder = tmp_path / "spec" / bench / convergence.CORNER
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("fc_error_db = 0.0185\n")
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)
    for bench in convergence.SEQUENCE_BENCHES:
        folder = tmp_path / "spec" / bench / convergence.CORNER
        folder.mkdir(parents=True)
        (folder / "sequence.dat").write_text("time vd\n0 0\n1 1\n")
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)


def test_signed_differences_keep_their_sign_and_drop_it_on_zero():
    assert convergence.signed(-15.6, 1) == "-15.6"
    assert convergence.signed(15.6, 1) == "+15.6"
    assert convergence.signed(-0.00001, 1) == "+0.0"
