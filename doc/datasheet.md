# Diltak datasheet

Written by `scripts/datasheet.py` from the whole `.ci/run` on a clean clone of commit e2fbfad. Do not edit it by hand: rerun the script on that run instead.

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
| td[1:0] | input | static trim of the loop delay by MOS process, 00 at tt, 00 at ss and 10 at ff |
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
| Power at typ (transistors) | 2.60 mW | 1.40 mW |

## Rows

Each row's worst value over the corners typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs), with mismatch samples where the row has them. Rows not met stand in `signoff/pending` with their reasons, and the stretch row gates nothing. Model figures carry thermal noise estimated from `.noise`, because ngspice's devices are silent in transient.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| nsq_fc_fast | 120 to 220 MHz | 99.22 | slow_cold | extracted nsq_core, schematic sampler | not met |
| nsq_duty_gain_typical | 0.99 to 1.01 ratio | 0.9938 | typ | extracted nsq_core, schematic sampler | met |
| nsq_duty_gain_mismatch | 0.909 to 1.089 ratio | 1.183 | slow_cold sample 4 | extracted nsq_core, schematic sampler | not met |
| nsq_oscillates_mismatch | at least 4 cycles | 8 | slow_cold sample 1 | extracted nsq_core, schematic sampler | met |
| comparator_offset_sigma | at most 6 mV | 2.659 | typ, sigma of 32 samples | schematic | met |
| ota_dc_gain | at least 50 dB | 53.64 | slow_hot | schematic | met |
| ota_unity_gain_bandwidth | at least 200 MHz | 293.2 | slow_hot | schematic | met |
| ota_phase_margin | at least 55 deg | 97.85 | slow_hot | schematic | met |
| ota_phase_margin_slow_range | at least 55 deg | 67.31 | fast_cold | schematic | met |
| cmfb_phase_margin | at least 45 deg | 60.59 | slow_cold | schematic | met |
| cmfb_phase_margin_slow_range | at least 45 deg | 56.1 | fast_cold | schematic | met |
| modulator_dc_fast | at most 1 % of full scale | 0.6904 | typ | extracted nsq_core, schematic OTA, sampler and retimer | met |
| modulator_dc_slow | at most 1 % of full scale | 0.781 | typ | extracted nsq_core, schematic OTA, sampler and retimer | met |
| startup_fast | at most 300 ns | 405 | slow_cold | extracted nsq_core, schematic OTA, sampler and retimer | not met |
| startup_slow | at most 1200 ns | 1530 | slow_cold | extracted nsq_core, schematic OTA, sampler and retimer | not met |
| modulator_sine_typical | at least 55 dB | 57.82 | typ | extracted nsq_core, schematic OTA, sampler and retimer | met |
| power_fast | at most 5 mW | 2.602 | typ | extracted nsq_core, schematic OTA, sampler and retimer | met |
| power_slow | at most 2 mW | 1.401 | typ | extracted nsq_core, schematic OTA, sampler and retimer | met |
| sndr_fast | at least 58 dB | 48.73 | slow_hot | model, from block runs on the extracted nsq_core and the schematic OTA and sampler | not met |
| sndr_slow | at least 58 dB | 54.75 | slow_hot | model, from block runs on the extracted nsq_core and the schematic OTA and sampler | not met |
| sndr_slow_stretch | at least 66 dB | 54.75 | slow_hot | model, from block runs on the extracted nsq_core and the schematic OTA and sampler | stretch, not met |
| model_fc_agreement | at most 8 % | 31.65 | slow_cold | model, from block runs on the extracted nsq_core and the schematic OTA and sampler | not met |
| decimator_bench | at most 0 outputs | 0 | typ | RTL in Icarus | met |
| decimator_bench_coverage | at least 1000 outputs | 3198 | typ | RTL in Icarus | met |
| decimator_reset | at most 0 outputs | 0 | typ | RTL in Icarus | met |
| decimator_route | at most 0 violations | 0 | typ | stock flow on sg13g2_stdcell | met |
| decimator_setup_slow | at least 0 ns | 0.3863 | typ | stock flow on sg13g2_stdcell | met |
| decimator_setup_fast | at least 0 ns | 1.728 | typ | stock flow on sg13g2_stdcell | met |
| decimator_hold_slow | at least 0 ns | 0.2755 | typ | stock flow on sg13g2_stdcell | met |
| decimator_hold_fast | at least 0 ns | 0.155 | typ | stock flow on sg13g2_stdcell | met |
| sampler_bit_errors | at most 0 bits | 0 | typ | schematic | met |
| sampler_aperture_area | at most 60 ps | 40.55 | slow_hot | schematic | met |
| trim_table | at most 0 codes | 0 | typ | extracted nsq_core, schematic sampler | met |
| nsq_fc_fast (nsq_core) | 120 to 220 MHz | 99.22 | slow_cold | extracted nsq_core, schematic sampler | not met |

