* WORD FLIP-FLOP
.subckt word_flop s clock bit vdd vss
xfirst_data_p first_stack s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ twice the nmos, in a stack
xfirst_clock_p first clock first_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ stacked with the data pmos
xfirst_data_n first s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ small load on the sampler
xsecond_clock_p second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum
xsecond_clock_n second clock second_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum
xsecond_first_n second_stack first vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum
xthird_second_p held second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ drives one inverter
xthird_clock_n held clock third_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ isolates the held node
xthird_second_n third_stack second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum
xbit_n bit held vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                       $ static bit for the reader
xbit_p bit held vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                         $ twice the nmos
.ends word_flop

.subckt retimer s0 s1 s2 s3 s4 s5 s6 s7 clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd vss

* WORD FLIP-FLOPS
* clk0 reaches these stages straight from the pin, exactly as it reaches the sampler's instant-0
* flip-flop, so the old s0 is taken before the new one arrives one clock-to-q later.
xflop0 s0 clk0 bit0 vdd vss word_flop
xflop1 s1 clk0 bit1 vdd vss word_flop
xflop2 s2 clk0 bit2 vdd vss word_flop
xflop3 s3 clk0 bit3 vdd vss word_flop
xflop4 s4 clk0 bit4 vdd vss word_flop
xflop5 s5 clk0 bit5 vdd vss word_flop
xflop6 s6 clk0 bit6 vdd vss word_flop
xflop7 s7 clk0 bit7 vdd vss word_flop

.ends retimer
