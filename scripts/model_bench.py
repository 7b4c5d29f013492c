import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

# no bytecode of the project's modules, so that the bench leaves nothing outside its run folder
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import ngspice_run  # noqa: E402
import nsq_trim  # noqa: E402
import waveform  # noqa: E402
from model import figures as model_figures  # noqa: E402
from model.parameters import RunFigureError, parameters_from_runs  # noqa: E402
from waveform import MeasurementError  # noqa: E402

INTEGRATOR = ROOT / "cells" / "integrator.spice"
SEED = model_figures.SEED

# NOISE
# The band average starts two decades below the band edge, so the OTA's flicker corner is in it
# without the 1/f rise at the lowest frequencies.
NOISE_BANDS = {"fast": (50e3, 5e6), "slow": (10e3, 1e6)}
NOISE_RESISTORS = ["xintegrator.xnetwork.xinputp", "xintegrator.xnetwork.xinputn", "xintegrator.xnetwork.xshuntp",
                   "xintegrator.xnetwork.xshuntn", "xdacp", "xdacn"]

# COMPARATOR AND DELAY CHAIN
SLOPES = {"fast": (8e6, 16e6, 32e6), "slow": (2.5e6, 5e6, 10e6)}   # differential A-node slopes, V/s
# The triangle turns each half period of the limit cycle at typ (142.8 and 66.7 MHz in nsq_osc),
# because the slow chain's RC node does not settle within one and its delay depends on that.
HALF_PERIOD = {"fast": 3.5e-9, "slow": 7.5e-9}
CYCLES = 2                                 # a slope; the first cycle is not measured
R_X = 20e3
LEAK_RATIO = 1.52                          # input difference over A-node difference at DC
# C_A with the share of the networks and the wiring, for the input steps at each turn of the
# triangle; the slope that results is measured, so this only keeps it near its target
A_CAPACITANCE = {"fast": 1.75e-12, "slow": 6.5e-12}
LEAD = {"fast": 3e-9, "slow": 10e-9}
TAIL = {"fast": 3e-9, "slow": 8e-9}
COMPARATOR_STEP = {"fast": "20p", "slow": "50p"}
# The threshold is the mean A-node level at the comparator's two edges on one slow swing. An
# operating point is not used, because it fails to converge at slow_cold.
PROBE_PEAK = 0.06
PROBE_SLOPE = {"fast": 10e6, "slow": 4e6}
SLOPE_WINDOW = 2e-3                        # A node +- this around its threshold sets the slope
# xp and xn common mode that holds the A nodes near their 0.35 V in the loop while the pulse
# drivers sit at 0 V: 0.6 V plus half of vref times the network conductance over Rx's
INPUT_COMMON = 0.85

# NSQ ON TRANSISTORS
# nsq_osc's fast-range record with a 50 ps step limit in place of 20 ps: 142.70 against 142.76 MHz
# at typ, for 60% of the CPU time
NSQ_RUN = f"""tran 10p {nsq_trim.STOP_FAST:g} 0 50p uic
wrdata osc.txt p pq"""

# SAMPLER
SAMPLER_TIMING = {"fast": (625e-12, 50e-12), "slow": (2.5e-9, 200e-12)}   # T_Q and clock edge
SAMPLER_STEP = {"fast": "25p", "slow": "100p"}
LEAD_SLOTS = 16
PULSE_SPACING = 3                          # coprime to 8, so eight pulses start in every slot once
PULSE_EDGE = 30e-12

# ESTIMATES PRINTED WITH THE FIGURES
ESTIMATES = [
    "noise_estimate_fast_nv_rthz, noise_estimate_slow_nv_rthz and the thermal noise inside both SNDR figures come "
    "from .noise of Rin, Rdac, Rs and the OTA at this corner, input-referred and averaged over the band, and enter "
    "the loop as a seeded white sequence, because ngspice has no periodic noise analysis of the clocked loop",
    "swing_estimate_fast_v, swing_estimate_slow_v and the duty_gain_leak_estimate figures are closed-form estimates",
    "the virtual-ground capacitance and the A-node sink conductance of the model are estimates, not simulated",
]


