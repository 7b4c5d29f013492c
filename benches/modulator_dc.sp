Whole modulator from a supply ramp, DC input at 0, +0.5 and -0.5 of full scale, one range a run
.include ../cells/diltak.spice

* RANGE
* fast = 1 runs the 200 MHz range, fast = 0 the 50 MHz range; scripts/modulator_dc_run.py
* runs both at once, each in its own folder, with the trim code of the corner's process.
.param fast=1
* T_d trim code of this process, 0 to 3, set by the same script from its trim table
.param td_code=2
.param tq={fast ? 625p : 2.5n} edge={fast ? 50p : 200p} rangelevel={fast ? vdd : 0}
.param first={fast ? 450n : 1600n} level={fast ? 300n : 800n}
.param ramp=50n clock_start=55n
.csparam stop={first + 2*level}
.csparam step={fast ? 20p : 50p}
.csparam max_step={fast ? 50p : 200p}
.csparam fast_range={fast}
.csparam supply={vdd}

* SUPPLIES FROM A RAMP
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference vref 0 pwl(0 0 {ramp} {vref})
ibias vdd ibias pwl(0 0 {ramp} 10u)
vrange range 0 pwl(0 0 {ramp} {rangelevel})
veld1 eld1 0 0
veld0 eld0 0 pwl(0 0 {ramp} {vdd})
vtd1 td1 0 pwl(0 0 {ramp} {vdd*floor(td_code/2)})
vtd0 td0 0 pwl(0 0 {ramp} {vdd*(td_code - 2*floor(td_code/2))})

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

* The slow range stopped on a vanishing time step at typ and fast_cold with reltol 1e-3, each
* time at another point of the record, so it runs with a tighter tolerance.
if fast_range < 0.5
  option reltol=5e-4
end
tran $&step $&stop 0 $&max_step
let vin = v(vinp_source) - v(vinn_source)
let ivdd = i(vsupply)
let ivref = i(vreference)
if fast_range > 0.5
  wrdata dc_fast.txt vdd vin clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 ivdd ivref vref
  echo "ranges = fast"
else
  wrdata dc_slow.txt vdd vin clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 ivdd ivref vref
  echo "ranges = slow"
end

echo "full_scale = 1.0"
echo "vdd = $&supply"
.endc
.end
