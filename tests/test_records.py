import pytest

from lofnoise import corners
from lofnoise.ngspice import SimulationError

from benches import load

mismatch_record = load("mismatch_record")
crossings = load("crossings")

GOOD = {"bias_error_pct": 1.0, "imbalance_db": 0.1, "bias_code": 3, "match_code": 8, "trim_accepted": 1}


def samples(*values):
    return {number: ("tt", dict(GOOD, **changes), []) for number, changes in enumerate(values, start=1)}


def test_statistics_of_a_known_set():
    mean, sigma = mismatch_record.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)


@pytest.mark.parametrize("order", [(-4.0, 3.0), (3.0, -4.0)])
def test_worst_bias_is_the_largest_magnitude_in_either_order(order):
    lines, failures = mismatch_record.summarise(samples({"bias_error_pct": order[0]}, {"bias_error_pct": order[1]}))
    text = "\n".join(lines)
    assert "     - -4.000" in text
    assert failures == []


def test_a_sample_outside_the_bias_limit_is_a_failure():
    _, failures = mismatch_record.summarise(samples({}, {"bias_error_pct": -5.2}))
    assert failures == ["sample 2: pair current -5.20 % off nominal"]


def test_a_rejected_die_and_a_broad_imbalance_are_failures():
    _, failures = mismatch_record.summarise(samples({"trim_accepted": 0}, {"imbalance_db": 0.6}))
    assert failures[0].startswith("sample 1: the trim rejects the die")
    assert failures[1] == "sample 2: imbalance 0.600 dB"


def test_a_sample_without_figures_is_a_failure():
    broken = {1: ("tt", {"error": "unparsed value line"}, []), 2: ("tt", dict(GOOD), [])}
    lines, failures = mismatch_record.summarise(broken)
    assert "2 samples, 1 with every figure." in lines
    assert failures[0].startswith("sample 1: the run gave no bias_error_pct")


def test_a_run_folder_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "tt").mkdir(parents=True)
    with pytest.raises(SimulationError, match="no sample runs"):
        mismatch_record.read_run(tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(SimulationError, match="is not there"):
        mismatch_record.read_run(tmp_path / "absent")


def test_crossing_verdicts_respect_each_bound():
    assert crossings.verdict(12.5, 12, None)
    assert not crossings.verdict(11.9, 12, None)
    assert crossings.verdict(-5.0, -5, 5)
    assert not crossings.verdict(5.1, -5, 5)


def test_crossing_header_fails_without_the_kit_files(tmp_path):
    with pytest.raises(SimulationError, match="kit files missing"):
        corners.header(crossings.CROSSINGS[0], tmp_path)


def test_headroom_row_holds_only_at_the_slow_cold_low_supply_crossing():
    slow_cold = next(c for c in crossings.CROSSINGS if c.process == "ss" and c.vdd == 1.62 and c.temp == -40)
    fast_hot = next(c for c in crossings.CROSSINGS if c.process == "ff" and c.temp == 85)
    assert "headroom.vds_margin_mv" in crossings.limits(slow_cold)
    assert "headroom.vds_margin_mv" not in crossings.limits(fast_hot)