# DECK TEXT

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasurementError(f"{name}: {os.environ[name]} is missing")
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in nsq_trim.TRIM_CODES:
        raise MeasurementError(f"no trim code for process {process}")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}


def core_node(netlist_text, name):
    """Inner net of nsq_core as the netlist names it: flat once extracted, else in its hierarchy."""
    if re.search(rf"(?<![\w.])xquantizer_{name}(?![\w.])", netlist_text):
        return f"xcore.xquantizer_{name}"
    return f"xcore.xquantizer.{name}"


def without_includes(path):
    return "\n".join(ngspice_run.without_includes(path))


def trim_sources(code):
    return f"vtd1 td1 0 {{vdd*{code // 2}}}\nvtd0 td0 0 {{vdd*{code % 2}}}"


def typical_header(text):
    """The corner's header with the kit's typical passives at 27 C, for the passives' reference run."""
    replaced = text
    for pattern, typical in ((r"(cornerRES\.lib\s+)res_\w+", r"\1res_typ"), (r"(cornerCAP\.lib\s+)cap_\w+", r"\1cap_typ"),
                             (r"^\.temp\s.*$", ".temp 27")):
        replaced, count = re.subn(pattern, typical, replaced, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"header: expected one line for {pattern}, found {count}")
    return replaced


def range_control(range_name):
    """Operating point, AC gain and .noise of one range, with measure names of that range."""
    low, high = NOISE_BANDS[range_name]
    return f"""op
let settling = abs(v(inp_open)-v(vgn_open))
if settling > 1e-3
  echo "operating point not settled, no figures"
  quit 1
end
ac dec 20 1 10g
let gain_db = db((v(outp_open)-v(outn_open))/(v(inp_open)-v(inn_open)))
meas ac gain_{range_name} find gain_db at=10 > /dev/null
meas ac crossing_{range_name} when gain_db=0 fall=1 > /dev/null
let ugb_{range_name} = crossing_{range_name}/1e6
echo "ota_gain_{range_name}_db = $&gain_{range_name}"
echo "ota_ugb_{range_name}_mhz = $&ugb_{range_name}"
noise v(outp,outn) vdifference dec 20 {low:g} {high:g} 1
print all > noise_{range_name}.txt
"""


def range_controls():
    # the integrated figures are the current plot after each noise run
    return range_control("fast") + "\nalter vrange dc=0\n" + range_control("slow")


