* DAC PHASE SPLITTER
* The complement passes a gate sized to match the input inverter, and a cross-coupled pair as
* strong as the outputs makes the two copies cross together. Slots 2 to 5 open on a complement,
* so a skew here would move every second half-clock of pq_dac edges.
.subckt dac_splitter clock true comp vdd vss
xin_p clock_bar clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                      $ twice the nmos
xin_n clock_bar clock vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue_p true clock_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ two windows and a clear
xtrue_n true clock_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass_n clock vdd passed vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u                   $ rise and fall of the input inverter
xpass_p clock vss passed vdd sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u
xcomp_p comp passed vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                        $ as the true copy
xcomp_n comp passed vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep_a_p comp true vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                        $ as strong as the outputs
xkeep_a_n comp true vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep_b_p true comp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkeep_b_n true comp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_splitter

* DAC WINDOW
* Low from the start edge to the finish edge while s is high. The start input sits at the top of
* the stack and the clear input holds the node below it at vss until the start edge, so every
* window opens into the same charge whenever s arrived. start_bar is the start phase's complement.
.subckt dac_window window s finish start start_bar vdd vss
xstart_n window start upper vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                    $ three in series, opens as fast as one pmos closes
xfinish_n upper finish lower vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdata_n lower s vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xclear_n upper start_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ one node to discharge
xstart_p window start vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u                 $ holds the idle window only
xfinish_p window finish vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u                  $ closes as fast as the stack opens
xdata_p window s vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u                      $ holds the window while s is low
.ends dac_window

* DAC MERGE GATES
* Both input orders in parallel stacks, so either input switches the same charge.
.subckt dac_nand out a b vdd vss wn=1u wp=1u
xab_top out a ab vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xab_bottom ab b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xba_top out b ba vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xba_bottom ba a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xa_p out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xb_p out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends dac_nand

.subckt dac_nor out a b vdd vss wn=1u wp=2u
xab_top out a ab vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xab_bottom ab b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xba_top out b ba vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xba_bottom ba a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xa_n out a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xb_n out b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends dac_nor

* RETIMER LATCH
* A clocked inverter, transparent while clock is high. Its output is dynamic while it holds.
.subckt retimer_latch d clock clock_bar q vdd vss
xdata_p high d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ twice the nmos
xclock_p q clock_bar high vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclock_n q clock low vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
xdata_n low d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ small load on s
.ends retimer_latch

* RETIMER OUTPUT
.subckt retimer_output held bit vdd vss
xheld_p held_bar held vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ minimum load on the held node
xheld_n held_bar held vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit_p bit held_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ drives the decimator input
xbit_n bit held_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends retimer_output

.subckt retimer s0 s1 s2 s3 s4 s5 s6 s7 clk0 clk1 clk2 clk3 pq_dac pqb_dac
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd vss

* PHASE SPLITTERS
xsplit0 clk0 true0 comp0 vdd vss dac_splitter
xsplit1 clk1 true1 comp1 vdd vss dac_splitter
xsplit2 clk2 true2 comp2 vdd vss dac_splitter
xsplit3 clk3 true3 comp3 vdd vss dac_splitter

* DAC WINDOWS
* Window k reads s_k from instant k+2 to instant k+3, two slots after its capture decided.
xwindow0 window0 s0 comp3 true2 comp2 vdd vss dac_window
xwindow1 window1 s1 true0 true3 comp3 vdd vss dac_window
xwindow2 window2 s2 true1 comp0 true0 vdd vss dac_window
xwindow3 window3 s3 true2 comp1 true1 vdd vss dac_window
xwindow4 window4 s4 true3 comp2 true2 vdd vss dac_window
xwindow5 window5 s5 comp0 comp3 true3 vdd vss dac_window
xwindow6 window6 s6 comp1 true0 comp0 vdd vss dac_window
xwindow7 window7 s7 comp2 true1 comp1 vdd vss dac_window

* DAC MERGE
* An idle window dips as it opens into its cleared node. Windows k and k+1 meet only in the last
* gate, so that dip never slows the edge of the neighbouring slot.
xpair04 pair04 window0 window4 vdd vss dac_nand wn=1u wp=3u
xpair26 pair26 window2 window6 vdd vss dac_nand wn=1u wp=3u
xpair15 pair15 window1 window5 vdd vss dac_nand wn=1u wp=3u
xpair37 pair37 window3 window7 vdd vss dac_nand wn=1u wp=3u
xeven even pair04 pair26 vdd vss dac_nor wn=2.2u wp=6u
xodd odd pair15 pair37 vdd vss dac_nor wn=2.2u wp=6u
xmerge merged even odd vdd vss dac_nand wn=2u wp=6u

