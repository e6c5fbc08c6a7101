import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import write_biquad  # noqa: E402


def test_committed_biquad_is_the_script_output():
    assert write_biquad.NETLIST.read_text() == write_biquad.netlist()


def test_committed_loop_deck_is_the_script_output(tmp_path):
    deck = tmp_path / "ota_loop.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "write_ota_loop.py"), str(deck)], check=True)
    assert (ROOT / "benches" / "ota_loop.sp").read_text() == deck.read_text()
