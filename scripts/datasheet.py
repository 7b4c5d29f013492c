"""Writes doc/datasheet.md and its plots from the run folders of one whole CI run."""
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import plot_spectrum
import results_table
from nsq_trim import TRIM_CODES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import figures, loop, parameters  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]

# The slow range's transistor sines are outside CI (make sine-slow, signoff/long/diltak.toml): the run
# folder of each case under build/long, its bench and corner, its row and what it runs
SLOW_SINES = [
    ("typ", "modulator_sine_slow", "typ", "modulator_sine_slow_typical", "293 kHz, typ (tt, 1.2 V, 27 C)"),
    ("low_supply", "modulator_sine_slow", "typ_low_supply", "modulator_sine_slow_low_supply",
     "293 kHz, tt, 1.08 V, 27 C"),
    ("bin2", "modulator_sine_slow_bin2", "typ", "modulator_sine_slow_bin2_typical", "195 kHz, typ"),
]
SLOW_SINE_LIMIT_DB = 58
LEVELS_DBFS = [-60, -50, -40, -30, -20, -12, -6, -3, -1]
MODEL_RUNS = ["integrator", "passives", "dac", "comparator_fast", "comparator_slow", "sampler_fast", "sampler_slow"]
EXTRACTED = "extracted nsq_core, schematic sampler"
SOURCES = {
    "nsq_osc": EXTRACTED,
    "nsq_gain": EXTRACTED,
    "nsq_mismatch": EXTRACTED,
    "comparator": "schematic",
    "integrator_loop": "schematic",
    "sampler": "schematic",
    "sampler_aperture": "schematic",
    "modulator_dc": "extracted nsq_core, schematic OTA, sampler and retimer",
    "modulator_sine": "extracted nsq_core, schematic OTA, sampler and retimer",
    "model": "model, from block runs on the extracted nsq_core and the schematic OTA and sampler",
    "decimator_rtl": "RTL in Icarus",
    "decimator_flow": "stock flow on sg13g2_stdcell",
}


class DatasheetError(Exception):
    pass


# READING THE RUN

def command_figures(log):
    """name = value lines of a command bench's log."""
    if not log.is_file():
        raise DatasheetError(f"{log}: missing file")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = results_table.FIGURE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def model_figures(spec):
    return {corner: command_figures(spec / "model" / corner / "command.log") for corner in CORNERS}


def figure_of(values, corner, name):
    if name not in values[corner]:
        raise DatasheetError(f"model at {corner}: no figure {name}")
    return values[corner][name]


def nsq_core_area(run):
    report = run / "build" / "signoff" / "nsq_core" / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: missing file")
    area = json.loads(report.read_text())["figures"].get("nsq_core.area_um2")
    if area is None:
        raise DatasheetError(f"{report}: no nsq_core.area_um2")
    return area


def decimator_area(spec):
    reports = sorted((spec / "decimator_flow").glob("*/logs/ihp-sg13g2/decimator/base/6_report.json"))
    if not reports:
        raise DatasheetError(f"{spec / 'decimator_flow'}: no 6_report.json of the flow")
    metrics = json.loads(reports[0].read_text())
    try:
        return metrics["finish__design__instance__area__stdcell"], metrics["finish__design__die__area"]
    except KeyError as missing:
        raise DatasheetError(f"{reports[0]}: no {missing.args[0]}") from None


# MODEL AT THE WORST CORNER

def worst_corner(values, range_name):
    return min(CORNERS, key=lambda corner: figure_of(values, corner, f"sndr_{range_name}_db"))


def corner_blocks(spec, corner):
    folder = spec / "model" / corner
    return parameters.parameters_from_runs(corner, {name: folder / name for name in MODEL_RUNS})


def sndr_at(blocks, level_dbfs):
    """SNDR of the model's bits at one input level, with the record of the model bench's own figure."""
    amplitude = blocks.full_scale * 10 ** (level_dbfs / 20)
    frequency = figures.sine_frequency(blocks, figures.SINE_CLOCKS, figures.SINE_CYCLES)
    record = loop.simulate(blocks, clocks=figures.SINE_CLOCKS + figures.FILTER_HISTORY,
                           settle_clocks=figures.SETTLE_CLOCKS, amplitude=amplitude, frequency=frequency,
                           noise_seed=figures.SEED)
    stream = record.bits.reshape(-1, 8)[figures.FILTER_HISTORY:].ravel()
    band_bin = int(math.floor(blocks.band * len(stream) / blocks.f_q + 1e-9))
    return figures.sndr(stream, figures.SINE_CYCLES, band_bin)


def sndr_curves(spec, values):
    curves = {}
    for range_name in ("fast", "slow"):
        corner = worst_corner(values, range_name)
        blocks = corner_blocks(spec, corner)[range_name]
        curves[range_name] = (corner, [sndr_at(blocks, level) for level in LEVELS_DBFS])
        bench = figure_of(values, corner, f"sndr_{range_name}_db")
        at_six = curves[range_name][1][LEVELS_DBFS.index(-6)]
        if abs(at_six - bench) > 0.01:
            raise DatasheetError(f"model at {corner}, {range_name}: {at_six:.2f} dB at -6 dBFS here against "
                                 f"{bench:.2f} dB in the bench")
    return curves


