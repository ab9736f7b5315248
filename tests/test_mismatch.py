"""Tests of the mismatch record"""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_samples(folder, rows, condition="tt"):
    """One command.log a sample, as the ac bench prints it."""
    for number, (f3db, dev, atten, code, untrimmed, gain, *rest) in enumerate(rows, 1):
        recovery = rest[0] if rest else 0.4
        sample = folder / f"{condition}_sample_{number}"
        sample.mkdir()
        (sample / "command.log").write_text(
            "ladder: running ac_code4\n"
            f"f3db_mhz = {f3db}\ndev_db = {dev}\natten20_db = {atten}\ngain_db = {gain}\ncode = {code}\n"
            f"f3db_code4_mhz = {untrimmed}\nrecovery_us = {recovery}\n")
    return str(folder)


ROWS = [(10.1, 0.2, 35.0, 4, 9.0, -14.0, 0.35), (9.8, 0.5, 34.0, 5, 10.0, -13.0, 0.62),
        (10.3, 0.1, 31.0, 3, 11.0, -15.5, 0.41)]


def test_untrimmed_sigma_of_a_known_spread(tmp_path):
    result = mismatch.summary(mismatch.read_samples(write_samples(tmp_path, ROWS)))
    print(f"untrimmed sigma {result['untrimmed_sigma_pct']:.3f} %")
    assert result["count"] == 3
    assert result["f3db_code4_mhz"]["sigma"] == pytest.approx(1.0)
    assert result["untrimmed_sigma_pct"] == pytest.approx(10.0)
    assert result["atten20_db"]["min"] == 31.0 and result["dev_db"]["max"] == 0.5


def test_worst_samples_in_both_orders(tmp_path):
    forward = tmp_path / "forward"
    reverse = tmp_path / "reverse"
    forward.mkdir()
    reverse.mkdir()
    first = mismatch.summary(mismatch.read_samples(write_samples(forward, ROWS)))
    second = mismatch.summary(mismatch.read_samples(write_samples(reverse, list(reversed(ROWS)))))
    assert first["worst"] == {"f3db_mhz": 3, "dev_db": 2, "atten20_db": 3, "gain_db": 3, "recovery_us": 2}
    assert second["worst"] == {"f3db_mhz": 1, "dev_db": 2, "atten20_db": 1, "gain_db": 1, "recovery_us": 2}


def test_cutoff_worst_is_farthest_from_target_on_either_side(tmp_path):
    rows = [(10.5, 0.2, 35.0, 4, 10.0, -14.0), (9.4, 0.2, 35.0, 4, 10.0, -14.0)]
    assert mismatch.summary(mismatch.read_samples(write_samples(tmp_path, rows)))["worst"]["f3db_mhz"] == 2


def test_gain_worst_is_farthest_from_mean_on_either_side(tmp_path):
    rows = [(10.0, 0.2, 35.0, 4, 10.0, -14.0), (10.0, 0.2, 35.0, 4, 10.0, -14.0), (10.0, 0.2, 35.0, 4, 10.0, -12.0)]
    result = mismatch.summary(mismatch.read_samples(write_samples(tmp_path, rows)))
    assert result["gain_db"]["mean"] == pytest.approx(-40.0 / 3)
    assert result["worst"]["gain_db"] == 3


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.read_samples(str(tmp_path / "absent"))


def test_one_sample_fails(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.read_samples(write_samples(tmp_path, ROWS[:1]))


def test_missing_figure_fails(tmp_path):
    folder = write_samples(tmp_path, ROWS)
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("f3db_code4_mhz", "f3db_code3_mhz"))
    with pytest.raises(mismatch.RecordError):
        mismatch.read_samples(folder)


def test_garbled_figure_fails(tmp_path):
    folder = write_samples(tmp_path, ROWS)
    shutil.copy(os.path.join(CASES, "mismatch_garbled.log"), tmp_path / "tt_sample_1" / "command.log")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_samples(folder)


def test_nan_figure_fails(tmp_path):
    folder = write_samples(tmp_path, ROWS)
    log = tmp_path / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("dev_db = 0.1", "dev_db = nan"))
    with pytest.raises(mismatch.RecordError):
        mismatch.read_samples(folder)


def test_samples_at_a_named_temperature(tmp_path):
    folder = write_samples(tmp_path, ROWS, condition="ff_hot_temp_105.0")
    result = mismatch.summary(mismatch.read_samples(folder))
    assert result["count"] == 3
    assert result["worst"]["atten20_db"] == 3


def test_two_conditions_are_not_pooled(tmp_path):
    write_samples(tmp_path, ROWS)
    (tmp_path / "tt_temp_-40_sample_1").mkdir()
    with pytest.raises(mismatch.RecordError, match="2 conditions"):
        mismatch.read_samples(str(tmp_path))
