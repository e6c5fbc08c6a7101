import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import convergence  # noqa: E402


def run(fc_error, settling, margins=None):
    return {"fc_error_db": fc_error, "settling_us": list(settling),
            "margin_us": list(margins if margins is not None else [500.0] * len(settling))}


def test_moves_are_ci_less_tight():
    moves, beyond = convergence.compare(run(0.0184, [1460.0, 6540.0]), run(0.0185, [1450.0, 6560.0]))
    assert moves["fc_error_db"] == pytest.approx(-0.0001)
    assert moves["settling_us"] == pytest.approx([10.0, -20.0])
    assert beyond == []


@pytest.mark.parametrize("ci, tight", [(0.024, 0.018), (0.018, 0.024)])
def test_fc_error_beyond_tolerance_either_way(ci, tight):
    _, beyond = convergence.compare(run(ci, [1000.0]), run(tight, [1000.0]))
    assert len(beyond) == 1 and "fc_error_db" in beyond[0]


@pytest.mark.parametrize("ci, tight", [([1460.0, 1700.0], [1460.0, 1640.0]),
                                       ([1460.0, 1640.0], [1460.0, 1700.0])])
def test_settling_beyond_tolerance_names_its_event(ci, tight):
    _, beyond = convergence.compare(run(0.02, ci), run(0.02, tight))
    assert beyond == [f"the settling of event 2 moved {ci[1] - tight[1]:+.1f} us"]


def test_settling_at_the_tolerance_passes():
    _, beyond = convergence.compare(run(0.0200, [1050.0]), run(0.0249, [1000.0]))
    assert beyond == []


def test_unequal_event_counts_fail():
    with pytest.raises(convergence.BadRecord):
        convergence.compare(run(0.02, [1000.0, 2000.0]), run(0.02, [1000.0]))


def test_a_run_without_its_figures_fails(tmp_path):
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)
    passband = tmp_path / "spec" / "passband" / convergence.CORNER
    passband.mkdir(parents=True)
    (passband / "post.log").write_text("fc_error_db = 0.0185\n")
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)
    sequence = tmp_path / "spec" / "sequence" / convergence.CORNER
    sequence.mkdir(parents=True)
    (sequence / "sequence.dat").write_text("time vd\n0 0\n1 1\n")
    with pytest.raises(convergence.BadRecord):
        convergence.read_run(tmp_path)


def test_signed_differences_keep_their_sign_and_drop_it_on_zero():
    assert convergence.signed(-15.6, 1) == "-15.6"
    assert convergence.signed(15.6, 1) == "+15.6"
    assert convergence.signed(-0.00001, 1) == "+0.0"
