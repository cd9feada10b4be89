import importlib.util
from pathlib import Path

import pytest

from pulsemeas.spread import spread

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def table_rows(text):
    return {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| slow")
            or line.startswith("| fast")}


def test_record_marks_each_aim():
    results = {"slow": spread([200.0, 190.0, 210.0]), "fast": spread([1.50, 1.58, 1.54])}
    rows = table_rows(mismatch.record(results, "today", 7))
    assert rows["slow"].endswith("| at least 150 mV | yes | at least 165 mV | yes |")
    # fast: mean 1.54, sigma 0.04, so mean + 3 sigma is 1.66 and the highest sample 1.58
    assert rows["fast"].endswith("| at most 1.6 V | no | at most 1.56 V | no |")


def test_record_low_sample_misses_room_only():
    results = {"slow": spread([200.0, 200.5, 199.5, 164.0] + [200.0] * 26), "fast": spread([1.50, 1.51])}
    text = mismatch.record(results, "today", 7)
    assert "| at least 165 mV | no |" in table_rows(text)["slow"]
    assert "Not met at: slow." in text


def test_samples_must_all_be_there(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "FOLDER", tmp_path)
    folder = tmp_path / "slow" / "spec" / "kick" / "slow_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vpk_min_mv = 190.0\n")
    with pytest.raises(ValueError, match="expected 30"):
        mismatch.samples("slow", "vpk_min_mv")


def test_garbled_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "FOLDER", tmp_path)
    for index in range(1, 31):
        folder = tmp_path / "fast" / "spec" / "kick" / f"fast_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("tank_vmax_v = 1.5x\n" if index == 7 else "tank_vmax_v = 1.5\n")
    with pytest.raises(ValueError, match="not a number"):
        mismatch.samples("fast", "tank_vmax_v")
