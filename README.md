# Diltak

Diltak is a time-quantized continuous-time delta-sigma modulator for the baseband receive path of a radio chip, on IHP SG13G2 from a 1.2 V supply. A first-order active-RC integrator drives a noise-shaped quantizer (NSQ): an asynchronous oscillatory pulse-width modulator whose comparator gain is set by its own limit cycle, with Tustin-derived G(s) and F(s) RC networks and a trimmed R_ELD around it. A poly-phase sampler takes the pulse p at f_Q = 8 f_s and rebuilds p_q, which drives a resistor DAC back into the integrator. The integrator and the NSQ each give one order of noise shaping. The fast range runs from a 200 MHz sampler clock (5 MHz band) and the slow range from 50 MHz (1 MHz band).

```
 vinp,vinn --Rin--+ vg (0.35 V)            nsq_core
                  |                        +-----------------------------------------------------+
           Rs to  +--[ota, Cint bank]--Rx--+-- A node --[comparator]--[delay chain]--+-- p       |
           vss    |   integrator           |  (C_A, NMOS sinks)                      |           |
                  |                        |     ^ F(p)   ^ G(p_q) ^ R_ELD(p_q)      |           |
                  |                        |     +--------+--------+-- drivers (vref)|           |
                  +---------- Rdac <-------+-- DAC drivers (vref) <----------- p_q --|--+        |
                                           +-----------------------------------------|--|--------+
                                                                                     v  |
                              bit[7:0] <-- retimer (clk0 rising) <-- s0..s7 <-- sampler (clk0..clk3)
```

## Results

All figures are from the schematic with junction areas and estimated wire loads, simulated by ngspice through `signoff`. Each names the bench and corner that made it. The noise of the clocked loop is not in these runs: ngspice's devices are silent in transient.

The table below comes from the whole `signoff run signoff/diltak.toml` that `.ci/run` made on a clean clone of commit 2531d72 (schematic, corners typ, slow_hot, slow_cold and fast_cold, mismatch where a row has samples). Rows not met stand in `signoff/pending` with their reasons. Where is the corner of the worst value.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| nsq_fc_fast | nsq_osc.fc_fast_mhz | 120 to 220 MHz | 92.04 | slow_cold | not met |
| nsq_duty_gain_typical | nsq_gain.duty_gain_ratio_fast | 0.99 to 1.01 ratio | 1.008 | typ | met |
| nsq_duty_gain_mismatch | nsq_mismatch.duty_gain_ratio_fast | 0.909 to 1.089 ratio | 0.9625 | slow_hot sample 7 | met |
| nsq_oscillates_mismatch | nsq_mismatch.cycles_fast | at least 4 cycles | 8 | slow_cold sample 1 | met |
| comparator_offset_sigma | comparator.offset_mv | at most 6 mV | 4.277 | fast_cold, sigma of 32 samples | met |
| ota_dc_gain | integrator_loop.dc_gain_db | at least 50 dB | 53.64 | slow_hot | met |
| ota_unity_gain_bandwidth | integrator_loop.ugb_mhz | at least 200 MHz | 293.5 | slow_hot | met |
| ota_phase_margin | integrator_loop.pm_deg | at least 55 deg | 97.96 | slow_hot | met |
| ota_phase_margin_slow_range | integrator_loop.pm_slow_deg | at least 55 deg | 67.38 | fast_cold | met |
| cmfb_phase_margin | integrator_loop.cm_pm_deg | at least 45 deg | 60.64 | slow_cold | met |
| cmfb_phase_margin_slow_range | integrator_loop.cm_pm_slow_deg | at least 45 deg | 56.13 | fast_cold | met |
| modulator_dc_fast | modulator_dc.dc_error_fast_pct | at most 1 % of full scale | 1.892 | slow_hot | not met |
| modulator_dc_slow | modulator_dc.dc_error_slow_pct | at most 1 % of full scale | 1.894 | typ | not met |
| startup_fast | modulator_dc.startup_fast_ns | at most 300 ns | 398.1 | slow_cold | not met |
| startup_slow | modulator_dc.startup_slow_ns | at most 1200 ns | 1490 | typ | not met |
| modulator_sine_typical | modulator_sine.sndr_fast_db | at least 55 dB | 39.01 | typ | not met |
| power_fast | modulator_dc.power_fast_mw | at most 5 mW | 1.606 | typ | met |
| power_slow | modulator_dc.power_slow_mw | at most 2 mW | 0.6286 | typ | met |
| sndr_fast | model.sndr_fast_db | at least 58 dB | not measured | | |
| sndr_slow | model.sndr_slow_db | at least 58 dB | not measured | | |
| sndr_slow_stretch | model.sndr_slow_db | at least 66 dB | not measured | | |
| model_fc_agreement | model.fc_error_pct | at most 8 % | not measured | | |
| decimator_bench | decimator_rtl.failures | at most 0 outputs | not measured | | |
| decimator_bench_coverage | decimator_rtl.checked | at least 1000 outputs | not measured | | |
| decimator_reset | decimator_rtl.unknown_outputs | at most 0 outputs | not measured | | |
| decimator_route | decimator_flow.route_violations | at most 0 violations | not measured | | |
| decimator_setup_slow | decimator_flow.setup_slack_slow_ns | at least 0 ns | not measured | | |
| decimator_setup_fast | decimator_flow.setup_slack_fast_ns | at least 0 ns | not measured | | |
| decimator_hold_slow | decimator_flow.hold_slack_slow_ns | at least 0 ns | not measured | | |
| decimator_hold_fast | decimator_flow.hold_slack_fast_ns | at least 0 ns | not measured | | |
| sampler_bit_errors | sampler.bit_errors | at most 0 bits | 0 | typ | met |
| sampler_aperture_area | sampler_aperture.pq_area_error_ps | at most 60 ps | 177.1 | typ (slow_hot prints no figure: its sweep misses the decision point) | not met |

