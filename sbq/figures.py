"""Figures derived from fits and records."""

import numpy as np

from .fit import RecordError


def error_pct(value: float, reference: float) -> float:
    """Relative error as a magnitude, in percent."""
    if not np.isfinite(value) or not np.isfinite(reference):
        raise RecordError("error of a non-finite figure")
    if reference == 0:
        raise RecordError("error against a zero reference")
    return abs(value - reference) / abs(reference) * 100.0


def gain_db(output_amplitude: float, input_amplitude: float) -> float:
    if input_amplitude <= 0 or output_amplitude <= 0:
        raise RecordError("gain needs positive amplitudes")
    return 20.0 * np.log10(output_amplitude / input_amplitude)


def settled_from(samples, centre, band: float) -> int:
    """First index from which every later sample stays within centre +- band.

    Returns len(samples) when the last sample is outside the band.
    """
    v = np.asarray(samples, dtype=float)
    c = np.broadcast_to(np.asarray(centre, dtype=float), v.shape)
    if v.size == 0:
        raise RecordError("empty record")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(c)):
        raise RecordError("record holds NaN or infinite samples")
    outside = np.nonzero(np.abs(v - c) > band)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def settle_cycles(records, centre, band: float, final_count: int = 4, final_limit: float = 0.05) -> int:
    """Periods until every record stays within band of its own final value; the latest one counts.

    The final value is the mean of the last final_count samples. A record whose final value lies
    more than final_limit from the mean centre over those samples, or that never settles, gives
    its length plus one.
    """
    if not records:
        raise RecordError("no records")
    worst = 0
    for record in records:
        samples = np.asarray(record, dtype=float)
        if samples.size < final_count:
            raise RecordError(f"record of {samples.size} samples is shorter than the final window")
        reference = np.broadcast_to(np.asarray(centre, dtype=float), samples.shape)
        final = float(np.mean(samples[-final_count:]))
        final_centre = float(np.mean(reference[-final_count:]))
        start = settled_from(samples, final, band)

        # Count a stuck output as never settled
        if not np.isfinite(final_centre) or abs(final - final_centre) > final_limit or start >= samples.size:
            worst = max(worst, samples.size + 1)
        else:
            worst = max(worst, start)
    return worst
