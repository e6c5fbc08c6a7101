import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import write_biquad  # noqa: E402


def test_committed_biquad_is_the_script_output():
    assert write_biquad.NETLIST.read_text() == write_biquad.netlist()
