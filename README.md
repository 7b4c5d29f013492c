# Diltak

Diltak is a time-quantized continuous-time delta-sigma modulator for the baseband receive path of a radio chip, on IHP SG13G2 from a 1.2 V supply. A first-order active-RC integrator drives a noise-shaped quantizer (NSQ): an asynchronous oscillatory pulse-width modulator whose comparator gain is set by its own limit cycle, with Tustin-derived G(s) and F(s) RC networks and a trimmed R_ELD around it. A poly-phase sampler takes the pulse p at f_Q = 8 f_s and rebuilds p_q, which drives a resistor DAC back into the integrator. The integrator and the NSQ each give one order of noise shaping. The fast range runs from a 200 MHz sampler clock (5 MHz band) and the slow range from 50 MHz (1 MHz band).

```
 vinp,vinn --Rin--+ vg (0.35 V)            nsq_core (drawn)
                  |                        +-----------------------------------------------------+
           Rs to  +--[ota, Cint bank]--Rx--+-- A node --[comparator]--[RC chain, td[1:0]]--+-- p  |
           vss    |   integrator           |  (C_A, NMOS sinks)                            |      |
                  |                        |     ^ F(p)   ^ G(p_q) ^ R_ELD(p_q)            |      |
                  |                        |     +--------+--------+-- drivers (vref)      |      |
                  +---------- Rdac <-------+-- DAC drivers (vref) <----------- p_q --------|--+   |
                                           +-----------------------------------------------|--|---+
                                                                                           v  |
                              bit[7:0] <-- retimer (clk0 rising) <-- s0..s7 <-- sampler (clk0..clk3)
```

## Results

nsq_core is drawn, and every bench that uses it simulates its extracted netlist: Magic's extraction of `build/layout/nsq_core.gds` with coupling capacitors under 1 fF lumped to ground (`make extract`). The OTA, integrator, sampler and retimer are schematics with junction areas and estimated wire loads. All runs are ngspice through `signoff`. The noise of the clocked loop is not in these runs, because ngspice's devices are silent in transient.

The table below comes from the whole `.ci/run` on a clean clone of commit 8f018df (`signoff run` on signoff/diltak.toml and signoff/nsq_core.toml, corners typ, slow_hot, slow_cold and fast_cold, mismatch where a row has samples), tabulated by `scripts/results_table.py`. Rows not met stand in `signoff/pending` with their reasons. Where is the corner of the worst value.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| nsq_fc_fast | nsq_osc.fc_fast_mhz | 120 to 220 MHz | 79.01 | slow_cold | not met |
| nsq_duty_gain_typical | nsq_gain.duty_gain_ratio_fast | 0.99 to 1.01 ratio | 0.9994 | typ | met |
| nsq_duty_gain_mismatch | nsq_mismatch.duty_gain_ratio_fast | 0.909 to 1.089 ratio | 0.9418 | slow_hot sample 8 | met |
| nsq_oscillates_mismatch | nsq_mismatch.cycles_fast | at least 4 cycles | 6 | slow_cold sample 12 | met |
| comparator_offset_sigma | comparator.offset_mv | at most 6 mV | 2.659 | typ, sigma of 32 samples | met |
| ota_dc_gain | integrator_loop.dc_gain_db | at least 50 dB | 53.64 | slow_hot | met |
| ota_unity_gain_bandwidth | integrator_loop.ugb_mhz | at least 200 MHz | 293.2 | slow_hot | met |
| ota_phase_margin | integrator_loop.pm_deg | at least 55 deg | 97.85 | slow_hot | met |
| ota_phase_margin_slow_range | integrator_loop.pm_slow_deg | at least 55 deg | 67.31 | fast_cold | met |
| cmfb_phase_margin | integrator_loop.cm_pm_deg | at least 45 deg | 60.59 | slow_cold | met |
| cmfb_phase_margin_slow_range | integrator_loop.cm_pm_slow_deg | at least 45 deg | 56.1 | fast_cold | met |
| modulator_dc_fast | modulator_dc.dc_error_fast_pct | at most 1 % of full scale | 1.027 | slow_cold | not met |
| modulator_dc_slow | modulator_dc.dc_error_slow_pct | at most 1 % of full scale | 2.452 | fast_cold | not met |
| startup_fast | modulator_dc.startup_fast_ns | at most 300 ns | 405 | slow_cold | not met |
| startup_slow | modulator_dc.startup_slow_ns | at most 1200 ns | 1555 | slow_cold | not met |
| modulator_sine_typical | modulator_sine.sndr_fast_db | at least 55 dB | 40.19 | typ | not met |
| power_fast | modulator_dc.power_fast_mw | at most 5 mW | 2.124 | typ | met |
| power_slow | modulator_dc.power_slow_mw | at most 2 mW | 1.184 | typ | met |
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
| sampler_aperture_area | sampler_aperture.pq_area_error_ps | at most 60 ps | 626.3 | slow_hot | not met |
| trim_table | nsq_osc.td_code_table_error | at most 0 codes | 0 | typ (slow_hot printed 0, then its slow-range run failed, so the sign-off took no value there) | not met in this run |
| nsq_fc_fast (nsq_core configuration) | nsq_osc.fc_fast_mhz | 120 to 220 MHz | 79.01 | slow_cold | not met |

