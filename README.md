# Diltak

Diltak is a time-quantized continuous-time delta-sigma modulator for the baseband receive path of a radio chip, on IHP SG13G2 from a 1.2 V supply. A first-order active-RC integrator drives a noise-shaped quantizer (NSQ): an asynchronous oscillatory pulse-width modulator whose comparator gain is set by its own limit cycle, with Tustin-derived G(s) and F(s) RC networks and a trimmed R_ELD around it. A poly-phase sampler takes the pulse p at f_Q = 8 f_s with regenerating captures. An early merge rebuilds p_q for G and R_ELD as soon as each decision is made, and a second merge two slots later drives a resistor DAC back into the integrator from the same resolved samples that the retimer reads. The integrator and the NSQ each give one order of noise shaping. The fast range runs from a 200 MHz sampler clock (5 MHz band) and the slow range from 50 MHz (1 MHz band).

```
 vinp,vinn --Rin--+ vg (0.35 V)            nsq_core (drawn)
                  |                        +-----------------------------------------------------+
           Rs to  +--[ota, Cint bank]--Rx--+-- A node --[comparator]--[RC chain, td[1:0]]--+-- p  |
           vss    |   integrator           |  (C_A, NMOS sinks)                            |      |
                  |                        |     ^ F(p)   ^ G(pq)  ^ R_ELD(pq)             |      |
                  |                        |     +--------+--------+-- drivers (vref)      |      |
                  +---------- Rdac <-------+-- DAC drivers (vref) <-- pq_dac               |      |
                                           +---------------------------|---------^---------|------+
                                                                       |         | pq      v p
                 sampler: eight regenerating master-slave captures on clk0..clk3 edges, early merge
                                                                       | s0..s7 (held a clock)
                 retimer: DAC merge, windows two slots after each instant --------> pq_dac, pqb_dac
                          first rank (0-3 at instant 6, 4-7 at instant 10), second rank at instant 12
                                                                       |
                                                                  bit[7:0], read at the clk0 rising edge
                                                                  two clocks after instant 0
```

## Results

nsq_core is drawn, and every bench that uses it simulates its extracted netlist: Magic's extraction of `build/layout/nsq_core.gds` with coupling capacitors under 1 fF lumped to ground (`make extract`). The OTA, integrator, sampler and retimer are schematics with junction areas and estimated wire loads. All runs are ngspice through `signoff`. The noise of the clocked loop is not in these runs, because ngspice's devices are silent in transient.

