import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15
NETWORK_UNIT = 50e3                        # 1/nsq_g0 in cells/nsq_design.spice


@dataclass(frozen=True)
class Blocks:
    """Block figures of one range at one corner, in SI units, differential where it matters."""

    name: str
    f_q: float                             # sampling rate, eight instants a clock
    band: float                            # signal band of the SNDR figure

    # INTEGRATOR
    r_in: float
    r_source: float
    r_shunt: float
    c_int: float
    c_ground: float                        # virtual-ground node to ground, per side
    ota_gain: float                        # DC gain, V/V
    ota_bandwidth: float                   # unity-gain frequency, Hz

    # DAC
    vref: float
    r_dac: float
    dac_ratio: float                       # high level of the drivers over vref

    # A NODE AND NETWORKS
    r_x: float
    c_a: float
    g_sink: float                          # output conductance of the A-node sink
    r_g_direct: float
    r_g_tee: float                         # each of the two tee resistors
    c_g: float
    r_f: float
    c_f: float
    r_eld: float
    drive_ratio: float                     # high level of the F and G pulse drivers over vref

    # COMPARATOR AND DELAY CHAIN
    comparator_offset: float               # A-node threshold, V
    comparator_rise: float                 # delay to a rising p at the reference slope
    comparator_fall: float
    reference_slope: float                 # V/s, differential
    slope_exponent: float                  # delay scales as (reference slope / slope) ** exponent
    chain_delay: float                     # comparator output to the pulse drivers

    # SAMPLER
    latency_rise: float
    latency_fall: float
    slot_offsets: tuple = field(default=(0.0,) * 8)

    # INPUT NOISE
    noise_density: float = 0.0             # input-referred, differential, V/sqrt(Hz); an estimate

    @property
    def t_q(self):
        return 1 / self.f_q

    @property
    def f_s(self):
        return self.f_q / 8

    @property
    def dac_level(self):
        return self.dac_ratio * self.vref

    @property
    def drive_level(self):
        return self.drive_ratio * self.vref

    @property
    def full_scale(self):
        """Differential input that drives the output to all ones."""
        return self.dac_level * (self.r_in + self.r_source) / self.r_dac

    @property
    def g_network(self):
        """DC conductance from the G and R_ELD drivers into the A node."""
        return 1 / self.r_g_direct + 1 / (2 * self.r_g_tee) + 1 / self.r_eld

    @property
    def g_leak(self):
        return 1 / self.r_x + self.g_network + self.g_sink

    @property
    def omega_a(self):
        return self.g_leak / self.c_a

    @property
    def k_eld(self):
        return (1 / self.r_eld) / (1 / self.r_g_direct + 1 / (2 * self.r_g_tee))

    @property
    def nsq_full_scale(self):
        """Differential integrator output for a p_q duty of 1, from the resistor ratio."""
        return self.drive_level * self.g_network * self.r_x

    @property
    def network_tau(self):
        return self.c_g * self.r_g_tee / 2

    @property
    def loop_delay(self):
        """Mean delay from an A-node crossing to the pulse drivers at the reference slope."""
        return (self.comparator_rise + self.comparator_fall) / 2 + self.chain_delay


def resistor_noise_density(r_in, r_dac, r_shunt, kelvin=ROOM_KELVIN):
    """Input-referred differential density of 4kTR in Rin, Rdac and Rs, both sides.

    Hand estimate for the typical parameters. It leaves out the OTA, which the model bench's .noise has.
    """
    per_side = r_in + r_dac * (r_in / r_dac) ** 2 + r_in ** 2 / r_shunt
    return math.sqrt(4 * BOLTZMANN * kelvin * 2 * per_side)


