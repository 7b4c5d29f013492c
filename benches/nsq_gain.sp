NSQ DC duty-cycle gain at +-0.25 of its full scale, fast range, 50 limit cycles a level
* the NSQ's declared design values; the extracted core carries no .param
.include ../cells/nsq_design.spice

.param tq=625p edge=50p level=0.25 input=0
.csparam settle=80n
.csparam stop=400n
.csparam level_value={level}
.csparam design_gain={nsq_duty_gain}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vrange range 0 {vdd}
veld1 eld1 0 0
veld0 eld0 0 {vdd}
* T_d trim code 00, the typical code of scripts/nsq_trim.py
vtd1 td1 0 0
vtd0 td0 0 0
* OTA's comparator bias mirror
isink icomp 0 20u

* CLOCKS
vclock0 clock0_source 0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock1 clock1_source 0 pulse(0 {vdd} {1n+tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock2 clock2_source 0 pulse(0 {vdd} {1n+2*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
vclock3 clock3_source 0 pulse(0 {vdd} {1n+3*tq-edge/2} {edge} {edge} {4*tq-edge} {8*tq})
rclock0 clock0_source clk0 50
rclock1 clock1_source clk1 50
rclock2 clock2_source clk2 50
rclock3 clock3_source clk3 50

* INTEGRATOR STAND-IN
* input is a fraction of the NSQ full scale, split around the 0.6 V output common mode
vinputp xp_source 0 {0.6 + input*nsq_full_scale/2}
vinputn xn_source 0 {0.6 - input*nsq_full_scale/2}
rinputp xp_source xp 100
rinputn xn_source xn 100
vgroundp dacp 0 0.35
vgroundn dacn 0 0.35

* DAC drivers held static
xcore xp xn dacp dacn p pq pqb 0 vdd eld1 eld0 td1 td0 range icomp vref vdd 0 nsq_core
xsampler p clk0 clk1 clk2 clk3 pq pqb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 sampler

* RETIMER INPUT LOADS
cs0 s0 0 3f
cs1 s1 0 3f
cs2 s2 0 3f
cs3 s3 0 3f
cs4 s4 0 3f
cs5 s5 0 3f
cs6 s6 0 3f
cs7 s7 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p pq
alterparam input=$&level_value
reset
tran 10p $&stop 0 20p
wrdata nsq_pos.txt p pq

alterparam input=-$&level_value
reset
tran 10p $&stop 0 20p
wrdata nsq_neg.txt p pq

let settle_ns = settle*1e9
echo "settle_ns = $&settle_ns"
echo "level = $&level_value"
echo "design_gain = $&design_gain"
echo "vdd = $&supply"
.endc
.end
