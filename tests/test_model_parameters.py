import math

import pytest

from model.parameters import (RunFigureError, comparator_law, parameters_from_runs, read_figures, typical_fast,
                              typical_slow)

CHAIN = {"fast": (0.50, 0.40), "slow": (2.4, 1.8)}           # rise, fall in ns
EXPONENT = 0.25
REFERENCE = {"fast": (0.60, 0.50, 15.0), "slow": (0.80, 0.70, 5.0)}   # rise, fall in ns at mV/ns
SLOPES = {"fast": (9.0, 18.0, 36.0), "slow": (3.0, 6.0, 12.0)}


def comparator_run(range_name):
    rise_chain, fall_chain = CHAIN[range_name]
    rise, fall, reference = REFERENCE[range_name]
    values = {"offset_mv": -4.5, "chain_rise_ns": rise_chain, "chain_fall_ns": fall_chain}
    for number, slope in enumerate(SLOPES[range_name], start=1):
        for edge, delay, chain in (("rise", rise, rise_chain), ("fall", fall, fall_chain)):
            comparator = delay * (reference / slope) ** EXPONENT
            values[f"slope_{edge}_{number}_mv_ns"] = slope
            values[f"comparator_{edge}_{number}_ns"] = comparator
            values[f"delay_{edge}_{number}_ns"] = comparator + chain
    return values


RUNS = {
    "integrator": {"ota_gain_fast_db": 55.0, "ota_ugb_fast_mhz": 500.0, "ota_gain_slow_db": 57.0,
                   "ota_ugb_slow_mhz": 110.0, "noise_fast_nv_rthz": 55.0, "noise_slow_nv_rthz": 72.0},
    "passives": {"rppd_wide_ratio": 1.10, "rppd_narrow_ratio": 1.12, "cmim_ratio": 0.90},
    "dac": {"rdac_ohm": 21000.0, "dac_level_v": 0.98, "drive_level_v": 0.99, "vref_v": 1.0},
    "comparator_fast": comparator_run("fast"),
    "comparator_slow": comparator_run("slow"),
    "sampler_fast": {"latency_rise_ps": 520.0, "latency_fall_ps": 510.0,
                     **{f"offset_slot{index}_ps": index - 3.5 for index in range(8)}},
    "sampler_slow": {"latency_rise_ps": 560.0, "latency_fall_ps": 540.0,
                     **{f"offset_slot{index}_ps": 2 * (index - 3.5) for index in range(8)}},
}


def write_runs(folder, runs=RUNS):
    folders = {}
    for name, values in runs.items():
        folders[name] = folder / name
        folders[name].mkdir()
        (folders[name] / "figures.txt").write_text("".join(f"{key} = {value:.12g}\n" for key, value in values.items()))
    return folders


# FIGURE FILES

def test_figures_read_as_written(tmp_path):
    (tmp_path / "figures.txt").write_text("rdac_ohm = 19878.8\n\ndac_level_v = 1.00004\n")
    assert read_figures(tmp_path) == {"rdac_ohm": 19878.8, "dac_level_v": 1.00004}


@pytest.mark.parametrize("text", ["rdac_ohm = 19878.8 ohm\n", "rdac_ohm = x\n", "rdac_ohm = nan\n",
                                  "rdac_ohm: 19878.8\n", "rdac_ohm = 1\nrdac_ohm = 2\n"],
                         ids=["unit", "word", "nan", "colon", "twice"])
def test_garbled_figures_fail(tmp_path, text):
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(RunFigureError):
        read_figures(tmp_path)


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(RunFigureError):
        read_figures(tmp_path)


# COMPARATOR LAW

@pytest.mark.parametrize("order", [1, -1], ids=["rise_slower", "fall_slower"])
def test_comparator_law_recovers_a_power_law(order):
    rise, fall = (0.6e-9, 0.4e-9)[::order]
    pairs = {name: [(slope, delay * (15e6 / slope) ** 0.3) for slope in (8e6, 16e6, 32e6)]
             for name, delay in (("rise", rise), ("fall", fall))}
    fitted = comparator_law(pairs["rise"], pairs["fall"], 15e6)
    assert fitted == pytest.approx((rise, fall, 0.3), rel=1e-9)


