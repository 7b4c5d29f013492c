# Python model

The model in `model/` describes the modulator twice. A linearized NSQ gives the limit cycle, k_app, the NTF and STF and equation (9) in closed form. A time-domain loop, compiled with numba, runs the differential circuit of the netlists on a fine time grid with the sampler's f_Q grid, and gives SNDR, f_c, the decimator inputs, the integrator swing and the raised-cosine means. Both read one set of block figures (`model/parameters.py`), one set a range. The papers cited are M. Tamaddon and M. Yavari, "High-performance time-based continuous-time sigma-delta modulators using single-opamp resonator and noise-shaped quantizer" (2016), called the time-based modulator paper below, and the conference paper on limiting the input swing of integrators in sigma-delta modulators by 1/k scaling, called the 1/k scaling paper.

    python3 -m model             # figures of both ranges with the typical set, name = value
    python3 -m model slowdown    # limit cycle alone and in the loop for C_int times 1, 2 and 4
    python3 -m pytest -q tests/test_model.py tests/test_model_faults.py
    signoff sim signoff/diltak.toml model --corner slow_hot --out build/sim/model_slow_hot

## Linearized NSQ

Each equation is one function of `model/linear.py`, named as the paper writes it.

| Function | Equation | Time-based modulator paper |
|---|---|---|
| `phase_condition`, `omega_c` | omega_c T_d = pi - atan(omega_c/omega_a), equation (2), solved without the omega_c >> omega_a approximation of equation (3) | Section 2.3, Analysis of the asynchronous oscillatory VTC |
| `omega_c_large_ratio` | omega_c = pi/(2 T_d), equation (3) | Section 2.3 |
| `delay_tustin` | E(s) = (2 - s T_d)/(2 + s T_d) | Section 2.3, Table 1 |
| `k_app` | k_app = sqrt(1 + (omega_c/omega_a)^2), equation (5) | Section 2.4, Approximation of the comparator gain |
| `ntf_nsq` | NTF of the NSQ alone, equation (6) | Section 2.5, Noise-shaping concept in the oscillatory VTC |
| `ntf_loop`, `stf_loop` | NTF = (1 + k A E F)/(1 + k A E (F + S (G + k_ELD + H))), STF = S k A E H over the same denominator | Section 3.2, Table 5, with L_f = 1 |
| `snr_equation_9` | SNR of equation (9) with L_eff = 2 | Section 3.2 |
| `integrator_swing` | peak of each OTA output: level times the NSQ full scale, plus half the carrier triangle I_dac/(2 C_int f_c), over two | our estimate, no paper |
| `one_over_k`, `scaled_integrator` | k = peak swing over the allowed swing, C_int times k and R_x over k | 1/k scaling paper, Section II |

Table 5 feeds the input forward to the NSQ as well, so its STF has 1 + H where ours has H. We add k_ELD beside G, and S(s), the sampler's mean latency plus half a slot, on every path that p_q drives (G, R_ELD and the DAC). A(s) = omega_a/(s + omega_a) takes omega_a from all the DC conductance on the A node (R_x, G, R_ELD and the sink) over C_A. H(s) is the integrator from p_q to the A node in units of the G driver's current, with the OTA's finite DC gain.

`limit_cycle` solves the phase condition of the whole linearized loop, A E (F + S (G + k_ELD + H)) = -1/k_app, as equation (1) does for the VTC alone, with or without H. `ntf_slope` fits |NTF| over the upper decade of the band.

`model/tustin.py` maps the first-order low-pass L(z) = 1/(1 - z^-1) to L(s) by z = (1 + sT/2)/(1 - sT/2), takes G = L/(1 + L) as equation (8) does and F = 1 - G. Normalized (T = 1) this gives G = (s/3 + 2/3)/(s + 2/3) and F = (2s/3)/(s + 2/3), Table 2 of Section 2.5 to its rounding. scipy's `bilinear` maps L(s) back to L(z) in the tests. `denormalize` scales s by the network period T, and T = tau/1.5 = 4 ns puts the pole on the 6 ns of cells/nsq.spice (16 ns and 24 ns in the slow range).

## Time-domain loop

