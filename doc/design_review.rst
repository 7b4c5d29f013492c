Design review
=============

The plan was reviewed against the specification before design work, and a second set of cases was worked through later. Each finding below names its failing case, its severity, the fix taken and the test or run that covers it. Cases S1 to S4 come from the second set.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R1
     - blocker
     - The A node leaks, so the DC duty-cycle gain is below the resistor-ratio gain and a row held to the resistor ratio fails at typical.
     - The nsq netlist declares ``nsq_duty_gain`` from its resistor ratio, vref and the leak (1 - omega_a T_d), and nsq_gain divides by it. Duty is taken on p_q over whole cycles at +-0.25 of the NSQ full scale. With C_A = 1.2 pF the declared gain is 0.906 and the measured ratio 1.008 at typ.
     - nsq_gain at typ, nsq_mismatch at slow_hot and slow_cold. tests/test_model.py holds the time-domain NSQ's gain within 0.02 of 1 - omega_a T_d at omega_a T_d = 0.1, and the typical NSQ's gain (0.931 in the model, 0.957 in nsq_gain) below the resistor ratio.
   * - R2
     - blocker
     - An active-RC integrator has no DC feedback, so a loop probe reads a plateau of about 20 dB and a 50 dB gain row fails for any OTA.
     - dc_gain_db and ugb_mhz come from the OTA's own gain with its integrator loads, opened at its inputs with 1 kH and 1 F. Margins come from a differential loop probe of the closed integrator.
     - integrator_loop at every corner.
   * - R3
     - blocker
     - Four double-edge flip-flops lose instants 0 to 3 before clk0 rises, so a pulse over those instants retimes to 0x00.
     - Each phase has a rising-edge and a falling-edge TSPC flip-flop, so each sample is held for a full clock. The retimer takes all eight samples on the clk0 rising edge (see S3).
     - sampler bench (bit_errors) at every corner.
   * - R4
     - blocker
     - One long NSQ bench for frequency, gain and mismatch, with a large sampler, costs 300 to 430 CPU minutes.
     - Three NSQ benches of different lengths, the retimer kept out of NSQ benches, and the fault aimed at integrator_loop. The device budget is not met: the matched-window merge (S2 and the design notes) brings the sampler to 218 MOS, nsq_core with the sampler to 272 of 200 and the modulator to 388 of 320.
     - Simulation seconds of each bench from the whole sign-off run, in the README.
   * - R5
     - major
     - With sampled feedback the limit cycle locks to f_Q/N, and the closed formula reads 19% high, so a model using it misses the 8% agreement row.
     - T_d was sized on the transistor loop with the sampler in place (nsq_osc). A per-corner budget showed that the comparator and the sampler latency alone span more than the lock points f_Q/13 to f_Q/8 allow, after three recorded attempts with a faster comparator and more RC. A static T_d trim (td1, td0) and a trim search at 27 C hold f_c at 126.3 to 199.9 MHz over the corners (schematic, 152.3 MHz at typ). The model's time-domain loop has the f_Q grid and the sampler's rising and falling latencies, and its linearized loop reads 136 MHz at typ where the time-domain NSQ reads 143.5 MHz and equation (3) 171 MHz (doc/model.md). Its chain delay is still fitted to nsq_osc.
     - The trim search (scripts/nsq_trim.py) as nsq_osc at every corner. The f_Q/N staircase test of the model. The model bench at every corner (model_fc_agreement, pending): with its own block runs the model's NSQ runs 23 to 32% faster than the transistors, because its lumped G and R_ELD network does not follow the drawn one (doc/model.md).
   * - R6
     - major
     - Equation (9) of the time-based modulator paper gives 55 to 58 dB at slow-corner f_c.
     - Not met. The model bench fills the model from block runs at each corner and prints equation (9) beside its own figure: 48.7 to 54.6 dB fast (equation (9) 55.3 to 62.7) and 54.7 to 63.5 dB slow (71.6 to 72.0) in the clean-clone CI of e2fbfad, from a model whose limit cycle runs 23 to 32% fast (R5).
     - model at every corner (sndr_fast, sndr_slow, pending); the model test of equation (9) against the time-domain SNDR at one setting.
   * - R7
     - major
     - At slow_cold a PMOS pair at 0.5 V common mode leaves its tail 0.01 to 0.09 V, and a transmission gate at 0.5 V decouples the slow Cint bank above 1.6 MHz.
     - Rs pulls the virtual grounds to about 0.35 V. The A node is held near 0.35 V by NMOS current sinks. Range switches are NMOS on the virtual-ground plate or on grounded plates, and R_ELD trim gates sit on the driver side.
     - integrator_loop prints tail_headroom_mv at every corner (88 mV at slow_cold). modulator_dc at slow_cold.
   * - R8
     - major
     - The plain count per clock folds the carrier's harmonics into the band.
     - The decimator has a pin that selects the weighted word (bit k of this clock weighs 8 - k, bit k of the last clock weighs k) in place of the count. The model prints the SNDR of both decimator inputs: 43.3 dB from the count and 54.6 dB from the weighted word at typ in the fast range, against 54.2 dB from the bits (model, typical parameters).
     - decimator_rtl in both modes against the reference (decimator_bench, decimator_bench_coverage, decimator_reset); the model's figures (sndr_count_*_db, sndr_weighted_*_db).
   * - R9
     - minor
     - Bank switching does not scale the inverters' own delay, so the slow f_c can straddle f_s.
     - nsq_osc reports fc_slow_mhz and n_slow.
     - nsq_osc at every corner.
   * - S1
     - major
     - The analog configuration repeats only the extracted f_c row, so a layout that moves one mismatch sample's gain by 12% or stalls it would pass on schematic samples.
     - nsq_core has its layout key in signoff/diltak.toml, so nsq_gain, nsq_mismatch and every other bench that uses nsq_core simulate the extracted netlist, and the locked mismatch rows run their 16 samples on it.
     - nsq_gain at typ and nsq_mismatch at slow_hot and slow_cold, extracted.
   * - S2
     - major
     - A late capture decision makes p_q change part-way through its slot while the retimer reads a full bit. The charge error is not shaped, and a sampler bench stepped by T_Q never sweeps the aperture.
     - sampler_aperture toggles p near all eight instants, narrows each decision point from 40 ps to 1 ps steps, and compares the area of the DAC's p_q over each slot with the retimed bit. It fails where the sweep misses a decision point. The first cut read a whole slot (625 ps) of area error over an aperture of about 24 ps at typ; the regenerating captures and the DAC's merge two slots later bring it under the row's 60 ps (W1, W9).
     - sampler_aperture at every corner (project row sampler_aperture_area).
   * - S3
     - major
     - With four retimer flip-flops on clk0 falling and four on clk0 rising, the word at the decimator's edge mixes samples of two clocks.
     - The first cut clocked all eight retimer flip-flops on the clk0 rising edge. The two-rank retimer of W9 replaces it: the second rank takes the whole word at instant 12 and the decimator reads it at the clk0 rising edge two clocks after instant 0. Benches read bit[7:0] half a slot before and after that edge, as the decimator does.
     - sampler bench at every corner, modulator_dc and modulator_sine.
   * - S4
     - major
     - A plain 50 ns mean at f_c = f_Q/12 swings by 4 to 5% of full scale for ever, so the start-up rows fail however fast the loop settles.
     - The 50 ns and 200 ns means are raised-cosine weighted, and so are the DC-error and settled-value means.
     - Unit tests of scripts/modulator_dc.py with a carrier at f_Q/12. The model check at every planned N is a listed miss: at f_Q/9 to f_Q/13 its 50 ns mean wanders by 1.09 to 1.66% (fast) and its 200 ns mean by 0.97 to 2.06% (slow) at zero input. On the drawn core the weighted means still carry shaped noise of 0.4 to 1.5% after settling, so startup_fast misses at every corner but typ and startup_slow at slow_cold, after three recorded attempts (design notes, "Start-up wander, three attempts").
   * - V1
     - blocker
     - The TSPC captures do not regenerate, so a capture still deciding moves a p_q edge while the retimer reads a whole slot. Five of 492 p_q edges of a typical record came 100 to 243 ps off their slot, and the bits read 39 dB against 59.7 dB for p_q integrated over each slot.
     - Three regenerating captures tried first are recorded in the design notes and did not fix it. The fourth, a master-slave flip-flop whose master closes a cross-coupled pair on the sampled voltage, with the DAC's merge two slots later, does (W1, W2, W9). sampler_aperture sweeps every instant in 1 ps steps at every corner and fails when it misses a decision point, and modulator_sine prints the worst p_q edge deviation and the rising and falling latencies.
     - sampler_aperture at every corner (sampler_aperture_area), modulator_sine at typ (modulator_sine_typical, pq_edge_deviation_ps, pq_rise_latency_ps, pq_fall_latency_ps).
   * - V2
     - blocker
     - The idle slow Cint bank floated with the OTA output in the fast range, and its keeper and switch put a -46 dBc second harmonic into the virtual ground.
     - In the fast range a transmission gate ties the bank's virtual-ground plate to the OTA output, so the bank carries no charge. The keeper is gone. p_q integrated over each slot then read 59.7 dB at typ against 43.7 dB before (schematic, first sampler).
     - integrator_loop at every corner (operating point and margins in both ranges), modulator_sine at typ, and the error split of modulator_sine_split in the design notes.
   * - V3
     - blocker
     - The comparator and the merge are gate delays, so f_c spread 1.88 over the corners against the 1.63 of the lock points inside the row.
     - A preamp comparator, one RC stage and a two-bit static T_d trim (td1, td0) with a trim search at 27 C for each process. On the schematic every corner locks inside 123 to 200 MHz (126 to 200 MHz). On the extracted core the wiring of the delay chain, the comparator and the F and G nodes slowed the loop to 116 MHz at tt and 76 MHz at ss with the shortest code. Three recorded attempts of circuit and layout together (slow bank behind a transmission gate, chain and icomp rerouted, F and G resized for their drawn nodes) brought the corners to 142.8 MHz at typ, 96.0 and 97.8 MHz at the slow corners and 159.9 MHz at fast_cold, so the row is still missed at ss (design notes, "Limit cycle on the extracted core").
     - nsq_osc on the extracted core at every corner, in both configurations; the project row trim_table ties the modulator benches' codes to the search.
   * - V4
     - blocker
     - The first cut's CI took 285 CPU minutes, over what a 2-core machine finishes in 120 minutes.
     - nsq_mismatch is one stepped record of 250 ns with 100 ps steps, modulator_dc runs its two ranges at once as a command bench, the trim search uses 100 ns runs, the analog configuration runs nsq_osc once at its table's code, and the extracted core has its coupling capacitors under 1 fF lumped to ground (a run with all of Magic's coupling capacitors took four times as long). The budget of 180 CPU minutes is not met: the CI run of 00fcfc7 took 372 CPU minutes. Matrix load of the PSP MOS model is about 80% of each run, looser tolerances move p_q edges by 20 to 36 ps, and shorter DC levels add noise of the row's size, so the cut that is left is fewer devices in the sampler (design notes, "CI time").
     - CPU seconds of each bench from the final CI run, in the README.
   * - V5
     - major
     - A window that opened one slot late would show instant 7 after the retimer has read it.
     - Each window opens within its own slot, and the merge and the retimer read the same nodes s0 to s7. The capture of instant 7 still does not resolve within T_Q for a p edge near its decision point (V1).
     - sampler_aperture at instant 7 at slow_cold and slow_hot.
   * - V6
     - major
     - With 5 ps slot agreement and 10 ps between rising and falling latencies, a 61 dB model loop falls to 54.5 to 57.8 dB.
     - Not met: the first cut's slots agree within 5 to 13 ps and its rising and falling latencies within 6 to 20 ps (sampler bench). The model carries per-slot offsets and the rising and falling latencies, at typ 522 and 516 ps with zero offsets, because the per-slot figures are not recorded.
     - sampler at every corner (slot_agreement_ps, latency_rise_ps, latency_fall_ps), model (pending).
   * - V7
     - major
     - A regenerating capture does not fit the plan's 200 MOS of nsq_core with the sampler.
     - The MOS counts are given in the README for every cell. CPU is the binding budget.
     - MOS table in the README (scripts/mos_count.py).
   * - V8
     - minor
     - Inside the loop the limit cycle runs at 96 MHz against 132 MHz for the NSQ alone.
     - modulator_sine prints the loop's f_c (fc_loop_mhz). The model's loop slows from 11.15 to 13.2 slots at typ against 11.2 to 16.8 on transistors, and with a slow_cold estimate from 16.4 to 24.9, 19.5 and 18.0 slots for C_int times 1, 2 and 4 against 26.8, 20.8 and 18.7. The typ case is a listed miss (doc/model.md).
     - modulator_sine at typ; tests/test_model.py.
   * - V9
     - minor
     - scripts/results_table.py dropped a row when one of its runs printed no figure.
     - The table reads such a row back from the run logs and prints it with the figures it has, marked not met, with the runs that printed none.
     - tests/test_results_table.py.
   * - W1
     - blocker
     - The TSPC capture's held node stayed near mid-rail for more than a slot after an edge within about 24 ps of its instant, and the NAND3 window and the retimer read it with different thresholds, so bits and p_q disagreed by whole slots (sampler_aperture 625.7 ps, modulator_sine 38.9 dB at typ).
     - Each capture is a master-slave flip-flop whose master closes a cross-coupled pair on the voltage it sampled. The DAC's windows and the retimer read one node, the slave output s_k (design notes, "Regenerating capture and two merges").
     - sampler_aperture at every corner (pq_area_error_ps of pq_dac against the bits); modulator_sine at typ with pq_edge_deviation_ps.
   * - W2
     - blocker
     - A latch on sg13_lv regenerates with a time constant of 33 ps at typ and 150 ps at slow_cold, so one slot of regeneration leaves late decisions at slow_cold.
     - The DAC's windows open two slots after their instant and the retimer reads three slots or more after it. The capture's own time constant is measured by a bisection to 10 fs: 39 ps at typ, 81 ps at slow_hot, 147 ps at slow_cold and 22 ps at fast_cold.
     - sampler_resolution at every corner (reported, no row); sampler_aperture at every corner.
   * - W4
     - major
     - The drawn R_ELD (two 400 kOhm lines of 769 um) and G's direct branch (147 kOhm, 283 um) are RC lines that the kit's rppd hides by putting its capacitance at its ends. R_ELD passed little of its current at f_c and that late, the model's lumped network ran 25 to 38% faster than the transistors, and the drawn core lost 17% of f_c at slow_cold.
     - Not met. The schematic writes every long rppd as the segments the layout draws. A T of short lines in their place was undone (W14), so the model's lumped network still runs faster than the transistors.
     - model_fc_agreement at every corner (pending); nsq_osc on the extracted core (design notes, "G direct and R_ELD as drawn lines").
   * - W5
     - major
     - ``.ci/run`` installed no matplotlib, which tests/test_datasheet.py imports through scripts/datasheet.py, so pytest stopped at collection on a machine without it.
     - ``.ci/run`` installs matplotlib with the other Python packages.
     - ``.ci/run`` with HOME empty; pytest collection in a fresh virtual environment with only the packages that ``.ci/run`` installs.
   * - W6
     - major
     - The whole CI took 376 CPU minutes against the 180 that a 2-core machine needs.
     - Not met. The regenerating captures, the second merge and the second rank add devices, so the budget stays on the pending list with the figures of the final clean-clone run: 320 CPU minutes and 62 minutes of wall time on 8 cores for commit c7e484a, inside the 100 minutes that bind.
     - CPU seconds of each bench in the README from the final clean-clone run.
   * - W9
     - blocker
     - With windows one slot after their instant, about 4e-4 decisions a slot outlast the window at slow_cold, a p_q delay that limits the SNDR near 50 dB, and half of them also flip a bit against p_q.
     - Two merges. The early one, in the sampler cell, opens each window on the phase edge that closes its master and feeds G and R_ELD. The DAC's, in the retimer cell, opens each window two slots after its instant and drives the DAC through the new nsq_core ports pq_dac and pqb_dac. The first rank reads instants 0 to 3 at instant 6 and 4 to 7 at instant 10, the second rank the word at instant 12.
     - sampler (bit_errors, slot agreement and latencies of pq_dac) and sampler_aperture at every corner; modulator_sine at typ.
   * - W12
     - major
     - modulator_dc and nsq_mismatch alone exceed 180 CPU minutes, and regeneration adds devices.
     - The NSQ benches carry only the sampler cell (captures and early merge). The retimer cell with the DAC's merge and both ranks is only in the modulator benches. Repeated captures, windows, gates and latches are subcircuits instanced. sampler_resolution has no row, so CI does not run it.
     - CPU seconds of each bench in the README from the final clean-clone run.
   * - D1
     - minor
     - The datasheet's td[1:0] row and two design notes gave code 11 at ff, where the trim table holds 10.
     - scripts/datasheet.py writes the row from TRIM_CODES of scripts/nsq_trim.py, and the notes give the table's codes.
     - tests/test_datasheet.py holds the datasheet's trim text to TRIM_CODES.
   * - W14
     - major
     - The T of G direct and R_ELD locked the slow range near f_Q/4: 56.7 dB at 195 kHz, start-up 1540 ns at typ.
     - Pre-T NSQ back, TV1.d strip kept; 293 kHz at typ still 56.1 dB.
     - make sine-slow; modulator_dc.