def integrator_deck(header, netlist):
    return f"""OTA gain in its integrator and input-referred noise of the input network
.include {header}
.include {netlist}
{without_includes(INTEGRATOR)}

vsupply vdd 0 {{vdd}}
vrange range 0 {{vdd}}
vcommon common 0 0.5
vdac dac 0 0.5

* OPEN-LOOP COPY
* The inductor holds the OTA inputs at the virtual-ground DC level, and the capacitor drives them.
rsourcep_open common vinp_open 100
rsourcen_open common vinn_open 100
xnetwork_open vinp_open vinn_open vgp_open vgn_open outp_open outn_open range vdd 0 integrator_network
xdacp_open vgp_open dac 0 rppd w=1u l=77.25u
xdacn_open vgn_open dac 0 rppd w=1u l=77.25u
lopenp vgn_open inp_open 1k
lopenn vgp_open inn_open 1k
copenp inp_open injectp 1
copenn inn_open injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180
xota_open inp_open inn_open outp_open outn_open ibias_open icomp_open range vdd 0 ota
ibias_open vdd ibias_open 10u
xcomparator_open icomp_open icomp_open vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xseriesp_open outp_open nsqp_open 0 rppd w=1u l=76.92u
xseriesn_open outn_open nsqn_open 0 rppd w=1u l=76.92u
xnodep_open nsqp_open 0 cap_cmim w=28.28u l=28.28u
xnoden_open nsqn_open 0 cap_cmim w=28.28u l=28.28u
xshuntp_open nsqp_open 0 0 rppd w=1u l=153.8u
xshuntn_open nsqn_open 0 0 rppd w=1u l=153.8u

* CLOSED INTEGRATOR FOR .NOISE
vdifference difference 0 dc 0 ac 1
einputp sourcep common difference 0 0.5
einputn sourcen common difference 0 -0.5
rsourcep sourcep vinp 100
rsourcen sourcen vinn 100
xintegrator vinp vinn vgp vgn outp outn ibias icomp range vdd 0 integrator
xdacp vgp dac 0 rppd w=1u l=77.25u
xdacn vgn dac 0 rppd w=1u l=77.25u
ibias vdd ibias 10u
xcomparator icomp icomp vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xseriesp outp nsqp 0 rppd w=1u l=76.92u
xseriesn outn nsqn 0 rppd w=1u l=76.92u
xnodep nsqp 0 cap_cmim w=28.28u l=28.28u
xnoden nsqn 0 cap_cmim w=28.28u l=28.28u
xshuntp nsqp 0 0 rppd w=1u l=153.8u
xshuntn nsqn 0 0 rppd w=1u l=153.8u

.control
set num_threads=1
* A failed operating point leaves the 1 kH inductors unsettled, so such a run gives no figures.
* Each range has its own measure names, because a failed measure keeps an older value.
{range_controls()}.endc
.end
"""


def passives_deck(header):
    return f"""Kit resistor and capacitor values at one corner
.include {header}
vbias bias 0 dc 0.2 ac 1
xwide bias wide_end 0 rppd w=1u l=77.25u
vwide wide_end 0 0
xnarrow bias narrow_end 0 rppd w=0.5u l=282.69u
vnarrow narrow_end 0 0
xcapacitor bias capacitor_end cap_cmim w=28.28u l=28.28u
vcapacitor capacitor_end 0 0
.control
set num_threads=1
op
let wide = 0.2/i(vwide)
let narrow = 0.2/i(vnarrow)
echo "r_wide_ohm = $&wide"
echo "r_narrow_ohm = $&narrow"
ac lin 1 1meg 1meg
let capacitance = mag(i(vcapacitor))/(2*pi*1e6)
echo "c_cmim_f = $&capacitance"
.endc
.end
"""


def dac_deck(header, netlist, code):
    text = Path(netlist).read_text()
    pqd, pqdb = core_node(text, "pqd"), core_node(text, "pqdb")
    return f"""DAC and pulse driver levels of nsq_core with p_q high
.include {header}
.include {netlist}
.csparam reference={{vref}}
vsupply vdd 0 {{vdd}}
vreference vref 0 {{vref}}
vrange range 0 {{vdd}}
veld1 eld1 0 0
veld0 eld0 0 {{vdd}}
{trim_sources(code)}
isink icomp 0 20u
vinputp xp_source 0 0.6
vinputn xn_source 0 0.6
rinputp xp_source xp 100
rinputn xn_source xn 100
vpq pq 0 {{vdd}}
vpqb pqb 0 0
vpq_dac pq_dac 0 {{vdd}}
vpqb_dac pqb_dac 0 0
* virtual grounds swept together, each through its own ammeter
vlevel level 0 dc 0.35
vdacp dacp level 0
vdacn dacn level 0
xcore xp xn dacp dacn p pq pqb pq_dac pqb_dac eld1 eld0 td1 td0 range icomp vref vdd 0 nsq_core
.control
set num_threads=1
dc vlevel 0.3 0.4 0.1
let low_current = i(vdacp)
let high_current = i(vdacn)
let driver_high = v({pqd})
let driver_low = v({pqdb})
let r_low = -0.1/(low_current[1]-low_current[0])
let r_high = -0.1/(high_current[1]-high_current[0])
let level_low = 0.3 + low_current[0]*r_low
let level_high = 0.3 + high_current[0]*r_high
let rdac = (r_low + r_high)/2
let dac_level = level_high - level_low
let drive_level = driver_high[0] - driver_low[0]
echo "rdac_ohm = $&rdac"
echo "dac_level_v = $&dac_level"
echo "drive_level_v = $&drive_level"
echo "vref_v = $&reference"
.endc
.end
"""


