Whole modulator, -6 dBFS sine, slow range, coherent record of 512 clocks, from a supply ramp
.include ../cells/diltak.spice

* scripts/modulator_sine_slow_run.py sets the tone's cycles in the record and the T_d trim code
* of the corner's process (scripts/nsq_trim.py) on the two lines below
.param cycles=3
.param td_code=0
.param tq=2.5n edge=200p
* cycles in 512 clocks of 20 ns: 3 gives 293 kHz, whose third harmonic (bin 9) lies inside the
* 1 MHz band (bins 2 to 10), and 2 gives 195 kHz, whose third and fifth harmonics (bins 6, 10) do
.param fin={cycles/(512*8*tq)} amplitude=0.25
.param ramp=50n clock_start=55n
.csparam record_start=1u
* one clock beyond the record, because the clocks start at 55 ns
.csparam stop={1u + 513*8*tq + 8n}
.csparam fin_value={fin}
.csparam supply={vdd}

* SUPPLIES FROM A RAMP, no initial condition
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
* the reference through the 10 Ohm of its pad and line, with the pad's 1 pF: without it a run
* stopped on a vanishing time step at node vref
vreference vref_source 0 pwl(0 0 {ramp} {vref})
rreference vref_source vref 10
creference vref 0 1p
ibias vdd ibias pwl(0 0 {ramp} 10u)
vrange range 0 0
veld1 eld1 0 0
veld0 eld0 0 pwl(0 0 {ramp} {vdd})
vtd1 td1 0 pwl(0 0 {ramp} {vdd*floor(td_code/2)})
vtd0 td0 0 pwl(0 0 {ramp} {vdd*(td_code - 2*floor(td_code/2))})

* INPUT through 100 Ohm and 0.5 pF a side, at 0.5 V common mode
vinputp vinp_source 0 sin(0.5 {amplitude} {fin})
vinputn vinn_source 0 sin(0.5 {-amplitude} {fin})
rinputp vinp_source vinp 100
rinputn vinn_source vinn 100
cinputp vinp 0 0.5p
cinputn vinn 0 0.5p

* CLOCKS
* started once the supply is up, as in modulator_dc
vclock0 clock0_source 0 pulse(0 {vdd} {clock_start-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock1 clock1_source 0 pulse(0 {vdd} {clock_start+tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock2 clock2_source 0 pulse(0 {vdd} {clock_start+2*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock3 clock3_source 0 pulse(0 {vdd} {clock_start+3*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
rclock0 clock0_source clk0 50
rclock1 clock1_source clk1 50
rclock2 clock2_source clk2 50
rclock3 clock3_source clk3 50

xdut vinp vinn vref ibias range eld1 eld0 td1 td0 clk0 clk1 clk2 clk3
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vdd 0 diltak

* DECIMATOR INPUT LOADS
* the input of one sg13g2_inv_1 (the kit cell's two devices) and 5 fF of wire on each bit
.subckt decimator_input a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
cwire a vss 5f
.ends decimator_input
xload0 bit0 vdd 0 decimator_input
xload1 bit1 vdd 0 decimator_input
xload2 bit2 vdd 0 decimator_input
xload3 bit3 vdd 0 decimator_input
xload4 bit4 vdd 0 decimator_input
xload5 bit5 vdd 0 decimator_input
xload6 bit6 vdd 0 decimator_input
xload7 bit7 vdd 0 decimator_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 xdut.outp xdut.outn xdut.p xdut.pq_dac
* the tolerance and the steps of modulator_dc's slow range: four times the fast range's slot
option reltol=5e-4
tran 50p $&stop 0 200p
wrdata sine.txt clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
let p = v(xdut.p)
let pq = v(xdut.pq_dac)
wrdata pq.txt clk0 p pq
let out = v(xdut.outp) - v(xdut.outn)
wrdata integrator.txt clk0 out
let swing = vecmax(abs(v(xdut.outp) - 0.6))
let swingn = vecmax(abs(v(xdut.outn) - 0.6))
echo "integrator_swing_v = $&swing"
echo "integrator_swing_n_v = $&swingn"
let start_ns = record_start*1e9
echo "fs_hz = 5e7"
echo "band_hz = 1e6"
echo "record_start_ns = $&start_ns"
echo "clocks = 512"
echo "range = slow"
echo "vdd = $&supply"
* print and not echo, so that the tone keeps the digits that sndr.py's coherence check needs
set numdgt=12
let f_in_hz = fin_value
print f_in_hz
.endc
.end