* DAC DRIVERS
* pq_dac follows an inverter and pqb_dac a pass gate, so both are two stages from merged. The
* merge rises more slowly than it falls, and the DAC gate pulls pq_dac up more slowly than down,
* so the pull-up of pq_dac and the pull-down of pqb_dac are wide to give equal latencies.
xbuffer_p merged_bar merged vdd vdd sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u            $ sets the balance of pq_dac edges
xbuffer_n merged_bar merged vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpass_n merged vdd merged_late vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u             $ delay of the inverter beside it
xpass_p merged vss merged_late vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq_p pq_dac merged_bar vdd vdd sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u                 $ 16u/8u DAC inverter and wiring
xpq_n pq_dac merged_bar vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpqb_p pqb_dac merged_late vdd vdd sg13_lv_pmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u             $ same load as pq_dac
xpqb_n pqb_dac merged_late vss vss sg13_lv_nmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u           $ sets the balance of pqb_dac edges

* ESTIMATED WIRE LOADS
cwire_true0 true0 vss 4f
cwire_comp0 comp0 vss 4f
cwire_true1 true1 vss 4f
cwire_comp1 comp1 vss 4f
cwire_true2 true2 vss 4f
cwire_comp2 comp2 vss 4f
cwire_true3 true3 vss 4f
cwire_comp3 comp3 vss 4f
cwire_merged merged vss 3f
cwire_pq pq_dac vss 15f                  $ route to the DAC drivers in nsq_core
cwire_pqb pqb_dac vss 15f

* RETIMER CLOCKS
* One small gate on each pin, so the phases see about the same load. first is high from instant
* 5 to 6 and word from instant 11 to 12.
xclock2_bar_p clock2_bar clk2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ one pin gate
xclock2_bar_n clock2_bar clk2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclock2_late_p clock2_late clock2_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ four latch pmos
xclock2_late_n clock2_late clock2_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_a_p first_stack clock2_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ nor, clk2 high and clk1 low
xfirst_b_p first clk1 first_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_a_n first clock2_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfirst_b_n first clk1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfirst_bar_p first_bar first vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ four latch pmos
xfirst_bar_n first_bar first vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xword_bar_a_p word_bar clk0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ nand, clk0 and clk3 high
xword_bar_b_p word_bar clk3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xword_bar_a_n word_bar clk0 word_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xword_bar_b_n word_stack clk3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xword_p word word_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ eight latch nmos
xword_n word word_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FIRST RANK
* Instants 0 to 3 are read at instant 6 and held until 13, instants 4 to 7 at instant 10 and held
* until 14.
xfirst0 s0 first first_bar held0 vdd vss retimer_latch
xfirst1 s1 first first_bar held1 vdd vss retimer_latch
xfirst2 s2 first first_bar held2 vdd vss retimer_latch
xfirst3 s3 first first_bar held3 vdd vss retimer_latch
xfirst4 s4 clock2_bar clock2_late held4 vdd vss retimer_latch
xfirst5 s5 clock2_bar clock2_late held5 vdd vss retimer_latch
xfirst6 s6 clock2_bar clock2_late held6 vdd vss retimer_latch
xfirst7 s7 clock2_bar clock2_late held7 vdd vss retimer_latch

* SECOND RANK
* The word is taken at instant 12 and the bits hold from instant 11 to 19, across the clk0 rising
* edge at instant 16 where the decimator reads them.
xword0 held0 word word_bar word_held0 vdd vss retimer_latch
xword1 held1 word word_bar word_held1 vdd vss retimer_latch
xword2 held2 word word_bar word_held2 vdd vss retimer_latch
xword3 held3 word word_bar word_held3 vdd vss retimer_latch
xword4 held4 word word_bar word_held4 vdd vss retimer_latch
xword5 held5 word word_bar word_held5 vdd vss retimer_latch
xword6 held6 word word_bar word_held6 vdd vss retimer_latch
xword7 held7 word word_bar word_held7 vdd vss retimer_latch
xoutput0 word_held0 bit0 vdd vss retimer_output
xoutput1 word_held1 bit1 vdd vss retimer_output
xoutput2 word_held2 bit2 vdd vss retimer_output
xoutput3 word_held3 bit3 vdd vss retimer_output
xoutput4 word_held4 bit4 vdd vss retimer_output
xoutput5 word_held5 bit5 vdd vss retimer_output
xoutput6 word_held6 bit6 vdd vss retimer_output
xoutput7 word_held7 bit7 vdd vss retimer_output
.ends retimer
