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
* Each long rppd is written as the straight segments that layout/nsq_core.py draws, so that the
* schematic carries the line delay that the kit's single rppd hides.
xrxpa xp rxp_1 vss rppd w=1u l=25.64u
xrxpb rxp_1 rxp_2 vss rppd w=1u l=25.64u
xrxpc rxp_2 ap vss rppd w=1u l=25.64u
* 16 uA pulls the A node to about 0.35 V for the comparator's PMOS pair without adding leak
xsinkp ap sinkbias vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xcap ap vss cap_cmim w=28.28u l=28.28u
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
* G(s) = 0.34 + 0.66/(1 + s tau): direct branch and RC tee
xrgdpa pqdb rgdp_1 vss rppd w=0.5u l=40.385u
xrgdpb rgdp_1 rgdp_2 vss rppd w=0.5u l=40.385u
xrgdpc rgdp_2 rgdp_3 vss rppd w=0.5u l=40.385u
xrgdpd rgdp_3 rgdp_4 vss rppd w=0.5u l=40.385u
xrgdpe rgdp_4 rgdp_5 vss rppd w=0.5u l=40.385u
xrgdpf rgdp_5 rgdp_6 vss rppd w=0.5u l=40.385u
xrgdpg rgdp_6 ap vss rppd w=0.5u l=40.385u
xrgapa pqdb rgap_1 vss rppd w=0.5u l=24.295u
xrgapb rgap_1 rgap_2 vss rppd w=0.5u l=24.295u
xrgapc rgap_2 gp vss rppd w=0.5u l=24.295u
xrgbpa gp rgbp_1 vss rppd w=0.5u l=36.44u
xrgbpb rgbp_1 ap vss rppd w=0.5u l=36.44u
xcgp gp vss cap_cmim w=13.99u l=13.99u                $ 23 fF less than the design value for the drawn gp
xcgps gp gps cap_cmim w=25.17u l=25.17u
xsgp gps rangeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* R_ELD, trim switches on the driver side
xrelpa pqdb relp_1 vss rppd w=0.5u l=45.25u
xrelpb relp_1 relp_2 vss rppd w=0.5u l=45.25u
xrelpc relp_2 relp_3 vss rppd w=0.5u l=45.25u
xrelpd relp_3 relp_4 vss rppd w=0.5u l=45.25u
xrelpe relp_4 relp_5 vss rppd w=0.5u l=45.25u
xrelpf relp_5 relp_6 vss rppd w=0.5u l=45.25u
xrelpg relp_6 relp_7 vss rppd w=0.5u l=45.25u
xrelph relp_7 relp_8 vss rppd w=0.5u l=45.25u
xrelpi relp_8 relp_9 vss rppd w=0.5u l=45.25u
xrelpj relp_9 relp_10 vss rppd w=0.5u l=45.25u
xrelpk relp_10 relp_11 vss rppd w=0.5u l=45.25u
xrelpl relp_11 relp_12 vss rppd w=0.5u l=45.25u
xrelpm relp_12 relp_13 vss rppd w=0.5u l=45.25u
xrelpn relp_13 relp_14 vss rppd w=0.5u l=45.25u
xrelpo relp_14 relp_15 vss rppd w=0.5u l=45.25u
xrelpp relp_15 relp_16 vss rppd w=0.5u l=45.25u
xrelpq relp_16 ap vss rppd w=0.5u l=45.25u
xte0pn pqdb eld0 te0p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xte0pp pqdb eld0b te0p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre0pa te0p re0p_1 vss rppd w=0.5u l=45.25u
xre0pb re0p_1 re0p_2 vss rppd w=0.5u l=45.25u
xre0pc re0p_2 re0p_3 vss rppd w=0.5u l=45.25u
xre0pd re0p_3 re0p_4 vss rppd w=0.5u l=45.25u
xre0pe re0p_4 re0p_5 vss rppd w=0.5u l=45.25u
xre0pf re0p_5 re0p_6 vss rppd w=0.5u l=45.25u
xre0pg re0p_6 re0p_7 vss rppd w=0.5u l=45.25u
xre0ph re0p_7 re0p_8 vss rppd w=0.5u l=45.25u
xre0pi re0p_8 re0p_9 vss rppd w=0.5u l=45.25u
xre0pj re0p_9 re0p_10 vss rppd w=0.5u l=45.25u
xre0pk re0p_10 re0p_11 vss rppd w=0.5u l=45.25u
xre0pl re0p_11 re0p_12 vss rppd w=0.5u l=45.25u
xre0pm re0p_12 re0p_13 vss rppd w=0.5u l=45.25u
xre0pn re0p_13 re0p_14 vss rppd w=0.5u l=45.25u
xre0po re0p_14 re0p_15 vss rppd w=0.5u l=45.25u
xre0pp re0p_15 re0p_16 vss rppd w=0.5u l=45.25u
xre0pq re0p_16 ap vss rppd w=0.5u l=45.25u
xte1pn pqdb eld1 te1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xte1pp pqdb eld1b te1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre1pa te1p re1p_1 vss rppd w=0.5u l=42.735u
xre1pb re1p_1 re1p_2 vss rppd w=0.5u l=42.735u
xre1pc re1p_2 re1p_3 vss rppd w=0.5u l=42.735u
xre1pd re1p_3 re1p_4 vss rppd w=0.5u l=42.735u
xre1pe re1p_4 re1p_5 vss rppd w=0.5u l=42.735u
xre1pf re1p_5 re1p_6 vss rppd w=0.5u l=42.735u
xre1pg re1p_6 re1p_7 vss rppd w=0.5u l=42.735u
xre1ph re1p_7 re1p_8 vss rppd w=0.5u l=42.735u
xre1pi re1p_8 ap vss rppd w=0.5u l=42.735u

