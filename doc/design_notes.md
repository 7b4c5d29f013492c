# Design notes

Failures met while building the first transistor-level cut, each with its cause and the fix taken. Figures are from schematic runs of `signoff sim` at the typical corner unless a corner is named.

## Comparator too slow for the A-node slope

- The first comparator (PMOS pair, diode loads, 1:3 mirror into a folded output) had a DC gain of only 23 to 56, because PMOS devices of 0.5 um length give little output resistance here. Its output took 1.8 to 2.2 ns after the A node crossed zero, and the limit cycle ran at 50 to 59 MHz instead of about 155 MHz.
- A resistive-load preamp ahead of a second PMOS pair added gain but its 12.5 kOhm loads with the large pair drains made a 0.4 ns pole, so it was slower still.
- A cross-coupled load on the diode nodes raised the gain to 160, but the nodes latched far from balance on every half cycle and the delay grew to 1.7 to 2.6 ns.
- Fix: a two-stage comparator, PMOS pair into an NMOS mirror, then a CMOS inverter as the second stage, with the balance level of the first stage sized to the inverter's trip point. It gives a gain near 200, an offset sigma of 4.0 mV over 32 samples, and 0.85 ns of mean delay for a 24 mV/ns differential ramp.
- The delay of a continuous-time comparator with this offset budget is limited by its gain-bandwidth against the slope of the A node, roughly sqrt(2 dV C / (gm S)). It is not RC-like, so it shortens on steep slopes and lengthens across slow corners.

## A-node slope against k_app

- With the common-mode pull-down as a resistor and C_A = 3 pF, the A node moved at only 7 mV/ns, so the comparator spent most of each half cycle in its linear region.
- The slope is omega_a times the ratio of feedback current to total leak conductance. Rx sets most of the leak, since the NSQ full scale (0.5 V differential) is half of vref.
- Fix: the pull-down resistors were replaced by NMOS current sinks of 16 uA copied from the comparator bias, which removes 55 uS of leak per side, and C_A was cut to 0.6 pF for a slope near 28 mV/ns. C_A later went back up to 1.2 pF for the modulator's SNDR (see below), so omega_c/omega_a is about 8 to 10, below the 30 to 60 aimed for.
- The sinks must not move with the range, so the comparator bias current from the OTA (icomp) is no longer range-switched. The comparator runs at full bias in the slow range too.

## Delay chain loads set f_c

- With the comparator taking most of T_d, the RC stages of the delay chain at 100 fF pushed T_d to about 2 ns and f_c to 131 MHz. Their caps were cut to 6 fF in the fast range, and f_c came to 160 MHz (f_Q/10) with the sampler in the loop. The slow-range banks (300 fF per stage) stay.
- As a result T_d is not RC-dominated yet. With C_A back at 1.2 pF, f_c is 132 MHz at typ, 173 MHz at fast_cold and 92 to 99 MHz at the slow corners (nsq_osc), so the 120 MHz lower limit is missed there. The spread follows the comparator's gain-bandwidth and the sampler's latency (540 ps at typ, 805 ps at slow_hot).

## Declared duty-cycle gain

- The NSQ netlist declares its designed gain as 1 - omega_a T_d with the design T_d of 1.5 ns. With C_A = 0.6 pF this read 0.81 while the loop measured 0.92 (nsq_gain, typ), a ratio of 1.14, and the typical row was missed.
- The first-order leak estimate assumes a fixed delay. The comparator's delay shortens on the steeper slope of the half cycle that carries the input, so the mean of the A-node waveform moved less than the estimate said. At C_A = 1.2 pF omega_a T_d halves, the estimate's error shrinks with it, and the ratio came to 1.008 at typ.

## OTA output common mode low

- The output common mode sat at 0.46 V. The NMOS loads were near triode, and with an NMOS Early voltage of about 1 V the mirror ratio was off, so the CMFB pair saturated.
- Fix: wider cascodes and loads, a higher V_GS in the output stage, a cascoded replica for the CMFB diode, and 0.25 um length for the CMFB pair.

## Floating slow-bank plate at slow_cold

- At slow_cold the operating point failed and fell back to a transient one, so the 1 kH and 1 F loop opening never settled (dc_gain_db read 35.7 and the common-mode loop vanished). The slow Cint bank plate floated in the fast range.
- Fix: a PMOS keeper just below threshold holds the idle plate at the virtual-ground level through tens of MOhm. integrator_loop now stops with an error if the inductor's DC voltage check fails.
- A first NMOS keeper of about 400 kOhm coupled the 2 pF bank back in near 200 kHz and closed a positive common-mode path through the input-pair tail. It resonated at slow_cold and the margin read 428 deg. The PMOS keeper removed it, and the bench prints a margin only for a crossing phase between -360 and 0 deg.

## Slow-range phase margin

- pm_slow_deg was 51.6 deg at typ, from the 300 Ohm bank switch pole against 2 pF and a right-half-plane zero with a 300 Ohm Miller resistor.
- Fix: a bank switch four times wider (69 Ohm at typ, 169 Ohm at slow_cold) and a 900 Ohm Miller resistor.

