.subckt comparator inp inn out icomp vdd vss

* BIAS
* diode for the 20 uA that the OTA's mirror sinks at icomp
xbias icomp icomp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u
* 320 uA preamp tail, 16:1
xpretail pretail icomp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=13.600p ad=10.880p ps=83.40u pd=66.72u
* 320 uA second tail, 16:1
xtail tail icomp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=13.600p ad=10.880p ps=83.40u pd=66.72u

* PREAMP
* 2.9 um^2 each sets most of the offset sigma; four fingers halve the drain load
xprep prep inp pretail vdd sg13_lv_pmos w=16u l=0.18u ng=4 as=4.080p ad=2.720p ps=26.04u pd=17.36u
xpren pren inn pretail vdd sg13_lv_pmos w=16u l=0.18u ng=4 as=4.080p ad=2.720p ps=26.04u pd=17.36u
* 2.1 kOhm loads hold the preamp outputs near 0.35 V for the PMOS pair below, gain about 3
xrprep prep vss vss rppd w=1u l=8u
xrpren pren vss vss rppd w=1u l=8u

* SECOND STAGE
* Inputs are crossed because the preamp inverts. The pair is small, since the preamp gain
* divides its offset, so the high-impedance node first carries little drain capacitance.
xinp first pren tail vdd sg13_lv_pmos w=8u l=0.18u ng=2 as=2.720p ad=1.360p ps=17.36u pd=8.68u
xinn mirror prep tail vdd sg13_lv_pmos w=8u l=0.18u ng=2 as=2.720p ad=1.360p ps=17.36u pd=8.68u
* long enough to match, short enough for little load on first
xmirror mirror mirror vss vss sg13_lv_nmos w=3u l=0.75u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmirrorout first mirror vss vss sg13_lv_nmos w=3u l=0.75u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u

* OUTPUT INVERTER
* Its trip point sits at the mirror's balance level, so the first stage only moves a little
* before out switches. A class-A load here recovered too slowly from the rails.
xgain out first vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xload out first vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends comparator