`model/loop.py` builds the differential state-space model of the netlists with five states: the integrator output w (outn - outp, which drives the A node through R_x), the virtual-ground difference, the A node, the middle node of the G tee and the voltage on C_F. It is discretized exactly (matrix exponential) over steps of T_Q/32, and a driver edge inside a step enters as the mean level over the step.

- The integrator is Rin (with the 100 Ohm source), Rdac, Rs and C_int around a single-pole OTA of the given DC gain and unity-gain frequency, with a capacitance at each virtual ground.
- The A node carries R_x, C_A, the sink's output conductance, the direct G branch and the RC tee, R_ELD and the series R_F C_F.
- The comparator decides where the A node crosses its offset. Its delay is the reference delay times (reference slope / A-node slope)^0.5, separately for a rising and a falling p, plus the chain delay. A crossing back before the last edge has left the chain swallows that pulse.
- The sampler reads p at each of the eight instants a clock (with per-slot offsets) and moves p_q after the rising or the falling latency.
- G, R_ELD and the DAC take p_q and F takes p. The DAC level is the driver level into Rdac. Without the integrator the A node's input is a fixed voltage, as in nsq_osc.
- Thermal noise enters at the input as a seeded white sequence, one value a slot, of the given density. The density is an estimate, and every output says so.

Runs start from rest and are repeatable for one seed. Records are counted in clocks.

## Parameters

One frozen dataclass, `Blocks`, holds one range at one corner. `typical_fast()` and `typical_slow()` hold the typical set below, which `python3 -m model`, the studies and the tests use. The model bench fills `Blocks` at its own corner from block runs instead (next section).

| Figure | Fast | Slow | Source of the typical set |
|---|---|---|---|
| f_Q, band | 1.6 GHz, 5 MHz | 400 MHz, 1 MHz | operating points |
| Rin, Rs, source | 20 kOhm, 23.3 kOhm, 100 Ohm | same | cells/integrator.spice, benches |
| C_int | 0.5 pF | 2.0 pF | cells/integrator.spice (with the 1.5 pF bank) |
| Virtual-ground capacitance | 0.5 pF | 0.5 pF | estimate from the feedback factor of about 0.5 in the design notes |
| OTA DC gain, unity-gain frequency | 55.13 dB, 495 MHz | 55.13 dB, 124 MHz | integrator_loop at typ; slow a quarter of the fast figure, estimate from the bias |
| vref, Rdac, DAC level | 1.0 V, 20 kOhm, 0.991 vref | same | corners, cells/dac.spice, level from the sine split run |
| R_x, C_A | 20 kOhm, 1.2 pF | 20 kOhm, 4.8 pF | cells/nsq.spice, cells/nsq_design.spice |
| Sink output conductance | 1 uS | same | estimate, not simulated |
| G direct, tee, C_G, pulse drivers | 147 kOhm, 2 x 37.9 kOhm, 317 fF, vref | C_G 1.27 pF | cells/nsq.spice at its design values |
| R_F, C_F | 75.8 kOhm, 79 fF | C_F 317 fF | cells/nsq.spice at its design values |
| R_ELD | 200 kOhm (k_ELD = 0.25, eld = 01) | same | cells/nsq_design.spice |
| Comparator at 15 mV/ns | 0.42 ns to a rising p, 1.01 ns to a falling p | same | triangle testbench, schematic (design notes), which names the edges rising and falling without saying of which node; we take them as edges of p |
| Chain delay | 0.804 ns | 1.75 ns | fitted, see below |
| Sampler latency, rising and falling | 522 ps, 516 ps | 570 ps, 551 ps | sampler_aperture at typ (first cut); slow latency_slow_ps with the 19 ps difference of the sampler bench |
| Slot offsets | 0 | 0 | the eight slots agree within 5.2 ps, not recorded per slot |
| Input noise | 43.5 nV/sqrt(Hz) | same | estimate, 4kTR of Rin, Rdac and Rs, no OTA |

The typical set has no block run of the drawn delay chain, so its chain delay is fitted. The fast chain is set so that the NSQ alone runs at 142.8 MHz, as nsq_osc at typ on the extracted core (code 00), and the slow chain so that it runs near the 66.1 MHz of the same run's slow range. Any delay from 1.5 to 2.0 ns locks the slow NSQ at f_Q/6, and 1.75 ns is the middle of that step. With the typical set the f_c of the NSQ alone is therefore not an independent check. The model bench measures the chain, and there it is one.

