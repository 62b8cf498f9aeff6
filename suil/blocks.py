# Block check reductions

import math

import numpy as np

from suil.trim import TrimError, coefficients, crossing_code


class BlockError(Exception):
    pass


def aux_code_shifts(nominal, samples):
    # Express each sample's aux current at the middle code as a shift in codes
    for figures in [nominal, *samples]:
        for name in ("ma_current_ua", "code_ratio"):
            if name not in figures:
                raise BlockError(f"aux check printed no {name}")
            if not figures[name] > 0:
                raise BlockError(f"aux check gave {name} = {figures[name]}, which must be positive")
    if not nominal["code_ratio"] > 1:
        raise BlockError(f"code ratio {nominal['code_ratio']} does not rise with the code")
    step = math.log(nominal["code_ratio"])
    return [math.log(figures["ma_current_ua"] / nominal["ma_current_ua"]) / step
            for figures in samples]


def null_voltage(current, sweep, gates):
    # Fit the summed drain current against the source node at each aux gate voltage.
    # The source node moves both gates, so -g3 of this fit is the core's g3 in vgs.
    current = np.asarray(current, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    gates = np.asarray(gates, dtype=float)
    if current.size != sweep.size * gates.size:
        raise BlockError(f"{current.size} points, expected {sweep.size} by {gates.size}")
    if gates.size < 2 or np.any(np.diff(gates) <= 0):
        raise BlockError("aux gate voltages must rise in at least two steps")
    rows = current.reshape(gates.size, sweep.size)
    g3 = np.array([-coefficients(sweep, row, order=5).g3 for row in rows])
    try:
        crossing = crossing_code(np.arange(gates.size), g3)
    except TrimError as error:
        raise BlockError(f"no third-order null between {gates[0]:g} and {gates[-1]:g} V "
                         f"({error})") from error
    position = crossing.fraction
    low = int(math.floor(position))
    high = min(low + 1, gates.size - 1)
    voltage = gates[low] + (position - low) * (gates[high] - gates[low])
    return float(voltage), g3