## Sampler merge skew

- The first merge was a tree of clocked inverters and pass gates selected by delayed clock levels. Each slot boundary was switched at a different depth of the tree, so the pq edges came 350 to 460 ps after their sampling instants depending on the boundary (whole modulator, typ). An edge-timing error of pq enters at the modulator input through the DAC and is not shaped. The transistor modulator read 26.6 dB SNDR with that merge (33.2 dB with the Hann-window estimate).
- A behavioural loop of the same architecture loses 5 dB with a random 10 ps skew per slot and 20 dB with 50 ps, while a fixed difference between rising and falling delays of up to 10 ps costs almost nothing.
- Fix: slot windows from NAND3 gates on matched true and complement copies of each phase, then an OR tree of two-input gates whose stacks are built in both input orders. The skew is now 5 to 10 ps over the eight boundaries at typ, slow_hot, slow_cold and fast_cold (scratch skew bench with a random p pattern), and the rising and falling delays were equalised to within 2 to 29 ps by the NAND3 sizing.
- The merge costs 78 more MOS than the budget of the plan allows. The sampler has 218 and the modulator 388, against 140 and 320.

## Sampler flip-flops

- A falling-edge flip-flop was slow because coupling from its second-stage PMOS stack pushed the first-stage node to 0.5 V. The data-gated device was moved to the supply side of the stack and the clocked device next to the output.
- Pass gates that read dynamic held nodes shared their charge. The merge now takes those nodes only on gates.

## Retimer

- The plan retimed instants 0 to 3 on the clk0 falling edge and the rest on the rising edge, which presents a word mixing two clocks to a reader on the rising edge. All eight flip-flops now take the clk0 rising edge, when the samples of the clock just ended are all still held. Each has an output inverter for a static, true-polarity bit, which brings the retimer to 88 MOS.

## Modulator SNDR below the row

The row asks for 55 dB over 5 MHz at -6 dBFS (modulator_sine, typ). Each attempt below is one run of that bench.

| Attempt | Change | sndr_fast_db |
|---|---|---|
| 1 | first cut: pass-gate merge, C_A 0.6 pF, Cint 0.66 pF, G and F time constant 9.6 ns | 26.6 with a rectangular window, 33.2 with the Hann window |
| 2 | matched-window merge, C_A 1.2 pF, Cint 0.33 pF, time constant 6 ns | 37.4 |
| 3 | Cint 0.5 pF | 39.0 |

- A behavioural loop of this architecture (ideal comparator and sampler, 16384 samples) gives 60 to 65 dB at the parameters of attempts 2 and 3. Its SNDR over a 4096-sample record scatters by 10 dB with the exact T_d, because the in-band error of a limit cycle locked near f_Q/N comes and goes. The Hann window took 8 dB of leakage of the carrier and the shaped noise out of the 512-clock estimate.
- Rerunning attempt 1 with reltol = 1e-4 moved the SNDR by 0.6 dB, so the simulator's tolerance does not set the floor.
- In attempt 2, pq sampled mid-slot equals the retimed bits in all 608 slots of a 700 ns run, so the DAC feeds back exactly what the output says.
- The in-band floor of attempt 2 is flat from 2 to 23 MHz at about -53 dB a bin, which is an unshaped error at the integrator input. The virtual grounds swing by 48 mV rms differential (94 mV peak) under the DAC steps, because the OTA input pair (2 x 100 um by 0.4 um) is large against Cint and the feedback factor is about 0.5. A DAC step current of 50 uA through such a node makes the OTA input stage nonlinear for part of each transition. Attempt 3 raised Cint to 0.5 pF to reduce the excursion and gained only 1.6 dB, so the excursion is at most part of the cause. A smaller input pair, a network that slows the DAC edges, a return-to-zero DAC, and a transistor run with an ideal integrator in place of the OTA to separate the NSQ's own floor are the next steps.
- The limit cycle runs at about 80 MHz inside the modulator against 132 MHz in nsq_osc, because the integrator ripple returns through Rx with extra lag.

## Aperture sweep misses the decision point at slow_hot

- The sampler_aperture sweep covers -150 to -30 ps around the clock edge. At slow_hot the capture decision lies earlier than -150 ps, so every step read the same bit and the bench printed an area error of zero. The bench now prints its figures only when the sweep crosses the decision point of both instants, so slow_hot reads as not measured until the sweep is widened, and it integrates p_q over three slots because the merge latency reaches 1.3 slots there.

## Integrator swing not verified

- Cint was sized for at most 0.6 +- 0.3 V per output at -2 dBFS by the 1/k scaling estimate, and then changed twice for the SNDR. No run at -2 dBFS was made. modulator_sine prints the largest excursion of each output from 0.6 V over its whole run (0.58 V), which includes the start from a saturated operating point and so says nothing about the settled swing. In a 700 ns diagnostic run at 0.1 of full scale the outputs stayed between 0.31 and 0.88 V.