# PLOTS

def plot_levels(curves, picture):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for range_name, (corner, sndr) in curves.items():
        axes.plot(LEVELS_DBFS, sndr, marker="o", markersize=3, linewidth=1, label=f"{range_name} range, {corner}")
    axes.axhline(58, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("model at the worst corner of each range, noise estimated from .noise", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def plot_limit_cycle(transistor, values, picture):
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    positions = np.arange(len(CORNERS))
    axes.axhspan(120, 220, color="0.92", label="row nsq_fc_fast")
    axes.plot(positions, [transistor[corner] for corner in CORNERS], marker="o", linewidth=1,
              label="NSQ alone, transistors (nsq_osc)")
    axes.plot(positions, [figure_of(values, corner, "fc_alone_fast_mhz") for corner in CORNERS], marker="s",
              linewidth=1, label="NSQ alone, model")
    axes.plot(positions, [figure_of(values, corner, "fc_loop_fast_mhz") for corner in CORNERS], marker="^",
              linewidth=1, label="in the loop at zero input, model")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("f_c, fast range (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


# DOCUMENT

def rows_table(run, configs):
    lines = ["| Row | Limit | Worst | Corner | Source | Status |", "|---|---|---|---|---|---|"]
    for config, paths in configs.items():
        for result in results_table.results(run / "build" / "signoff" / config, paths):
            bench = result["row"]["figure"].split(".", 1)[0]
            name = result["name"] if config == "diltak" else f"{result['name']} ({config})"
            if result["value"] is None:
                lines.append(f"| {name} | {result['limit']} | not measured | | {SOURCES.get(bench, '')} | |")
                continue
            lines.append(f"| {name} | {result['limit']} | {result['value']:.4g} | {result['where']} | "
                         f"{SOURCES[bench]} | {result['status']} |")
    return "\n".join(lines)


def row_value(measured, name):
    if name not in measured:
        raise DatasheetError(f"values.csv: no row {name}")
    return max(value for value, _ in measured[name])


def transistor_fc(run):
    spec = run / "build" / "signoff" / "diltak" / "spec"
    measured = results_table.read_values(spec / "values.csv").get("nsq_fc_fast", [])
    by_corner = {where: value for value, where in measured}
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise DatasheetError(f"nsq_fc_fast has no value at {', '.join(missing)}")
    return by_corner


def slow_sines(long_run):
    """One table row for each slow-range sine of make sine-slow, read from its command.log."""
    lines = ["| Row | Tone and corner | SNDR (dB) | Signal (dBFS) | Status |", "|---|---|---|---|---|"]
    for folder, bench, corner, row, what in SLOW_SINES:
        figures = command_figures(long_run / folder / "spec" / bench / corner / "command.log")
        for name in ("sndr_slow_db", "signal_dbfs"):
            if name not in figures:
                raise DatasheetError(f"{bench} at {corner}: no figure {name}")
        status = "met" if figures["sndr_slow_db"] >= SLOW_SINE_LIMIT_DB else "not met"
        lines.append(f"| {row} | {what} | {figures['sndr_slow_db']:.2f} | {figures['signal_dbfs']:.2f} | {status} |")
    return "\n".join(lines)


def spoken_list(parts):
    """'a, b and c' from ['a', 'b', 'c']."""
    return ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]


def trim_text(codes=TRIM_CODES):
    """The trim table in words, e.g. '10 at tt, 00 at ss and 11 at ff'."""
    return spoken_list([f"{code:02b} at {process}" for process, code in codes.items()])


def document(name, rows, power, areas, curves, values, sines, long_name):
    fast_corner, fast = curves["fast"]
    slow_corner, slow = curves["slow"]
    core_area, cell_area, die_area = areas
    errors = [figure_of(values, corner, "fc_error_pct") for corner in CORNERS]
    error_text = spoken_list([f"{error:.1f}% at {corner}" for corner, error in zip(CORNERS, errors)])
    level_rows = "\n".join(f"| {level} | {fast_value:.1f} | {slow_value:.1f} |"
                           for level, fast_value, slow_value in zip(LEVELS_DBFS, fast, slow))
    return f"""# Diltak datasheet

Written by `scripts/datasheet.py` from the whole `.ci/run` on a clean clone of {name}. Do not edit it by hand: rerun the script on that run instead.

Diltak is a time-quantized continuous-time delta-sigma modulator on IHP SG13G2 from a 1.2 V supply. A first-order active-RC integrator drives a noise-shaped quantizer, an asynchronous oscillatory pulse-width modulator whose pulse is sampled at f_Q = 8 f_s by a poly-phase sampler and fed back through a resistor DAC. Its eight bits a clock go to a sinc3 decimator by 5 on sg13g2_stdcell.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | supply | 1.0 V reference of the DAC and the pulse drivers |
| ibias | input | 10 uA into the pin, the only bias |
| vinp, vinn | input | differential input, 1.0 V peak at full scale, common mode 0.5 V |
| range | input | 1 fast range, 0 slow range |
| eld[1:0] | input | static trim of R_ELD, 01 in every bench |
| td[1:0] | input | static trim of the loop delay by MOS process, {trim_text()} |
| clk0 to clk3 | input | sampler phases at f_s, clk_k delayed by k T_s/8 |
| bit[7:0] | output | sampler bits valid at the clk0 rising edge |
| weighted | input | decimator input: 0 count of ones, 1 weighted word |
| data[12:0], valid | output | decimator output every fifth clock |

## Ranges

| Figure | Fast | Slow |
|---|---|---|
| Sampler clock f_s, f_Q | 200 MHz, 1.6 GHz | 50 MHz, 400 MHz |
| Signal band, OSR | 5 MHz, 20 | 1 MHz, 25 |
| Decimator output rate | 40 MS/s | 10 MS/s |
| Power at typ (transistors) | {power['fast']:.2f} mW | {power['slow']:.2f} mW |

## Rows

Each row's worst value over the corners typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs), with mismatch samples where the row has them. Rows not met stand in `signoff/pending` with their reasons, and the stretch row gates nothing. Model figures carry thermal noise estimated from `.noise`, because ngspice's devices are silent in transient.

{rows}

The slow range on transistors, outside CI (make sine-slow on {long_name}: extracted nsq_core, schematic OTA, sampler and retimer, no device noise): SNDR over 1 MHz at -6 dBFS from 512 clocks of the bits after 1 us, Hann window, from a supply ramp, vref through 10 Ohm, 0.5 pF at each input and one sg13g2_inv_1 input and 5 fF on each bit, at least {SLOW_SINE_LIMIT_DB} dB:

{sines}

## Area

| Block | Area |
|---|---|
| nsq_core, drawn (NSQ, networks and DAC) | {core_area:,.0f} um2 |
| Decimator, standard cells placed by the stock flow | {cell_area:,.0f} um2 on a {die_area:,.0f} um2 die |

The OTA, the sampler and the retimer are not drawn.

## Plots

![Output spectrum](spectrum_fast.png)

The transistor spectrum of modulator_sine at typ in the same run (bits, Hann window, 512 clocks, extracted nsq_core).

![SNDR against input level](datasheet_sndr_level.png)

SNDR of the model against the input level at the worst corner of each range in the model bench ({fast_corner} fast, {slow_corner} slow), with the block figures that the bench measured there:

| Level (dBFS) | Fast, {fast_corner} (dB) | Slow, {slow_corner} (dB) |
|---|---|---|
{level_rows}

The model's NSQ alone differs from the transistors in f_c by {error_text} (row model_fc_agreement). Where that row is missed, these curves belong to a loop whose limit cycle is not the transistors' own. The transistor SNDR at typ is the row modulator_sine_typical above.

![Limit cycle over the corners](datasheet_fc_corners.png)

The limit cycle of the NSQ alone at zero input, fast range, on transistors (nsq_osc, extracted nsq_core at the trim table's code) and in the model bench, and the model's loop at zero input.

![nsq_core layout](nsq_core_layout.png)

The drawn nsq_core (`layout/nsq_core.py`, picture by `make layout-image`).
"""


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet from one whole CI run")
    parser.add_argument("run", help="the clone in which .ci/run ran, holding build/signoff")
    parser.add_argument("name", help="how the run is named, e.g. 'commit 0123abc'")
    parser.add_argument("long", help="the build/long folder of make sine-slow")
    parser.add_argument("long_name", help="how that run is named")
    options = parser.parse_args(arguments)
    run = Path(options.run).resolve()
    spec = run / "build" / "signoff" / "diltak" / "spec"
    configs = {
        "diltak": [ROOT / "signoff" / "diltak.limits.toml", ROOT / "signoff" / "diltak.toml"],
        "nsq_core": [ROOT / "signoff" / "nsq_core.limits.toml", ROOT / "signoff" / "nsq_core.toml"],
    }
    try:
        values = model_figures(spec)
        rows = rows_table(run, configs)
        measured = results_table.read_values(spec / "values.csv")
        power = {name: row_value(measured, f"power_{name}") for name in ("fast", "slow")}
        areas = (nsq_core_area(run), *decimator_area(spec))
        sines = slow_sines(Path(options.long).resolve())
        curves = sndr_curves(spec, values)
        plot_levels(curves, ROOT / "doc" / "datasheet_sndr_level.png")
        plot_limit_cycle(transistor_fc(run), values, ROOT / "doc" / "datasheet_fc_corners.png")
        plot_spectrum.main(spec / "modulator_sine" / "typ", ROOT / "doc" / "spectrum_fast.png")
    except (DatasheetError, parameters.RunFigureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "datasheet.md").write_text(document(options.name, rows, power, areas, curves, values, sines,
                                                         options.long_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
