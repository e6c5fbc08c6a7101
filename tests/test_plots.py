import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kolvi_model as km  # noqa: E402
import plot_response  # noqa: E402
from test_model import fitted_filter  # noqa: E402

EARLY_1K = {125: -0.0805, 250: -0.0974, 500: -0.3466, 750: -1.2739, 1000: -3.0776, 1500: -7.914,
            2000: -12.455}


def write_log(folder, bench, lines):
    path = folder / "spec" / bench / "tt_1v80_27c" / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))
    return path


def early_lines():
    return [f"gain_{f}hz_db = {gain}" for f, gain in EARLY_1K.items()]


def test_points_of_a_record(tmp_path):
    write_log(tmp_path, "response_1k", early_lines())
    assert plot_response.read_points(tmp_path, "response_1k") == EARLY_1K


def test_low_range_names_its_lowest_tone(tmp_path):
    names = ("62p5", "125", "250", "375", "500", "750", "1000")
    lines = [f"gain_{name}hz_db = {-k}" for k, name in enumerate(names)]
    write_log(tmp_path, "response_250", lines)
    points = plot_response.read_points(tmp_path, "response_250")
    assert points[62.5] == 0 and points[1000.0] == -6


def test_missing_record_fails(tmp_path):
    with pytest.raises(km.ModelError, match="missing"):
        plot_response.read_points(tmp_path, "response_1k")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-1],
    lambda lines: lines[:3] + ["gain_500hz_db = -0.3x"] + lines[4:],
    lambda lines: lines[:3] + ["gain_500hz_db = nan"] + lines[4:],
    lambda lines: lines + ["error: the input holds no tone at 125 Hz"],
    lambda lines: lines + ["gain_3000hz_db = -20"],
    lambda lines: [line.replace(" = ", " ") for line in lines],
], ids=["short", "number", "nan", "error", "extra", "form"])
def test_garbled_record_fails(tmp_path, garble):
    write_log(tmp_path, "response_1k", garble(early_lines()))
    with pytest.raises(km.ModelError):
        plot_response.read_points(tmp_path, "response_1k")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_plots_from_a_fit_file(tmp_path):
    fit = tmp_path / "model_fit.json"
    km.write_fit(fit, fitted_filter(), "tt_1v80_27c", 1.8)
    write_log(tmp_path / "records", "response_1k", early_lines())
    subprocess.run([sys.executable, str(ROOT / "model" / "plot_datasheet.py"), str(fit), "--run", "test",
                    "--out", str(tmp_path)], check=True)
    subprocess.run([sys.executable, str(ROOT / "model" / "plot_response.py"), str(fit), "--run", "test",
                    "--records", str(tmp_path / "records"), "--benches", "response_1k",
                    "--out", str(tmp_path / "response.png")], check=True)
    for name in ("noise", "thd", "aliasing", "response"):
        path = tmp_path / f"{name}.png"
        assert png_size(path) == (640, 360)
        assert path.stat().st_size < 100e3


def test_plot_without_its_record_fails(tmp_path):
    fit = tmp_path / "model_fit.json"
    km.write_fit(fit, fitted_filter(), "tt_1v80_27c", 1.8)
    write_log(tmp_path, "response_1k", early_lines())
    result = subprocess.run([sys.executable, str(ROOT / "model" / "plot_response.py"), str(fit),
                             "--run", "test", "--records", str(tmp_path),
                             "--out", str(tmp_path / "response.png")], capture_output=True, text=True)
    assert result.returncode != 0 and "response_250" in result.stderr
    assert not (tmp_path / "response.png").exists()


def test_plot_of_a_garbled_fit_fails(tmp_path):
    fit = tmp_path / "model_fit.json"
    fit.write_text("{}")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "plot_datasheet.py"), str(fit),
                             "--run", "test", "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "model fit" in result.stderr
    assert not list(tmp_path.glob("*.png"))
