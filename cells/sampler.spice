* RISING-EDGE CAPTURE
.subckt capture_rise data clock s vdd vss
xfirst_data_p first_stack data vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ twice the nmos, in a stack
xfirst_clock_p first clock first_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ stacked with the data pmos
xfirst_data_n first data vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ small data load
xsecond_clock_p second clock vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u         $ precharge within half a clock
xsecond_clock_n second clock second_stack vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ fast evaluate of the merge node
xsecond_first_n second_stack first vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ stacked with the clock nmos
xthird_second_p s second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ drives one retimer gate
xthird_clock_n s clock third_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ isolates the held node
xthird_second_n third_stack second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ stacked with the clock nmos
.ends capture_rise

* FALLING-EDGE CAPTURE
.subckt capture_fall data clock s vdd vss
xfirst_data_n first_stack data vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u      $ stacked nmos, small data load
xfirst_clock_n first clock first_stack vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ stacked with the data nmos
xfirst_data_p first data vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ small data load
xsecond_clock_n second clock vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ predischarge within half a clock
xsecond_clock_p second clock second_stack vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ pmos stack evaluates the merge node
xsecond_first_p second_stack first vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ stacked with the clock pmos
xthird_second_n s second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ drives one retimer gate
xthird_clock_p s clock third_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ isolates the held node
xthird_second_p third_stack second vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ stacked with the clock pmos
.ends capture_fall

.subckt sampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss

* PULSE BUFFER
xpulse_input_n data p vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u                 $ one gate on the chain, fans out to 16
xpulse_input_p data p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                    $ twice the nmos
* estimated wire load
cdata data vss 3f

* CAPTURE FLIP-FLOPS
* The flip-flops take the clock pins directly so that the retimer, which shares clk0, sees no
* buffer skew. The held nodes s0..s7 are dynamic for half a clock and carry gate loads only.
xcapture0 data clk0 s0 vdd vss capture_rise
xcapture1 data clk1 s1 vdd vss capture_rise
xcapture2 data clk2 s2 vdd vss capture_rise
xcapture3 data clk3 s3 vdd vss capture_rise
xcapture4 data clk0 s4 vdd vss capture_fall
xcapture5 data clk1 s5 vdd vss capture_fall
xcapture6 data clk2 s6 vdd vss capture_fall
xcapture7 data clk3 s7 vdd vss capture_fall

* PHASE SPLITTERS
* Each phase is split into a true and a complement copy of equal delay, the complement through a
* pass gate sized to match an inverter, with a weak cross-coupled pair aligning the two. Slots 4 to 7
* open on the complement, so a mismatch here would shift every second half-clock of pq edges.
* The 0.25 um stages also hold the windows past the flip-flops' clock-to-q at every corner.
xsplit0_in_p clock0_bar clk0 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit0_in_n clock0_bar clk0 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit0_true_p true0 clock0_bar vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit0_true_n true0 clock0_bar vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit0_pass_n clk0 vdd pass0 vss sg13_lv_nmos w=0.7u l=0.25u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xsplit0_pass_p clk0 vss pass0 vdd sg13_lv_pmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit0_comp_p comp0 pass0 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit0_comp_n comp0 pass0 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit0_keep_a_p comp0 true0 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit0_keep_a_n comp0 true0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit0_keep_b_p true0 comp0 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit0_keep_b_n true0 comp0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit1_in_p clock1_bar clk1 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit1_in_n clock1_bar clk1 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit1_true_p true1 clock1_bar vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit1_true_n true1 clock1_bar vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit1_pass_n clk1 vdd pass1 vss sg13_lv_nmos w=0.7u l=0.25u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xsplit1_pass_p clk1 vss pass1 vdd sg13_lv_pmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit1_comp_p comp1 pass1 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit1_comp_n comp1 pass1 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit1_keep_a_p comp1 true1 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit1_keep_a_n comp1 true1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit1_keep_b_p true1 comp1 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit1_keep_b_n true1 comp1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit2_in_p clock2_bar clk2 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit2_in_n clock2_bar clk2 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit2_true_p true2 clock2_bar vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit2_true_n true2 clock2_bar vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit2_pass_n clk2 vdd pass2 vss sg13_lv_nmos w=0.7u l=0.25u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xsplit2_pass_p clk2 vss pass2 vdd sg13_lv_pmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit2_comp_p comp2 pass2 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit2_comp_n comp2 pass2 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit2_keep_a_p comp2 true2 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit2_keep_a_n comp2 true2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit2_keep_b_p true2 comp2 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit2_keep_b_n true2 comp2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit3_in_p clock3_bar clk3 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit3_in_n clock3_bar clk3 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit3_true_p true3 clock3_bar vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit3_true_n true3 clock3_bar vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit3_pass_n clk3 vdd pass3 vss sg13_lv_nmos w=0.7u l=0.25u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xsplit3_pass_p clk3 vss pass3 vdd sg13_lv_pmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit3_comp_p comp3 pass3 vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xsplit3_comp_n comp3 pass3 vss vss sg13_lv_nmos w=1u l=0.25u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xsplit3_keep_a_p comp3 true3 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit3_keep_a_n comp3 true3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsplit3_keep_b_p true3 comp3 vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xsplit3_keep_b_n true3 comp3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SLOT WINDOWS
* window k is low from instant k to k+1 when s_k is high: it opens on the rise of the phase edge at
* instant k and closes on the fall of the next one. The opening input is at the bottom of the
* stack, so the nodes above it are always precharged alike. Wide NMOS against narrow PMOS sets
* equal delays for rising and falling pq edges, which keeps the DAC pulses free of width error.
xwindow0_data window0 s0 window0_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow0_end window0_mid comp1 window0_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow0_start window0_low true0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow0_true0_p window0 true0 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow0_comp1_p window0 comp1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow0_s0_p window0 s0 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow1_data window1 s1 window1_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow1_end window1_mid comp2 window1_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow1_start window1_low true1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow1_true1_p window1 true1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow1_comp2_p window1 comp2 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow1_s1_p window1 s1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow2_data window2 s2 window2_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow2_end window2_mid comp3 window2_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow2_start window2_low true2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow2_true2_p window2 true2 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow2_comp3_p window2 comp3 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow2_s2_p window2 s2 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow3_data window3 s3 window3_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow3_end window3_mid true0 window3_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow3_start window3_low true3 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow3_true3_p window3 true3 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow3_true0_p window3 true0 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow3_s3_p window3 s3 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow4_data window4 s4 window4_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow4_end window4_mid true1 window4_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow4_start window4_low comp0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow4_comp0_p window4 comp0 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow4_true1_p window4 true1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow4_s4_p window4 s4 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow5_data window5 s5 window5_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow5_end window5_mid true2 window5_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow5_start window5_low comp1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow5_comp1_p window5 comp1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow5_true2_p window5 true2 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow5_s5_p window5 s5 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow6_data window6 s6 window6_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow6_end window6_mid true3 window6_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow6_start window6_low comp2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow6_comp2_p window6 comp2 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow6_true3_p window6 true3 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow6_s6_p window6 s6 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow7_data window7 s7 window7_mid vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow7_end window7_mid comp0 window7_low vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow7_start window7_low comp3 vss vss sg13_lv_nmos w=3u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xwindow7_comp3_p window7 comp3 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow7_comp0_p window7 comp0 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xwindow7_s7_p window7 s7 vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u