def triangle(range_name):
    """Vertices of the A-node difference: each slope swings it CYCLES times through +-slope * half period / 2."""
    half = HALF_PERIOD[range_name]
    peak = SLOPES[range_name][0] * half / 2
    time = LEAD[range_name]
    vertices = [(0.0, -peak), (time, -peak)]
    for slope in SLOPES[range_name]:
        if slope * half / 2 > peak:
            time += (slope * half / 2 - peak) / slope
            peak = slope * half / 2
            vertices.append((time, -peak))
        for _ in range(CYCLES):
            vertices += [(time + half, peak), (time + 2 * half, -peak)]
            time += 2 * half
    vertices.append((time + TAIL[range_name], -peak))
    return vertices


def probe(range_name):
    """Vertices of one slow swing of the A-node difference up through +-PROBE_PEAK and back."""
    lead, slope = LEAD[range_name], PROBE_SLOPE[range_name]
    turn = lead + 2 * PROBE_PEAK / slope
    return [(0.0, -PROBE_PEAK), (lead, -PROBE_PEAK), (turn, PROBE_PEAK), (2 * turn - lead, -PROBE_PEAK),
            (2 * turn - lead + TAIL[range_name], -PROBE_PEAK)]


def input_wave(vertices, capacitance):
    """Input difference that moves the A nodes along vertices, with a step of C times the change of
    slope across Rx at each vertex, so that the A node turns at once."""
    points = [(vertices[0][0], LEAK_RATIO * vertices[0][1])]
    for (start, low), (end, high) in zip(vertices, vertices[1:]):
        slope = (high - low) / (end - start)
        points += [(start + 1e-12, LEAK_RATIO * low + capacitance * R_X * slope),
                   (end, LEAK_RATIO * high + capacitance * R_X * slope)]
    return points


def comparator_deck(header, netlist, range_name, code, vertices, shift):
    """nsq_core with its A nodes moved along vertices through Rx, the whole pattern shifted by shift (V)."""
    text = Path(netlist).read_text()
    a_p, a_n, comparator_out = (core_node(text, name) for name in ("ap", "an", "cout"))
    wave = " ".join(f"{time:.6e} {value + LEAK_RATIO * shift:.6f}"
                    for time, value in input_wave(vertices, A_CAPACITANCE[range_name]))
    range_level = "{vdd}" if range_name == "fast" else "0"
    return f"""Comparator and delay chain of nsq_core, A nodes driven through Rx, {range_name} range
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
* pulse drivers on a 0 V vref, so that only Rx moves the A nodes
vreference vref 0 0
vrange range 0 {range_level}
veld1 eld1 0 0
veld0 eld0 0 {{vdd}}
{trim_sources(code)}
isink icomp 0 20u
vgroundp dacp 0 0.35
vgroundn dacn 0 0.35
* both G and R_ELD drivers held low
vpq pq 0 {{vdd}}
vpqb pqb 0 {{vdd}}

* INPUT DIFFERENCE
vcommon common 0 {INPUT_COMMON}
vwave difference 0 pwl({wave})
einputp xp_source common difference 0 0.5
einputn xn_source common difference 0 -0.5
rinputp xp_source xp 100
rinputn xn_source xn 100

* DAC drivers held static
xcore xp xn dacp dacn p pq pqb 0 vdd eld1 eld0 td1 td0 range icomp vref vdd 0 nsq_core
* sampler input stage as the load of p
xpulse_load_n pulse_load p 0 0 sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xpulse_load_p pulse_load p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
cpulse_load pulse_load 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p {a_p} {a_n} {comparator_out}
tran 10p {vertices[-1][0]:.6e} 0 {COMPARATOR_STEP[range_name]}
let a = v({a_p}) - v({a_n})
let cout = v({comparator_out})
wrdata comparator.txt a cout p
.endc
.end
"""


