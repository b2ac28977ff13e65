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
    early = [0.95, 0.902, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9]
    late = [1.2, 1.1, 1.0, 0.95, 0.92, 0.905, 0.9, 0.9]
    assert settle_cycles([early, late], 0.9, 0.01) == 5
    assert settle_cycles([late, early], 0.9, 0.01) == 5


def test_band_is_around_each_final_value():
    # An offset of 20 mV from agnd is inside the 50 mV limit, and settling is read against it
    offset = [0.98, 0.95, 0.925, 0.921, 0.92, 0.92, 0.92, 0.92]
    assert settle_cycles([offset], 0.9, 0.01) == 2


def test_ringing_at_the_old_band_is_not_settled():
    ringing = [0.9 + 0.29 * (-0.9) ** n for n in range(12)] + [0.9] * 4
    assert settle_cycles([ringing], 0.9, 0.01) > 10


def test_record_that_never_settles_counts_its_length_plus_one():
    kicked = [0.9] * 7 + [0.94]
    settled = [0.9] * 8
    assert settle_cycles([settled, kicked], 0.9, 0.01) == 9


def test_record_stuck_at_a_rail_is_not_settled():
    stuck = [1.7] * 8
    settled = [0.9] * 8
    assert settle_cycles([settled, stuck], 0.9, 0.01) == 9
    assert settle_cycles([stuck, settled], 0.9, 0.01) == 9


def test_record_stuck_at_ground_is_not_settled():
    assert settle_cycles([[0.0] * 8], 0.9, 0.01) == 9


def test_settled_record_counts_zero():
    assert settle_cycles([[0.9] * 4, [0.905] * 4], 0.9, 0.01) == 0


def test_centre_may_move_with_each_sample():
    centre = [0.5, 0.7, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9]
    assert settle_cycles([[0.55, 0.72, 0.95, 0.9, 0.9, 0.9, 0.9, 0.9]], centre, 0.01) == 3


@pytest.mark.parametrize("records", [[], [[]], [[0.9, 0.9, 0.9]], [[0.9, np.nan, 0.9, 0.9]]])
def test_bad_settle_records_fail(records):
    with pytest.raises(RecordError):
        settle_cycles(records, 0.9, 0.01)
