"""Measurement code of the shiftlessbiquad benches."""