The slow range on transistors, outside CI (make sine-slow on commit 7767174 (293 kHz at typ: e2fbfad), read by hand as doc/design_notes.md, Slow range on transistors, says: extracted nsq_core, schematic OTA, sampler and retimer, no device noise): SNDR over 1 MHz at -6 dBFS from 512 clocks of the bits after 1 us, Hann window, from a supply ramp, vref through 10 Ohm, 0.5 pF at each input and one sg13g2_inv_1 input and 5 fF on each bit, at least 58 dB:

| Row | Tone and corner | SNDR (dB) | Signal (dBFS) | Status |
|---|---|---|---|---|
| modulator_sine_slow_typical | 293 kHz, typ (tt, 1.2 V, 27 C) | 56.08 | -6.10 | not met |
| modulator_sine_slow_low_supply | 293 kHz, tt, 1.08 V, 27 C | 58.41 | -6.11 | met |
| modulator_sine_slow_bin2_typical | 195 kHz, typ | 60.16 | -6.10 | met |

## Area

| Block | Area |
|---|---|
| nsq_core, drawn (NSQ, networks and DAC) | 28,438 um2 |
| Decimator, standard cells placed by the stock flow | 17,195 um2 on a 57,600 um2 die |

The OTA, the sampler and the retimer are not drawn.

## Plots

![Output spectrum](spectrum_fast.png)

The transistor spectrum of modulator_sine at typ in the same run (bits, Hann window, 512 clocks, extracted nsq_core).

![SNDR against input level](datasheet_sndr_level.png)

SNDR of the model against the input level at the worst corner of each range in the model bench (slow_hot fast, slow_hot slow), with the block figures that the bench measured there:

| Level (dBFS) | Fast, slow_hot (dB) | Slow, slow_hot (dB) |
|---|---|---|
| -60 | 6.1 | 13.1 |
| -50 | 16.0 | 14.3 |
| -40 | 23.7 | 21.4 |
| -30 | 34.4 | 36.1 |
| -20 | 44.6 | 39.3 |
| -12 | 51.4 | 46.0 |
| -6 | 48.7 | 54.7 |
| -3 | 49.3 | 51.8 |
| -1 | 45.1 | 50.9 |

The model's NSQ alone differs from the transistors in f_c by 28.4% at typ, 22.8% at slow_hot, 31.7% at slow_cold and 25.0% at fast_cold (row model_fc_agreement). Where that row is missed, these curves belong to a loop whose limit cycle is not the transistors' own. The transistor SNDR at typ is the row modulator_sine_typical above.

![Limit cycle over the corners](datasheet_fc_corners.png)

The limit cycle of the NSQ alone at zero input, fast range, on transistors (nsq_osc, extracted nsq_core at the trim table's code) and in the model bench, and the model's loop at zero input.

![nsq_core layout](nsq_core_layout.png)

The drawn nsq_core (`layout/nsq_core.py`, picture by `make layout-image`).