The figures below come from the whole `.ci/run` on a clean clone of commit e2fbfad (G's direct branch and R_ELD as long lines, trim codes 00, 00 and 10), with HOME empty and three slow-range sines running beside it. It ended in SIGNOFF OPEN for nsq_core and in SIGNOFF FAIL for diltak, whose one failing item not on the pending list was nsq_duty_gain_mismatch at slow_cold sample 4 (1.183). That row is on the pending list since, and no CI has run after it was added. Rows not met stand in `signoff/pending` with their reasons.

| Row | Bench figure | Limit | Figures (typ, slow_hot, slow_cold, fast_cold) | Status |
|---|---|---|---|---|
| sampler_bit_errors | sampler.bit_errors | at most 0 bits | 0, 0, 0, 0 | met |
| sampler_aperture_area | sampler_aperture.pq_area_error_ps | at most 60 ps | 28.6, 40.5, 37.1, 19.6 | met |
| nsq_fc_fast | nsq_osc.fc_fast_mhz | 120 to 220 MHz | 153.0, 104.2, 99.2, 160.0 | not met at the slow corners |
| trim_table | nsq_osc.td_code_table_error | at most 0 codes | 0, 0, 0, 0 | met |
| nsq_duty_gain_mismatch | nsq_mismatch.duty_gain_ratio_fast | 0.909 to 1.089, 16 samples at slow_hot and slow_cold | 0.940 to 0.999 at slow_hot, 0.934 to 1.183 at slow_cold | not met at slow_cold sample 4 |
| modulator_sine_typical | modulator_sine.sndr_fast_db | at least 55 dB | 57.8 at typ | met |
| modulator_dc_fast | modulator_dc.dc_error_fast_pct | at most 1 % | 0.690, 0.652, 0.568, 0.533 | met |
| modulator_dc_slow | modulator_dc.dc_error_slow_pct | at most 1 % | 0.781, 0.447, 0.365, 0.292 | met |
| power_fast, power_slow | modulator_dc.power_*_mw | at most 5 and 2 mW at typ | 2.60 and 1.40 at typ | met |
| startup_fast | modulator_dc.startup_fast_ns | at most 300 ns | 232.5, 393, 405, 405 | not met at the slow corners and fast_cold, out of reach in the lock |
| startup_slow | modulator_dc.startup_slow_ns | at most 1200 ns | 252.5, 262.5, 1530, 240.0 | not met at slow_cold |
| decimator_setup_slow, _fast | decimator_flow.setup_slack_*_ns | at least 0 ns | 0.386 slow, 1.728 fast | met |
| decimator_hold_slow, _fast | decimator_flow.hold_slack_*_ns | at least 0 ns | 0.276 slow, 0.155 fast | met |

In the sampler bench the DAC's slots agree within 0.48, 1.71, 1.91 and 0.83 ps at the four corners, and the pq_dac latencies of every measured edge lie within 2.0, 3.1, 3.9 and 1.4 ps (1709 and 1708 ps rising and falling at typ), and the bits change 2.01 to 2.25 ns after a clk0 rising edge, which the decimator registers as they arrive. Inside the loop at typ (modulator_sine) the pq_dac latencies are 1707 and 1701 ps, the worst p_q edge deviation is 3.0 ps and the limit cycle runs at 134.7 MHz. The early p_q follows its instant by 415 to 440 ps at typ and 280 to 681 ps over the corners (the model bench's sampler runs) and, being read while the captures still regenerate, can differ from the bits by a whole slot, which enters at the A node and is shaped. The capture regenerates with a time constant of 39 ps at typ, 81 ps at slow_hot, 147 ps at slow_cold and 22 ps at fast_cold (sampler_resolution, `signoff sim`, outside CI). The same run gave nsq_duty_gain_typical 0.994, at least 8 cycles in every mismatch sample, the OTA and CMFB rows (53.6 dB, 293 MHz, 97.9 and 67.3 degrees, 60.6 and 56.1 degrees at their worst corners), every decimator row met, and the model rows still missed (sndr_fast 48.7 dB at slow_hot, sndr_slow 54.7 dB at slow_hot, model_fc_agreement 31.7% at slow_cold and at least 22.8% elsewhere). `doc/datasheet.md` and its plots were written from the same run and from the slow-range sines below.

![Output spectrum](doc/spectrum_fast.png)

The spectrum of the modulator_sine run of commit e2fbfad (Hann window, 512 clocks, drawn core, schematic sampler, retimer and OTA) was drawn by `scripts/plot_spectrum.py` from that run's folder, through `make datasheet`.

## Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy (and matplotlib for the plots), SciPy and numba for the model, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`), which is printed by CI.

Run the whole modulator at typical, which prints SNDR (modulator_sine) and power (modulator_dc):

    make extract modulator