def typical_fast():
    r_in, r_dac, r_shunt = 20e3, 20e3, 23.3e3
    return Blocks(
        name="typ fast",
        f_q=1.6e9,
        band=5e6,
        # cells/integrator.spice, 100 Ohm source of the benches
        r_in=r_in,
        r_source=100.0,
        r_shunt=r_shunt,
        c_int=0.5e-12,
        # estimate: the feedback factor of about 0.5 seen under the DAC steps (design notes)
        c_ground=0.5e-12,
        # integrator_loop at typ: dc_gain_db 55.13, ugb_mhz 495.0
        ota_gain=10 ** (55.13 / 20),
        ota_bandwidth=495.0e6,
        # vref of the corners, cells/dac.spice, driver level of 0.991 vref from the sine split run
        vref=1.0,
        r_dac=r_dac,
        dac_ratio=0.991,
        # cells/nsq.spice and cells/nsq_design.spice at eld = 01
        r_x=20e3,
        c_a=1.2e-12,
        # estimate for the 2 um NMOS sink at 16 uA, not simulated
        g_sink=1e-6,
        r_g_direct=NETWORK_UNIT / 0.34,
        r_g_tee=NETWORK_UNIT / 0.66 / 2,
        c_g=6e-9 / (NETWORK_UNIT / 0.66 / 4),
        r_f=NETWORK_UNIT / 0.66,
        c_f=6e-9 / (NETWORK_UNIT / 0.66),
        r_eld=NETWORK_UNIT / 0.25,
        drive_ratio=1.0,
        # comparator triangle testbench at 15 mV/ns, schematic (design notes, declared gain);
        # the square-root law is the slope limit of its first stage
        comparator_offset=0.0,
        comparator_rise=0.42e-9,
        comparator_fall=1.01e-9,
        reference_slope=15e6,
        slope_exponent=0.5,
        # fitted so that the NSQ alone runs at 142.8 MHz, as nsq_osc at typ on the extracted core
        # (code 00); the drawn chain has no block run of its own
        chain_delay=0.804e-9,
        # sampler_aperture at typ, first-cut sampler: 522 ps rising, 516 ps falling
        latency_rise=522e-12,
        latency_fall=516e-12,
        noise_density=resistor_noise_density(r_in, r_dac, r_shunt),
    )


def typical_slow():
    fast = typical_fast()
    return replace(
        fast,
        name="typ slow",
        f_q=400e6,
        band=1e6,
        # 0.5 pF and the 1.5 pF bank
        c_int=2.0e-12,
        # estimate: a quarter of the bias, no slow-range gain run
        ota_bandwidth=fast.ota_bandwidth / 4,
        # banks of cells/nsq.spice: C_A 1.2 + 3.6 pF, C_G and C_F about four times
        c_a=4.8e-12,
        c_g=4 * fast.c_g,
        c_f=4 * fast.c_f,
        # fitted so that the NSQ alone runs at 66.1 MHz, as nsq_osc's slow range at typ
        chain_delay=1.75e-9,
        # sampler bench at typ: latency_slow_ps 570, the falling edge taken 19 ps earlier
        latency_rise=570e-12,
        latency_fall=551e-12,
    )


def typical():
    return {"fast": typical_fast(), "slow": typical_slow()}


# BLOCK RUNS OF THE MODEL BENCH

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
RANGE_DESIGN = {"fast": typical_fast, "slow": typical_slow}
REFERENCE_SLOPE = {"fast": 15e6, "slow": 5e6}      # differential A-node slope of the comparator's reference delays
EXPONENT_RANGE = (0.0, 1.5)


class RunFigureError(Exception):
    pass