def test_comparator_law_needs_two_slopes_and_positive_delays():
    with pytest.raises(RunFigureError):
        comparator_law([(8e6, 1e-9), (8e6, 1e-9)], [(8e6, 1e-9), (8e6, 1e-9)], 15e6)
    with pytest.raises(RunFigureError):
        comparator_law([(8e6, 1e-9), (16e6, -1e-10)], [(8e6, 1e-9), (16e6, 0.8e-9)], 15e6)


def test_comparator_law_rejects_a_delay_that_grows_with_slope():
    pairs = [(slope, 0.5e-9 * (slope / 8e6)) for slope in (8e6, 16e6, 32e6)]
    with pytest.raises(RunFigureError):
        comparator_law(pairs, pairs, 15e6)


# PARAMETERS FROM THE RUNS

def test_runs_map_to_blocks(tmp_path):
    blocks = parameters_from_runs("slow_hot", write_runs(tmp_path))
    for range_name, design in (("fast", typical_fast()), ("slow", typical_slow())):
        block = blocks[range_name]
        assert block.name == f"slow_hot {range_name}"
        assert block.f_q == design.f_q and block.band == design.band
        assert block.r_in == pytest.approx(design.r_in * 1.10)
        assert block.r_x == pytest.approx(design.r_x * 1.10)
        assert block.r_g_direct == pytest.approx(design.r_g_direct * 1.12)
        assert block.r_eld == pytest.approx(design.r_eld * 1.12)
        assert block.c_int == pytest.approx(design.c_int * 0.90)
        assert block.c_a == pytest.approx(design.c_a * 0.90)
        assert block.c_ground == design.c_ground and block.g_sink == design.g_sink
        assert block.r_dac == 21000.0
        assert block.dac_level == pytest.approx(0.98) and block.drive_level == pytest.approx(0.99)
        assert block.comparator_offset == pytest.approx(-4.5e-3)

        rise_chain, fall_chain = (value * 1e-9 for value in CHAIN[range_name])
        rise, fall, reference = REFERENCE[range_name]
        chain = (rise_chain + fall_chain) / 2
        assert block.chain_delay == pytest.approx(chain)
        assert block.reference_slope == pytest.approx(reference * 1e6)
        assert block.slope_exponent == pytest.approx(EXPONENT)
        assert block.comparator_rise == pytest.approx(rise * 1e-9 + rise_chain - chain)
        assert block.comparator_fall == pytest.approx(fall * 1e-9 + fall_chain - chain)

    fast, slow = blocks["fast"], blocks["slow"]
    assert fast.ota_gain == pytest.approx(10 ** (55 / 20)) and slow.ota_gain == pytest.approx(10 ** (57 / 20))
    assert fast.ota_bandwidth == pytest.approx(500e6) and slow.ota_bandwidth == pytest.approx(110e6)
    assert fast.latency_rise == pytest.approx(520e-12) and fast.latency_fall == pytest.approx(510e-12)
    assert slow.latency_rise == pytest.approx(560e-12) and slow.latency_fall == pytest.approx(540e-12)
    assert fast.slot_offsets == pytest.approx(tuple((index - 3.5) * 1e-12 for index in range(8)))
    assert slow.slot_offsets == pytest.approx(tuple(2 * (index - 3.5) * 1e-12 for index in range(8)))
    assert fast.noise_density == pytest.approx(55e-9) and slow.noise_density == pytest.approx(72e-9)
    assert math.isclose(fast.c_a * 4, slow.c_a)


@pytest.mark.parametrize("run, figure", [("integrator", "noise_slow_nv_rthz"), ("dac", "rdac_ohm"),
                                         ("passives", "cmim_ratio"), ("sampler_fast", "offset_slot7_ps"),
                                         ("comparator_slow", "chain_fall_ns"), ("comparator_fast", "slope_rise_2_mv_ns")])
def test_missing_figure_fails(tmp_path, run, figure):
    runs = {name: dict(values) for name, values in RUNS.items()}
    del runs[run][figure]
    with pytest.raises(RunFigureError):
        parameters_from_runs("typ", write_runs(tmp_path, runs))


def test_missing_run_fails(tmp_path):
    folders = write_runs(tmp_path)
    (folders["sampler_slow"] / "figures.txt").unlink()
    with pytest.raises(RunFigureError):
        parameters_from_runs("typ", folders)
