.subckt dac pq pqb dacp dacn vref vdd vss

* DRIVERS
* dacp falls when pq rises; R_on of about 150 Ohm is taken out of the branch resistor
xdacp_p dp pq vref vref sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdacp_n dp pq vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdacn_p dn pqb vref vref sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdacn_n dn pqb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* BRANCHES
* same w as Rin so the heads match; 150 Ohm short of 20k for the driver
xrdacpa dp rdacp_1 vss rppd w=1u l=38.175u
xrdacpb rdacp_1 dacp vss rppd w=1u l=38.175u
xrdacna dn rdacn_1 vss rppd w=1u l=38.175u
xrdacnb rdacn_1 dacn vss rppd w=1u l=38.175u

.ends dac
