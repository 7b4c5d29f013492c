Whole modulator, -6 dBFS sine, fast range, 512 clocks with the DAC drive and virtual grounds for the error split
.include ../cells/diltak.spice

.param tq=625p edge=50p
* 3 cycles in 512 clocks of 5 ns
.param fin={3/(512*8*tq)} amplitude=0.25
.csparam record_start=300n
.csparam stop={300n + 512*8*tq + 2n}
.csparam fin_value={fin}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vrange range 0 {vdd}
veld1 eld1 0 0
veld0 eld0 0 {vdd}
* T_d trim code 00, the typical code of scripts/nsq_trim.py
vtd1 td1 0 0
vtd0 td0 0 0
ibias vdd ibias 10u

* INPUT
vinputp vinp_source 0 sin(0.5 {amplitude} {fin})
vinputn vinn_source 0 sin(0.5 {-amplitude} {fin})
rinputp vinp_source vinp 100
rinputn vinn_source vinn 100

* CLOCKS
vclock0 clock0_source 0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock1 clock1_source 0 pulse(0 {vdd} {1n+tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock2 clock2_source 0 pulse(0 {vdd} {1n+2*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock3 clock3_source 0 pulse(0 {vdd} {1n+3*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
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
* schematic names: run with --schematic
save clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 xdut.p xdut.pq_dac xdut.vgp xdut.vgn vref
+ xdut.xcore.xdac.dp xdut.xcore.xdac.dn
tran 20p $&stop 0 50p
wrdata sine.txt clk0 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
let p = v(xdut.p)
let pq = v(xdut.pq_dac)
let dacp_drive = v(xdut.xcore.xdac.dp)
let dacn_drive = v(xdut.xcore.xdac.dn)
let vgp = v(xdut.vgp)
let vgn = v(xdut.vgn)
wrdata split.txt clk0 p pq dacp_drive dacn_drive vgp vgn vref
let start_ns = record_start*1e9
echo "f_in_hz = 1171875"
echo "fs_hz = 2e8"
echo "band_hz = 5e6"
echo "record_start_ns = $&start_ns"
echo "clocks = 512"
echo "range = fast"
echo "vdd = $&supply"
.endc
.end
