.include comparator.spice

.include nsq_design.spice

.subckt nsq xp xn p pq pqb eld1 eld0 td1 td0 range icomp vref vdd vss

* CONTROL INVERTERS
xrangep rangeb range vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrangen rangeb range vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xeld0p eld0b eld0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeld0n eld0b eld0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xeld1p eld1b eld1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeld1n eld1b eld1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMPARATOR
* inputs crossed, because the delay chain below inverts three times
xcomp an ap cout icomp vdd vss comparator

* A NODE SINK BIAS
* 20 uA copied from the comparator's bias diode
xsinkref sinkbias icomp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkdiode sinkbias sinkbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DELAY CHAIN
* first stage drives r1 and the drawn d1 wiring
xd1p d1o cout vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1n d1o cout vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one RC stage, so the trimmed part of T_d follows rppd and cap_cmim
xr1 d1o d1 vss rppd w=1u l=10u                    $ 2.6 kOhm
xc1 d1 vss cap_cmim w=2u l=2u                      $ 6 fF
* Slow range bank behind a transmission gate, so that neither of its plates loads d1 in the
* fast range. The gate's resistance divides the step at d1 against r1 and the first stage, so
* it is wide: at half the width d1 jumped past the trip point and the slow range ran at f_Q/4.
* The local inverter saves routing range up from the pin.
xchainrangep chainrange rangeb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchainrangen chainrange rangeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1n d1 rangeb d1s vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1p d1 chainrange d1s vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1s d1s vss cap_cmim w=33u l=33u                  $ 1.6 pF, slow range near f_Q/6 on the drawn core
* T_d trim, binary units on grounded-plate switches
xct0 d1 dt0 cap_cmim w=5u l=5u                     $ 38 fF unit
xst0 dt0 td0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small junction when off
xct1a d1 dt1 cap_cmim w=5u l=5u                    $ two units for td1
xct1b d1 dt1 cap_cmim w=5u l=5u
xst1 dt1 td1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice xst0
* sharp edges again; p and pn each run about 140 um down to the drivers
xd3p pn d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xd3n pn d1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xd4p p pn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd4n p pn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PULSE DRIVERS
* vref-supplied, so the feedback charge does not follow vdd
xfdrvp_p pdb p vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdrvp_n pdb p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdrvn_p pd pn vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdrvn_n pd pn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide: their on-resistance adds to the 40k DC feedback path and sets the gain
xgdrvp_p pqdb pq vref vref sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xgdrvp_n pqdb pq vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgdrvn_p pqd pqb vref vref sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xgdrvn_n pqd pqb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* A NODE, POSITIVE SIDE
xrxpa xp rxp_1 vss rppd w=1u l=25.64u
xrxpb rxp_1 rxp_2 vss rppd w=1u l=25.64u
xrxpc rxp_2 ap vss rppd w=1u l=25.64u
* 16 uA pulls the A node to about 0.35 V for the comparator's PMOS pair without adding leak
xsinkp ap sinkbias vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* 1.05 pF, so that the drawn A node (its bus, the comparator's gates, the bank switch) holds 1.2 pF
xcap ap vss cap_cmim w=26.46u l=26.46u
xcaps ap aps cap_cmim w=48.99u l=48.99u
xsap aps rangeb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* F(s) = 0.66 s tau/(1 + s tau), tau = 6 ns, as a series RC. The drawn fp carries about 18 fF to
* ground (its wiring and the idle bank plate), so R_F is 0.82 of its design value and C_F 4%
* smaller, which restores both the high-frequency gain and tau.
xrfpa pdb rfp_1 vss rppd w=0.5u l=39.865u
xrfpb rfp_1 rfp_2 vss rppd w=0.5u l=39.865u
xrfpc rfp_2 fp vss rppd w=0.5u l=39.865u
xcfp fp ap cap_cmim w=7.1u l=7.1u
xcfps fp fps cap_cmim w=12.57u l=12.57u
xsfp fps rangeb ap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* G(s) = 0.34 + 0.66/(1 + s tau): the RC tee here, the direct branch in the T below
xrgapa pqdb rgap_1 vss rppd w=0.5u l=24.295u
xrgapb rgap_1 rgap_2 vss rppd w=0.5u l=24.295u
xrgapc rgap_2 gp vss rppd w=0.5u l=24.295u
xrgbpa gp rgbp_1 vss rppd w=0.5u l=36.44u
xrgbpb rgbp_1 ap vss rppd w=0.5u l=36.44u
xcgp gp vss cap_cmim w=13.99u l=13.99u                $ 23 fF less than the design value for the drawn gp
xcgps gp gps cap_cmim w=25.17u l=25.17u
xsgp gps rangeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* G's direct branch and R_ELD as one T of short lines. A long rppd is an RC line (3.9 ns at
* 144 kOhm), and the drawn 400k R_ELD was inverted at f_c. The shunts go to tc, the node shared
* with the other half, so they act on the differential signal only. Each eld bit that is low
* switches one more shunt in: 59.5k through at eld = 11, 69.9k at 10, 84.7k at 01 (G direct and
* R_ELD of the lumped design in parallel) and 95.2k at 00. The switches sit at tc, which does not
* move. The short R1 keeps the middle node low and the delay near 0.05 ns, at the cost of 18 uS
* more leak at ap.
xrt1p pqdb tp vss rppd w=0.5u l=19.415u           $ 10k
xrt2pa tp rt2p_1 vss rppd w=0.5u l=29.265u        $ 30k in two
xrt2pb rt2p_1 ap vss rppd w=0.5u l=29.265u
xrsfp tp tc vss rppd w=0.5u l=30.05u              $ 15.4k, the whole T 59.5k at eld = 11
xrsbp tp sbp vss rppd w=0.5u l=22.47u             $ 11.9k with its switch, eld1 low
xssbp sbp eld1b tc vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrsapa tp rsap_1 vss rppd w=0.5u l=18.235u        $ 28.8k with its switch, eld0 low
xrsapb rsap_1 rsap_2 vss rppd w=0.5u l=18.235u
xrsapc rsap_2 sap vss rppd w=0.5u l=18.235u
xssap sap eld0b tc vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* A NODE, NEGATIVE SIDE
xrxna xn rxn_1 vss rppd w=1u l=25.64u
xrxnb rxn_1 rxn_2 vss rppd w=1u l=25.64u
xrxnc rxn_2 an vss rppd w=1u l=25.64u
xsinkn an sinkbias vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xcan an vss cap_cmim w=26.46u l=26.46u
xcans an ans cap_cmim w=48.99u l=48.99u
xsan ans rangeb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrfna pd rfn_1 vss rppd w=0.5u l=39.865u
xrfnb rfn_1 rfn_2 vss rppd w=0.5u l=39.865u
xrfnc rfn_2 fn vss rppd w=0.5u l=39.865u
xcfn fn an cap_cmim w=7.1u l=7.1u
xcfns fn fns cap_cmim w=12.57u l=12.57u
xsfn fns rangeb an vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrgana pqd rgan_1 vss rppd w=0.5u l=24.295u
xrganb rgan_1 rgan_2 vss rppd w=0.5u l=24.295u
xrganc rgan_2 gn vss rppd w=0.5u l=24.295u
xrgbna gn rgbn_1 vss rppd w=0.5u l=36.44u
xrgbnb rgbn_1 an vss rppd w=0.5u l=36.44u
xcgn gn vss cap_cmim w=13.99u l=13.99u
xcgns gn gns cap_cmim w=25.17u l=25.17u
xsgn gns rangeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrt1n pqd tn vss rppd w=0.5u l=19.415u            $ 10k
xrt2na tn rt2n_1 vss rppd w=0.5u l=29.265u        $ 30k in two
xrt2nb rt2n_1 an vss rppd w=0.5u l=29.265u
xrsfn tn tc vss rppd w=0.5u l=30.05u              $ 15.4k, the whole T 59.5k at eld = 11
xrsbn tn sbn vss rppd w=0.5u l=22.47u             $ 11.9k with its switch, eld1 low
xssbn sbn eld1b tc vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrsana tn rsan_1 vss rppd w=0.5u l=18.235u        $ 28.8k with its switch, eld0 low
xrsanb rsan_1 rsan_2 vss rppd w=0.5u l=18.235u
xrsanc rsan_2 san vss rppd w=0.5u l=18.235u
xssan san eld0b tc vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends nsq
