* REGENERATING CAPTURE
* The master tracks data while track is high. When track falls the input gate opens and the
* clocked inverter closes the pair on the voltage that was sampled, so regeneration starts from
* the sampled difference and never from a reset level. held and early are the pair's two nodes
* and carry nothing else but the window gate and the slave gate. The slave copies the resolved
* master and holds s for the other half clock.
.subckt capture data track track_bar early s vdd vss
xinput_n held track data vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ held must follow data within a few ps
xinput_p held track_bar data vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u           $ passes the high half
xforward_n early held vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ pair strong against the window load
xforward_p early held vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ twice the nmos
xback_n held early back_n_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ clocked inverter, data devices at the output
xback_clock_n back_n_stack track_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xback_p held early back_p_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xback_clock_p back_p_stack track vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xslave_gate_n copy track_bar held vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ follows the master while it holds
xslave_gate_p copy track held vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xslave_n s copy vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ drives a DAC window and a retimer gate
xslave_p s copy vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep_n copy s vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ weak keeper, overdriven through the slave gate
xkeep_p copy s vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends capture

* PHASE SPLITTER
* A true and a complement copy of equal delay, the complement through a pass gate sized to match
* an inverter, with a weak cross-coupled pair aligning the two. Instants 4 to 7 decide on the
* complement, so a mismatch here would shift every second half-clock of decisions and pq edges.
.subckt phase_splitter clock true comp vdd vss
xin_p clock_bar clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ short gates for an early window
xin_n clock_bar clock vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue_p true clock_bar vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ eight gates and two windows
xtrue_n true clock_bar vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpass_n clock vdd passed vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u             $ delay of one inverter
xpass_p clock vss passed vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp_p comp passed vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ as the true copy
xcomp_n comp passed vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkeep_a_p comp true vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u              $ weak, aligns the two copies
xkeep_a_n comp true vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_b_p true comp vdd vdd sg13_lv_pmos w=0.51u l=0.13u as=0.173p ad=0.173p ps=1.70u pd=1.70u
xkeep_b_n true comp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends phase_splitter

* SLOT WINDOW
* Low from the opening phase edge to the closing one while early is high. The opening input is at
* the bottom of the stack, so the nodes above it are always precharged alike. Wide NMOS against
* narrow PMOS sets equal delays for rising and falling pq edges.
.subckt slot_window window early finish start vdd vss
xdata window early mid vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                $ settled before the window opens, so kept light on the latch
xfinish mid finish low vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xstart low start vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xstart_p window start vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xfinish_p window finish vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xdata_p window early vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends slot_window

* MERGE GATES
* Both input orders in parallel stacks, so every slot sees the same internal-node charge and its
* pq edge the same delay.
.subckt merge_nand out a b vdd vss wn=1u wp=1u
xab_top out a ab vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xab_bottom ab b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xba_top out b ba vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xba_bottom ba a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xa_p out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xb_p out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends merge_nand

.subckt merge_nor out a b vdd vss wn=1u wp=2u
xab_top out a ab vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xab_bottom ab b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xba_top out b ba vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xba_bottom ba a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xa_n out a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xb_n out b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends merge_nor

.subckt sampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss

* PULSE BUFFERS
* One buffer for the instants that decide on rising phase edges and one for those on falling
* edges. A capture that opens dumps its held charge on its buffer at the very edge on which the
* capture of the other group decides, so the two groups must never share a node.
xrise_buffer_n data_rise p vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ held lags data by this edge, which moves the decision off the instant
xrise_buffer_p data_rise p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ twice the nmos
xfall_buffer_n data_fall p vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfall_buffer_p data_fall p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads
cdata_rise data_rise vss 2f
cdata_fall data_fall vss 2f

* PHASE SPLITTERS
xsplit0 clk0 true0 comp0 vdd vss phase_splitter
xsplit1 clk1 true1 comp1 vdd vss phase_splitter
xsplit2 clk2 true2 comp2 vdd vss phase_splitter
xsplit3 clk3 true3 comp3 vdd vss phase_splitter

* CAPTURES
* Instants 0 to 3 track while their phase is low and decide on its rising edge, instants 4 to 7
* the other way round. Both buffers invert p, so early and s have the polarity of p.
xcapture0 data_rise comp0 true0 early0 s0 vdd vss capture
xcapture1 data_rise comp1 true1 early1 s1 vdd vss capture
xcapture2 data_rise comp2 true2 early2 s2 vdd vss capture
xcapture3 data_rise comp3 true3 early3 s3 vdd vss capture
xcapture4 data_fall true0 comp0 early4 s4 vdd vss capture
xcapture5 data_fall true1 comp1 early5 s5 vdd vss capture
xcapture6 data_fall true2 comp2 early6 s6 vdd vss capture
xcapture7 data_fall true3 comp3 early7 s7 vdd vss capture

* EARLY WINDOWS
* Each window opens on the same split phase edge that closes its master, so p_q shows the
* decision as soon as it regenerates.
xwindow0 window0 early0 comp1 true0 vdd vss slot_window
xwindow1 window1 early1 comp2 true1 vdd vss slot_window
xwindow2 window2 early2 comp3 true2 vdd vss slot_window
xwindow3 window3 early3 true0 true3 vdd vss slot_window
xwindow4 window4 early4 true1 comp0 vdd vss slot_window
xwindow5 window5 early5 true2 comp1 vdd vss slot_window
xwindow6 window6 early6 true3 comp2 vdd vss slot_window
xwindow7 window7 early7 comp0 comp3 vdd vss slot_window

* EARLY MERGE
xpair01 pair01 window0 window1 vdd vss merge_nand wn=1u wp=1u
xpair23 pair23 window2 window3 vdd vss merge_nand wn=1u wp=1u
xpair45 pair45 window4 window5 vdd vss merge_nand wn=1u wp=1u
xpair67 pair67 window6 window7 vdd vss merge_nand wn=1u wp=1u
xhalf0 first_half pair01 pair23 vdd vss merge_nor wn=1.5u wp=3u
xhalf1 second_half pair45 pair67 vdd vss merge_nor wn=1.5u wp=3u
xmerge merged first_half second_half vdd vss merge_nand wn=2u wp=3u

* OUTPUT DRIVERS
* pq and pqb each drive the NSQ's G and R_ELD drivers
xcomp_out_p pqb merged vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcomp_out_n pqb merged vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtrue_pre_p merged_bar merged vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtrue_pre_n merged_bar merged vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtrue_out_p pq merged_bar vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtrue_out_n pq merged_bar vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sampler