* MERGE
* Each two-input gate has both input orders in parallel stacks, so every slot sees the same
* internal-node charge and its pq edge the same delay.
xpair01_ab_top pair01 window0 pair01_ab vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair01_ab_bottom pair01_ab window1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair01_ba_top pair01 window1 pair01_ba vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair01_ba_bottom pair01_ba window0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair01_a_p pair01 window0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair01_b_p pair01 window1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair23_ab_top pair23 window2 pair23_ab vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair23_ab_bottom pair23_ab window3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair23_ba_top pair23 window3 pair23_ba vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair23_ba_bottom pair23_ba window2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair23_a_p pair23 window2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair23_b_p pair23 window3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair45_ab_top pair45 window4 pair45_ab vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair45_ab_bottom pair45_ab window5 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair45_ba_top pair45 window5 pair45_ba vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair45_ba_bottom pair45_ba window4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair45_a_p pair45 window4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair45_b_p pair45 window5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair67_ab_top pair67 window6 pair67_ab vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair67_ab_bottom pair67_ab window7 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair67_ba_top pair67 window7 pair67_ba vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair67_ba_bottom pair67_ba window6 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair67_a_p pair67 window6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpair67_b_p pair67 window7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xearly_ab_top early_bar pair01 early_ab vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xearly_ab_bottom early_ab pair23 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xearly_ba_top early_bar pair23 early_ba vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xearly_ba_bottom early_ba pair01 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xearly_a_n early_bar pair01 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xearly_b_n early_bar pair23 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xlate_ab_top late_bar pair45 late_ab vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xlate_ab_bottom late_ab pair67 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xlate_ba_top late_bar pair67 late_ba vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xlate_ba_bottom late_ba pair45 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xlate_a_n late_bar pair45 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xlate_b_n late_bar pair67 vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmerge_ab_top merged early_bar merge_ab vss sg13_lv_nmos w=1.5u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xmerge_ab_bottom merge_ab late_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xmerge_ba_top merged late_bar merge_ba vss sg13_lv_nmos w=1.5u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xmerge_ba_bottom merge_ba early_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xmerge_a_p merged early_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmerge_b_p merged late_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* OUTPUT DRIVERS
* pq and pqb each drive the NSQ's G, R_ELD and DAC drivers
xcomp_out_p pqb merged vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
xcomp_out_n pqb merged vss vss sg13_lv_nmos w=4u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
xtrue_pre_p merged_bar merged vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xtrue_pre_n merged_bar merged vss vss sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xtrue_out_p pq merged_bar vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
xtrue_out_n pq merged_bar vss vss sg13_lv_nmos w=4u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
.ends sampler