def sampler_pattern(range_name):
    slot, edge = SAMPLER_TIMING[range_name]
    start = 4 * edge + 0.5e-9
    instants = [LEAD_SLOTS + PULSE_SPACING * pulse for pulse in range(8)]
    stop = start + (instants[-1] + 4) * slot
    return slot, edge, start, instants, stop


def sampler_deck(header, netlist, range_name):
    slot, edge, start, instants, stop = sampler_pattern(range_name)
    vertices = [(0.0, 0)]
    for instant in instants:
        rise, fall = start + (instant - 0.5) * slot, start + (instant + 0.5) * slot
        vertices += [(rise - PULSE_EDGE / 2, 0), (rise + PULSE_EDGE / 2, 1), (fall - PULSE_EDGE / 2, 1),
                     (fall + PULSE_EDGE / 2, 0)]
    pulse = " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in vertices)
    clocks = "\n".join(
        f"vclock{phase} clock{phase}_source 0 pulse(0 {{vdd}} {start + phase * slot - edge / 2:.6e} {edge:.6e} "
        f"{edge:.6e} {4 * slot - edge:.6e} {8 * slot:.6e})\nrclock{phase} clock{phase}_source clk{phase} 50"
        for phase in range(4))
    loads = "\n".join(
        f"x{net}_load{index}_n {net}_load {net} 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
        f"x{net}_load{index}_p {net}_load {net} vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        for net in ("pq", "pqb") for index in range(4))
    retimer = "\n".join(f"cs{index} s{index} 0 3f" for index in range(8))
    return f"""Sampler latency from p to p_q, {range_name} range
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}

* CLOCKS
{clocks}

* PULSES
* one slot wide, each rising half a slot before its instant
vpulse pulse_source 0 pwl({pulse})
rpulse pulse_source p 100

xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 sampler

* PULSE DRIVER AND RETIMER LOADS
{loads}
cpq_load pq_load 0 10f
cpqb_load pqb_load 0 10f
{retimer}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p pq
* from rest, as the sampler bench, because the operating point fails at some corners
tran 10p {stop:.6e} 0 {SAMPLER_STEP[range_name]} uic
wrdata sampler.txt p pq
.endc
.end
"""


# MEASUREMENTS

def noise_figures(path, low, high):
    """Input-referred density averaged over low to high, and the share of the input network's rppd.

    Each rppd of Rin, Rs and Rdac must give noise, because a silent resistor model would read low.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()} is not a number") from None
    total = values.get("inoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise MeasurementError(f"{path}: no input-referred total")
    shares = []
    for resistor in NOISE_RESISTORS:
        value = values.get(f"inoise_total_n.{resistor}.nr1")
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: rppd {resistor} gives no noise")
        shares.append(value ** 2)
    return total / math.sqrt(high - low), sum(shares) / total ** 2


def threshold_level(time, a, comparator_out, threshold):
    """A-node level at the comparator's first falling and the next rising edge, averaged, which
    cancels the delay of each edge on a slow swing up and down to the first order."""
    rising, falling = waveform.logic_edges(time, comparator_out, threshold)
    if not len(falling) or not np.any(rising > falling[0]):
        raise MeasurementError("the comparator did not switch both ways on the probe swing")
    edges = [falling[0], rising[rising > falling[0]][0]]
    return float(np.mean(np.interp(edges, time, a)))


def crossing_slope(time, value, crossing, level, rising, window=SLOPE_WINDOW):
    """Slope at a crossing from the times the value passes level -+ window around it."""
    sign = 1 if rising else -1
    up, down = waveform.logic_edges(time, value, level - sign * window)
    before = (up if rising else down)
    before = before[before <= crossing]
    up, down = waveform.logic_edges(time, value, level + sign * window)
    after = (up if rising else down)
    after = after[after >= crossing]
    if not len(before) or not len(after):
        raise MeasurementError(f"A node does not pass {window * 1e3:g} mV beyond its threshold at {crossing * 1e9:.3f} ns")
    return sign * 2 * window / (after[0] - before[-1])


def comparator_figures(time, a, comparator_out, p, offset, threshold, slopes, cycles=CYCLES):
    """Delays from each crossing of the A-node difference through offset to the comparator output
    and to p, averaged over all but the first cycle at each slope, and the chain's mean delay from
    the comparator output to p for each edge of p.

    A rising A node gives a rising p. Figures are numbered by slope in the order of the record.
    """
    a_up, a_down = waveform.logic_edges(time, a, offset)
    expected = slopes * cycles
    if len(a_up) != expected or len(a_down) != expected:
        raise MeasurementError(f"A node crossed its threshold {len(a_up)} times up and {len(a_down)} down, "
                               f"{expected} each expected")
    order = np.sort(np.concatenate([a_up, a_down]))
    if not np.all(np.isin(order[0::2], a_up)) or not np.all(np.isin(order[1::2], a_down)):
        raise MeasurementError("A-node crossings do not alternate up and down")
    out_rise, out_fall = waveform.logic_edges(time, comparator_out, threshold)
    p_rise, p_fall = waveform.logic_edges(time, p, threshold)

    rows = {"rise": [], "fall": []}
    for index, crossing in enumerate(order):
        if index % (2 * cycles) < 2:
            continue
        rising = index % 2 == 0
        end = order[index + 1] if index + 1 < len(order) else time[-1]
        outputs = out_fall if rising else out_rise
        outputs = outputs[(outputs > crossing) & (outputs < end)]
        pulses = p_rise if rising else p_fall
        pulses = pulses[(pulses > crossing) & (pulses < end)]
        if not len(outputs) or not len(pulses) or pulses[0] < outputs[0]:
            raise MeasurementError(f"no comparator and p edge after the A-node crossing at {crossing * 1e9:.3f} ns")
        slope = abs(crossing_slope(time, a, crossing, offset, rising))
        rows["rise" if rising else "fall"].append((index // (2 * cycles), slope, outputs[0] - crossing,
                                                   pulses[0] - crossing, pulses[0] - outputs[0]))

    figures = {}
    for edge, measured in rows.items():
        measured = np.array(measured)
        for number in range(slopes):
            chosen = measured[measured[:, 0] == number]
            figures[f"slope_{edge}_{number + 1}_mv_ns"] = float(np.mean(chosen[:, 1])) * 1e-6
            figures[f"comparator_{edge}_{number + 1}_ns"] = float(np.mean(chosen[:, 2])) * 1e9
            figures[f"delay_{edge}_{number + 1}_ns"] = float(np.mean(chosen[:, 3])) * 1e9
        figures[f"chain_{edge}_ns"] = float(np.mean(measured[:, 4])) * 1e9
    return figures


def sampler_figures(time, p, pq, start, slot, instants, threshold):
    """Latency of p_q after each instant that takes a p edge, and each slot's offset from the means."""
    q_rise, q_fall = waveform.logic_edges(time, pq, threshold)
    first = start + (instants[0] - 1) * slot
    if len(q_rise[q_rise > first]) != len(instants) or len(q_fall[q_fall > first]) != len(instants):
        raise MeasurementError(f"p_q has {len(q_rise[q_rise > first])} rising and {len(q_fall[q_fall > first])} "
                               f"falling edges after the lead, {len(instants)} each expected")
    rises, falls = np.full(8, np.nan), np.full(8, np.nan)
    for instant in instants:
        for edges, latencies, taken in ((q_rise, rises, instant), (q_fall, falls, instant + 1)):
            moment = start + taken * slot
            later = edges[(edges > moment) & (edges < moment + 2 * slot)]
            if not len(later):
                raise MeasurementError(f"no p_q edge within two slots of instant {taken}")
            latencies[taken % 8] = later[0] - moment
    if np.any(np.isnan(rises)) or np.any(np.isnan(falls)):
        raise MeasurementError("the pattern did not reach every slot")
    figures = {"latency_rise_ps": float(np.mean(rises)) * 1e12, "latency_fall_ps": float(np.mean(falls)) * 1e12}
    offsets = ((rises - np.mean(rises)) + (falls - np.mean(falls))) / 2
    for index, offset in enumerate(offsets):
        figures[f"offset_slot{index}_ps"] = float(offset) * 1e12
    return figures


def log_figures(folder, names):
    values = waveform.read_log(folder / "run.log")
    return {name: waveform.log_number(values, name) for name in names}


def write_figures(folder, values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{folder.name}: {name} is not finite")
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


# RUNS

def prepare(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    return deck


def run_deck(deck):
    if ngspice_run.run(deck):
        raise MeasurementError(f"{deck.parent / 'run.log'}: ngspice failed")


def simulate(folder, text):
    run_deck(prepare(folder, text))


def integrator_run(folder, header, netlist):
    simulate(folder, integrator_deck(header, netlist))
    values = log_figures(folder, ["ota_gain_fast_db", "ota_ugb_fast_mhz", "ota_gain_slow_db", "ota_ugb_slow_mhz"])
    shares = {}
    for range_name, (low, high) in NOISE_BANDS.items():
        density, share = noise_figures(folder / f"noise_{range_name}.txt", low, high)
        values[f"noise_{range_name}_nv_rthz"] = density * 1e9
        shares[f"noise_resistor_share_{range_name}"] = share
    write_figures(folder, values)
    return shares


def passives_run(folder, header):
    measured = {}
    for label, text in (("corner", Path(header).read_text()), ("typical", typical_header(Path(header).read_text()))):
        run_folder = folder / label
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "header.spice").write_text(text)
        simulate(run_folder, passives_deck(run_folder / "header.spice"))
        measured[label] = log_figures(run_folder, ["r_wide_ohm", "r_narrow_ohm", "c_cmim_f"])
    write_figures(folder, {f"{kind}_ratio": measured["corner"][name] / measured["typical"][name]
                           for kind, name in (("rppd_wide", "r_wide_ohm"), ("rppd_narrow", "r_narrow_ohm"),
                                              ("cmim", "c_cmim_f"))})


def dac_run(folder, header, netlist, code):
    simulate(folder, dac_deck(header, netlist, code))
    write_figures(folder, log_figures(folder, ["rdac_ohm", "dac_level_v", "drive_level_v", "vref_v"]))


def comparator_run(folder, header, netlist, range_name, code, threshold):
    simulate(folder / "probe", comparator_deck(header, netlist, range_name, code, probe(range_name), 0.0))
    data = waveform.read_columns(folder / "probe" / "comparator.txt", ["time", "a", "cout"])
    offset = threshold_level(data["time"], data["a"], data["cout"], threshold)

    simulate(folder, comparator_deck(header, netlist, range_name, code, triangle(range_name), offset))
    data = waveform.read_columns(folder / "comparator.txt", ["time", "a", "cout", "p"])
    write_figures(folder, {"offset_mv": offset * 1e3, **comparator_figures(
        data["time"], data["a"], data["cout"], data["p"], offset, threshold, len(SLOPES[range_name]))})


def sampler_run(folder, header, netlist, range_name, threshold):
    simulate(folder, sampler_deck(header, netlist, range_name))
    slot, _, start, instants, _ = sampler_pattern(range_name)
    data = waveform.read_columns(folder / "sampler.txt", ["time", "p", "pq"])
    write_figures(folder, sampler_figures(data["time"], data["p"], data["pq"], start, slot, instants, threshold))


def nsq_run(folder, code, temperature):
    """f_c of nsq_core with the sampler at zero input, as nsq_osc measures it at the trim table's code."""
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(Path(nsq_trim.write_deck(folder, code, temperature, NSQ_RUN)))
    fc_fast, cycles = nsq_trim.measure(folder / "osc.txt", nsq_trim.SETTLE_FAST)
    return {"td_code": code, "fc_transistor_fast_mhz": fc_fast / 1e6, "cycles_transistor_fast": cycles}


def block_runs(setting):
    """Every block run at the corner, one after the other; the run folders and the figures to report."""
    folder, header, netlist = Path(setting["dir"]), setting["header"], setting["netlist"]
    code = nsq_trim.TRIM_CODES[setting["process"]]
    threshold = float(setting["vdd"]) / 2
    runs = {name: folder / name for name in ("integrator", "passives", "dac", "comparator_fast", "comparator_slow",
                                             "sampler_fast", "sampler_slow")}

    report = integrator_run(runs["integrator"], header, netlist)
    passives_run(runs["passives"], header)
    dac_run(runs["dac"], header, netlist, code)
    for range_name in ("fast", "slow"):
        comparator_run(runs[f"comparator_{range_name}"], header, netlist, range_name, code, threshold)
        sampler_run(runs[f"sampler_{range_name}"], header, netlist, range_name, threshold)
    report |= nsq_run(folder / "nsq", code, float(setting["temp"]))
    return runs, report


def block_figures(blocks):
    """The block parameters that the model ran with, for the report."""
    values = {}
    for range_name, block in blocks.items():
        values |= {
            f"ota_gain_{range_name}_db": 20 * math.log10(block.ota_gain),
            f"ota_ugb_{range_name}_mhz": block.ota_bandwidth / 1e6,
            f"comparator_offset_{range_name}_mv": block.comparator_offset * 1e3,
            f"comparator_rise_{range_name}_ns": block.comparator_rise * 1e9,
            f"comparator_fall_{range_name}_ns": block.comparator_fall * 1e9,
            f"comparator_reference_{range_name}_mv_ns": block.reference_slope * 1e-6,
            f"comparator_exponent_{range_name}": block.slope_exponent,
            f"chain_delay_{range_name}_ns": block.chain_delay * 1e9,
            f"latency_rise_{range_name}_ps": block.latency_rise * 1e12,
            f"latency_fall_{range_name}_ps": block.latency_fall * 1e12,
            f"slot_offset_spread_{range_name}_ps": (max(block.slot_offsets) - min(block.slot_offsets)) * 1e12,
        }
    fast = blocks["fast"]
    values |= {"r_x_kohm": fast.r_x / 1e3, "c_a_fast_pf": fast.c_a * 1e12, "r_dac_kohm": fast.r_dac / 1e3,
               "dac_ratio": fast.dac_ratio, "drive_ratio": fast.drive_ratio}
    return values


def measure():
    setting = environment()
    runs, report = block_runs(setting)
    blocks = parameters_from_runs(setting["corner"], runs)
    model = model_figures.run(blocks, SEED)
    model.pop("thermal_noise", None)

    fc_model = model["fc_alone_fast_mhz"]
    fc_transistor = report["fc_transistor_fast_mhz"]
    values = {
        "sndr_fast_db": model["sndr_fast_db"],
        "sndr_slow_db": model["sndr_slow_db"],
        "fc_error_pct": abs(fc_model / fc_transistor - 1) * 100,
        "fc_error_signed_pct": (fc_model / fc_transistor - 1) * 100,
        **report,
        **{name: value for name, value in model.items() if name not in ("sndr_fast_db", "sndr_slow_db")},
        **block_figures(blocks),
    }
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    values["cpu_seconds"] = sum(part.ru_utime + part.ru_stime for part in usage)
    return values


def main():
    try:
        values = measure()
    except (MeasurementError, RunFigureError, model_figures.FigureError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"model_bench.py: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    for line in ESTIMATES:
        print(f"estimate: {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
