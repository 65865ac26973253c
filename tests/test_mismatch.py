import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "scripts" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def write_samples(folder, corner, values):
    for number, value in enumerate(values, 1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"i_on_ua = 45\noffset_ratio = {value}\n")


def test_known_statistics():
    stats = mismatch.statistics([0.1, -0.1, 0.1, -0.1])
    assert stats["mean"] == pytest.approx(0.0)
    assert stats["sigma"] == pytest.approx(0.11547, rel=1e-4)
    assert stats["worst"] == pytest.approx(3 * 0.11547, rel=1e-4)


def test_worst_takes_the_mean_by_its_magnitude():
    high = mismatch.statistics([0.05, 0.07, 0.06])
    low = mismatch.statistics([-0.05, -0.07, -0.06])
    assert high["worst"] == pytest.approx(low["worst"])
    assert high["worst"] == pytest.approx(0.06 + 3 * 0.01)


def test_samples_are_read_in_number_order(tmp_path):
    write_samples(tmp_path, "tt", [0.01 * n for n in range(1, 12)])
    assert mismatch.sample_ratios(tmp_path, "tt") == pytest.approx([0.01 * n for n in range(1, 12)])
    assert mismatch.sample_ratios(tmp_path, "ss") == []


def test_a_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.01, 0.02])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("i_on_ua = 45\n")
    with pytest.raises(SystemExit):
        mismatch.sample_ratios(tmp_path, "tt")


def test_a_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", ["0.01", "nan"])
    with pytest.raises(ValueError):
        mismatch.statistics(mismatch.sample_ratios(tmp_path, "tt"))
    write_samples(tmp_path / "other", "tt", ["0.01", "abc"])
    with pytest.raises(ValueError):
        mismatch.sample_ratios(tmp_path / "other", "tt")
