import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_in_the_order_asked():
    names = ["t90_ns", "trim_code", "vpk_mv"]
    assert crossings.read_figures(CASES / "pulse_log.txt", names) == [0.9367, 2.0, 182.9]
    assert crossings.read_figures(CASES / "pulse_log.txt", names[::-1]) == [182.9, 2.0, 0.9367]


def test_progress_lines_are_not_figures():
    # "trim code 2: fc 7.9427 GHz" lines precede the figures and must not be read as fc_ghz
    assert crossings.read_figures(CASES / "pulse_log.txt", ["fc_ghz"]) == [7.915]


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="kick_mv"):
        crossings.read_figures(CASES / "pulse_log.txt", ["kick_mv"])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("polarity_errors = 0\nkick_mv = 13o.2\n")
    with pytest.raises(ValueError, match="not a number"):
        crossings.read_figures(log, ["polarity_errors", "kick_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        crossings.read_figures(tmp_path / "command.log", ["fc_ghz"])


def test_peak_ratio_either_order():
    assert crossings.peak_ratio([150.0, 195.0, 180.0]) == pytest.approx(1.3)
    assert crossings.peak_ratio([195.0, 180.0, 150.0]) == pytest.approx(1.3)


@pytest.mark.parametrize("peaks", [[], [180.0], [180.0, 0.0], [180.0, -20.0]])
def test_peak_ratio_refuses_bad_peaks(peaks):
    with pytest.raises(ValueError):
        crossings.peak_ratio(peaks)
