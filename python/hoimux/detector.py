"""Detector trip point referred to the selector clock's duty."""

import math
import re


# Duty per mV of the mean of clk_selp - clk_seln at the quad, % per mV
# Largest of the three windows of the clockchain testbench (extracted core) at each corner, rounded
# up. The rows chain_slope_* hold that testbench to these values.
CHAIN_DUTY_PER_MV_PCT = {"typical": 0.128, "slow": 0.138, "fast": 0.122}


class DetectorError(ValueError):
    """A trip point or corner that can't be referred to duty."""


def chain_slope(corner):
    """Duty per mV of the clock's mean at one corner."""
    if corner not in CHAIN_DUTY_PER_MV_PCT:
        known = ", ".join(CHAIN_DUTY_PER_MV_PCT)
        raise DetectorError(f"no clock chain slope measured at corner {corner!r} (only {known})")
    return CHAIN_DUTY_PER_MV_PCT[corner]


def trip_mv(log_text):
    """The one trip point that the detector deck printed, in mV."""
    found = re.findall(r"^\s*trip_mv\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise DetectorError(f"the detector deck printed {len(found)} trip_mv lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise DetectorError(f"unreadable trip_mv {found[0]!r}") from None
    if not math.isfinite(value):
        raise DetectorError(f"trip_mv is {value}")
    return value


def offset_pct(trip, corner):
    """Duty error that a trip point of `trip` mV leaves after calibration, in %.

    The calibration nulls the clock's mean at the detector's trip point, so the duty ends off
    50% by the trip point times the chain's duty per mV of mean.
    """
    return trip * chain_slope(corner)