## No operating point in some mismatch samples

- In the first whole sign-off run, 5 of the 32 nsq_mismatch runs stopped with "Transient op failed, timestep too small" on the comparator bias node (samples at slow_hot and slow_cold, at zero and at -0.25 of full scale). An oscillating loop has no meaningful DC solution, and the solver sometimes finds none. A nodeset on that node or a small input offset each fixed some samples and broke others.
- Fix: every nsq_mismatch run starts from rest (uic, all nodes at zero under full supplies). Samples 1 to 6 at slow_cold and 1 to 9 at slow_hot then ran cleanly, with ratios within 1% of the earlier ones where both existed.
- The same whole run notes that an operating point of nsq_osc converged only through ngspice's transient fallback. Its figures match the earlier single-corner runs, but that bench may want the same start from rest.

## Idle slow bank in the fast range

- In the fast range the slow Cint bank (1.5 pF a side) had its virtual-ground plate cut off by the bank switch and held by a subthreshold PMOS keeper. The plate floated with the OTA output, and the keeper and the switch put a nonlinear current into the virtual ground: p_q, the DAC drive and the integrator outputs carried a second harmonic at -46 dBc.
- Fix: in the fast range a transmission gate (NMOS on range, PMOS on its complement) ties the bank's virtual-ground plate to the OTA output, so both plates sit on the output and the bank carries no charge. The keeper is gone. In the slow range the gate is off and the bank switch joins the plate to the virtual ground as before. integrator_loop converges at every corner with the gate in place (slow_cold included) and keeps its margins (pm_slow_deg 67 to 74 deg, cm_pm_slow_deg 56 to 62 deg).
- modulator_sine at typ (schematic, first sampler) then gave 59.5 dB from p_q integrated over each slot, against 43.7 dB before, while the retimed bits still read 37.2 dB. The run printed pq_edge_deviation_ps = 255, so late capture decisions of the first sampler held the bits down.
## nsq_core layout

`layout/nsq_core.py` draws the core with IHP's PCells and hand-placed wiring (`make layout`). The p half is the n half mirrored about x = 0, so Rx, G, F, R_ELD, C_A and their switches have equal wiring on both sides. The comparator, its sink bias and the delay chain are drawn by one function in a reserved region on the axis. The comparator's input pair is a common-centroid quad of 4 um halves with dummies at the row ends, and LVS merges the halves back into the 8 um devices of the netlist. The DAC branch resistors are interdigitated in the middle. The estimated wire loads were taken out of `cells/nsq.spice` and `cells/dac.spice`, since the extracted netlist carries the wiring.

- Resistor segments at a 1 um pitch left gaps of 0.3 um between their own pSD, EXTBlock and SalBlock, which broke pSD.b, EXTB.b, EXTB.c and Sal.b on every segment. Each series resistor now has one box of each layer over all its segments. SalBlock spans the bodies only, because Rppd.c fixes its distance to the head contacts.
- Via stacks on a transistor's gate pad put a Metal2 pad 0.17 um from the strap on the nearer strip (M2.b). The straps now stop 0.05 um inside the gate side of the device. Pickups on a strap draw no Metal2 pad of their own, since the 0.39 um pad reached the other strip's strap.
- Strap via positions spread over a width such as 16 um fell off the 5 nm grid. They are snapped to it.
- The 2 x 2 um delay-chain capacitors have a TopMetal1 plate only 1.04 um wide, so a 1.64 um wire ending on it left a narrow stub (TM1.a). The wire now covers the whole plate.
- A TopVia1 on the 0.6 um Metal5 bus had 0.09 um of enclosure (TV1.c). Stacks through TopVia1 always draw their 0.62 um Metal5 pad.

## Limit cycle on the extracted core

- nsq_osc at typ on the extracted core (`signoff sim signoff/nsq_core.toml nsq_osc --corner typ`, sampler from its schematic) gives fc_fast_mhz = 90.5 and fc_slow_mhz = 36.3. The same bench on the schematic without wire loads (`--schematic`) gives 136.2 and 45.2. The drawn core therefore misses the nsq_fc_fast row (at least 120 MHz) at typ.
- The wiring adds 22 fF to the F node and its bank plate against C_F = 79 fF, 30 fF to the G node and its bank plate, and about 15 fF to each RC node of the delay chain (d1 and d2 with their bank plates) on top of the 6 fF of c1 and c2. The floating bank plates (fps, gps, d1s, d2s) each carry 7 to 12 fF in the layout against 1 to 2 fF of junction in the schematic, and that load reaches the signal node through the large bank capacitor. Which of these costs the most f_c has not been separated yet.
- Each rppd segment carries its own end resistance in the kit model (35 Ohm um divided by w, at each end), so the segmented resistors read 0.4 to 0.8% above the schematic's single devices. That is within the LVS tolerance but not negligible against the 1% duty-gain rows.
