.include ota.spice

.subckt integrator vinp vinn vgp vgn outp outn ibias icomp range vdd vss
xnetwork vinp vinn vgp vgn outp outn range vdd vss integrator_network
xota vgn vgp outp outn ibias icomp range vdd vss ota $ inverting, vgp feeds inn
.ends

* The network around the OTA is its own subcircuit so that the loop bench can
* open the OTA inputs between the two.
.subckt integrator_network vinp vinn vgp vgn outp outn range vdd vss

* INPUT AND SHUNT RESISTORS
xinputp vinp vgp vss rppd w=1u l=77.25u $ 20 kOhm
xinputn vinn vgn vss rppd w=1u l=77.25u
xshuntp vgp vss vss rppd w=1u l=90u $ 23.3 kOhm, virtual ground near 0.35 V
xshuntn vgn vss vss rppd w=1u l=90u

* FAST CAPACITORS
xintegratep vgp outp cap_cmim w=18.26u l=18.26u $ 0.5 pF
xintegraten vgn outn cap_cmim w=18.26u l=18.26u

* SLOW BANK
xbankp bankp outp cap_cmim w=31.62u l=31.62u $ 1.5 pF
xbankn bankn outn cap_cmim w=31.62u l=31.62u
xswitchp bankp slow vgp vss sg13_lv_nmos w=5u l=0.13u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 70 to 170 Ohm, pole above 450 MHz
xswitchn bankn slow vgn vss sg13_lv_nmos w=5u l=0.13u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* IDLE BANK SHORTS
* In the fast range both plates of each bank sit on the OTA output, so the bank
* holds no charge and puts no current into the virtual ground. A floating plate
* held by a subthreshold keeper put a -46 dBc second harmonic there.
xshortp_n bankp range outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low outputs
xshortp_p bankp slow outp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ high outputs
xshortn_n bankn range outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshortn_p bankn slow outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RANGE INVERTER
xslow_pull_up slow range vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslow_pull_down slow range vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