def read_figures(folder):
    """The 'name = value' lines of a run folder's figures.txt, every one a finite number."""
    path = Path(folder) / "figures.txt"
    if not path.is_file():
        raise RunFigureError(f"{path}: missing file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise RunFigureError(f"{path}:{number}: unparsed line")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunFigureError(f"{path}:{number}: {text} is not a number") from None
        if not math.isfinite(value) or name in values:
            raise RunFigureError(f"{path}:{number}: {name} = {text}")
        values[name] = value
    return values


class RunFigures(dict):
    def __init__(self, folder):
        super().__init__(read_figures(folder))
        self.folder = folder

    def __missing__(self, name):
        raise RunFigureError(f"{self.folder}: no figure {name}")


def comparator_law(rise, fall, reference_slope):
    """Reference delays to a rising and a falling p and their shared slope exponent.

    rise and fall hold (slope, delay) pairs of the comparator alone. The delay is taken as
    reference * (reference_slope / slope) ** exponent and fitted in logarithms.
    """
    rows, targets = [], []
    for column, pairs in enumerate((rise, fall)):
        for slope, delay in pairs:
            if not (slope > 0 and delay > 0):
                raise RunFigureError(f"comparator delay {delay:.3g} s at {slope:.3g} V/s")
            rows.append([column == 0, column == 1, math.log(reference_slope / slope)])
            targets.append(math.log(delay))
    rows = np.array(rows, dtype=float)
    if len(rows) < 4 or np.linalg.matrix_rank(rows) < 3:
        raise RunFigureError("the comparator runs need two slopes or more for each edge")
    (log_rise, log_fall, exponent), *_ = np.linalg.lstsq(rows, np.array(targets), rcond=None)
    if not EXPONENT_RANGE[0] <= exponent <= EXPONENT_RANGE[1]:
        raise RunFigureError(f"comparator delay falls with slope to the power {exponent:.3g}")
    return math.exp(log_rise), math.exp(log_fall), float(exponent)


def comparator_blocks(figures, reference_slope):
    """Offset, delay law and chain delay from one comparator run.

    The law is fitted to the delays from the A node to the comparator output. The chain is the
    mean of its two edges, and each edge's difference from that mean is added to the comparator's
    reference delay of the same edge, so that the whole delay is exact at the reference slope.
    """
    chains = {edge: figures[f"chain_{edge}_ns"] * 1e-9 for edge in ("rise", "fall")}
    chain = (chains["rise"] + chains["fall"]) / 2
    pairs = {}
    for edge in ("rise", "fall"):
        numbers = sorted(int(match[1]) for name in figures
                         if (match := re.fullmatch(rf"comparator_{edge}_(\d+)_ns", name)))
        pairs[edge] = [(figures[f"slope_{edge}_{number}_mv_ns"] * 1e6, figures[f"comparator_{edge}_{number}_ns"] * 1e-9)
                       for number in numbers]
    rise, fall, exponent = comparator_law(pairs["rise"], pairs["fall"], reference_slope)
    return dict(comparator_offset=figures["offset_mv"] * 1e-3, comparator_rise=rise + chains["rise"] - chain,
                comparator_fall=fall + chains["fall"] - chain, reference_slope=reference_slope,
                slope_exponent=exponent, chain_delay=chain)


def parameters_from_runs(corner, run_folders):
    """Blocks of both ranges at a corner from the block runs of the model bench.

    run_folders names the folder of each run: integrator, passives, dac, comparator_fast,
    comparator_slow, sampler_fast and sampler_slow, each holding its figures.txt. The kit's
    resistors and capacitors scale the design values by the ratio of a kit device at the corner
    to the same device at typical. The virtual-ground capacitance and the sink conductance stay
    estimates.
    """
    integrator = RunFigures(run_folders["integrator"])
    passives = RunFigures(run_folders["passives"])
    dac = RunFigures(run_folders["dac"])
    wide, narrow, capacitor = passives["rppd_wide_ratio"], passives["rppd_narrow_ratio"], passives["cmim_ratio"]
    vref = dac["vref_v"]

    blocks = {}
    for range_name, design in ((name, make()) for name, make in RANGE_DESIGN.items()):
        comparator = RunFigures(run_folders[f"comparator_{range_name}"])
        sampler = RunFigures(run_folders[f"sampler_{range_name}"])
        blocks[range_name] = replace(
            design,
            name=f"{corner} {range_name}",
            r_in=design.r_in * wide,
            r_shunt=design.r_shunt * wide,
            c_int=design.c_int * capacitor,
            ota_gain=10 ** (integrator[f"ota_gain_{range_name}_db"] / 20),
            ota_bandwidth=integrator[f"ota_ugb_{range_name}_mhz"] * 1e6,
            vref=vref,
            r_dac=dac["rdac_ohm"],
            dac_ratio=dac["dac_level_v"] / vref,
            r_x=design.r_x * wide,
            c_a=design.c_a * capacitor,
            r_g_direct=design.r_g_direct * narrow,
            r_g_tee=design.r_g_tee * narrow,
            c_g=design.c_g * capacitor,
            r_f=design.r_f * narrow,
            c_f=design.c_f * capacitor,
            r_eld=design.r_eld * narrow,
            drive_ratio=dac["drive_level_v"] / vref,
            **comparator_blocks(comparator, REFERENCE_SLOPE[range_name]),
            latency_rise=sampler["latency_rise_ps"] * 1e-12,
            latency_fall=sampler["latency_fall_ps"] * 1e-12,
            slot_offsets=tuple(sampler[f"offset_slot{index}_ps"] * 1e-12 for index in range(8)),
            noise_density=integrator[f"noise_{range_name}_nv_rthz"] * 1e-9,
        )
    return blocks
