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
     - nsq_gain at typ, nsq_mismatch at slow_hot and slow_cold. The model test of the leak is not covered yet, because the model is not built.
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
     - T_d was sized on the transistor loop with the sampler in place (nsq_osc). A per-corner budget showed that the comparator and the sampler latency alone span more than the lock points f_Q/13 to f_Q/8 allow, after three recorded attempts with a faster comparator and more RC. A static T_d trim (td1, td0) and a trim search at 27 C hold f_c at 126.3 to 199.9 MHz over the corners (schematic, 152.3 MHz at typ). The model with the f_Q grid is not built yet.
     - The trim search (scripts/nsq_trim.py) as nsq_osc at every corner, once the configuration runs it. model_fc_agreement is pending.
   * - R6
     - major
     - Equation (9) of the time-based modulator paper gives 55 to 58 dB at slow-corner f_c.
     - Not covered yet: the model that must show 61 dB at the worst corner is not built.
     - Pending (sndr_fast, sndr_slow).
   * - R7
     - major
     - At slow_cold a PMOS pair at 0.5 V common mode leaves its tail 0.01 to 0.09 V, and a transmission gate at 0.5 V decouples the slow Cint bank above 1.6 MHz.
     - Rs pulls the virtual grounds to about 0.35 V. The A node is held near 0.35 V by NMOS current sinks. Range switches are NMOS on the virtual-ground plate or on grounded plates, and R_ELD trim gates sit on the driver side.
     - integrator_loop prints tail_headroom_mv at every corner (88 mV at slow_cold). modulator_dc at slow_cold.
   * - R8
     - major
     - The plain count per clock folds the carrier's harmonics into the band.
     - Not covered yet: the decimator and the model's decimator-input figures are not built.
     - Pending (decimator rows).
   * - R9
     - minor
     - Bank switching does not scale the inverters' own delay, so the slow f_c can straddle f_s.
     - nsq_osc reports fc_slow_mhz and n_slow.
     - nsq_osc at every corner.
   * - S1
     - major
     - The analog configuration repeats only the extracted f_c row, so a layout that moves one mismatch sample's gain by 12% or stalls it would pass on schematic samples.
     - Not built yet. Once nsq_core is drawn, nsq_gain and nsq_mismatch are to run in the nsq_core configuration as project rows with the same limits, samples and corners.
     - Pending (nsq_core_extracted_gain).
   * - S2
     - major
     - A late capture decision makes p_q change part-way through its slot while the retimer reads a full bit. The charge error is not shaped, and a sampler bench stepped by T_Q never sweeps the aperture.
     - sampler_aperture sweeps p edges through instants 3 and 7 in 5 ps steps and compares the area of p_q over its slot with the retimed bit. The merge now reads the same flip-flop outputs as the retimer, which cut the worst area error from 625 to 177 ps and the window of disagreement from 25 to 5 ps (typ). The 60 ps row is not met. A regenerating capture stage is still open, and the model does not carry this error yet.
     - sampler_aperture at typ and slow_hot (project row sampler_aperture_area, pending).
   * - S3
     - major
     - With four retimer flip-flops on clk0 falling and four on clk0 rising, the word at the decimator's edge mixes samples of two clocks.
     - All eight retimer flip-flops take the clk0 rising edge, when every sample of the clock just ended is still held. Instant 7 has one T_Q of setup, and instant 0 has the sampler's clock-to-q as hold margin. Benches read bit[7:0] just before the next clk0 rising edge, as the decimator does.
     - sampler bench at every corner, modulator_dc and modulator_sine.
   * - S4
     - major
     - A plain 50 ns mean at f_c = f_Q/12 swings by 4 to 5% of full scale for ever, so the start-up rows fail however fast the loop settles.
     - The 50 ns and 200 ns means are raised-cosine weighted, and so are the DC-error and settled-value means.
     - Unit tests of scripts/modulator_dc.py with a carrier at f_Q/12. The model check at every planned N is not covered yet.