* A NODE, NEGATIVE SIDE
xrxna xn rxn_1 vss rppd w=1u l=25.64u
xrxnb rxn_1 rxn_2 vss rppd w=1u l=25.64u
xrxnc rxn_2 an vss rppd w=1u l=25.64u
xsinkn an sinkbias vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xcan an vss cap_cmim w=28.28u l=28.28u
xcans an ans cap_cmim w=48.99u l=48.99u
xsan ans rangeb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrfna pd rfn_1 vss rppd w=0.5u l=39.865u
xrfnb rfn_1 rfn_2 vss rppd w=0.5u l=39.865u
xrfnc rfn_2 fn vss rppd w=0.5u l=39.865u
xcfn fn an cap_cmim w=7.1u l=7.1u
xcfns fn fns cap_cmim w=12.57u l=12.57u
xsfn fns rangeb an vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrgdna pqd rgdn_1 vss rppd w=0.5u l=40.385u
xrgdnb rgdn_1 rgdn_2 vss rppd w=0.5u l=40.385u
xrgdnc rgdn_2 rgdn_3 vss rppd w=0.5u l=40.385u
xrgdnd rgdn_3 rgdn_4 vss rppd w=0.5u l=40.385u
xrgdne rgdn_4 rgdn_5 vss rppd w=0.5u l=40.385u
xrgdnf rgdn_5 rgdn_6 vss rppd w=0.5u l=40.385u
xrgdng rgdn_6 an vss rppd w=0.5u l=40.385u
xrgana pqd rgan_1 vss rppd w=0.5u l=24.295u
xrganb rgan_1 rgan_2 vss rppd w=0.5u l=24.295u
xrganc rgan_2 gn vss rppd w=0.5u l=24.295u
xrgbna gn rgbn_1 vss rppd w=0.5u l=36.44u
xrgbnb rgbn_1 an vss rppd w=0.5u l=36.44u
xcgn gn vss cap_cmim w=13.99u l=13.99u
xcgns gn gns cap_cmim w=25.17u l=25.17u
xsgn gns rangeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrelna pqd reln_1 vss rppd w=0.5u l=45.25u
xrelnb reln_1 reln_2 vss rppd w=0.5u l=45.25u
xrelnc reln_2 reln_3 vss rppd w=0.5u l=45.25u
xrelnd reln_3 reln_4 vss rppd w=0.5u l=45.25u
xrelne reln_4 reln_5 vss rppd w=0.5u l=45.25u
xrelnf reln_5 reln_6 vss rppd w=0.5u l=45.25u
xrelng reln_6 reln_7 vss rppd w=0.5u l=45.25u
xrelnh reln_7 reln_8 vss rppd w=0.5u l=45.25u
xrelni reln_8 reln_9 vss rppd w=0.5u l=45.25u
xrelnj reln_9 reln_10 vss rppd w=0.5u l=45.25u
xrelnk reln_10 reln_11 vss rppd w=0.5u l=45.25u
xrelnl reln_11 reln_12 vss rppd w=0.5u l=45.25u
xrelnm reln_12 reln_13 vss rppd w=0.5u l=45.25u
xrelnn reln_13 reln_14 vss rppd w=0.5u l=45.25u
xrelno reln_14 reln_15 vss rppd w=0.5u l=45.25u
xrelnp reln_15 reln_16 vss rppd w=0.5u l=45.25u
xrelnq reln_16 an vss rppd w=0.5u l=45.25u
xte0nn pqd eld0 te0n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xte0np pqd eld0b te0n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre0na te0n re0n_1 vss rppd w=0.5u l=45.25u
xre0nb re0n_1 re0n_2 vss rppd w=0.5u l=45.25u
xre0nc re0n_2 re0n_3 vss rppd w=0.5u l=45.25u
xre0nd re0n_3 re0n_4 vss rppd w=0.5u l=45.25u
xre0ne re0n_4 re0n_5 vss rppd w=0.5u l=45.25u
xre0nf re0n_5 re0n_6 vss rppd w=0.5u l=45.25u
xre0ng re0n_6 re0n_7 vss rppd w=0.5u l=45.25u
xre0nh re0n_7 re0n_8 vss rppd w=0.5u l=45.25u
xre0ni re0n_8 re0n_9 vss rppd w=0.5u l=45.25u
xre0nj re0n_9 re0n_10 vss rppd w=0.5u l=45.25u
xre0nk re0n_10 re0n_11 vss rppd w=0.5u l=45.25u
xre0nl re0n_11 re0n_12 vss rppd w=0.5u l=45.25u
xre0nm re0n_12 re0n_13 vss rppd w=0.5u l=45.25u
xre0nn re0n_13 re0n_14 vss rppd w=0.5u l=45.25u
xre0no re0n_14 re0n_15 vss rppd w=0.5u l=45.25u
xre0np re0n_15 re0n_16 vss rppd w=0.5u l=45.25u
xre0nq re0n_16 an vss rppd w=0.5u l=45.25u
xte1nn pqd eld1 te1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xte1np pqd eld1b te1n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre1na te1n re1n_1 vss rppd w=0.5u l=42.735u
xre1nb re1n_1 re1n_2 vss rppd w=0.5u l=42.735u
xre1nc re1n_2 re1n_3 vss rppd w=0.5u l=42.735u
xre1nd re1n_3 re1n_4 vss rppd w=0.5u l=42.735u
xre1ne re1n_4 re1n_5 vss rppd w=0.5u l=42.735u
xre1nf re1n_5 re1n_6 vss rppd w=0.5u l=42.735u
xre1ng re1n_6 re1n_7 vss rppd w=0.5u l=42.735u
xre1nh re1n_7 re1n_8 vss rppd w=0.5u l=42.735u
xre1ni re1n_8 an vss rppd w=0.5u l=42.735u

.ends nsq