![Output spectrum](doc/spectrum_fast.png)

The spectrum of the modulator_sine run above (Hann window, 512 clocks) was drawn by `scripts/plot_spectrum.py` from that run's folder. The in-band floor is flat up to about 20 MHz, where first-order shaping of the outer loop would already be expected to pull it down.

## Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`), which is printed by CI.

Run the whole modulator at typical, which prints SNDR (modulator_sine) and power (modulator_dc):

    make modulator

Run the tests (pytest on the measurement scripts, then `signoff run` on every configuration in `signoff/`):

    make test

One bench at one corner: `make bench BENCH=nsq_osc CORNER=slow_hot`.

## Blocks

| Cell | Contents | MOS |
|---|---|---|
| ota | two-stage Miller OTA, PMOS input pair, resistive CMFB, range-switched bias from ibias | 22 |
| integrator | ota, Rin, Rs, Cint 0.5 pF and a 1.5 pF slow bank with NMOS switches | 28 |
| comparator | PMOS preamp into rppd loads, PMOS pair into an NMOS mirror, CMOS inverter output | 11 |
| nsq | A node with NMOS sinks, comparator, one-stage RC delay chain with the T_d trim td[1:0], vref pulse drivers, G(s), F(s), R_ELD with eld[1:0] | 52 |
| dac | vref inverters into rppd branches | 4 |
| nsq_core | nsq and dac | 56 |
| sampler | eight TSPC capture flip-flops, matched phase splitters, NAND3 slot windows and a balanced OR tree | 218 |
| retimer | eight flip-flops on the clk0 rising edge | 88 |
| diltak | the whole modulator | 390 |

The plan's budget of 320 MOS in the modulator and 200 in nsq_core with the sampler is not met (390 and 274). The sampler merge was rebuilt for equal pq timing over the eight slots, which costs 78 MOS more than the first merge (`doc/design_notes.md`).

