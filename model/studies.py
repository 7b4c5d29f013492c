from dataclasses import replace

import numpy as np

from .loop import simulate
from .parameters import typical_fast
from .sizing import chain_delay_for

CINT_SCALES = (1, 2, 4)


def slow_cold_estimate():
    """Fast range at slow_cold from the block figures that exist, for the in-loop study only.

    integrator_loop at slow_cold (56.47 dB, 758.2 MHz), the comparator 1.46 times slower as the
    triangle testbench's 1.05 against 0.72 ns, the sampler's 778 ps, and the chain fitted so that
    the NSQ alone runs at 97.8 MHz, as nsq_osc at slow_cold on the extracted core. The passives'
    corner is not in it.
    """
    typical = typical_fast()
    blocks = replace(typical, name="slow_cold estimate, fast", ota_gain=10 ** (56.47 / 20), ota_bandwidth=758.2e6,
                     comparator_rise=1.46 * typical.comparator_rise, comparator_fall=1.46 * typical.comparator_fall,
                     latency_rise=778e-12, latency_fall=778e-12 - (typical.latency_rise - typical.latency_fall))
    delay, _ = chain_delay_for(blocks, blocks.f_q / 97.8e6, np.linspace(0.9e-9, 1.8e-9, 46))
    return replace(blocks, chain_delay=delay)


def loop_slowdown(blocks, scales=CINT_SCALES, clocks=4000, settle_clocks=500):
    """Slots a cycle of the NSQ alone and inside the loop at zero input for each C_int scale,
    with the comparator's mean delay and the A-node slope at its crossings."""
    alone = simulate(blocks, clocks=clocks // 4, settle_clocks=settle_clocks // 4, integrator=False)
    rows = []
    for scale in scales:
        looped = simulate(replace(blocks, c_int=blocks.c_int * scale), clocks=clocks, settle_clocks=settle_clocks)
        rows.append({
            "cint_scale": scale,
            "n_alone": alone.slots_per_cycle,
            "n_loop": looped.slots_per_cycle,
            "output_peak_v": max(looped.output_max, -looped.output_min) / 2,
            "comparator_delay_ns": 1e9 * sum(looped.comparator_delays) / 2,
            "comparator_delay_alone_ns": 1e9 * sum(alone.comparator_delays) / 2,
            "slope_mv_ns": 1e-6 * sum(looped.crossing_slopes) / 2,
            "slope_alone_mv_ns": 1e-6 * sum(alone.crossing_slopes) / 2,
        })
    return rows
