#!/usr/bin/env python3
"""INL and DNL of full code sweeps, endpoint fit, and their statistics over seeds"""

import math

CODES = 1024


class InlError(ValueError):
    pass


def check_sweep(volts):
    """A sweep is 1024 finite voltages, rising from code 0 to code 1023."""
    try:
        values = [float(value) for value in volts]
    except (TypeError, ValueError):
        raise InlError("sweep: not a list of numbers")
    if len(values) != CODES:
        raise InlError(f"sweep: {len(values)} codes, expected {CODES}")
    if not all(math.isfinite(value) for value in values):
        raise InlError("sweep: value not finite")
    if values[-1] <= values[0]:
        raise InlError("sweep: falls or is flat from code 0 to 1023")
    return values


def inl_dnl(volts):
    """INL of every code and DNL of every step (codes 1..1023), in endpoint LSB."""
    values = check_sweep(volts)
    lsb = (values[-1] - values[0]) / (CODES - 1)
    inl = [(values[code] - values[0]) / lsb - code for code in range(CODES)]
    dnl = [0.0] + [(values[code] - values[code - 1]) / lsb - 1.0 for code in range(1, CODES)]
    return inl, dnl


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise InlError("worst: no values")
    return max(values, key=abs)


def percentile(values, share):
    """Percentile by linear interpolation between order statistics (share 0..100)."""
    ordered = sorted(float(value) for value in values)
    if not ordered:
        raise InlError("percentile: no values")
    if not 0 <= share <= 100:
        raise InlError(f"percentile: share {share} outside 0..100")
    place = share / 100 * (len(ordered) - 1)
    low = math.floor(place)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (place - low) * (ordered[high] - ordered[low])


def statistics(nominal, seeds):
    """Per-code rows for the datasheet and each seed's worst |INL|.

    nominal: one sweep; seeds: {seed: sweep}. Rows: code, v_nominal, inl_nominal_lsb,
    dnl_nominal_lsb, inl_p1_lsb, inl_p99_lsb, dnl_p1_lsb, dnl_p99_lsb.
    """
    if not seeds:
        raise InlError("statistics: no seeds")
    values = check_sweep(nominal)
    inl0, dnl0 = inl_dnl(values)
    curves = {seed: inl_dnl(sweep) for seed, sweep in seeds.items()}
    rows = []
    for code in range(CODES):
        inls = [curve[0][code] for curve in curves.values()]
        dnls = [curve[1][code] for curve in curves.values()]
        rows.append((code, values[code], inl0[code], dnl0[code], percentile(inls, 1),
                     percentile(inls, 99), percentile(dnls, 1), percentile(dnls, 99)))
    worst_inl = {seed: abs(worst(curve[0])) for seed, curve in curves.items()}
    return rows, worst_inl