## Model bench

`scripts/model_bench.py` is the command bench `model` of signoff/diltak.toml. At its corner it writes short decks that include the sign-off's header and netlist, where nsq_core is the extracted netlist and ota and sampler are schematics, and runs them one after the other in its run folder. Each run leaves its figures in figures.txt in its own folder. `parameters_from_runs(corner, run_folders)` reads them and fills `Blocks` for both ranges, the model runs both ranges with seed 1 and 20480 output clocks for SNDR, and the bench prints the model's figures with sndr_fast_db, sndr_slow_db and fc_error_pct. It exits non-zero and prints no figure when a simulation fails, a measure is missing or a value can't be read. It writes nothing outside its run folder and uses no other bench's results.

| Run | What it simulates | Figures for `Blocks` |
|---|---|---|
| integrator | the OTA opened at its inputs with its integrator loads, as integrator_loop, then `.noise` of the closed integrator with Rin, Rdac, Rs and its NSQ load, both ranges | OTA DC gain and unity-gain frequency of each range, and the input-referred noise density averaged over 50 kHz to 5 MHz (fast) and 10 kHz to 1 MHz (slow) |
| passives | an rppd of 1 um width, an rppd of 0.5 um width and a cap_cmim at the corner, and the same at typical passives and 27 C | the corner's ratio of each, which scales every design resistor of that width and every capacitor |
| dac | DC of the extracted nsq_core with p_q high, both virtual grounds swept from 0.3 to 0.4 V | Rdac with its driver, the DAC level, the G driver level and vref |
| comparator_fast, comparator_slow | the extracted nsq_core with vref at 0 V and both G drivers low, its A nodes moved through Rx, first by one slow swing and then by a triangle at three slopes | comparator offset, delay law and chain delay |
| sampler_fast, sampler_slow | the sampler with the sampler bench's loads, eight one-slot p pulses three slots apart after two clocks | latency to a rising and a falling p_q, and the offset of each slot |
| nsq | nsq_core with the sampler at zero input in the fast range at the trim table's code, as nsq_osc, with a 50 ps step limit | fc_transistor_fast_mhz, used only for fc_error_pct |

These are the sources of the corner's `Blocks`:

| Figure | Source |
|---|---|
| f_Q, band, source resistance, sampler pattern | design and bench values |
| Rin, Rs, R_x | design value times the 1 um rppd ratio (passives run) |
| G direct, tee, R_F, R_ELD | design value times the 0.5 um rppd ratio (passives run) |
| C_int, C_A, C_G, C_F | design value times the cap_cmim ratio (passives run) |
| OTA gain and unity-gain frequency, each range | integrator run |
| Input noise, each range | integrator run, an estimate |
| vref, Rdac, DAC level, G and R_ELD drive level | dac run |
| Comparator offset, delay law, chain delay, each range | comparator runs |
| Sampler latencies and slot offsets, each range | sampler runs |
| Virtual-ground capacitance, sink output conductance | the typical set's estimates, not simulated |

The design values are those of the netlists, so the wiring and parasitic capacitance of the drawn networks are not in the model's resistors and capacitors.

With vref at 0 V the pulse drivers cannot move, so only Rx moves the A nodes and no F kick follows a p edge. xp and xn sit at 0.85 V, which holds the A nodes at their 0.35 V in the loop with the drivers at 0 V. The input difference steps at each turn by C times the change of slope across Rx, so that the A node turns at once. The threshold is the mean A-node level at the comparator's falling and rising edge on one swing of +-60 mV at 10 mV/ns (fast) or 4 mV/ns (slow). We do not use an operating point for it, because one fails to converge at slow_cold. The triangle is then centred on that threshold and turns every 3.5 ns (fast) or 7.5 ns (slow), the half period of the limit cycle at typ, two cycles at each slope (8, 16 and 32 mV/ns fast, 2.5, 5 and 10 mV/ns slow). The half period matters in the slow range, because the chain's RC node (1.6 pF behind 2.6 kOhm) does not settle within one. With the triangle turning every 25 to 50 ns the chain took 4.4 to 4.8 ns to a rising p at typ (scratch run), and at the loop's half period it takes 2.3 ns to a rising and 1.9 ns to a falling p.