The run ended in SIGNOFF FAIL in both configurations, on two items that were not on the pending list: the slow-range run of nsq_osc at slow_hot, whose 180 ns window after 120 ns of settling held only two whole cycles, so that nsq_fc_fast and trim_table gave no value there, and the schematic item of nsq_fc_fast in signoff/nsq_core.toml, which the sampler's missing layout opens. Both were mended after the run: the slow range now settles for 150 ns and measures over 300 ns, which at slow_hot gives fc_slow_mhz = 19.2 with trim_table met (`signoff sim` of nsq_osc at slow_hot after the run), and the item has its pending row. Nothing else moved. Every other failing item was on the pending list, and 88 pytest tests passed. The OTA, comparator, power, sampler bit-error and NSQ gain and mismatch rows are met with the drawn core, and the trim search agrees with the trim table at every corner. These rows are not met:

- nsq_fc_fast. On the schematic every corner locks inside 123 to 200 MHz with the T_d trim, but the drawn core is much slower. The wiring of the delay chain, the comparator and the F and G nodes takes typ to 116.5 MHz and the slow corners near 80 MHz even at the shortest code (`doc/design_notes.md`, "Limit cycle on the extracted core").
- sampler_aperture_area and modulator_sine_typical. The TSPC captures do not regenerate, so a p edge near a sampling instant moves a p_q edge while the retimer reads the whole slot. Three regenerating captures were tried and none resolved in time at every corner. In the same loop, p_q integrated over each slot reads 58 to 60 dB (`doc/design_notes.md`, "Regenerating capture not found").
- modulator_dc_fast at slow_cold and modulator_dc_slow at every corner but typ (up to 2.45% at fast_cold), and both start-up rows, whose 50 ns and 200 ns means still wander by about 1% after settling.
- The model and decimator rows, which are not built yet.

![Output spectrum](doc/spectrum_fast.png)

The spectrum of the modulator_sine run above (Hann window, 512 clocks) was drawn by `scripts/plot_spectrum.py` from that run's folder.

## Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and Netgen, Python 3 with NumPy (and matplotlib for the plots), and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`), which is printed by CI.

Run the whole modulator at typical, which prints SNDR (modulator_sine) and power (modulator_dc):

    make extract modulator

Run the tests (pytest on the measurement scripts, the layout and its extraction, then `signoff run` on every configuration in `signoff/`):

    make test

One bench at one corner: `make bench BENCH=nsq_osc CORNER=slow_hot`. The in-band error split of the sine record into sampler timing, DAC drive and loop shaping is `make sine-split` (schematic, outside CI).

`make crossed` runs the block benches at the crossed corners of signoff/crossed/diltak.toml (supply, temperature, MOS process and passives set apart), and modulator_dc at three of them, outside CI. Their figures are in `doc/design_notes.md`, "Crossed corners".

## Blocks

| Cell | Contents | MOS |
|---|---|---|
| ota | two-stage Miller OTA, PMOS input pair, resistive CMFB, range-switched bias from ibias | 22 |
| integrator | ota, Rin, Rs, Cint 0.5 pF and a 1.5 pF slow bank, shorted to the output by a transmission gate in the fast range | 30 |
| comparator | PMOS preamp into rppd loads, PMOS pair into an NMOS mirror, CMOS inverter output | 11 |
| nsq | A node with NMOS sinks, comparator, one RC stage with the T_d trim td[1:0] and a slow bank behind a transmission gate, vref pulse drivers, G(s), F(s), R_ELD with eld[1:0] | 55 |
| dac | vref inverters into rppd branches | 4 |
| nsq_core | nsq and dac, the drawn core | 59 |
| sampler | eight TSPC capture flip-flops (two subcircuits), matched phase splitters, NAND3 slot windows and a balanced OR tree | 218 |
| retimer | eight instances of one flip-flop on the clk0 rising edge | 88 |
| diltak | the whole modulator | 395 |

MOS counts are instances, counted by `scripts/mos_count.py`. The plan's budget of 320 MOS in the modulator and 200 in nsq_core with the sampler is not met (395 and 277), because of the matched sampler merge.

The T_d trim pins td1 and td0 follow eld0 on nsq, nsq_core and diltak. They switch 38 fF and 77 fF of cap_cmim onto the delay chain's RC node. nsq_osc in signoff/diltak.toml is the trim search (`scripts/nsq_trim.py`): it picks the code at the corner's process and supply at 27 C, the test temperature, aiming for 155 MHz, and then measures f_c at the corner's own temperature. The modulator benches run the code of their process from the same script's trim table, and the project row trim_table holds the search to that table. On the drawn core the search picks 00 at tt and ss and 11 at ff.