Run the tests (pytest on the measurement scripts, the layout's cut check and its extraction, then `signoff run` on every configuration in `signoff/`):

    make test

One bench at one corner: `make bench BENCH=nsq_osc CORNER=slow_hot`. The in-band error split of the sine record into sampler timing, DAC drive and loop shaping is `make sine-split` (schematic, outside CI). The slow range's SNDR on transistors is `make sine-slow` (signoff/long/diltak.toml, outside CI): three rows of at least 58 dB over 1 MHz at -6 dBFS, 293 kHz at typ, 293 kHz at tt, 1.08 V and 27 C, and 195 kHz at typ, each from a supply ramp with vref through 10 Ohm and its pad's 1 pF, 0.5 pF at each input and one sg13g2_inv_1 input and 5 fF on each bit. A run takes 140 to 165 CPU minutes, and the three run side by side. On this core they read 56.08 dB (293 kHz, typ; not met, its third harmonic at -58.7 dBc), 58.41 dB (1.08 V) and 60.16 dB (195 kHz), each record read by hand one clock early (doc/design_notes.md, Slow range on transistors); with the T the same deck read 55.07 and 56.66 dB at 1.08 V and 195 kHz. startup_slow at +0.4 V from power-up at typ, a scratch run, reads 2966 ns against 1200 (signoff/pending).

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
| sampler | eight regenerating master-slave captures (one subcircuit), a pulse buffer for each decision group, matched phase splitters, NAND3 slot windows and a balanced OR tree for the early p_q | 260 |
| retimer | phase splitters, NAND3 windows two slots after each instant and a balanced OR tree for pq_dac and pqb_dac, two ranks of pulsed latches with their pulse gates, static bit outputs | 266 |
| diltak | the whole modulator | 615 |

MOS counts are instances, counted by `scripts/mos_count.py`. The decimator is 1,221 standard cells (16,531 um2 on a 240 um by 240 um die) after the stock flow of the run named above. The plan's budget of 320 MOS in the modulator and 200 in nsq_core with the sampler is not met (615 and 319), because of the regenerating captures, the second merge and the second retimer rank.

The T_d trim pins td1 and td0 follow eld0 on nsq, nsq_core and diltak. They switch 38 fF and 77 fF of cap_cmim onto the delay chain's RC node. nsq_osc in signoff/diltak.toml is the trim search (`scripts/nsq_trim.py`): it picks the code at the corner's process and supply at 27 C, the test temperature, aiming for 155 MHz, and then measures f_c at the corner's own temperature. The modulator benches run the code of their process from the same script's trim table, and the project row trim_table holds the search to that table. On the drawn core the search picks 00 at tt and ss and 10 at ff.

## Model

`model/` is a Python model of the loop (NumPy, SciPy and numba), written after the time-based modulator paper of Tamaddon and Yavari (Sections 2.3 to 2.6) and the 1/k scaling paper (Section II). A linearized NSQ gives the limit cycle, k_app, NTF, STF and equation (9), and a time-domain loop on the f_Q grid gives SNDR at -6 dBFS over 20,480 clocks, f_c alone and in the loop, the integrator swing, the SNDR of both decimator inputs and the raised-cosine means at zero input. The bench `model` (`scripts/model_bench.py`) fills its block figures at each corner from short runs of the schematic OTA and sampler and of the extracted nsq_core (OTA gain and bandwidth, comparator delay against slope, chain delay, sampler latencies, DAC levels, kit passives, `.noise` of the input network), runs the transistor NSQ beside it and prints the model rows. Its thermal noise is an estimate from `.noise`. `make model` prints the figures of the typical set, and `doc/model.md` lists the equations, the parameters and the figures at every corner.

## Decimator

`rtl/decimator.sv` is a sinc3 (Hogenauer) decimator by 5 on the eight sampler bits, clocked by clk0, with a synchronous active-low reset. Its input bits are registered as they arrive and the input word once more, then three 13-bit integrators run at the clock rate and three combs at the output rate, in modular arithmetic. An output follows every fifth clock, five clocks of latency after the input word.

| Port | Direction | Description |
|---|---|---|
| clk | input | clk0, 200 MHz fast or 50 MHz slow |
| rst_n | input | synchronous reset, active low |
| weighted | input | 0 takes the count of ones per clock (0 to 8), 1 the two-clock polyphase sinc2 over the bits (0 to 64) |
| bits[7:0] | input | the retimer's word, bit k from sampling instant k of the clock two before |
| data[12:0] | output | 0 to 1000 at full scale with counts, 0 to 8000 with the weighted word |
| valid | output | high for the clock in which data changes |

The weighted word gives bit k of this clock the weight 8 - k and bit k of the last clock the weight k, a length-8 triangle over the f_Q stream. It removes the fold of the limit-cycle carrier's harmonics near multiples of f_s that the plain count suffers. `scripts/decimator_rtl.py` runs `tests/decimator_tb.sv` in Icarus against `scripts/decimator_reference.py`, the filter written as its 13-tap convolution, in both modes, on the words of `tests/cases/` (directed words, the retimed bits of a transistor modulator_sine run and the bits of the model's loop in both ranges, all written by `scripts/decimator_vectors.py`). The same bench resets the filter in mid-stream with unknown inputs and counts unknown output bits. `flow/decimator.sh` takes it through the kit's stock OpenROAD flow on sg13g2_stdcell at 200 MHz with a 5% derate, and reads setup and hold slack at the slow and fast corners one corner a session.

