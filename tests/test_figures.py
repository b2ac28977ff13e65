import numpy as np
import pytest

from sbq.figures import error_pct, gain_db, settle_cycles, settled_from
from sbq.fit import RecordError


@pytest.mark.parametrize("value, expected", [(101.0, 1.0), (99.0, 1.0), (100.0, 0.0), (98.0, 2.0)])
def test_error_is_a_magnitude(value, expected):
    assert error_pct(value, 100.0) == pytest.approx(expected)


def test_error_against_negative_reference_is_positive():
    assert error_pct(-1.1, -1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)])
def test_bad_error_inputs_fail(value, reference):
    with pytest.raises(RecordError):
        error_pct(value, reference)


def test_gain_of_ten_db():
    assert gain_db(0.158114, 0.05) == pytest.approx(10.0, abs=1e-4)
    assert gain_db(0.1, 0.05) == pytest.approx(6.0206, abs=1e-4)


def test_gain_of_zero_amplitude_fails():
    with pytest.raises(RecordError):
        gain_db(0.0, 0.05)


def test_settled_from_finds_last_excursion():
    record = [1.5, 1.2, 0.95, 0.9, 1.3, 0.92, 0.9, 0.91]
    assert settled_from(record, 0.9, 0.3) == 5


def test_settle_cycles_takes_the_later_record_in_both_orders():
    early = [1.5, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9]
    late = [1.5, 1.5, 1.5, 1.5, 1.5, 0.9, 0.9, 0.9]
    assert settle_cycles([early, late], 0.9, 0.3) == 5
    assert settle_cycles([late, early], 0.9, 0.3) == 5


def test_record_that_never_settles_counts_its_length_plus_one():
    stuck = [1.7] * 8
    settled = [0.9] * 8
    assert settle_cycles([settled, stuck], 0.9, 0.3) == 9
    assert settle_cycles([stuck, settled], 0.9, 0.3) == 9


def test_settled_record_counts_zero():
    assert settle_cycles([[0.9] * 4, [1.0] * 4], 0.9, 0.3) == 0


def test_centre_may_move_with_each_sample():
    centre = [0.5, 0.7, 0.9, 0.9]
    assert settle_cycles([[0.55, 0.72, 1.5, 0.9]], centre, 0.3) == 3


@pytest.mark.parametrize("records", [[], [[]], [[0.9, np.nan]]])
def test_bad_settle_records_fail(records):
    with pytest.raises(RecordError):
        settle_cycles(records, 0.9, 0.3)