## Layout

nsq_core is drawn by `layout/nsq_core.py` on the kit's PCells with hand-placed wiring. `make layout` writes `build/layout/nsq_core.gds` and `make layout-image` redraws the picture below. The cell is 165.6 um by 171.8 um (28,438 um2), set by the capacitors. `signoff run signoff/nsq_core.toml` reports no DRC violation and an LVS match of 97 devices and 16 ports. The halves of the A-node networks (Rx, C_A, F, G, R_ELD and their switches) and of the DAC are mirrored about the vertical axis with equal wiring, the DAC branch resistors are interdigitated, and the comparator's two input pairs are common-centroid rows with dummies at their ends. The planted layout fault (`tests/faults/layout_f_plate.patch`) lifts the F capacitor's plate off the A node and is caught by LVS.

![nsq_core layout](doc/nsq_core_layout.png)

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| integrator_loop | OTA gain opened at its inputs, loop probe of the integrator, CMFB loop, both ranges | dc_gain_db, ugb_mhz, pm_deg, pm_slow_deg, cm_pm_deg, cm_pm_slow_deg, tail_headroom_mv |
| comparator | DC sweep loaded by the first delay stage, 32 mismatch samples | offset_mv |
| sampler | sampler and retimer, p stepped by T_Q through the eight instants, both ranges | bit_errors, pq_errors, slot_agreement_ps, latency_rise_ps, latency_fall_ps |
| sampler_aperture | p toggled near all eight instants, each decision point narrowed to 1 ps steps | pq_area_error_ps, aperture_ps, decision offsets |
| nsq_osc | command: trim search at 27 C, then nsq_core with the sampler at zero input, fast and slow range | td_code, td_code_table_error, fc_fast_mhz, fc_slow_mhz, n_fast, n_slow, cycles_fast |
| nsq_gain | duty of p_q over 50 limit cycles at +-0.25 of the NSQ full scale | duty_gain_ratio_fast |
| nsq_mismatch | one record from rest stepped through +0.25, -0.25 and zero, 60 ns a level and the last 100 ns at zero, 16 samples at slow_hot and slow_cold | duty_gain_ratio_fast, cycles_fast |
| modulator_dc | command: the whole modulator from a supply ramp at 0, +0.5 and -0.5 of full scale, both ranges at once | dc_error_*_pct, startup_*_ns, power_*_mw |
| modulator_sine | whole modulator, -6 dBFS sine, coherent record of 512 clocks, fast range | sndr_fast_db, p_q edge deviation and latencies, fc_loop_mhz |

signoff/nsq_core.toml (kind analog) runs nsq_osc at the trim table's code in the fast range only, with DRC, LVS and the layout fault.

The benches drive inputs through 100 Ohm per side and the four clock phases through 50 Ohm with 50 ps edges (200 ps in the slow range), and load each block with its next stage. The modulator output is read as the decimator would, just before each clk0 rising edge. SNDR is taken with a Hann window, the signal in its three bins and the noise per bin from the other in-band bins. Start-up and DC error use raised-cosine weighted means, which reject the limit-cycle carrier.

## CPU time

Each ngspice run is single-threaded. The seconds below are the time from each run's deck to its last log line in the `.ci/run` named above, on 8 cores, read by `scripts/bench_seconds.py` (command benches count each of their decks).

signoff/diltak.toml:

| Bench | Runs | Seconds | Seconds a run |
|---|---|---|---|
| comparator | 128 | 97 | 1 |
| integrator_loop | 4 | 18 | 4 |
| modulator_dc | 8 | 9898 | 1237 |
| modulator_sine | 1 | 2864 | 2864 |
| nsq_gain | 1 | 900 | 900 |
| nsq_mismatch | 32 | 6090 | 190 |
| nsq_osc | 16 | 2047 | 128 |
| sampler | 4 | 1073 | 268 |
| sampler_aperture | 4 | 1093 | 273 |
| total | 198 | 24079 | |

signoff/nsq_core.toml:

| Bench | Runs | Seconds | Seconds a run |
|---|---|---|---|
| nsq_osc | 4 | 587 | 147 |
| total | 4 | 587 | |

The run took 70 minutes of wall time, and `time` gave 352 minutes of user CPU for the whole `.ci/run`. By the table it is 411 CPU minutes, because with eight runs at once each run's wall time is longer than its CPU time. Either way it is far over the budget of 180 CPU minutes, which a 2-core machine needs to finish inside 120 minutes, and it stands in `signoff/pending` as ci_cpu_budget. The extracted core costs about 1.3 times the schematic per time point, nsq_mismatch (32 samples of 290 ns) and modulator_dc (8 runs of 1 to 3.2 us) take two thirds of it, and modulator_sine alone runs 48 minutes.

## Documents

- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/design_notes.md`: design failures met while building, with cause and fix.