The comparator's delay is taken from the crossing of the threshold to its output (cout at vdd/2) in the second cycle at each slope, and fitted as reference times (reference slope / slope) to a shared exponent, in logarithms, with the reference at 15 mV/ns (fast) and 5 mV/ns (slow). The chain delay is the mean from cout to p over both edges. Each edge's difference from that mean is added to the comparator's reference delay of the same edge, so the whole delay from the A node to p is exact at the reference slope.

The bench took 154 to 190 CPU seconds a corner in the clean-clone CI of e2fbfad, of which the nsq run takes about half.

## Figures at the corners

From the model bench in the clean-clone `.ci/run` of commit e2fbfad at each corner: block runs on the extracted nsq_core and the schematic ota and sampler, and the model with the parameters they give. The noise figures are estimates from `.noise`.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| sndr_fast_db (row sndr_fast, at least 58) | 54.60 | 48.73 | 54.03 | 52.26 |
| sndr_slow_db (rows sndr_slow, at least 58, and sndr_slow_stretch, 66) | 57.88 | 54.75 | 55.22 | 63.45 |
| fc_error_pct (row model_fc_agreement, at most 8) | 28.4 | 22.8 | 31.7 | 25.0 |
| f_c of the NSQ alone, model and transistors (MHz) | 196.5, 153.0 | 128.0, 104.2 | 130.6, 99.2 | 200.0, 160.0 |
| f_c in the loop at zero input and with the sine, fast (MHz) | 174.2, 154.8 | 117.3, 100.8 | 106.4, 94.0 | 188.0, 163.1 |
| N alone and in the loop, fast | 8.14, 9.18 | 12.50, 13.64 | 12.25, 15.04 | 8.00, 8.51 |
| f_c alone and in the loop, slow (MHz) | 66.7, 65.8 | 64.7, 66.3 | 66.1, 64.4 | 66.7, 65.1 |
| Equation (9), fast and slow (dB) | 61.7, 71.9 | 56.5, 72.0 | 55.3, 71.6 | 62.7, 71.8 |
| SNDR after sinc3, count per clock, fast and slow (dB) | 48.5, 43.0 | 45.1, 42.8 | 45.7, 41.1 | 43.3, 42.6 |
| SNDR after sinc3, weighted word, fast and slow (dB) | 54.8, 58.2 | 48.9, 55.0 | 54.3, 55.6 | 52.5, 63.9 |
| NTF slope, fast and slow (dB/decade) | 28.9, 29.8 | 29.3, 32.7 | 28.5, 32.3 | 26.5, 26.7 |
| Peak of each OTA output at -2 dBFS, fast and slow (V) | 0.305, 0.277 | 0.296, 0.262 | 0.310, 0.254 | 0.348, 0.302 |
| The same from the closed estimate, fast and slow (V) | 0.270, 0.245 | 0.285, 0.236 | 0.296, 0.238 | 0.281, 0.258 |
| Input noise estimate, fast and slow (nV/sqrt(Hz)) | 55.7, 71.9 | 64.4, 83.3 | 50.8, 64.8 | 46.2, 59.6 |
| Share of the input network's rppd in that noise, fast and slow | 0.69, 0.41 | 0.68, 0.41 | 0.70, 0.43 | 0.69, 0.42 |
| OTA gain (dB) and unity-gain frequency (MHz), fast | 55.1, 495 | 53.6, 293 | 56.5, 758 | 56.4, 1123 |
| The same, slow | 57.5, 114 | 55.0, 81 | 59.8, 112 | 59.6, 173 |
| Comparator offset (mV) | -4.4 | -12.2 | -5.9 | 2.4 |
| Comparator at 15 mV/ns to a rising and a falling p, and its exponent | 0.61, 0.57 ns, 0.21 | 0.85, 0.82 ns, 0.25 | 0.93, 0.85 ns, 0.34 | 0.48, 0.40 ns, 0.17 |
| Chain delay, fast and slow (ns) | 0.45, 2.10 | 0.70, 1.64 | 0.70, 1.62 | 0.51, 2.34 |
| Sampler latency rising and falling, fast (ps) | 440, 415 | 681, 641 | 674, 640 | 301, 280 |
| The same, slow (ps) | 479, 448 | 728, 682 | 725, 686 | 328, 311 |
| Trim code of the nsq run | 00 | 00 | 00 | 10 |
| CPU seconds of the bench | 170 | 154 | 162 | 190 |

