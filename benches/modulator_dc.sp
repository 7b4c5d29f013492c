Whole modulator from a supply ramp, DC input at 0, +0.5 and -0.5 of full scale, both ranges
.include ../cells/diltak.spice

.param tq=625p edge=50p rangelevel={vdd} first=450n level=300n
.param ramp=50n clock_start=55n
.csparam first_fast=450n
.csparam level_fast=300n
.csparam first_slow=1600n
.csparam level_slow=800n
.csparam supply={vdd}

* SUPPLIES FROM A RAMP
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference vref 0 pwl(0 0 {ramp} {vref})
ibias vdd ibias pwl(0 0 {ramp} 10u)
vrange range 0 pwl(0 0 {ramp} {rangelevel})
veld1 eld1 0 0
veld0 eld0 0 pwl(0 0 {ramp} {vdd})
* T_d trim code 10, chosen at tt
vtd1 td1 0 pwl(0 0 {ramp} {vdd})
vtd0 td0 0 0

* INPUT LEVELS
* 0, then +0.5 and -0.5 of the 1 V differential full scale
vinputp vinp_source 0 pwl(0 0.5 {first} 0.5 {first+1n} 0.75 {first+level} 0.75 {first+level+1n} 0.25)
vinputn vinn_source 0 pwl(0 0.5 {first} 0.5 {first+1n} 0.25 {first+level} 0.25 {first+level+1n} 0.75)
rinputp vinp_source vinp 100
rinputn vinn_source vinn 100

* CLOCKS
* started once the supply is up, as from a clock generator on the same supply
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
cbit0 bit0 0 5f
cbit1 bit1 0 5f
cbit2 bit2 0 5f
cbit3 bit3 0 5f
cbit4 bit4 0 5f
cbit5 bit5 0 5f
cbit6 bit6 0 5f
cbit7 bit7 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vref clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vinp_source vinn_source vsupply#branch vreference#branch

let stop_fast = first_fast + 2*level_fast
tran 20p $&stop_fast 0 50p
let vin = v(vinp_source) - v(vinn_source)
let ivdd = i(vsupply)
let ivref = i(vreference)
wrdata dc_fast.txt vdd vin clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 ivdd ivref vref

alterparam tq=2.5n
alterparam edge=200p
alterparam rangelevel=0
alterparam first=1600n
alterparam level=800n
reset
let stop_slow = first_slow + 2*level_slow
tran 50p $&stop_slow 0 100p
let vin = v(vinp_source) - v(vinn_source)
let ivdd = i(vsupply)
let ivref = i(vreference)
wrdata dc_slow.txt vdd vin clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 ivdd ivref vref

echo "full_scale = 1.0"
echo "ranges = both"
echo "vdd = $&supply"
.endc
.end
