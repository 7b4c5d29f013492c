.include integrator.spice

* nsq_core, sampler and retimer are leaf cells: the sign-off supplies their netlists
* (the drawn nsq_core once extracted), so they are not included here.

.subckt diltak vinp vinn vref ibias range eld1 eld0 td1 td0 clk0 clk1 clk2 clk3
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd vss

* LOOP FILTER
xintegrator vinp vinn vgp vgn outp outn ibias icomp range vdd vss integrator

* QUANTIZER AND DAC
* cross-coupled so that a positive input raises the duty of p
xcore outn outp vgp vgn p pq pqb pq_dac pqb_dac eld1 eld0 td1 td0 range icomp vref vdd vss nsq_core

* SAMPLER AND RETIMER
xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd vss sampler
xretimer s0 s1 s2 s3 s4 s5 s6 s7 clk0 clk1 clk2 clk3 pq_dac pqb_dac bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd vss retimer

* ESTIMATED WIRE LOADS
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_vgp vgp vss 30f
cwire_vgn vgn vss 30f

.ends diltak