## Layout

nsq_core is drawn by `layout/nsq_core.py` on the kit's PCells with hand-placed wiring. `make layout` writes `build/layout/nsq_core.gds` and `make layout-image` redraws the picture below. The cell is 165.6 um by 171.8 um (28,438 um2), set by the capacitors. `signoff run signoff/nsq_core.toml` reports no DRC violation and an LVS match of 205 devices and 18 ports. The kit's TV1.d enclosure rule in that DRC passes a TopVia1 that lies half outside its TopMetal1, so `make vias` (`layout/via_cover.py`, run by `make test`) checks that every Via1 to TopVia2 cut lies wholly inside both its metals, and finds none outside. `tests/test_via_cover.py` draws such a TopVia1 from a planted patch (`tests/faults/layout_tv1_outside.patch`) and checks that the script reports it. The halves of the A-node networks (Rx, C_A, F, G, R_ELD and their switches) and of the DAC are mirrored about the vertical axis with equal wiring, the DAC branch resistors are interdigitated, and the comparator's two input pairs are common-centroid rows with dummies at their ends. The planted layout fault (`tests/faults/layout_f_plate.patch`) lifts the F capacitor's plate off the A node and is caught by LVS.

![nsq_core layout](doc/nsq_core_layout.png)

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| integrator_loop | OTA gain opened at its inputs, loop probe of the integrator, CMFB loop, both ranges | dc_gain_db, ugb_mhz, pm_deg, pm_slow_deg, cm_pm_deg, cm_pm_slow_deg, tail_headroom_mv |
| comparator | DC sweep loaded by the first delay stage, 32 mismatch samples | offset_mv |
| sampler | sampler and retimer, p stepped by T_Q through the eight instants, both ranges | bit_errors, pq_errors, slot_agreement_ps, latency_rise_ps, latency_fall_ps of pq_dac |
| sampler_aperture | p toggled near all eight instants, each decision point narrowed to 1 ps steps | pq_area_error_ps (pq_dac against the bits), early_pq_area_error_ps, aperture_ps, decision offsets |
| sampler_resolution | p edge bisected to 10 fs about the decision point of instant 0, no row, not run by CI | tau_ps, t0_ps, decision_offset_ps and the points of the fit |
| nsq_osc | command: trim search at 27 C, then nsq_core with the sampler at zero input, fast and slow range | td_code, td_code_table_error, fc_fast_mhz, fc_slow_mhz, n_fast, n_slow, cycles_fast |
| nsq_gain | duty of p_q over 50 limit cycles at +-0.25 of the NSQ full scale | duty_gain_ratio_fast |
| nsq_mismatch | one record from rest stepped through +0.25, -0.25 and zero, 60 ns a level and the last 100 ns at zero, 16 samples at slow_hot and slow_cold | duty_gain_ratio_fast, cycles_fast |
| modulator_dc | command: the whole modulator from a supply ramp at 0, +0.5 and -0.5 of full scale, the fast range and then the slow range | dc_error_*_pct, startup_*_ns, power_*_mw |
| modulator_sine | whole modulator, -6 dBFS sine, coherent record of 512 clocks, fast range | sndr_fast_db, p_q edge deviation and latencies, fc_loop_mhz |
| decimator_rtl | command: Icarus testbench of the decimator against its reference, both input modes, mid-stream reset | failures, checked, unknown_outputs |
| decimator_flow | command: stock OpenROAD flow on sg13g2_stdcell, slack read at the slow and fast corners | route_violations, setup_slack_*_ns, hold_slack_*_ns |
| model | command: OTA AC and `.noise`, kit passives, DAC levels, comparator and chain of the extracted core at three A-node slopes, sampler latency, the NSQ's f_c on transistors, then the Python model of both ranges | sndr_fast_db, sndr_slow_db, fc_error_pct and the model's figures |

