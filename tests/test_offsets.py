import pytest

from tabcell.benches import offsets
from tabcell.benches.offsets import OffsetError


def write_samples(folder, values, figures="gain_mv_per_mv = {gain}\nvdiff_zero_mv = {zero}\n"):
    for sample, (gain, zero) in enumerate(values, start=1):
        (folder / f"tt_sample_{sample}").mkdir(parents=True)
        (folder / f"tt_sample_{sample}" / "command.log").write_text(figures.format(gain=gain, zero=zero))


def test_mean_and_sigma_by_hand(tmp_path):
    write_samples(tmp_path, [(0.44, -10.0), (0.46, 0.0), (0.45, 10.0)])
    samples = offsets.read_samples(tmp_path, count=3)
    text = offsets.table(samples)
    # sigma of -10, 0, 10 with n - 1 is 10
    assert "Vdiff at 0 mV: mean 0, sigma 10 over 3 samples" in text
    assert "gain: mean 0.45, sigma 0.01 over 3 samples" in text


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [(0.44, -10.0), (0.46, 0.0)])
    with pytest.raises(OffsetError, match="not 1 to 3"):
        offsets.read_samples(tmp_path, count=3)


def test_a_missing_log_fails(tmp_path):
    write_samples(tmp_path, [(0.44, -10.0), (0.46, 0.0)])
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(OffsetError, match="missing"):
        offsets.read_samples(tmp_path, count=2)


@pytest.mark.parametrize("figures, message", [
    ("gain_mv_per_mv = {gain}\n", "prints no vdiff_zero_mv"),
    ("gain_mv_per_mv = {gain}\nvdiff_zero_mv = 1.2.3\n", "no number"),
    ("gain_mv_per_mv = {gain}\nvdiff_zero_mv = nan\n", "not finite"),
])
def test_a_garbled_log_fails(tmp_path, figures, message):
    write_samples(tmp_path, [(0.44, -10.0), (0.46, 0.0)], figures)
    with pytest.raises(OffsetError, match=message):
        offsets.read_samples(tmp_path, count=2)


def test_a_run_that_never_happened_fails(tmp_path):
    with pytest.raises(OffsetError, match="has not run"):
        offsets.read_samples(tmp_path / "mismatch")