The transistor f_c of the nsq run agrees with nsq_osc on the same extracted core within 0.1% at every corner.

What these runs show:

- model_fc_agreement is missed at every corner: with the measured blocks the model's NSQ alone runs 23 to 32% faster than the transistors. The blocks give a delay from the A node to p of about 1.0 ns at typ (0.59 ns of comparator at 15 mV/ns and 0.45 ns of chain), against 1.52 ns in the fitted typical set, and the model's A node crosses at 19 mV/ns where the transistor loop crosses at 11 mV/ns. The delays themselves agree with the loop: in a scratch run of the nsq deck with the A nodes saved, the transistor loop took 0.64 and 0.59 ns from the A node to cout and 0.49 ns from cout to p at its 11 mV/ns, close to the comparator run's 0.65, 0.63 and 0.46 ns at 10 mV/ns.
- The difference is in the A-node networks. In scratch runs at typ (not part of the project), the model's networks driven by the transistor run's own p and p_q swung the A-node difference 51 mV peak to peak against 29 mV on the transistors. An AC run of the extracted core from the G and R_ELD drivers to the A node gave 35% less gain and 0.62 rad more lag than the model's G network at 100 MHz, and 45% less and 0.80 rad more at 178 MHz, while the F path agreed within 18% and 0.07 rad and the low-frequency gain within 1%. The A-node capacitance of the extracted core is 1.34 to 1.37 pF from 200 MHz to 1 GHz (AC run) against 1.2 pF in the model, which alone moves the model's f_c by less than 1%. The lumped G, tee and R_ELD of the model do not follow the drawn network, and the bench does not measure that path yet. Until it does, the model's limit cycle is too fast, and its SNDR figures belong to that faster loop.
- sndr_fast is missed at every corner (48.7 to 54.6 dB). sndr_slow is met at fast_cold and missed at typ (by 0.1 dB), slow_hot and slow_cold. The stretch row is missed everywhere.
- The count per clock loses 4 to 21 dB to the carrier's fold at every corner, and the weighted word recovers it.
- Outside the input network's rppd, mostly in the OTA, lies 30 to 32% of the input noise power in the fast range and 57 to 59% in the slow range, where the OTA's bias is lower.

## Figures of the typical set

Model figures from `python3 -m model` (typical set, seed 1, 20480 output clocks for SNDR after 512 to settle, -6 dBFS at 1.24 MHz fast and 310 kHz slow):