signoff/nsq_core.toml (kind analog) runs nsq_osc at the trim table's code in the fast range only, with DRC, LVS and the layout fault.

The benches drive inputs through 100 Ohm per side and the four clock phases through 50 Ohm with 50 ps edges (200 ps in the slow range), and load each block with its next stage. The modulator output is read as the decimator would, just before each clk0 rising edge. SNDR is taken with a Hann window, the signal in its three bins and the noise per bin from the other in-band bins. Start-up and DC error use raised-cosine weighted means, which reject the limit-cycle carrier.

## CPU time

Each ngspice run is single-threaded. The seconds below are the time from each run's deck to its last log line in the clean-clone `.ci/run` of commit e2fbfad, on 8 cores, read by `scripts/bench_seconds.py` (command benches count each of their decks). Five slow-range sines (three of this core, two of the core with the T) ran beside that CI on the same cores for most of it, so these are wall seconds of shared cores and read high against the CPU time the benches need: the clean-clone CI of 5c12edc, the same benches on the core with the T and no other runs on the machine, counted 20,324 seconds. modulator_dc runs the fast range and then the slow range of a corner.

signoff/diltak.toml:

| Bench | Runs | Seconds | Seconds a run |
|---|---|---|---|
| comparator | 128 | 114 | 1 |
| integrator_loop | 4 | 17 | 4 |
| model | 44 | 1021 | 23 |
| modulator_dc | 8 | 17683 | 2210 |
| modulator_sine | 1 | 5121 | 5121 |
| nsq_gain | 1 | 1285 | 1285 |
| nsq_mismatch | 32 | 9594 | 300 |
| nsq_osc | 17 | 3118 | 183 |
| sampler | 4 | 1732 | 433 |
| sampler_aperture | 4 | 1707 | 427 |
| total | 243 | 41392 | |

signoff/nsq_core.toml: nsq_osc, 4 runs, 476 seconds.

- decimator_flow took 3 min 29 s of user CPU in a scratch run of `flow/decimator.sh`; its folder holds no ngspice deck, so the table does not count it.
- sampler_resolution has no row, so CI does not run it. One run at one corner takes 505 to 603 CPU seconds.

The whole `.ci/run` of e2fbfad took 1 h 59 min 24 s of wall time and 543 CPU minutes (GNU time: 32,482 s user and 89 s system), with the runs above beside it, over the project's 100 minutes of wall time and the 180 CPU minutes for a 2-core machine. The clean-clone CI of 5c12edc, with no other runs on the machine, took 1 h 2 min and 349 CPU minutes. The wall time is set by modulator_dc's corners (fast range, then slow range) and modulator_sine, both started about half an hour into this sign-off behind the block benches. The slow-range sines (make sine-slow) are not part of CI. The modulator has 615 MOS, of which the sampler and retimer are 526. ci_cpu_budget stays on the pending list.

## Documents

- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/design_notes.md`: design failures met while building, with cause and fix.
- `doc/datasheet.md`: the datasheet, written with its plots by `make datasheet` from one whole CI run.
- `doc/model.md`: the Python model, its equations, its bench, and its figures at every corner and for the typical set.