MOS counts are instances, counted by `scripts/mos_count.py`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| integrator_loop | OTA gain opened at its inputs, loop probe of the integrator, CMFB loop, both ranges | dc_gain_db, ugb_mhz, pm_deg, pm_slow_deg, cm_pm_deg, cm_pm_slow_deg, tail_headroom_mv |
| comparator | DC sweep loaded by the first delay stage, 32 mismatch samples | offset_mv |
| sampler | sampler and retimer, p stepped by T_Q through the eight instants, both ranges | bit_errors, pq_errors, latency_ps |
| sampler_aperture | p edges swept in 5 ps steps through instants 3 and 7 | pq_area_error_ps, aperture_ps |
| nsq_osc | nsq_core with the sampler at zero input, fast and slow range, at the trim code chosen at tt (10) | fc_fast_mhz, fc_slow_mhz, n_fast, n_slow, cycles_fast |
| nsq_gain | duty of p_q over 50 limit cycles at +-0.25 of the NSQ full scale | duty_gain_ratio_fast |
| nsq_mismatch | the same over 12 cycles, and zero input, 16 samples at slow_hot and slow_cold | duty_gain_ratio_fast, cycles_fast |
| modulator_dc | whole modulator from a supply ramp, 0, +0.5 and -0.5 of full scale, both ranges | dc_error_*_pct, startup_*_ns, power_*_mw |
| modulator_sine | whole modulator, -6 dBFS sine, coherent record of 512 clocks, fast range | sndr_fast_db |

The benches drive inputs through 100 Ohm per side and the four clock phases through 50 Ohm with 50 ps edges (200 ps in the slow range), and load each block with its next stage. The modulator output is read as the decimator would, just before each clk0 rising edge. SNDR is taken with a Hann window, the signal in its three bins and the noise per bin from the other in-band bins. Start-up and DC error use raised-cosine weighted means, which reject the limit-cycle carrier.

The T_d trim pins td1 and td0 follow eld0 on nsq, nsq_core and diltak. The decks tie them to the code that the trim search picks for their process (10 at tt, 00 at ss for nsq_mismatch). `scripts/nsq_trim.py` is the trim search as a command bench: it picks the code at the corner's process and supply at 27 C, aiming for 155 MHz, then measures f_c at the corner's own temperature in both ranges, and prints td_code beside the nsq_osc figures. In a schematic run at every corner it gives 126.3 to 199.9 MHz (`doc/design_notes.md`). The configuration still runs nsq_osc as a plain deck at code 10.

## CPU time

Each ngspice run is single-threaded. The seconds below are the time from each run's deck to its last log line in the same `.ci/run` of commit 2531d72, on 8 cores, read by `scripts/bench_seconds.py`. The plan's budget was about 140 CPU minutes. This run took 285 minutes, because nsq_mismatch at the slow corners takes about 5 minutes a sample and the whole-modulator runs 22 to 30 minutes each, and the whole `.ci/run` took 51 minutes of wall time.

| Bench | Runs | Seconds | Seconds a run |
|---|---|---|---|
| comparator | 128 | 63 | 0 |
| integrator_loop | 4 | 11 | 3 |
| modulator_dc | 4 | 5147 | 1287 |
| modulator_sine | 1 | 1720 | 1720 |
| nsq_gain | 1 | 479 | 479 |
| nsq_mismatch | 32 | 7921 | 248 |
| nsq_osc | 4 | 955 | 239 |
| sampler | 4 | 527 | 132 |
| sampler_aperture | 2 | 276 | 138 |
| total | 180 | 17100 | |

## Layout

nsq_core is drawn by `layout/nsq_core.py` on the kit's PCells with hand-placed wiring. `make layout` writes `build/layout/nsq_core.gds`, and `make layout-image` redraws the picture below. The cell is 165.6 um by 155.3 um (25,721 um2), set by the capacitors, and `signoff run signoff/nsq_core.toml --only drc,lvs` reports no DRC violation and an LVS match of 90 devices and 14 ports. The two halves of the A-node networks are mirrored about the vertical axis, the comparator and delay chain sit in the reserved region between the capacitors, and the resistor field with the drivers lies below.

On the extracted core, nsq_osc at typ gives fc_fast_mhz = 90.5 against 136.2 from the schematic without wire loads, so nsq_fc_fast is missed after layout (`doc/design_notes.md`).

![nsq_core layout](doc/nsq_core_layout.png)

## Documents

- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/design_notes.md`: design failures met while building, with cause and fix.
