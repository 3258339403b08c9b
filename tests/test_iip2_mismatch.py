# ------------------------------------------------------------------------------
# test_iip2_mismatch.py: summary of the IIP2 mismatch samples
# ------------------------------------------------------------------------------
import pytest

from mixmeas.errors import MeasurementError
from sweeps.iip2_mismatch import read_samples, summary


def figures(iip2):
    return {"iip2_dbm": iip2, "im2_slope": 2.0, "if_slope": 1.0, "iip3_lower_dbm": -5.0}


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_median_and_worst_in_either_order(order):
    values = dict(zip(order, (70.0, 55.0, 90.0)))
    samples = {number: figures(value) for number, value in values.items()}
    assert summary(samples) == (70.0, 55.0, 0)


def test_refused_samples_are_counted_not_taken():
    samples = {1: figures(60.0), 2: "IF slope is 0.72 dB/dB, outside 1.0 +/- 0.1", 3: figures(80.0)}
    assert summary(samples) == (70.0, 60.0, 1)


def test_every_sample_refused_fails():
    with pytest.raises(MeasurementError, match="no sample gave a figure"):
        summary({1: "refused", 2: "refused"})


def test_sample_without_runs_is_refused(tmp_path):
    (tmp_path / "iip2" / "tt_sample_1").mkdir(parents=True)
    samples = read_samples(tmp_path)
    assert list(samples) == [1]
    assert "not found" in samples[1]


def test_no_sample_folder_fails(tmp_path):
    (tmp_path / "iip2" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no sample folder"):
        read_samples(tmp_path)