| Figure | Fast | Slow |
|---|---|---|
| SNDR at -6 dBFS, bit stream, ideal band filter | 54.2 dB | 60.2 dB |
| Equation (9) at the loop's own f_c | 56.9 dB | 71.6 dB |
| SNDR after sinc3 by 5, count per clock | 43.3 dB | 42.1 dB |
| SNDR after sinc3 by 5, weighted word | 54.6 dB | 60.4 dB |
| f_c of the NSQ alone, N | 143.5 MHz, 11.15 | 66.7 MHz, 6.00 |
| f_c in the loop at zero input, N | 120.9 MHz, 13.23 | 64.4 MHz, 6.21 |
| f_c in the loop with the -6 dBFS sine | 104.5 MHz | 56.4 MHz |
| f_c from equation (3) with T_d = comparator at 15 mV/ns plus chain | 170.8 MHz | 103.0 MHz |
| f_c of the linearized loop, alone and in the loop | 136.2, 110.0 MHz | 77.1, 71.4 MHz |
| k_app (equation (5) at the loop's f_c) | 12.0 | 25.6 |
| NTF slope over the upper decade of the band | 26.9 dB/decade | 29.6 dB/decade |
| DC duty-cycle gain of the NSQ alone, and 1 - omega_a T_d | 0.931, 0.904 | 0.968, 0.961 |
| Peak of each OTA output from 0.6 V at -2 dBFS, and the 1/k factor for 0.3 V | 0.371 V, 1.24 | 0.261 V, 0.87 |
| The same peak from `integrator_swing` at the loop's f_c | 0.301 V | 0.247 V |
| Worst wander of the raised-cosine mean at zero input after settling (50 ns fast, 200 ns slow) | 1.33% | 1.18% |

What this first cut shows:

- The fast range reads 54.2 dB at typ, under the 58 dB row, and the slow range 60.2 dB. These are single records at one setting. In scratch runs of the same record the fast figure moved between 54 and 61 dB when the chain delay moved by 0.2 ns or the comparator's edges were made equal, because the in-band error of a loop locked near f_Q/N comes and goes with the lock pattern. The row needs a sweep over the corner's spread rather than one setting.
- The NTF rises by 27 to 30 dB a decade in band, not 40. k_app is only 12 in the fast range (omega_c/omega_a near 12 in the loop), so the zero of 1 + k_app A E F that gives the NSQ its own order sits near the top of the band. Equation (9) assumes a full L_eff = 2 and reads 2.7 dB above the fast figure and 11 dB above the slow one.
- The count per clock loses 11 to 18 dB to the carrier's fold, and the weighted word recovers it.
- The fast integrator swings 0.37 V from 0.6 V at -2 dBFS, so C_int would need to be 1.24 times larger (with R_x over 1.24) to stay within 0.6 +- 0.3 V. The slow range is inside. Scaled so, the loop swings 0.300 V and keeps its limit cycle within 2% (test_one_over_k_scaling_sets_the_swing_and_keeps_the_loop), as the 1/k scaling paper has it. The closed estimate reads 19% low in the fast range and 5% low in the slow range. Neither the noise nor the OTA explains the difference (0.368 V without noise, 0.398 V with an ideal amplifier, scratch runs), and it was not split further.
- The NSQ alone gives a DC duty-cycle gain of 0.931 against 0.957 in nsq_gain at typ on the extracted core (duties 0.6276 and 0.3884). The first-order leak estimate with the model's whole delay reads 0.904.
- With the -6 dBFS sine the fast loop runs at 104.5 MHz, against 88.5 MHz (fc_loop_mhz) in modulator_sine at typ on the extracted core.
- The raised-cosine means at zero input wander by more than 1% at typ in both ranges, and at every planned lock point f_Q/9 to f_Q/13 but one (1.09 to 1.66% fast, 0.97 to 2.06% slow, test_raised_cosine_means_within_one_percent_at_planned_n). The start-up rows on transistors miss on idle patterns of the same size.

## Why the loop slows the limit cycle

The integrator output carries the carrier as a triangle, the integral of the p_q square wave, and R_x adds it to the A node. Against the G and R_ELD current that p_q drives directly, this path has the gain f_h/f with f_h = 39 MHz at typ in the fast range (H is 0.33 at 121 MHz against 0.63 for G + k_ELD), and it lags that current by 90 degrees. The NSQ's phase condition is therefore met at a lower frequency: the linearized loop moves from 136 to 110 MHz and the time-domain loop from 143 to 121 MHz. The path's gain grows as 1/f, so a loop that is already slow loses more, and the slowing compounds. It shrinks faster than 1/C_int for the same reason.

`python3 -m model slowdown` runs this at typ and with a slow_cold estimate (integrator_loop's 56.47 dB and 758 MHz at slow_cold, the comparator 1.46 times slower as on the triangle testbench, the sampler's 778 ps, and the chain fitted to nsq_osc's 97.8 MHz at slow_cold; the passives' corner is not in it). Slots a cycle at zero input:

| Case | NSQ alone | Loop, C_int x1 | x2 | x4 |
|---|---|---|---|---|
| Model, typ | 11.15 | 13.23 | 12.10 | 11.91 |
| Model, slow_cold estimate | 16.36 | 24.93 | 19.50 | 17.98 |
| Transistors, slow_cold | 16.4 | 26.8 | 20.8 | 18.7 |
| Transistors, typ | 11.2 | 16.8 | | |

The transistor figures of the NSQ alone are nsq_osc on the extracted core (142.8 and 97.8 MHz). Those in the loop come from scratch runs of the whole modulator at zero input on the drawn core, which are not part of the project.

The comparator does not cause it. Its mean delay moves from 1.43 to 1.49 ns at typ and stays at 2.31 ns at slow_cold, while the A-node slope at the crossings changes by less than 15%.

The model follows the transistors at slow_cold within 7%, but at typ it gives 13.2 slots against 16.8, so it explains only 2.1 of the 5.6 slots that the transistor loop adds there. A faster OTA in the model slows its loop further (14.2 slots with an ideal amplifier, scratch run), so the missing part is not the OTA's bandwidth. The OTA's second pole, its output impedance and the virtual-ground steps coupled through C_int to its output are not modelled, and they are the next candidates. That case is a listed miss in the tests (test_loop_limit_cycle_at_typ_against_transistors).

## Tests

`tests/test_model.py` takes about 13 s after numba's compile:

- normalized F against 0.67s/(s + 0.67) within 1% in magnitude and phase from 0.01 to 10 rad/s, and G + F = 1;
- normalized G against (0.34s + 0.67)/(s + 0.67): a listed miss, because Tustin's method gives a high-frequency gain of 1/3 that the closed form rounds to 0.34, so |G| reads 1.9% low at 10 rad/s and more than 1% low above 1.6 rad/s;
- the denormalized poles on the netlist's 6 ns and R_F C_F;
- equation (3) against pi/(2 T_d) at omega_c/omega_a = 100, and the time-domain NSQ (one direct feedback branch, fixed delay, fine sampling) within 2% of pi/(2 T_d) and 1% of equation (3);
- the f_Q/N staircase of the sampled NSQ alone over a sweep of the chain delay;
- the DC duty-cycle gain within 0.02 of 1 - omega_a T_d at omega_a T_d = 0.1, and the typical NSQ's gain below the resistor ratio;
- the loop slower than the NSQ alone in both ranges, and the slow_cold estimate within 8% of the transistor runs at C_int times 1, 2 and 4;
- the 1/k factor bringing the swing to 0.3 V within 3% with the limit cycle kept, and the closed swing estimate within 25% of the loop in both ranges;
- the raised-cosine means within 1% at every planned N: a listed miss with its figures;
- the time-domain SNDR within 6 dB of equation (9) at typ in the fast range.

`tests/test_model_bench.py` holds the bench's measurements to synthetic records with known answers: the noise density and the rppd share from a noise summary, and a failure when an rppd gives no noise or a line is garbled; the delays, slopes and chain of a comparator record with unequal rising and falling edges, and a failure on a swapped edge, a missing crossing or a threshold outside the swing; the threshold from both edges of the slow swing; the latencies and slot offsets of a sampler record, and a failure on a missing p_q edge; the typical header and the names of the core's inner nets. `tests/test_model_parameters.py` maps a known set of run figures to the `Blocks` fields of both ranges, recovers a power law with either edge the slower, and fails on a missing or garbled figure, a missing run or a delay that grows with the slope.

`tests/faults/ota_miller_slip.patch` is the circuit fault that moves a figure of the model. It types the OTA's Miller capacitors 215.5 um wide in place of 21.55 um, so they are ten times their size. Its `[[fault]]` in signoff/diltak.toml expects sndr_slow to fail. On a patched copy the model bench read sndr_slow_db 54.08 at typ and 54.93 at fast_cold (60.45 and 60.92 without it), with the OTA's slow unity-gain frequency at 13 and 19 MHz.

`tests/test_model_faults.py` copies `model/` into a temporary folder, applies `tests/faults/model_double_td.patch` or `tests/faults/model_inverted_comparator.patch` there, runs the tests that should catch it and requires each of them to fail. A doubled T_d fails the pi/(2 T_d) and duty-gain tests, and an inverted comparator stops the NSQ from oscillating.

## What the model leaves out

- OTA slew, output limits, second pole and output impedance, and any nonlinearity of the integrator. The integrator's swing is read from the linear model.
- Sampler timing errors: late capture decisions near an instant (the first cut's non-regenerating captures) are not modelled, so the model's bits are the bit stream of an ideal capture with the measured latencies. The transistor SNDR of modulator_sine (38.9 dB) is held down by exactly that error, which this model cannot show.
- Mismatch of the two halves and the A node's common mode. The comparator's offset is the bench's, and zero in the typical set.
- Device noise other than the input-referred estimate. The bench's density comes from `.noise` of the input network with the OTA. The typical set's comes from the resistors alone.
- The drawn A-node networks. The bench scales the design values of the networks by the kit's corner, and their wiring and parasitic capacitance are not in the model. This is the largest error left at every corner (Figures at the corners).
- The pulse drivers' own delays, about 40 ps from p and p_q to the networks and the DAC.
