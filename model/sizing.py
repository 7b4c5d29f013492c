import numpy as np
from dataclasses import replace

from .loop import simulate

LOCK_CLOCKS = 300
LOCK_SETTLE = 60


def slots_alone(blocks, chain_delay):
    record = simulate(replace(blocks, chain_delay=chain_delay), clocks=LOCK_CLOCKS, settle_clocks=LOCK_SETTLE,
                      integrator=False)
    return record.slots_per_cycle


def chain_delay_for(blocks, slots, delays):
    """Delay chain from the grid whose NSQ alone runs nearest to f_Q / slots.

    The sampled feedback locks the limit cycle to f_Q / N, so f_c moves in steps and a run of
    neighbouring delays gives the same N; the middle one of the nearest run is returned.
    """
    measured = np.array([slots_alone(blocks, delay) for delay in delays])
    error = np.abs(measured - slots)
    nearest = np.flatnonzero(error <= error.min() + 1e-3)
    runs = np.split(nearest, np.flatnonzero(np.diff(nearest) > 1) + 1)
    middle = max(runs, key=len)
    return float(delays[middle[len(middle) // 2]]), float(measured[middle[len(middle) // 2]])
